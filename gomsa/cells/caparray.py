"""Sampling and feedback capacitors of both sides, built from equal MIM units."""

import functools
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from gomsa.files import check_keys

DEVICE = "sky130_fd_pr__cap_mim_m3_1"
CAPACITORS = ("CSP", "CFP", "CSN", "CFN")
KEYS = ("unit_w", "unit_l", "units")
SIZE_STEP_UM = 0.01  # unit sides sit on twice the 5 nm grid, so a unit centres on the grid

# The Magic device generator of the kit holds the drawable range of the device
# (wmin, wmax, lmin, lmax). The SPICE model itself carries no bounds.
GENERATOR = Path("sky130A/libs.tech/magic/sky130A.tcl")
LIMIT_RULE = f"{DEVICE} {{name}} in the kit's Magic device generator ({GENERATOR})"


@functools.cache
def size_limits():
    """(wmin, wmax, lmin, lmax) in um for one unit, read once from the kit."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError(f"PDK_ROOT is not set, so the {DEVICE} size limits cannot be read")
    path = Path(root) / GENERATOR
    if not path.is_file():
        raise ValueError(f"{path}: not found, so the {DEVICE} size limits cannot be read")
    match = re.search(r"proc sky130::" + DEVICE + r"_defaults \{\} \{\s*return \{([^}]*)\}", path.read_text())
    if not match:
        raise ValueError(f"{path}: no defaults for {DEVICE}")
    words = match.group(1).replace("\\", " ").split()
    table = dict(zip(words[::2], words[1::2]))
    try:
        return tuple(float(table[name]) for name in ("wmin", "wmax", "lmin", "lmax"))
    except (KeyError, ValueError):
        raise ValueError(f"{path}: the {DEVICE} defaults lack a numeric wmin, wmax, lmin or lmax") from None


def _size(table, key, low, high, low_name, high_name):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"caparray: {key} must be a number in um, got {value!r}")
    if value < low:
        raise ValueError(f"caparray: {key} = {value} um is below {low} um, the {LIMIT_RULE.format(name=low_name)}")
    if value > high:
        raise ValueError(f"caparray: {key} = {value} um is above {high} um, the {LIMIT_RULE.format(name=high_name)}")
    steps = value / SIZE_STEP_UM
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"caparray: {key} = {value} um is not a multiple of {SIZE_STEP_UM} um")
    return float(value)


@dataclass(frozen=True)
class Params:
    unit_w: float  # um, along x
    unit_l: float  # um, along y
    units: int  # per capacitor

    @classmethod
    def from_table(cls, table):
        if not isinstance(table, dict):
            raise ValueError(f"caparray: expected a table of {', '.join(KEYS)}, got {type(table).__name__}")
        check_keys(table, KEYS, "caparray", ValueError)

        units = table["units"]
        if isinstance(units, bool) or not isinstance(units, int):
            raise ValueError(f"caparray: units must be a whole number of units per capacitor, got {units!r}")
        if units < 2 or units % 2:
            raise ValueError(
                f"caparray: units = {units} cannot form a common centroid; every capacitor needs "
                "an even count of 2 or more, placed in point-symmetric pairs about the array centre"
            )

        wmin, wmax, lmin, lmax = size_limits()
        unit_w = _size(table, "unit_w", wmin, wmax, "wmin", "wmax")
        unit_l = _size(table, "unit_l", lmin, lmax, "lmin", "lmax")
        return cls(unit_w=unit_w, unit_l=unit_l, units=units)

    @property
    def unit_w_nm(self):
        return round(self.unit_w * 1000)

    @property
    def unit_l_nm(self):
        return round(self.unit_l * 1000)


def _um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def netlist_context(params):
    return {
        "device": DEVICE,
        "unit_w": _um(params.unit_w),
        "unit_l": _um(params.unit_l),
        "units": params.units,
    }
