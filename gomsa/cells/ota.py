"""Netlist context of the ota cell, from the sizing record."""

import math
import re

from gomsa import mim
from gomsa.sizing import record as sizing_record
from gomsa.sizing.design import fingers
from gomsa.tables.grid import DRAIN_DIFFUSION_UM

KINDS = {"nfet_g5v0d10v5", "pfet_g5v0d10v5"}
SUFFIX = re.compile(r"_(a|b|ar|br)$")


def _um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def _instance(entry, name):
    if entry.get("kind") not in KINDS:
        raise ValueError(f"ota: device {name} has no thick-oxide kind")
    # diffusions of unshared fingers, as the tables were characterised
    fingers, finger = int(entry["fingers"]), float(entry["finger_w"])
    width = fingers * finger
    return {"kind": entry["kind"], "w": _um(width), "l": _um(float(entry["l"])), "fingers": fingers,
            "ad": _um(width * DRAIN_DIFFUSION_UM), "pd": _um(2 * (width + fingers * DRAIN_DIFFUSION_UM))}


class Roles(dict):
    """Instance name (in_a, bp_cm_pair_br) to the sizes of its role (in, bp_cm_pair)."""

    def __missing__(self, name):
        role = SUFFIX.sub("", name)
        if role not in self.sizes:
            raise ValueError(f"ota: the sizing record has no device {role}")
        return _instance(self.sizes[role], role)

    def __init__(self, sizes):
        super().__init__()
        self.sizes = sizes


def _diffusion(width):
    """Width, fingers, drain area and perimeter of a switch half, unshared as the tables were characterised."""
    count = fingers(width)[0]
    return {"w": _um(width), "nf": count, "ad": _um(width * DRAIN_DIFFUSION_UM),
            "pd": _um(2 * (width + count * DRAIN_DIFFUSION_UM))}


def _side(capacitance_pf, kit):
    """Side of a square MIM unit of this capacitance at the nominal corner."""
    corner = kit.corner("nominal")
    return round(math.sqrt(capacitance_pf * 1e-12 / corner.density) - corner.dw, 2)


def netlist_context(record):
    sizes = dict(record["devices"])
    # the booster devices come only from here, so that netlist and layout agree on them
    sizes.update(sizing_record.booster_sizes(record))
    return {"devices": Roles(sizes), "cmfb": cmfb_sizes(record["cmfb"], mim.load())}


def cmfb_sizes(values, kit):
    """Capacitor sides and switch halves of one switched-capacitor CMFB."""
    sizes = {"cc_side": _um(_side(values["cc_pf"], kit)), "cr_side": _um(_side(values["cr_pf"], kit)),
             "switch_l": _um(values["switch_l"])}
    for half in ("n", "p"):
        for part, value in _diffusion(float(values[f"switch_w_{half}"])).items():
            sizes[f"switch_{part}_{half}"] = value
    return sizes
