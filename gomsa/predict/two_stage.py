import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from gomsa import predict, spec, spice, tables
from gomsa.predict import Figure, PredictError, loops
from gomsa.sizing import network, ota, record as sizing_record, search, two_stage, two_stage_figures

SUBCIRCUIT = "ota_ab"
HELD_GAIN = 100  # of the ideal loops on both CMFB nodes
X_LIMIT = 5e-3  # V, first-stage common mode from VXR in the held run (R4.4)
X_ERROR = "(v(x1.xa)+v(x1.xb))/2-v(x1.vxr)"
CURRENT_ROLES = ("on", "op", "oc")  # drain currents of side a in the refreshed run (R4.2)
CURRENT_TOLERANCE = 0.10  # relative
OUT_CM_TOLERANCE = 10e-3  # V
LOOP_CORNERS = ("ss_3v0", "ff_3v6")
CM_CORNER = "ff_3v6"
CM_RANGE = (1e3, 1e10, 50)  # Hz, Hz and points per decade
CM_OUTPUT = "cm.txt"


# CMFB DRIVES

def cmfb_drives(vcm, gain, x_offset=0.0):
    """Levels of both CMFB nodes: each reference plus gain times its sensed node's distance from the refresh
    level. A high gain makes ideal loops; at 1 they are the switched-capacitor CMFBs' steady state.
    x_offset (V) moves the first stage's target off VXR."""
    return [
        {"name": "cm1", "node": "x1.cmc1",
         "level": f"v(x1.vbcm1) + {gain:g}*((v(x1.xa)+v(x1.xb))/2 - (v(x1.vxr) {x_offset:+g}))"},
        {"name": "cm2", "node": "x1.cmc2", "level": f"v(x1.vbcm2) + {gain:g}*((v(outp)+v(outn))/2 - {vcm:g})"},
    ]


def current_name(instance):
    return f"@m.x1.x{instance['name']}.msky130_fd_pr__{instance['kind']}[id]"


def side_a(netlist_instances):
    """The side-a instance of every role of CURRENT_ROLES."""
    named = {item["name"]: item for item in netlist_instances}
    missing = [f"{role}_a" for role in CURRENT_ROLES if f"{role}_a" not in named]
    if missing:
        raise PredictError(f"the ota_ab netlist has no {', '.join(missing)}")
    return {role: named[f"{role}_a"] for role in CURRENT_ROLES}


# PREDICTION

def predicted_held(devices, design, corner, loads, tables_folder):
    """gm of every device role with ideal loops on both CMFB nodes, and the DC gain (dB) and GBW (Hz) of the
    held run's network."""
    bias = two_stage.bias(devices, corner, loads.vcm, tables_folder, held=True)
    points = bias.points
    n = tables.for_corner(ota.NFET, corner, tables_folder)
    p = tables.for_corner(ota.PFET, corner, tables_folder)

    # CMFB capacitors and switches as the sizer loads the phi2 state
    _conductance, c_switch1 = ota.switch(n, p, design.w_cmfb_n_um, bias.nodes["x"], corner.vdd, design.w_cmfb_p_um)
    _conductance, c_switch2 = ota.switch(n, p, design.w_cmfb_out_n_um, loads.vcm, corner.vdd,
                                         design.w_cmfb_out_p_um)
    c_first, c_out = design.cmfb_ff * 1e-15, design.cmfb_out_ff * 1e-15
    loads_on = {"Q": c_switch1 + c_first, "cc1": c_first, "cc2": c_out}
    bench = two_stage_figures.phi2_bench(points, design, loads_on, c_switch2 + c_out, loads.cs, loads.cf,
                                         loads.next_stage)
    frequencies = predict.ac_frequencies()
    gain = np.abs(network.open_loop_gain(bench, frequencies))
    return ({role: point.gm for role, point in points.items()}, predict.dc_gain_db(frequencies, gain),
            predict.gbw(frequencies, gain))


def sizer_figures(devices, design, corner, loads, tables_folder):
    return two_stage_figures.evaluate(devices, design, corner, loads, search.mismatch(), tables_folder)[0]


def common_mode_growth(frequencies, impedance, band=loops.BAND_HZ):
    """Largest real part (rad/s) of the poles of the common-mode impedance between the first frequency and
    band: the zeros of the fitted admittance that no pole of the fit cancels."""
    frequencies = np.asarray(frequencies, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if not np.all(np.isfinite(impedance)) or not np.all(impedance != 0):
        raise PredictError("common-mode run: the impedance is not all finite and nonzero")
    try:
        fit = loops.aaa(2j * math.pi * frequencies / loops.GHZ, 1 / impedance)
    except loops.LoopError as error:
        raise PredictError(f"common-mode run: {error}") from None
    poles = loops.uncancelled(fit.zeros(), fit.poles()) * loops.GHZ
    size = np.abs(poles)
    kept = poles[(size >= 2 * math.pi * frequencies[0]) & (size <= 2 * math.pi * band)]
    if not len(kept):
        raise PredictError(f"common-mode run: no pole between {frequencies[0]:g} Hz and {band:g} Hz")
    return float(np.max(kept.real))


# SIMULATION

def held_deck(corner, loads, netlist, netlist_instances, x_offset=0.0):
    return predict.deck(corner, None, loads, netlist, netlist_instances, subcircuit=SUBCIRCUIT,
                        cmfb=cmfb_drives(loads.vcm, HELD_GAIN, x_offset), prints=[X_ERROR])


def run_held(corner, loads, netlist, netlist_instances, runs, x_offset=0.0):
    """The phi2 run with ideal loops on both CMFB nodes: output voltages, gm of every instance, the AC gain."""
    folder = Path(runs) / f"{corner.name}_held"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / predict.OUTPUT).unlink(missing_ok=True)
    log = spice.run(folder, "predict.spice", held_deck(corner, loads, netlist, netlist_instances, x_offset),
                    error=PredictError)
    first_stage_error(corner, folder, log)
    return predict.parse(folder, log, netlist_instances, loads.vcm)


def first_stage_error(corner, folder, log):
    """The first stage's common mode from VXR (V) in a held run; beyond X_LIMIT the loop did not hold it."""
    error = predict._printed(log, X_ERROR, folder)
    if abs(error) > X_LIMIT:
        raise PredictError(f"{corner.name}: the first stage's common mode sits {error * 1e3:+.2f} mV from VXR "
                           f"in the held run, beyond {X_LIMIT * 1e3:g} mV")
    return error


def refreshed_deck(corner, loads, netlist, netlist_instances):
    currents = [current_name(instance) for instance in side_a(netlist_instances).values()]
    return predict.deck(corner, None, loads, netlist, [], subcircuit=SUBCIRCUIT, cmfb=cmfb_drives(loads.vcm, 1),
                        prints=currents, output=None)


def output_voltages(folder, log):
    """Differential output, held near zero by the DC paths, and output common mode of a run."""
    vod = predict._printed(log, "v(outp)-v(outn)", folder)
    if abs(vod) > predict.VOD_LIMIT:
        raise PredictError(f"{folder}: Vod = {vod * 1e3:.2f} mV, beyond {predict.VOD_LIMIT * 1e3:g} mV")
    return vod, predict._printed(log, "(v(outp)+v(outn))/2", folder)


def parse_refreshed(folder, log, netlist_instances):
    """Differential output, output common mode and the drain currents {role: A} of side a."""
    vod, common = output_voltages(folder, log)
    currents = {role: abs(predict._printed(log, current_name(instance), folder))
                for role, instance in side_a(netlist_instances).items()}
    return vod, common, currents


def run_refreshed(corner, loads, netlist, netlist_instances, runs):
    """The operating point with both CMFB nodes at their switched-capacitor steady state."""
    folder = Path(runs) / f"{corner.name}_refreshed"
    folder.mkdir(parents=True, exist_ok=True)
    log = spice.run(folder, "refreshed.spice", refreshed_deck(corner, loads, netlist, netlist_instances),
                    error=PredictError)
    return parse_refreshed(folder, log, netlist_instances)


def run_common_mode(corner, loads, switches, netlist, runs):
    """The phi2 network of the loop runs with the switched-capacitor CMFBs in place and a common-mode current
    into both outputs: output voltages and the common-mode impedance (ohm) of the outputs.

    Both CMFB nodes sit at their steady state through 1 GH inductors, which are open over the run, so each
    control node follows its sensed nodes through Cc and Cr as in phi2. The poles of the impedance are the
    closed-loop common-mode poles of the amplifier with both CMFB loops, the sizer's cm_phi2 poles."""
    folder = Path(runs) / f"{corner.name}_cm"
    try:
        log, (frequencies, impedance) = loops.run(corner, 2, loads, switches, netlist, folder, subcircuit=SUBCIRCUIT,
                                                  cmfb=cmfb_drives(loads.vcm, 1), common_mode=True,
                                                  frequency_range=CM_RANGE, output=CM_OUTPUT)
    except loops.LoopError as error:
        raise PredictError(str(error)) from None
    return (*output_voltages(folder, log), frequencies, impedance)


# COMPARISON

def compare_refreshed(corner, bias, simulated):
    """Drain currents of the class AB halves and the output common mode against the sizer's steady state."""
    _vod, common, currents = simulated
    figures = [Figure(corner.name, f"id {role}_a", bias.points[role].current, currents[role], "A", "ratio",
                      CURRENT_TOLERANCE) for role in CURRENT_ROLES]
    figures.append(Figure(corner.name, "out_cm", bias.nodes["out_cm"], common, "V", "difference", OUT_CM_TOLERANCE))
    return figures


def compare_loops(corner, sizer, simulated):
    """Crossing and margin of each loop from {phase: run}."""
    figures = []
    for phase, (_vod, _common, frequencies, gain) in simulated.items():
        loop = f"phi{phase}"
        try:
            crossing, margin = loops.margin(frequencies, gain)
        except loops.LoopError as error:
            raise PredictError(f"{corner.name} {loop} loop: {error}") from None
        figures += [
            Figure(corner.name, f"{loop}_crossing", sizer[f"{loop}_ugf_mhz"], crossing / 1e6, "MHz", "ratio",
                   loops.CROSSING_TOLERANCE),
            Figure(corner.name, f"{loop}_margin", sizer[f"{loop}_margin_deg"], margin, "deg", "difference",
                   loops.MARGIN_TOLERANCE_DEG),
        ]
    return figures


def compare_common_mode(corner, sizer, simulated):
    _vod, _common, frequencies, impedance = simulated
    growth = common_mode_growth(frequencies, impedance)
    return [Figure(corner.name, "cm_phi2_growth", sizer["cm_phi2_growth_mhz"], growth / (2 * math.pi) / 1e6,
                   "MHz", "stable")]


def check_two_stage(spec_path, sizing_path, plan_path, netlist, tables_folder, runs, jobs=None):
    stage = spec.load(spec_path)
    record = sizing_record.load(sizing_path)
    loads = search.loads_of(stage, search.load_plan(plan_path))
    netlist = Path(netlist)
    if not netlist.is_file():
        raise PredictError(f"{netlist}: ota_ab netlist not found; gomsa netlist ota_ab writes it")
    netlist_instances = predict.instances(netlist.read_text())
    side_a(netlist_instances)
    devices = predict.devices_of(record)
    try:
        design = two_stage.DesignAB.from_dict(record.get("design", {}))
    except (TypeError, ValueError) as error:
        raise PredictError(f"{sizing_path}: the record's design is not one of ota_ab ({error})") from None
    try:
        switches = loops.switches_of(record)
    except loops.LoopError as error:
        raise PredictError(str(error)) from None
    search.check_tables(stage, tables_folder)
    by_name = {corner.name: corner for corner in stage.corners}
    missing = [name for name in (*LOOP_CORNERS, CM_CORNER) if name not in by_name]
    if missing:
        raise PredictError(f"{spec_path}: no corner {', '.join(dict.fromkeys(missing))}")
    jobs = jobs or os.cpu_count() or 1
    count = 2 * len(stage.corners) + len(LOOP_CORNERS) * len(loops.PHASES) + 1
    with ThreadPoolExecutor(max_workers=min(jobs, count)) as pool:
        futures = {("cm", CM_CORNER): pool.submit(run_common_mode, by_name[CM_CORNER], loads, switches, netlist,
                                                  runs)}
        for name in LOOP_CORNERS:
            for phase in loops.PHASES:
                futures[name, f"phi{phase}"] = pool.submit(predict.run_loop, by_name[name], phase, loads, switches,
                                                           netlist, runs, SUBCIRCUIT,
                                                           cmfb_drives(loads.vcm, HELD_GAIN))
        for corner in stage.corners:
            futures[corner.name, "held"] = pool.submit(run_held, corner, loads, netlist, netlist_instances, runs)
            futures[corner.name, "refreshed"] = pool.submit(run_refreshed, corner, loads, netlist,
                                                            netlist_instances, runs)

        # the sizer's figures are found while ngspice runs
        predictions = {corner.name: predicted_held(devices, design, corner, loads, tables_folder)
                       for corner in stage.corners}
        steady = {corner.name: two_stage.bias(devices, corner, loads.vcm, tables_folder)
                  for corner in stage.corners}
        sizer = {name: sizer_figures(devices, design, by_name[name], loads, tables_folder)
                 for name in dict.fromkeys((*LOOP_CORNERS, CM_CORNER))}
        simulated = {key: future.result() for key, future in futures.items()}

    figures, outputs = [], {}
    for corner in stage.corners:
        held = simulated[corner.name, "held"]
        refreshed = simulated[corner.name, "refreshed"]
        figures += predict.compare(corner, predictions[corner.name], held)
        figures += compare_refreshed(corner, steady[corner.name], refreshed)
        outputs[corner.name] = held[:2]
        outputs[f"{corner.name} refreshed"] = refreshed[:2]
        if corner.name in LOOP_CORNERS:
            loop_runs = {phase: simulated[corner.name, f"phi{phase}"] for phase in loops.PHASES}
            figures += compare_loops(corner, sizer[corner.name], loop_runs)
            outputs.update({f"{corner.name} phi{phase}": result[:2] for phase, result in loop_runs.items()})
        if corner.name == CM_CORNER:
            figures += compare_common_mode(corner, sizer[corner.name], simulated["cm", CM_CORNER])
            outputs[f"{corner.name} cm"] = simulated["cm", CM_CORNER][:2]
    return figures, outputs
