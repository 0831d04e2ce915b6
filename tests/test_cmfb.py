import json
from pathlib import Path

import numpy as np
import pytest

from gomsa import corners, tables
from gomsa.sizing import cmfb, ota, performance

ROOT = Path(__file__).parents[1]
RECORD = ROOT / "build" / "sizing" / "stage1.json"
TABLES = ROOT / "build" / "tables"
CORNERS = {corner.name: corner for corner in corners.load(ROOT / "signoff" / "mdac.limits.toml")}
SIDE = 1e-15  # F, a gate's coupling into each side in the hand cases


def _gate(conductance, level=-0.1):
    """A gate of constant coupling into each side and a given conductance, for the hand cases. At a level
    below the gate's whole swing it conducts throughout the edge."""
    count = cmfb.STEPS + 1
    into = np.full(count, -SIDE * 3.0 / cmfb.EDGE_S)
    coupling = np.full(count, SIDE)
    overdrive = np.linspace(0.0, 3.6, 73)
    return cmfb.Gate(level, into, coupling, 0.0, overdrive, np.full(73, conductance), np.zeros(73))


@pytest.fixture(scope="module")
def corner_tables():
    corner = CORNERS["tt_3v0"]
    return tables.for_corner(ota.NFET, corner, TABLES), tables.for_corner(ota.PFET, corner, TABLES), corner


# HAND CASES

def test_an_open_gate_leaves_its_overlap_charge_on_each_side():
    # 3 V of gate swing through 1 fF into each side
    left = cmfb.release(np.diag([100e-15, 50e-15]), [(0, 1, _gate(0.0))], 3.0)
    assert left == pytest.approx([-3e-15, -3e-15], rel=1e-3)


@pytest.mark.parametrize("sides", [(400e-15, 50e-15), (50e-15, 400e-15)])
def test_a_gate_that_conducts_throughout_shares_its_charge_by_capacitance(sides):
    left = cmfb.release(np.diag(sides), [(0, 1, _gate(1.0))], 3.0)
    total = sum(sides) + 2 * SIDE
    assert left[0] / left.sum() == pytest.approx((sides[0] + SIDE) / total, rel=1e-3)
    assert left.sum() == pytest.approx(-6e-15, rel=1e-3)


def test_a_driven_side_takes_what_the_floating_side_does_not_keep():
    left = cmfb.release(np.diag([50e-15]), [(None, 0, _gate(1.0))], 3.0)
    assert abs(left[0]) < 0.01e-15


# THE STEPS

def _steps(corner_tables, **change):
    n, p, corner = corner_tables
    values = dict(vdd=corner.vdd, vcm=1.5, cc=50e-15, cr=50e-15, w_n=5.0, w_p=5.0, length=0.5, cmc=1.155,
                  cm_ref=1.166, c_cmc=1.1e-12, c_out=0.45e-12, c_reference=70e-15)
    values.update(change)
    return cmfb.steps(n, p, **values)


def test_the_nmos_charge_lifts_the_phi1_level(corner_tables):
    # a negative charge on CMC needs a higher output common mode for the sinks' level
    moved = _steps(corner_tables)
    assert moved.cmc_charge < 0
    assert moved.phi1 - moved.phi2 == pytest.approx(-moved.cmc_charge / 50e-15)
    assert moved.phi1 > moved.phi2


def test_twice_the_sense_capacitor_halves_the_phi1_step(corner_tables):
    small, large = _steps(corner_tables), _steps(corner_tables, cc=100e-15)
    ratio = (small.phi1 - small.phi2) / (large.phi1 - large.phi2)
    assert 1.8 < ratio < 2.2


def test_a_wider_pmos_half_moves_the_phi1_step_down(corner_tables):
    assert _steps(corner_tables, w_p=15.0).phi1 < _steps(corner_tables).phi1


@pytest.mark.parametrize("change", [{"cc": 0.0}, {"cr": -50e-15}, {"w_p": 0.0}, {"c_out": 0.0}])
def test_a_cmfb_without_positive_sizes_fails(corner_tables, change):
    with pytest.raises(ota.SizingError, match="positive"):
        _steps(corner_tables, **change)


@pytest.mark.parametrize("phi1, phi2, step, level", [(-0.006, 0.002, 6.0, 5.0), (0.002, -0.006, 6.0, 5.0)])
def test_common_mode_takes_the_larger_phase_in_either_order(phi1, phi2, step, level):
    figures = performance.common_mode(3.0, cmfb.Steps(phi1, phi2, 0.0, 0.0))
    assert figures["cm_step_mv"] == pytest.approx(step)
    assert figures["cm_level_mv"] == pytest.approx(level)


def test_least_of_the_loops_in_either_order():
    loops = {(1, 0): (1e8, 70.0, 0.6, 0.0), (2, 1): (5e7, 65.0, 0.7, 0.0)}
    assert performance.least_of(loops, 1) == 65.0
    assert performance.least_of(dict(reversed(list(loops.items()))), 1) == 65.0
    assert performance.least_of(loops, 2) == 0.6


def test_least_of_no_loop_fails():
    with pytest.raises(ota.SizingError, match="no loop"):
        performance.least_of({}, 1)


# THE RECORD

def test_record_holds_the_searched_cmfb():
    record = json.loads(RECORD.read_text())
    design, sizes = record["design"], record["cmfb"]
    assert sizes["cc_pf"] == pytest.approx(design["cmfb_ff"] * 1e-3)
    assert sizes["cr_pf"] == pytest.approx(design["cmfb_ff"] * 1e-3)
    assert (sizes["switch_w_n"], sizes["switch_w_p"]) == (design["w_cmfb_n_um"], design["w_cmfb_p_um"])


# AGAINST NGSPICE
# With the CMFB at 50 fF and one-finger gates, as before the search sized it, the charge that the gates
# leave on CMC lifts the phi1 level far above the phi2 level, so the model's step is judged where it is large.

SMALL = {"cmfb_ff": 50.0, "w_cmfb_n_um": 5.0, "w_cmfb_p_um": 5.0}
STEP_RATIO = 1.3


@pytest.fixture(scope="module")
def small_cmfb(tmp_path_factory):
    from gomsa import cli, spec
    from gomsa.predict import clocked
    from gomsa.sizing import search
    from gomsa.sizing.design import Design
    from gomsa.predict import devices_of

    folder = tmp_path_factory.mktemp("small_cmfb")
    record = json.loads(RECORD.read_text())
    record["design"].update(SMALL)
    record["cmfb"].update(cc_pf=0.05, cr_pf=0.05, switch_w_n=5.0, switch_w_p=5.0)
    path = folder / "stage1.json"
    path.write_text(json.dumps(record))
    assert cli.main(["netlist", "--sizes", str(ROOT / "specs" / "placeholders.toml"), "--plan",
                     str(ROOT / "build" / "plan" / "stage1.json"), "--sizing", str(path), "--out",
                     str(folder / "netlist"), "ota"]) == 0
    stage = spec.load(ROOT / "specs" / "stage1.toml")
    loads = search.loads_of(stage, search.load_plan(ROOT / "build" / "plan" / "stage1.json"))
    design = Design.from_dict(record["design"])
    steps = {}
    for corner in stage.corners:
        if corner.name in clocked.CORNERS:
            figures, _bias = performance.evaluate(devices_of(record), design, corner, loads, search.mismatch(),
                                                  TABLES)
            steps[corner.name] = (figures["cm_step_phi1_mv"] - figures["cm_step_phi2_mv"]) * 1e-3
    _figures, series = clocked.check(stage, loads, record, folder / "netlist" / "ota.spice", folder / "runs")
    return steps, {name: periods[-1].phi1 - periods[-1].phi2 for name, periods in series.items()}


@pytest.mark.parametrize("corner", ["ss_3v0", "ff_3v6"])
def test_phi1_step_of_a_small_cmfb_matches_ngspice(small_cmfb, corner):
    predicted, simulated = small_cmfb[0][corner], small_cmfb[1][corner]
    assert simulated > 0.05, f"{corner}: ngspice lifts phi1 by only {simulated * 1e3:.1f} mV"
    assert 1 / STEP_RATIO <= simulated / predicted <= STEP_RATIO, \
        f"{corner}: phi1 above phi2 by {predicted * 1e3:.1f} mV predicted, {simulated * 1e3:.1f} mV in ngspice"
