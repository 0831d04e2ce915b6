import json
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import pytest

from conftest import run_ngspice
from gomsa import corners, spec
from gomsa.sizing.performance import OUTPUT_WIRING_F, SUMMING_WIRING_F
from gomsa.tables import sweep
from gomsa.tables.grid import DRAIN_DIFFUSION_UM

CASES = Path(__file__).parent / "cases" / "sizing"
RUNS = Path("build/runs/tests/sizing")
SIZING = Path("build/sizing/stage1.json")
PLAN = Path("build/plan/stage1.json")
NETLIST = Path("build/netlist/ota.spice")
CORNERS = {corner.name: corner for corner in corners.load()}
PHI1_WINDOW = spec.load("specs/stage1.toml").phi1_window_s
IBIAS = 10e-6
VCM = 1.5
SWING = 0.5  # V per side at full scale
LSB = 2.0 / 1024
# predicted node -> node of the ota instance
NODES = {"f": "x1.fa", "s": "x1.sa", "tail": "x1.tail", "gate_p": "x1.vgp", "gate_n": "x1.vgn",
         "cmc": "x1.cmc"}
NODE_TOLERANCE = 0.040  # V
SUPPLY_TOLERANCE = 0.05

# phi1 sample
SAMPLE_CORNER = "ss_3v0"
STEP = 200e-9
EDGE = 0.5e-9
SETTLED = 2e-6  # after the step
# Against reltol 1e-5 the sampled levels agree to 1 uV, so the figure to about 0.1 %. At
# reltol 1e-7 the run stops on the input edge with a timestep too small.
TOLERANCES = {"reltol": "1e-6", "vntol": "1e-9", "abstol": "1e-14", "chgtol": "1e-16"}
MAX_STEP = 50e-12
CM_GAIN = 0.01
CM_INTEGRAL = 10e-9  # A/V into 1 pF, a zero near 160 kHz
SAMPLE_RATIO = 1.5
SETTLED_SHARE = 0.1  # of the predicted sample error, left at the end of the run


OTA_LOOPS = [{"name": "", "node": "x1.cmc", "reference": "v(x1.vbcm)", "sensed": "(v(outp)+v(outn))/2",
              "level": VCM, "refreshed": False}]


def _render(name, netlist=NETLIST, **values):
    template = jinja2.Template((CASES / name).read_text(), trim_blocks=True, lstrip_blocks=True,
                               undefined=jinja2.StrictUndefined)
    return template.render(library=sweep.library(), netlist=netlist.resolve(), ibias=f"{IBIAS:g}",
                           vcm=VCM, **values)


def _printed(log, folder, name):
    found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise RuntimeError(f"{folder}: no {name} in the log")
    return float(found[1])


def _corner_args(corner):
    return {"corner": corner.name, "process": corner.process, "temp": f"{corner.temp:g}",
            "vdd": f"{corner.vdd:g}"}


@pytest.fixture(scope="module")
def record():
    for path in (SIZING, PLAN, NETLIST):
        if not path.is_file():
            pytest.fail(f"{path} is missing; `make build/netlist` writes the netlist from the sizing record")
    if NETLIST.stat().st_mtime < SIZING.stat().st_mtime:
        pytest.fail(f"{NETLIST} is older than {SIZING}; `make build/netlist` brings it up to date")
    return json.loads(SIZING.read_text())


# OPERATING POINT

def _operating_point(corner):
    folder = RUNS / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    deck = _render("op.spice.j2", nodes=NODES.values(), **_corner_args(corner))
    log = run_ngspice(folder, "op.spice", deck)
    voltages = {key: _printed(log, folder, f"v({node})") for key, node in NODES.items()}
    # the sense source carries the VDDA pin of the ota alone, IBIAS is drawn beside it
    supply = _printed(log, folder, "i(vsense)") + IBIAS
    return voltages, supply


@pytest.fixture(scope="module")
def operating_points(record):
    with ThreadPoolExecutor(max_workers=min(len(CORNERS), os.cpu_count() or 1)) as pool:
        futures = {name: pool.submit(_operating_point, corner) for name, corner in CORNERS.items()}
        return {name: future.result() for name, future in futures.items()}


@pytest.mark.parametrize("node", NODES)
@pytest.mark.parametrize("corner", CORNERS)
def test_node_matches_ngspice(record, operating_points, corner, node):
    predicted = record["corners"][corner]["nodes"][node]
    simulated = operating_points[corner][0][node]
    assert abs(predicted - simulated) <= NODE_TOLERANCE, \
        f"{corner} {node}: predicted {predicted:.4f} V, ngspice {simulated:.4f} V"


@pytest.mark.parametrize("corner", CORNERS)
def test_supply_matches_ngspice(record, operating_points, corner):
    predicted = record["corners"][corner]["figures"]["supply_ma"]
    simulated = operating_points[corner][1] * 1e3
    assert simulated == pytest.approx(predicted, rel=SUPPLY_TOLERANCE), \
        f"{corner} supply: predicted {predicted:.4f} mA, ngspice {simulated:.4f} mA"


# PHI1 SAMPLE

def _gates(prefix, pairs, sizes):
    gates = []
    for left, right in pairs:
        instance = {}
        for kind in ("n", "p"):
            width = sizes[f"w_{kind}"]
            area, perimeter = width * DRAIN_DIFFUSION_UM, 2 * (width + DRAIN_DIFFUSION_UM)
            instance[kind] = (f"w={width:g} l={sizes['l']:g} ad={area:g} as={area:g} "
                              f"pd={perimeter:g} ps={perimeter:g}")
        gates.append({"name": f"{prefix}_{left}", "left": left, "right": right, **instance})
    return gates


def _phi1_sample(record, corner, tolerances, folder, netlist=NETLIST, subcircuit="ota", loops=OTA_LOOPS):
    """The top-plate charge error (LSB) at the sample and at the end of the run, and the largest output
    excursion (V, half the differential output) before the sample."""
    folder.mkdir(parents=True, exist_ok=True)
    capacitors = json.loads(PLAN.read_text())["capacitors"]
    switches = record["switches"]
    times = {"before": STEP - 1e-9, "sample": STEP + PHI1_WINDOW, "settled": STEP + SETTLED}
    deck = _render("phi1.spice.j2", netlist, subcircuit=subcircuit, loops=loops, **_corner_args(corner),
                   **tolerances,
                   high=VCM + SWING, low=VCM - SWING, step=f"{STEP:g}", step_end=f"{STEP + EDGE:g}",
                   cm_gain=CM_GAIN, cm_integral=f"{CM_INTEGRAL:g}",
                   unity=_gates("xu", (("outp", "sumn"), ("outn", "sump")), switches["unity"]),
                   bottom=_gates("xb", (("botp", "inp"), ("botn", "inn")), switches["bottom"]),
                   array=f"{(capacitors['cs_pf'] + capacitors['cf_pf']) * 1e-12:g}",
                   summing_wiring=f"{SUMMING_WIRING_F:g}", output_wiring=f"{OUTPUT_WIRING_F:g}",
                   print_step="0.1n", stop=f"{STEP + SETTLED:g}", max_step=f"{MAX_STEP:g}",
                   times={label: f"{time:g}" for label, time in times.items()})
    log = run_ngspice(folder, "phi1.spice", deck)
    values = {(node, label): _printed(log, folder, f"{node}_{label}")
              for node in ("sump", "sumn", "botp", "botn") for label in times}

    # Top-plate charge error per side against the settled state, at the sample and at the end:
    #   (Cs + Cf) * (dV(sum) - dV(bottom)) + Cp * dV(sum)
    # with Cp the sizer's linear summing-node parasitic. The settled summing node is its level
    # before the step, since in phi1 it does not depend on the input, and the settled bottom
    # plate is the new input level. The figure is half the difference of the two sides, as the
    # sizer integrates the differential half circuit.
    array = (capacitors["cs_pf"] + capacitors["cf_pf"]) * 1e-12
    parasitic = record["corners"][corner.name]["figures"]["cp_pf"] * 1e-12
    levels = {"botp": VCM - SWING, "botn": VCM + SWING}
    figures = {}
    for label in ("sample", "settled"):
        errors = []
        for summing, bottom in (("sump", "botp"), ("sumn", "botn")):
            top = values[(summing, label)] - values[(summing, "before")]
            plates = values[(bottom, label)] - levels[bottom]
            errors.append(array * (top - plates) + parasitic * top)
        figures[label] = abs(errors[0] - errors[1]) / 2 / (capacitors["cf_pf"] * 1e-12) / LSB
    figures["excursion"] = max(abs(_printed(log, folder, name)) for name in ("swing_high", "swing_low"))
    return figures


@pytest.fixture(scope="module")
def phi1_sample(record):
    corner = CORNERS[SAMPLE_CORNER]
    return _phi1_sample(record, corner, TOLERANCES, RUNS / f"phi1_{corner.name}")


def test_phi1_sample_matches_ngspice(record, phi1_sample):
    predicted = record["corners"][SAMPLE_CORNER]["figures"]["phi1_sample_lsb"]
    simulated = phi1_sample["sample"]
    assert 1 / SAMPLE_RATIO <= simulated / predicted <= SAMPLE_RATIO, \
        f"{SAMPLE_CORNER} phi1 sample: predicted {predicted:.4g} LSB, ngspice {simulated:.4g} LSB"


def test_phi1_run_settles(record, phi1_sample):
    predicted = record["corners"][SAMPLE_CORNER]["figures"]["phi1_sample_lsb"]
    left = phi1_sample["settled"]
    assert left <= SETTLED_SHARE * predicted, \
        f"{SAMPLE_CORNER} phi1: {left:.4g} LSB of charge error left {SETTLED * 1e9:g} ns after the step"


# BOOSTER OFFSETS
# A booster's offset holds its node (F or S) apart on the two sides, and the
# sources or sinks turn that into an offset current. The sizer refers it to the
# input by their output conductance over gm1.

OFFSET_CORNER = "ss_3v0"
BOOSTER_OFFSET = 0.01  # V
OFFSET_RATIO = 1.5
# the first input device of each booster and the node its gate senses
BOOSTER_INPUTS = {"bp": ("XBP_IN_A BPFA FA ", "FA"), "bn": ("XBN_IN_A BNFA SA ", "SA")}


def _offset_netlist(folder, booster, offset):
    """The ota netlist with a source in series with one gate of the booster."""
    text = NETLIST.read_text()
    if booster is not None:
        line, node = BOOSTER_INPUTS[booster]
        if line not in text or ".ends ota" not in text:
            raise RuntimeError(f"{NETLIST}: no instance line starting {line!r}")
        text = text.replace(line, line.replace(f" {node} ", f" {node}OS "), 1)
        text = text.replace(".ends ota", f"VOFFSET {node}OS {node} {offset:g}\n.ends ota", 1)
    path = folder / "ota.spice"
    path.write_text(text)
    return path


def _booster_offset(booster):
    corner = CORNERS[OFFSET_CORNER]
    folder = RUNS / f"offset_{booster or 'none'}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = _offset_netlist(folder, booster, BOOSTER_OFFSET)
    template = jinja2.Template((CASES / "booster_offset.spice.j2").read_text(), trim_blocks=True,
                               lstrip_blocks=True, undefined=jinja2.StrictUndefined)
    deck = template.render(library=sweep.library(), netlist=netlist.resolve(), ibias=f"{IBIAS:g}", vcm=VCM,
                           booster=booster or "no", offset=BOOSTER_OFFSET, **_corner_args(corner))
    log = run_ngspice(folder, "offset.spice", deck)
    return _printed(log, folder, "v(inp)-v(inn)")


@pytest.fixture(scope="module")
def booster_offsets(record):
    with ThreadPoolExecutor(max_workers=min(3, os.cpu_count() or 1)) as pool:
        futures = {booster: pool.submit(_booster_offset, booster) for booster in (None, "bp", "bn")}
        return {booster: future.result() for booster, future in futures.items()}


@pytest.mark.parametrize("booster", ["bp", "bn"])
def test_booster_offset_reaches_the_input_as_predicted(record, booster_offsets, booster):
    points = record["corners"][OFFSET_CORNER]["devices"]
    conductance = points["src"]["gds_us"] + points["in"]["gds_us"] if booster == "bp" else points["sink"]["gds_us"]
    predicted = conductance / points["in"]["gm_us"]
    simulated = abs(booster_offsets[booster] - booster_offsets[None]) / BOOSTER_OFFSET
    assert 1 / OFFSET_RATIO <= simulated / predicted <= OFFSET_RATIO, \
        f"{OFFSET_CORNER} {booster} booster offset to the input: predicted {predicted:.4g}, ngspice {simulated:.4g}"
