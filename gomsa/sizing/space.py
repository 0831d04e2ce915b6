"""The search box: each variable's allowed values, from the specification, the plan and the tables."""

import hashlib
import json
import math
from dataclasses import dataclass, fields

from gomsa import mim, tables
from gomsa.sizing import ota
from gomsa.sizing.design import FINGER_MIN_UM, IBIAS, Design
from gomsa.tables import grid

LENGTHS = grid.LENGTHS_UM
LENGTH_NAMES = ("l_in", "l_nsrc", "l_psrc", "l_pc", "l_nc", "l_ns", "l_bi")
GM_ID_NAMES = ("gm_id_in", "gm_id_nsrc", "gm_id_psrc", "gm_id_pc", "gm_id_nc", "gm_id_ns", "gm_id_bi")
GM_ID_STEP = 0.5
GM_ID_REACH = 40.0  # S/A, above any gm/ID of the tables
MARGIN_STEP_V = 0.01
SWITCH_STEP_UM = 1.0
SWITCH_NAMES = ("w_unity_um", "w_bottom_um", "w_feedback_um")
CMFB_SWITCH_NAMES = ("w_cmfb_n_um", "w_cmfb_p_um")
CAPACITOR_STEP_FF = 10.0
MIM_SIDE_MIN_UM = 2.0

# units of IBIAS: (least, step, its reason, how many of the variable share the supply row)
UNITS = {"tail_units": (2, 2, "one IBIAS for each input device", 1),
         "branch_units": (1, 1, "one IBIAS", 2),
         "booster_tail_units": (2, 2, "one IBIAS for each booster input device", 2),
         "booster_branch_units": (2, 1, "a fixed and a controlled sink in each booster branch", 4)}


class BoxError(ValueError):
    pass


@dataclass(frozen=True)
class Edge:
    value: float
    reason: str


@dataclass(frozen=True)
class Range:
    values: tuple
    low: Edge
    high: Edge


def _steps(low, high, step):
    count = int(math.floor((high - low) / step + 1e-9)) + 1
    return tuple(round(low + step * index, 6) for index in range(count))


def _gm_id_range(name, processes, tables_folder, nominal=ota.NOMINAL_BIAS):
    """The least gm/ID that keeps the device saturated at its nominal bias, and the greatest that the
    tables reach, at every grid length and process."""
    kinds, vds, vsb = nominal[name]
    low, high = 0.0, GM_ID_REACH
    for kind in kinds:
        for process in processes:
            table = tables.load(kind, process, tables_folder)
            for length in LENGTHS:
                reached = []
                for gm_id in _steps(GM_ID_STEP, GM_ID_REACH, GM_ID_STEP):
                    try:
                        point = table.at_gm_id(gm_id, length, vds, vsb)
                    except ValueError:
                        if reached:
                            break
                        continue
                    reached.append((gm_id, point.vdsat))
                saturated = [gm_id for gm_id, vdsat in reached if vdsat < vds]
                if not saturated:
                    raise BoxError(f"{name}: no gm/ID of {kind} at {process} and {length:g} um keeps VDS {vds:g} V "
                                   "above vdsat")
                low = max(low, min(saturated))
                high = min(high, reached[-1][0])
    if low > high:
        raise BoxError(f"{name}: no gm/ID is both saturated and inside the tables at every length and process")
    return Range(_steps(low, high, GM_ID_STEP),
                 Edge(low, f"the device leaves saturation at VDS {vds:g} V below it (tables)"),
                 Edge(high, "the tables' weak-inversion reach at every process (table grid)"))


def build(stage, loads, tables_folder):
    """The box of a stage: lengths on the table grid, gm/ID within the tables' saturated reach at every process,
    currents up to the supply row, headroom margin up to the supply, switches from the finger rule
    up to the width whose own capacitance equals the capacitors it drives, and the CMFB's capacitors and
    gates up to Cf."""
    n_tt = tables.load(ota.NFET, "tt", tables_folder)
    p_tt = tables.load(ota.PFET, "tt", tables_folder)
    processes = sorted({corner.process for corner in stage.corners})
    ranges = {}
    for name in LENGTH_NAMES:
        ranges[name] = Range(LENGTHS, Edge(LENGTHS[0], "the table grid, the kit's shortest length"),
                             Edge(LENGTHS[-1], "the table grid"))
    for name in GM_ID_NAMES:
        ranges[name] = _gm_id_range(name, processes, tables_folder)

    ranges.update(_units(stage, UNITS))
    ranges.update(_rest(stage, loads, n_tt, p_tt, ""))
    return Box(ranges)


def _units(stage, units):
    supply = stage.rows["supply_current"][1] * 1e-3
    ranges = {}
    for name, (least, step, reason, sharing) in units.items():
        most = math.floor(supply / IBIAS / sharing + 1e-9) // step * step
        if most < least:
            raise BoxError(f"{name}: the supply row of {supply * 1e3:g} mA leaves less than {least} units")
        ranges[name] = Range(tuple(range(least, most + 1, step)), Edge(least, reason),
                             Edge(most, f"the supply row, {supply * 1e3:g} mA"))
    return ranges


def _capacitors(least_ff, largest_ff, high_reason):
    least = math.ceil(least_ff / CAPACITOR_STEP_FF) * CAPACITOR_STEP_FF
    largest = math.floor(largest_ff / CAPACITOR_STEP_FF) * CAPACITOR_STEP_FF
    return Range(_steps(least, largest, CAPACITOR_STEP_FF),
                 Edge(least, f"the kit's least MIM square, {MIM_SIDE_MIN_UM:g} um"), Edge(largest, high_reason))


def _rest(stage, loads, n_tt, p_tt, cmfbs):
    """Headroom margin, the MDAC's switches and each CMFB's capacitors and gates, named with cmfbs."""
    ranges = {}
    vdd = min(corner.vdd for corner in stage.corners)
    headroom = stage.sizing["headroom_v"]
    room = min(vdd - (loads.vcm + loads.swing), loads.vcm - loads.swing) - headroom
    if room < 0:
        raise BoxError(f"the output range leaves no headroom at {vdd:g} V")
    ranges["margin_v"] = Range(_steps(0.0, room, MARGIN_STEP_V), Edge(0.0, "the specification's headroom"),
                               Edge(_steps(0.0, room, MARGIN_STEP_V)[-1],
                                    f"the supply, {vdd:g} V, less the output range and the headroom"))

    per_um = ota.switch(n_tt, p_tt, 1.0, loads.vcm, vdd)[1]
    widest = math.floor((loads.cs + loads.cf) / per_um / SWITCH_STEP_UM) * SWITCH_STEP_UM
    for name in SWITCH_NAMES:
        ranges[name] = Range(_steps(FINGER_MIN_UM, widest, SWITCH_STEP_UM), Edge(FINGER_MIN_UM, "the finger rule"),
                             Edge(widest, "the switch's own capacitance equals Cs + Cf"))

    # each CMFB's capacitors and gates, from the kit's least MIM square up to a capacitor as large as Cf
    smallest = mim.load().capacitance(MIM_SIDE_MIN_UM, MIM_SIDE_MIN_UM) * 1e15
    widest = math.floor(loads.cf / per_um / SWITCH_STEP_UM) * SWITCH_STEP_UM
    for cmfb in (("",) if not cmfbs else cmfbs):
        ranges[f"cmfb{cmfb}_ff"] = _capacitors(smallest, loads.cf * 1e15, "as large as Cf")
        for half in ("n", "p"):
            ranges[f"w_cmfb{cmfb}_{half}_um"] = Range(_steps(FINGER_MIN_UM, widest, SWITCH_STEP_UM),
                                                      Edge(FINGER_MIN_UM, "the finger rule"),
                                                      Edge(widest, "the gate's own capacitance equals Cf"))
    return ranges


# ota_ab: units of IBIAS as for the ota, and its own devices
TWO_STAGE_UNITS = {"tail_units": (2, 2, "one IBIAS for each input device", 1),
                   "branch_units": (1, 1, "one IBIAS", 2),
                   "out_units": (1, 1, "one IBIAS", 4),
                   "control_units": (1, 1, "one IBIAS", 4)}
TWO_STAGE_GM_ID = ("gm_id_in", "gm_id_nsrc", "gm_id_psrc", "gm_id_pc", "gm_id_nc", "gm_id_ns", "gm_id_on",
                   "gm_id_op", "gm_id_oc")
MIRROR_RATIOS = (1, 10)


def build_two_stage(stage, loads, tables_folder):
    """The box of ota_ab: the ota's rules for the devices they share, the class AB mirror ratio, both
    compensation capacitors up to Cs + Cf, and both CMFBs."""
    from gomsa.sizing import two_stage

    n_tt = tables.load(ota.NFET, "tt", tables_folder)
    p_tt = tables.load(ota.PFET, "tt", tables_folder)
    processes = sorted({corner.process for corner in stage.corners})
    ranges = {}
    for item in fields(two_stage.DesignAB):
        if item.name.startswith("l_"):
            ranges[item.name] = Range(LENGTHS, Edge(LENGTHS[0], "the table grid, the kit's shortest length"),
                                      Edge(LENGTHS[-1], "the table grid"))
    for name in TWO_STAGE_GM_ID:
        ranges[name] = _gm_id_range(name, processes, tables_folder, two_stage.NOMINAL_BIAS)
    ranges.update(_units(stage, TWO_STAGE_UNITS))
    low, high = MIRROR_RATIOS
    ranges["mirror_ratio"] = Range(tuple(range(low, high + 1)), Edge(low, "od as wide as op"),
                                   Edge(high, "od a tenth of op, where its pole nears the loop's crossing"))
    smallest = mim.load().capacitance(MIM_SIDE_MIN_UM, MIM_SIDE_MIN_UM) * 1e15
    for name in ("comp_n_ff", "comp_p_ff"):
        ranges[name] = _capacitors(smallest, (loads.cs + loads.cf) * 1e15, "as large as Cs + Cf")
    ranges.update(_rest(stage, loads, n_tt, p_tt, ("", "_out")))
    return Box(ranges, two_stage.DesignAB)


class Box:
    def __init__(self, ranges, design_class=Design):
        names = [item.name for item in fields(design_class)]
        if sorted(ranges) != sorted(names):
            raise BoxError("the box does not hold exactly the design's variables")
        self.ranges = {name: ranges[name] for name in names}
        self.design_class = design_class

    @property
    def names(self):
        return list(self.ranges)

    def values(self, name):
        return self.ranges[name].values

    def snap(self, name, value, up=False):
        """The allowed value nearest to value, or the least one not below it; clamped to the range."""
        allowed = self.values(name)
        if not math.isfinite(value):
            raise BoxError(f"{name} = {value} is not a number")
        if up:
            for candidate in allowed:
                if candidate >= value - 1e-9:
                    return candidate
            return allowed[-1]
        return min(allowed, key=lambda candidate: (abs(candidate - value), candidate))

    def index_of(self, name, value):
        for index, candidate in enumerate(self.values(name)):
            if math.isclose(candidate, value, rel_tol=0, abs_tol=1e-6):
                return index
        raise BoxError(f"{name} = {value} is not a value of the search box")

    def design(self, indices):
        return self.design_class(**{name: self.values(name)[index] for name, index in indices.items()})

    def indices(self, design):
        return {name: self.index_of(name, getattr(design, name)) for name in self.names}

    def edges(self, design):
        """[(variable, "low" or "high", value, reason)] of every edge that design touches."""
        touched = []
        for name, limits in self.ranges.items():
            value = getattr(design, name)
            for side, edge in (("low", limits.low), ("high", limits.high)):
                if math.isclose(value, edge.value, rel_tol=0, abs_tol=1e-6):
                    touched.append((name, side, value, edge.reason))
        return touched

    def as_dict(self):
        return {name: {"low": limits.low.value, "high": limits.high.value, "count": len(limits.values),
                       "low_edge": limits.low.reason, "high_edge": limits.high.reason}
                for name, limits in self.ranges.items()}

    def fingerprint(self):
        text = json.dumps({name: list(limits.values) for name, limits in self.ranges.items()}, sort_keys=True)
        return hashlib.sha256(text.encode()).hexdigest()
