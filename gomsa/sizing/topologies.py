"""The amplifiers that gomsa size can size."""

from dataclasses import dataclass
from typing import Callable

from gomsa.sizing import (ota, performance, rows, space, start, two_stage, two_stage_figures,
                          two_stage_start)
from gomsa.sizing.design import Design


@dataclass(frozen=True)
class Topology:
    name: str
    suffix: str  # of its record and study files
    design: type
    size: Callable
    bias: Callable
    evaluate: Callable
    rows: Callable
    box: Callable
    start: Callable
    boosted: bool  # the record carries the gain with halved booster tails


TOPOLOGIES = {
    "ota": Topology("ota", "", Design, ota.size, ota.bias, performance.evaluate, rows.rows, space.build,
                    start.construct, True),
    "ota_ab": Topology("ota_ab", "_ab", two_stage.DesignAB, two_stage.size, two_stage.bias,
                       two_stage_figures.evaluate, rows.two_stage_rows, space.build_two_stage,
                       two_stage_start.construct, False),
}


def get(name):
    if name not in TOPOLOGIES:
        raise ValueError(f"no topology {name}; the topologies are {', '.join(TOPOLOGIES)}")
    return TOPOLOGIES[name]
