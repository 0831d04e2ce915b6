"""The ota clocked in its MDAC network, judged by its output common mode at the end of each phase."""

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from gomsa import spice
from gomsa.predict import loops
from gomsa.sizing.design import IBIAS
from gomsa.sizing.performance import OUTPUT_WIRING_F, SUMMING_WIRING_F
from gomsa.tables import sweep
from gomsa.templates import environment

CORNERS = ("ss_3v0", "ff_3v6")
PERIODS = 24
LEAST_PERIODS = 20
CM_TOLERANCE = 0.020  # V, from VCM
INPUT = 0.4  # V, differential, its sign alternating each period
EDGE = 0.5e-9  # s, every clock edge
PHI1_LATE = 0.01  # of the period, from the fall of PHI1E to the fall of PHI1
PHI2_LATE = 0.005  # of the period, from the read to the fall of PHI2
AHEAD = 0.1e-9  # s, the end of phi1 is read this far ahead of the fall of PHI1E
INPUT_EDGE = 0.2e-9  # s, either side of the period's start
PRINT_STEP = 0.1e-9
MAX_STEP = 50e-12
# Against reltol 1e-5 every common mode of the committed design at ss_3v0 agrees to 0.2 mV.
RELTOL = 1e-4
DECK = "clocked.spice"
SERIES = "series.txt"
NAMES = {"phi1": "cm phi1 end", "phi2": "cm phi2 end"}


@dataclass(frozen=True)
class Period:
    phi1: float  # V, output common mode just before PHI1E falls
    phi2: float  # V, output common mode at the read
    cmc: float  # V, the CMFB node at the read


def _predict():
    # gomsa.predict imports this module, so it is imported on use
    from gomsa import predict
    return predict


@cache
def _environment():
    return environment("gomsa.predict")


def _gate(name, left, right, phase, sizes, scale=1.0):
    return {"name": name, "left": left, "right": right, "phase": phase, **loops.gate(sizes, scale)}


def gates(switches, next_scale):
    """Switches of the MDAC network around the ota, from the sizing record."""
    try:
        unity, bottom, feedback = switches["unity"], switches["bottom"], switches["feedback"]
        items = [_gate("up", "outn", "sump", "phi1e", unity), _gate("un", "outp", "sumn", "phi1e", unity)]
        for side, source, dac, output in (("p", "inp", "dacp", "outn"), ("n", "inn", "dacn", "outp")):
            items += [_gate(f"s1{side}", f"bs{side}", source, "phi1", bottom),
                      _gate(f"f1{side}", f"bf{side}", source, "phi1", bottom),
                      _gate(f"s2{side}", f"bs{side}", dac, "phi2", bottom),
                      _gate(f"f2{side}", f"bf{side}", output, "phi2", feedback)]
        for side in ("p", "n"):
            items += [_gate(f"x2{side}", f"out{side}", f"z{side}", "phi2", bottom, next_scale),
                      _gate(f"x1{side}", f"z{side}", f"pre{side}", "phi1", bottom, next_scale)]
    except (KeyError, TypeError):
        raise _predict().PredictError("the sizing record's switches lack a unity, bottom or feedback "
                                      "w_n, w_p or l") from None
    return items


def edges(stage):
    """Rise and fall of each clock in its period (s)."""
    period, clock = stage.period_s, stage.clock
    return {"phi1": (0.0, (clock["phi1e_fall"] + PHI1_LATE) * period),
            "phi1e": (0.0, clock["phi1e_fall"] * period),
            "phi2": (clock["phi2_rise"] * period, (clock["read"] + PHI2_LATE) * period)}


def _clocks(stage, vdd):
    period = stage.period_s
    clocks = []
    for name, (rise, fall) in edges(stage).items():
        # a clock that is high from the start pulses low from its fall to the next period
        if rise == 0:
            levels, delay, width = (vdd, 0), fall, period - fall - EDGE
        else:
            levels, delay, width = (0, vdd), rise, fall - rise - EDGE
        for suffix, (initial, pulsed) in (("", levels), ("b", levels[::-1])):
            clocks.append({"name": name + suffix, "initial": f"{initial:g}", "pulsed": f"{pulsed:g}",
                           "delay": f"{delay:g}", "width": f"{width:g}"})
    return clocks


def _sources(stage, loads, periods):
    period = stage.period_s
    levels = {"inp": INPUT / 2, "inn": -INPUT / 2, "dacp": loads.swing, "dacn": -loads.swing}
    sources = []
    for node, level in levels.items():
        points = []
        for number in range(periods):
            sign = 1 if number % 2 == 0 else -1
            for time in (number * period + INPUT_EDGE, (number + 1) * period - INPUT_EDGE):
                points.append((f"{time:g}", f"{loads.vcm + sign * level:g}"))
        sources.append({"node": node, "points": points})
    return sources


def read_times(stage, periods):
    """Where each period's phi1 and phi2 ends are read (s)."""
    period, clock = stage.period_s, stage.clock
    return [(number * period + clock["phi1e_fall"] * period - AHEAD, number * period + clock["read"] * period)
            for number in range(periods)]


def _periods_checked(periods):
    if periods < LEAST_PERIODS:
        raise _predict().PredictError(f"{periods} clock periods are too few for the common mode to settle; "
                                      f"the clocked run takes at least {LEAST_PERIODS}")
    return periods


def deck(corner, stage, loads, record, netlist, periods=PERIODS):
    predict = _predict()
    periods = _periods_checked(periods)
    try:
        cmc = float(record["corners"][corner.name]["nodes"]["cmc"])
    except (KeyError, TypeError, ValueError):
        raise predict.PredictError(f"the sizing record has no predicted nodes.cmc at {corner.name}") from None
    if "switches" not in record:
        raise predict.PredictError("the sizing record has no switches")
    return _environment().get_template("clocked.spice.j2").render(
        corner=corner.name, process=corner.process, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
        library=sweep.library(), netlist=Path(netlist).resolve(), reltol=f"{RELTOL:g}", ibias=f"{IBIAS:g}",
        vcm=f"{loads.vcm:g}", edge=f"{EDGE:g}", period=f"{stage.period_s:g}", clocks=_clocks(stage, corner.vdd),
        sources=_sources(stage, loads, periods), summing_wiring=f"{SUMMING_WIRING_F:g}",
        output_wiring=f"{OUTPUT_WIRING_F:g}", cs=f"{loads.cs:g}", cf=f"{loads.cf:g}", load=f"{loads.next_stage:g}",
        precharge={"p": f"{loads.vcm - loads.swing:g}", "n": f"{loads.vcm + loads.swing:g}"},
        gates=gates(record["switches"], loads.next_scale), cmc=f"{cmc:.4f}", print_step=f"{PRINT_STEP:g}",
        stop=f"{periods * stage.period_s:g}", max_step=f"{MAX_STEP:g}",
        periods=[{"phi1": f"{phi1:g}", "phi2": f"{phi2:g}"} for phi1, phi2 in read_times(stage, periods)])


def parse(folder, log, periods=PERIODS):
    """The output common mode and V(CMC) of every period of one run."""
    periods = _periods_checked(periods)
    printed = _predict()._printed
    return [Period(*(printed(log, f"{name}_{number}", folder) for name in ("cm_phi1", "cm_phi2", "cmc")))
            for number in range(periods)]


def lines(corner, series):
    rows = [f"{corner:8} {'period':>6} {'cm phi1 end':>12} {'cm phi2 end':>12} {'V(CMC)':>9}"]
    rows += [f"{corner:8} {number:6d} {item.phi1:12.4f} {item.phi2:12.4f} {item.cmc:9.4f}"
             for number, item in enumerate(series)]
    return rows


def run(corner, stage, loads, record, netlist, runs, periods=PERIODS):
    folder = Path(runs) / f"clocked_{corner.name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / SERIES).unlink(missing_ok=True)
    log = spice.run(folder, DECK, deck(corner, stage, loads, record, netlist, periods),
                    error=_predict().PredictError)
    series = parse(folder, log, periods)
    (folder / SERIES).write_text("\n".join(lines(corner.name, series)) + "\n")
    return series


def figures(corner, vcm, series):
    """The last period's common mode at the end of each phase, each against VCM."""
    predict = _predict()
    if not series:
        raise predict.PredictError(f"{corner}: the clocked run has no period")
    last = series[-1]
    return [predict.Figure(corner, NAMES[phase], vcm, getattr(last, phase), "V", "difference", CM_TOLERANCE)
            for phase in NAMES]


def check(stage, loads, record, netlist, runs, jobs=None, periods=PERIODS):
    """Figures of the last period at each corner, and every period's series by corner."""
    predict = _predict()
    periods = _periods_checked(periods)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise predict.PredictError(f"{netlist}: ota netlist not found; gomsa netlist ota writes it")
    by_name = {corner.name: corner for corner in stage.corners}
    missing = [name for name in CORNERS if name not in by_name]
    if missing:
        raise predict.PredictError(f"{stage.limits}: no corner {', '.join(missing)} for the clocked run")
    jobs = jobs or os.cpu_count() or 1
    with ThreadPoolExecutor(max_workers=min(jobs, len(CORNERS))) as pool:
        futures = {name: pool.submit(run, by_name[name], stage, loads, record, netlist, runs, periods)
                   for name in CORNERS}
        series = {name: future.result() for name, future in futures.items()}
    found = []
    for name in CORNERS:
        found += figures(name, loads.vcm, series[name])
    return found, series
