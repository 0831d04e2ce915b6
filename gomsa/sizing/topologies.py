"""The amplifiers that gomsa size can size."""

from dataclasses import dataclass
from types import ModuleType
from typing import Callable

from gomsa.sizing import (ota, performance, rows, space, start, two_stage, two_stage_figures,
                          two_stage_start)
from gomsa.sizing.design import Design


@dataclass(frozen=True)
class Topology:
    """Each amplifier's modules, looked up when called, so that a test can replace one of their functions."""
    name: str
    suffix: str  # of its record and study files
    design: type
    sizes: ModuleType  # size() and bias()
    figures: ModuleType  # evaluate()
    starts: ModuleType  # construct()
    rows: Callable
    box: Callable
    boosted: bool  # the record carries the gain with halved booster tails

    def size(self, *args, **kwargs):
        return self.sizes.size(*args, **kwargs)

    def evaluate(self, *args, **kwargs):
        return self.figures.evaluate(*args, **kwargs)

    def start(self, *args, **kwargs):
        return self.starts.construct(*args, **kwargs)


TOPOLOGIES = {
    "ota": Topology("ota", "", Design, ota, performance, start, rows.rows, space.build, True),
    "ota_ab": Topology("ota_ab", "_ab", two_stage.DesignAB, two_stage, two_stage_figures, two_stage_start,
                       rows.two_stage_rows, space.build_two_stage, False),
}


def get(name):
    if name not in TOPOLOGIES:
        raise ValueError(f"no topology {name}; the topologies are {', '.join(TOPOLOGIES)}")
    return TOPOLOGIES[name]
