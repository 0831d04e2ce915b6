"""Search variables of the OTA and the device sizes they give."""

import math
from dataclasses import asdict, dataclass, fields

from gomsa.files import check_keys

IBIAS = 10e-6  # A into the pin; every current is a whole multiple of it
FINGER_MAX_UM = 10.0  # the width of the tables
FINGER_MIN_UM = 5.0  # narrower fingers leave the width-scaled tables (table finding T4)
SWITCH_L_UM = 0.5
REFERENCE_UNITS = 1  # each bias leg carries one IBIAS
CMFB_TAIL_UNITS = 2  # each tail of a booster's common-mode pairs
CMFB_MIRROR = {"l": 1.0, "gm_id": 8.0}  # the PMOS diode and mirror inside each booster CMFB
CMFB_SINK = {"l": 1.0, "gm_id": 10.0}  # the controlled sinks and their NMOS diode, short for a fast inner node
CMFB_SHARE = 2  # a booster's CMFB sets about half of its sinks' current
CMFB_PAIR = {"l": 2.0, "gm_id": 10.0}  # the booster CMFB pairs, outside the search


class Variables:
    """A search point's variables, read from and written to the record."""

    @classmethod
    def from_dict(cls, data):
        check_keys(data, [field.name for field in fields(cls)], "design", ValueError)
        return cls(**data)

    def as_dict(self):
        return asdict(self)


@dataclass(frozen=True)
class Design(Variables):
    """One point of the search: lengths (um), inversion levels (gm/ID in S/A), currents and switches."""
    l_in: float
    gm_id_in: float
    l_nsrc: float  # NMOS mirrors: tails, booster sinks, bias legs
    gm_id_nsrc: float
    l_psrc: float  # PMOS mirrors: main sources, booster sources, BN tail
    gm_id_psrc: float
    l_pc: float  # PMOS cascodes, main and boosters
    gm_id_pc: float
    l_nc: float  # NMOS cascodes, main and boosters
    gm_id_nc: float
    l_ns: float  # main NMOS sinks, set by the switched-capacitor CMFB
    gm_id_ns: float
    l_bi: float  # booster input pairs
    gm_id_bi: float
    tail_units: int  # main tail, in IBIAS
    branch_units: int  # each main output branch
    booster_tail_units: int
    booster_branch_units: int
    margin_v: float  # extra headroom of sources and sinks above the specification's
    w_unity_um: float  # unity-gain switches (each half of the transmission gate)
    w_bottom_um: float  # bottom-plate sampling and DAC switches
    w_feedback_um: float  # Cf to the output in phi2
    cmfb_ff: float  # main CMFB, each sense capacitor Cc and each refresh capacitor Cr
    w_cmfb_n_um: float  # main CMFB transmission gates, NMOS half
    w_cmfb_p_um: float  # and PMOS half

    @property
    def lengths(self):
        return {field.name: getattr(self, field.name) for field in fields(self) if field.name.startswith("l_")}


def fingers(width_um):
    """Finger count and finger width of a device of total width width_um."""
    count = max(1, math.ceil(width_um / FINGER_MAX_UM - 1e-9))
    return count, width_um / count
