"""The sizer's predictions of the sized OTA against ngspice at every corner."""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gomsa import spec, spice, tables
from gomsa.predict import clocked, loops
from gomsa.sizing import network, ota, performance, record as sizing_record, search
from gomsa.sizing.design import IBIAS, Design
from gomsa.tables import sweep
from gomsa.templates import environment

GM_TOLERANCE = 0.20  # relative
GAIN_TOLERANCE_DB = 3.0
GBW_TOLERANCE = 0.20
VOD_LIMIT = 10e-3  # V, differential output from its set level at the operating point
VCM_LIMIT = 20e-3  # V, output common mode from VCM
DC_HZ = 10.0  # where the AC run reads the DC gain, as the ota_dc bench of the plan
# Gain times frequency at 1 MHz, on the single-pole slope, is the GBW. The
# unity crossing itself sits near the zero that Cf feeds forward (gm/Cf).
GBW_HZ = 1e6
AC_START, AC_STOP, AC_POINTS = 1.0, 1e10, 20
OUTPUT = "gain.txt"
# transistor instances of the ota; the CMFB switches (SW_) are not predicted
INSTANCE = re.compile(r"^X(\S+) (?:\S+ ){4}sky130_fd_pr__(\S+)", re.MULTILINE)
SUFFIX = re.compile(r"_(a|b)$")
REFERENCE_SIDE = re.compile(r"_(ar|br)$")  # the reference side of a booster's common-mode pairs

_ENV = environment("gomsa.predict")


class PredictError(ValueError):
    pass


@dataclass(frozen=True)
class Figure:
    corner: str
    name: str  # "gm <device>", "dc_gain", "gbw", ...
    predicted: float
    simulated: float
    unit: str
    # "ratio": simulated over predicted within 1 +- tolerance; "difference": within +- tolerance in the
    # figure's unit; "floor": simulated at or above tolerance, whatever the prediction; "stable": a growth
    # rate, failing when the simulated one is at or above zero and the predicted one below it
    judge: str = "ratio"
    tolerance: float = GM_TOLERANCE

    def __post_init__(self):
        if self.judge not in ("ratio", "difference", "floor", "stable"):
            raise PredictError(f"{self.name}: no judge {self.judge!r}")

    @property
    def ratio(self):
        return self.simulated / self.predicted

    @property
    def comparison(self):
        """Simulated over predicted, their difference, or the simulated figure against its floor."""
        if self.judge == "difference":
            return f"{self.simulated - self.predicted:+.4g} {self.unit}".rstrip()
        if self.judge == "floor":
            return f">= {self.tolerance:g}"
        if self.judge == "stable":
            return "< 0" if self.simulated < 0 else ">= 0"
        return f"{self.ratio:.4f}"

    @property
    def error(self):
        """How far outside its tolerance, as a fraction of it; 1 or less passes."""
        if self.judge == "difference":
            return abs(self.simulated - self.predicted) / self.tolerance
        if self.judge == "floor":
            return self.tolerance / self.simulated if self.simulated > 0 else math.inf
        if self.judge == "stable":
            unstable = self.simulated >= 0 > self.predicted
            return math.inf if unstable or not math.isfinite(self.simulated + self.predicted) else 0.0
        return abs(self.ratio - 1) / self.tolerance

    @property
    def passed(self):
        return self.error <= 1


def worst(figures):
    """The figure farthest outside its tolerance, the first of equals."""
    if not figures:
        raise PredictError("no figure to judge")
    return max(figures, key=lambda figure: figure.error)


# PREDICTION

def devices_of(record):
    """Devices of the sizing record as the sizer built them."""
    found = {}
    for name, entry in record["devices"].items():
        try:
            found[name] = ota.Device(name, entry["kind"], float(entry["l"]), float(entry["w"]),
                                     float(entry["current_ua"]) * 1e-6, int(entry["count"]))
        except (KeyError, TypeError, ValueError):
            raise PredictError(f"the sizing record's device {name} lacks a kind, l, w, current or count") from None
    return found


def predicted(devices, cmfb, corner, stage, loads, tables_folder):
    """Predicted gm of every device role, and the loop's DC gain (dB) and GBW (Hz) in the deck's network."""
    bias = ota.bias(devices, corner, loads.vcm, tables_folder)
    points = bias.points
    bench = network.phi2_bench(points, (cmfb["cc_pf"] + cmfb["cr_pf"]) * 1e-12, loads.cs, loads.cf,
                               loads.next_stage)
    frequencies = ac_frequencies()
    gain = np.abs(network.open_loop_gain(bench, frequencies))
    return {role: point.gm for role, point in points.items()}, dc_gain_db(frequencies, gain), gbw(frequencies, gain)


def sizer_figures(devices, design, corner, loads, tables_folder):
    """The sizer's own figures at one corner: loop crossings, margins and dampings, gain at the swing ends."""
    return performance.evaluate(devices, design, corner, loads, search.mismatch(), tables_folder)[0]


def ac_frequencies():
    decades = math.log10(AC_STOP / AC_START)
    return np.logspace(math.log10(AC_START), math.log10(AC_STOP), int(round(decades * AC_POINTS)) + 1)


def _at(frequencies, gain, frequency):
    index = int(np.argmin(np.abs(np.log(frequencies / frequency))))
    if abs(math.log10(frequencies[index] / frequency)) > 0.01:
        raise PredictError(f"the AC run has no point at {frequency:g} Hz")
    return gain[index]


def dc_gain_db(frequencies, gain):
    return 20 * math.log10(_at(frequencies, gain, DC_HZ))


def gbw(frequencies, gain):
    return GBW_HZ * _at(frequencies, gain, GBW_HZ)


# SIMULATION

def instances(netlist_text):
    found = [{"name": name.lower(), "kind": kind} for name, kind in INSTANCE.findall(netlist_text)
             if kind in ("nfet_g5v0d10v5", "pfet_g5v0d10v5") and not name.startswith("SW_")]
    if not found:
        raise PredictError("the ota netlist has no transistor")
    return found


def deck(corner, stage, loads, netlist, netlist_instances, level=0.0, subcircuit="ota", cmfb=None, prints=(),
         output=OUTPUT):
    """The phi2 deck with its differential output held at level (V) by the DC paths; cmfb as loops.deck takes
    it, prints the further expressions of the operating point, and no AC run when output is None."""
    return _ENV.get_template("predict.spice.j2").render(
        corner=corner.name, process=corner.process, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
        library=sweep.library(), netlist=Path(netlist).resolve(), ibias=f"{IBIAS:g}", vcm=f"{loads.vcm:g}",
        cs=f"{loads.cs:g}", cf=f"{loads.cf:g}", load=f"{loads.next_stage:g}", instances=netlist_instances,
        level=f"{level:+g}", level_p=f"{level / 2:g}", level_n=f"{-level / 2 + 0.0:g}", subcircuit=subcircuit,
        cmfb=loops.ota_cmfb(loads.vcm) if cmfb is None else cmfb, prints=prints,
        points_per_decade=AC_POINTS, start=f"{AC_START:g}", stop=f"{AC_STOP:g}", output=output)


def _printed(log, name, folder):
    found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise PredictError(f"{folder}: no {name} in the ngspice log")
    try:
        value = float(found[1])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise PredictError(f"{folder}: {name} = {found[1]} is not a number")
    return value


def operating_point(folder, log, vcm, level=0.0):
    """Differential output and output common mode of a run, held to level and to VCM."""
    vod = _printed(log, "v(outp)-v(outn)", folder)
    common = _printed(log, "(v(outp)+v(outn))/2", folder)
    if abs(vod - level) > VOD_LIMIT or abs(common - vcm) > VCM_LIMIT:
        raise PredictError(f"{folder}: the operating point is off: Vod = {vod * 1e3:.2f} mV against "
                           f"{level * 1e3:g} mV, output common mode {common:.4f} V against {vcm:g} V (limits "
                           f"{VOD_LIMIT * 1e3:g} mV and {VCM_LIMIT * 1e3:g} mV)")
    return vod, common


def parse(folder, log, netlist_instances, vcm, level=0.0):
    """Output voltages, gm of every instance and the AC gain of one run."""
    vod, common = operating_point(folder, log, vcm, level)
    gm = {item["name"]: _printed(log, f"@m.x1.x{item['name']}.msky130_fd_pr__{item['kind']}[gm]", folder)
          for item in netlist_instances}
    try:
        frequencies, gain = loops.read(folder / OUTPUT)
    except loops.LoopError as error:
        raise PredictError(str(error)) from None
    gain = np.abs(gain)
    return vod, common, gm, frequencies, gain


def run(corner, stage, loads, netlist, netlist_instances, runs, level=0.0):
    """The phi2 run at one output level; the run at 0 V keeps the corner's own folder."""
    name = corner.name if level == 0 else f"{corner.name}_{'high' if level > 0 else 'low'}"
    folder = Path(runs) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / OUTPUT).unlink(missing_ok=True)
    log = spice.run(folder, "predict.spice", deck(corner, stage, loads, netlist, netlist_instances, level),
                    error=PredictError)
    return parse(folder, log, netlist_instances, loads.vcm, level)


def run_loop(corner, phase, loads, switches, netlist, runs, subcircuit="ota", cmfb=None):
    """Output voltages and loop gain of one loop-gain run."""
    folder = Path(runs) / f"{corner.name}_phi{phase}"
    try:
        log, (frequencies, gain) = loops.run(corner, phase, loads, switches, netlist, folder, subcircuit=subcircuit,
                                             cmfb=cmfb)
    except loops.LoopError as error:
        raise PredictError(str(error)) from None
    vod, common = operating_point(folder, log, loads.vcm)
    return vod, common, frequencies, gain


# COMPARISON

def compare(corner, predicted_figures, simulated):
    gm_roles, gain_db, bandwidth = predicted_figures
    _vod, _common, gm, frequencies, gain = simulated
    figures = []
    for instance, value in gm.items():
        role = REFERENCE_SIDE.sub("_ref", SUFFIX.sub("", instance))
        if role not in gm_roles:
            raise PredictError(f"{corner.name}: no prediction for device {instance} (role {role})")
        figures.append(Figure(corner.name, f"gm {instance}", gm_roles[role], value, "S"))
    figures.append(Figure(corner.name, "dc_gain", gain_db, dc_gain_db(frequencies, gain), "dB", "difference",
                          GAIN_TOLERANCE_DB))
    figures.append(Figure(corner.name, "gbw", bandwidth, gbw(frequencies, gain), "Hz", "ratio", GBW_TOLERANCE))
    return figures


def compare_swing(corner, sizer, simulated):
    """Gain at 10 Hz at each end of the swing against the sizer's gain at the ends, from {level: run}."""
    figures = []
    for level, (_vod, _common, _gm, frequencies, gain) in simulated.items():
        figures.append(Figure(corner.name, f"dc_gain {level:+g}V", sizer["dc_gain_end_db"],
                              dc_gain_db(frequencies, gain), "dB", "difference", GAIN_TOLERANCE_DB))
    return figures


def compare_loops(corner, sizer, simulated, floor):
    """Crossing, margin and least damping of each loop, and the lesser margin, from {phase: run}."""
    figures, margins = [], {}
    for phase, (_vod, _common, frequencies, gain) in simulated.items():
        loop = f"phi{phase}"
        try:
            crossing, margin = loops.margin(frequencies, gain)
            damping, _frequency = loops.closed_loop_damping(frequencies, gain)
        except loops.LoopError as error:
            raise PredictError(f"{corner.name} {loop} loop: {error}") from None
        margins[loop] = margin
        figures += [
            Figure(corner.name, f"{loop}_crossing", sizer[f"{loop}_ugf_mhz"], crossing / 1e6, "MHz", "ratio",
                   loops.CROSSING_TOLERANCE),
            Figure(corner.name, f"{loop}_margin", sizer[f"{loop}_margin_deg"], margin, "deg", "difference",
                   loops.MARGIN_TOLERANCE_DEG),
            Figure(corner.name, f"{loop}_damping", sizer[f"{loop}_damping"], damping, "", "floor", floor),
        ]
    loop, margin = loops.lesser(margins)
    predicted_margin = min(sizer[f"{name}_margin_deg"] for name in margins)
    figures.append(Figure(corner.name, f"phase_margin {loop}", predicted_margin, margin, "deg", "difference",
                          loops.MARGIN_TOLERANCE_DEG))
    return figures


def check(spec_path, sizing_path, plan_path, netlist, tables_folder, runs, jobs=None, report=print):
    stage = spec.load(spec_path)
    record = sizing_record.load(sizing_path)
    loads = search.loads_of(stage, search.load_plan(plan_path))
    netlist = Path(netlist)
    if not netlist.is_file():
        raise PredictError(f"{netlist}: ota netlist not found; gomsa netlist ota writes it")
    netlist_instances = instances(netlist.read_text())
    devices = devices_of(record)
    design = Design.from_dict(record.get("design", {}))
    switches = loops.switches_of(record)
    floor = stage.sizing.get("loop_damping")
    if not isinstance(floor, (int, float)) or not floor > 0:
        raise PredictError(f"{spec_path}: no positive sizing.loop_damping")
    search.check_tables(stage, tables_folder)
    ends = (2 * loads.swing, -2 * loads.swing)
    by_name = {corner.name: corner for corner in stage.corners}
    missing = [name for name in clocked.CORNERS if name not in by_name]
    if missing:
        raise PredictError(f"{stage.limits}: no corner {', '.join(missing)} for the clocked run")
    jobs = jobs or os.cpu_count() or 1
    count = len(stage.corners) * (1 + len(ends) + len(loops.PHASES)) + len(clocked.CORNERS)
    with ThreadPoolExecutor(max_workers=min(jobs, count)) as pool:
        # the clocked runs are the longest, so they go first
        futures = {("clocked", name): pool.submit(clocked.run, by_name[name], stage, loads, record, netlist, runs)
                   for name in clocked.CORNERS}
        for corner in stage.corners:
            futures[corner.name, "centre"] = pool.submit(run, corner, stage, loads, netlist, netlist_instances,
                                                            runs)
            for level in ends:
                futures[corner.name, level] = pool.submit(run, corner, stage, loads, netlist, [], runs, level)
            for phase in loops.PHASES:
                futures[corner.name, f"phi{phase}"] = pool.submit(run_loop, corner, phase, loads, switches,
                                                                  netlist, runs)
        # the sizer's figures take seconds a corner, so they are found while ngspice runs
        predictions = {corner.name: predicted(devices, record["cmfb"], corner, stage, loads, tables_folder)
                       for corner in stage.corners}
        sizer = {corner.name: sizer_figures(devices, design, corner, loads, tables_folder)
                 for corner in stage.corners}
        simulated = {key: future.result() for key, future in futures.items()}
    figures, outputs = [], {}
    for corner in stage.corners:
        centre = simulated[corner.name, "centre"]
        swing = {level: simulated[corner.name, level] for level in ends}
        loop_runs = {phase: simulated[corner.name, f"phi{phase}"] for phase in loops.PHASES}
        figures += compare(corner, predictions[corner.name], centre)
        figures += compare_swing(corner, sizer[corner.name], swing)
        figures += compare_loops(corner, sizer[corner.name], loop_runs, floor)
        outputs[corner.name] = centre[:2]
        outputs.update({f"{corner.name} {level:+g}V": result[:2] for level, result in swing.items()})
        outputs.update({f"{corner.name} phi{phase}": result[:2] for phase, result in loop_runs.items()})
    for name in clocked.CORNERS:
        figures += clocked.figures(name, loads.vcm, simulated["clocked", name])
    return figures, outputs
