"""The sweep grid and the characterised devices."""

from dataclasses import dataclass

import numpy as np

WIDTH_UM = 10.0
DRAIN_DIFFUSION_UM = 0.29  # drain and source extension of a single-finger device

LENGTHS_UM = (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0)


@dataclass(frozen=True)
class Segment:
    start: float
    stop: float
    step: float

    def values(self):
        count = round((self.stop - self.start) / self.step) + 1
        return np.round(self.start + self.step * np.arange(count), 6)


GATE = Segment(0.0, 3.6, 0.05)
DRAIN_SEGMENTS = (Segment(0.05, 0.3, 0.05), Segment(0.4, 3.6, 0.1))
BULK = Segment(0.0, 2.5, 0.25)


def axes():
    """Axis values in the order of the CSV columns (l, vsb, vds, vgs)."""
    return {
        "l": np.array(LENGTHS_UM),
        "vsb": BULK.values(),
        "vds": np.concatenate([segment.values() for segment in DRAIN_SEGMENTS]),
        "vgs": GATE.values(),
    }


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    sign: int  # +1 for NMOS; -1 for PMOS, whose table holds magnitudes


DEVICES = {
    "nfet_g5v0d10v5": Device("nfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5", +1),
    "pfet_g5v0d10v5": Device("pfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", -1),
}


def device(name):
    if name not in DEVICES:
        raise ValueError(f"unknown device {name}; devices are {', '.join(DEVICES)}")
    return DEVICES[name]
