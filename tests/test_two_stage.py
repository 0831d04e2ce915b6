import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from gomsa import corners
from gomsa.sizing import network, rows, search, two_stage, two_stage_figures as figures_of

ROOT = Path(__file__).parents[1]
RECORD = ROOT / "build" / "sizing" / "stage1_ab.json"
TABLES = ROOT / "build" / "tables"
CORNERS = {corner.name: corner for corner in corners.load(ROOT / "signoff" / "mdac.limits.toml")}


@pytest.fixture(scope="module")
def sized(loads):
    design = two_stage.DesignAB.from_dict(json.loads(RECORD.read_text())["design"])
    return design, two_stage.size(design, TABLES, loads.vcm, 0.15)


def _evaluate(design, devices, loads, corner="ff_3v6"):
    return figures_of.evaluate(devices, design, CORNERS[corner], loads, search.mismatch(), TABLES)


def _missed(stage, figures, corner="ff_3v6"):
    rules = search.rule_list(stage, rows.two_stage_rows)
    return [name for name, _corner, _value, met in
            [(rule.name, *item) for rule, *item in search.verdicts(rules, [(CORNERS[corner], figures)])] if not met]


# TRANSIENT AND SLEWING

def _rc(resistance=1e3, capacitance=1e-12):
    net = network.Network(("a",))
    net.conductance("a", None, 1 / resistance)
    net.capacitor("a", None, capacitance)
    return net


def test_an_rc_charges_as_its_exponential():
    # 1 V through 1 kohm onto 1 pF, read at one time constant
    state = figures_of.transient(_rc(), {}, {"a": 1e-3}, 1e-9)
    assert state["a"] == pytest.approx(1 - math.exp(-1), rel=1e-6)


def test_an_rc_discharges_from_its_start():
    state = figures_of.transient(_rc(), {"a": 2.0}, {}, 2e-9)
    assert state["a"] == pytest.approx(2 * math.exp(-2), rel=1e-6)


def test_the_series_meets_the_single_transient():
    series = figures_of.transient_series(_rc(), {"a": 0.5}, {"a": 1e-3}, 0.25e-9, 8)
    assert series[-1]["a"] == pytest.approx(figures_of.transient(_rc(), {"a": 0.5}, {"a": 1e-3}, 2e-9)["a"],
                                            rel=1e-9)


def test_no_slewing_below_the_rate_of_the_linear_step():
    # 0.5 V over a 1 ns time constant asks 0.5 V/ns at the start
    assert figures_of.slew_delay(0.5, 0.6e9, 1e-9) == 0.0


def test_slewing_delays_a_large_step_by_hand():
    # 1 V at 0.1 V/ns with a 1 ns time constant: 9 ns of slewing to 0.1 V, which the linear step reaches at
    # ln(10) ns
    assert figures_of.slew_delay(1.0, 0.1e9, 1e-9) == pytest.approx(9e-9 - math.log(10) * 1e-9, rel=1e-9)


# POLES

@pytest.mark.parametrize("poles", [[-1e6, 2e6], [2e6, -1e6]])
def test_a_real_pole_in_the_right_half_plane_has_damping_of_minus_one(poles):
    least, largest = figures_of.dampings(np.array(poles, dtype=complex))
    assert least == -1.0
    assert largest == 2e6


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_damped_pair_is_taken_in_either_order(order):
    pairs = [complex(-1e6, 1e7), complex(-1e6, -1e7), complex(-5e6, 5e6), complex(-5e6, -5e6)][::order]
    least, _largest = figures_of.dampings(np.array(pairs))
    assert least == pytest.approx(1e6 / abs(complex(1e6, 1e7)))


def test_a_held_charge_is_not_a_pole():
    least, largest = figures_of.dampings(np.array([0.0, 1e-3, -1e6], dtype=complex))
    assert (least, largest) == (1.0, -1e6)


# THE HALF CIRCUITS

def test_the_half_circuits_gain_meets_the_formula(sized, loads):
    # second calculation: the phi2 bench's gain at 10 Hz against the gain of the formula at the centre
    design, devices = sized
    figures, bias = _evaluate(design, devices, loads, "tt_3v0")
    bench = figures_of.phi2_bench(bias.points, design, {"Q": 0.0, "cc1": 0.0, "cc2": 0.0}, 0.0, loads.cs,
                                  loads.cf, loads.next_stage)
    gain = abs(network.open_loop_gain(bench, np.array([10.0]))[0])
    assert 20 * math.log10(gain) == pytest.approx(figures["dc_gain_mid_db"], abs=1.0)


def test_the_differential_half_circuit_feeds_back_negatively(sized, loads):
    # with O as the opposite side's output the loop's phase starts near 0 and not near 180 degrees
    design, devices = sized
    _figures, bias = _evaluate(design, devices, loads, "tt_3v0")
    loads_on = {"Q": 0.0, "cc1": 0.0, "cc2": 0.0}
    net = network.phi1(bias.points, 100e-15, 200.0, 200.0, 50e-15, loads.cs + loads.cf, "SUM",
                       lambda extra: figures_of.half_circuit(bias.points, design, loads_on, extra))
    gain = network.loop_gain(net, np.array([10.0]))[0]
    assert gain.real > 0 and abs(math.degrees(np.angle(gain))) < 45


def test_every_device_is_a_finger_wide_and_the_replica_scales(sized):
    # r_oc is left out: the trim sets its width
    _design, devices = sized
    assert all(device.finger_w >= 5.0 - 1e-9 for device in devices.values())
    scale = devices["on"].w / devices["r_on"].w
    assert devices["op"].w / devices["r_op"].w == pytest.approx(scale, rel=0.01)


# REJECTIONS

def test_the_record_meets_every_row_at_ff_3v6(stage, sized, loads):
    design, devices = sized
    figures, _bias = _evaluate(design, devices, loads)
    assert _missed(stage, figures) == []


@pytest.mark.parametrize("scale, row", [(0.6, "class_ab_low"), (3.0, "class_ab_high")])
def test_a_pmos_mirror_outside_the_range_is_rejected(stage, sized, loads, scale, row):
    # op drawn at 0.6 or 3 times its ratio: the PMOS half leaves oc too little or too much of its current (R4.2)
    design, devices = sized
    op = devices["op"]
    drawn = dict(devices, op=dataclasses.replace(op, w=op.w * scale, finger_count=0))
    figures, _bias = _evaluate(design, drawn, loads)
    assert row in _missed(stage, figures)


def test_a_weak_first_stage_cmfb_is_rejected(stage, sized, loads):
    # the first stage's CMFB at 40 fF leaves a common-mode pole in the right half-plane (R4.3); at 10 fF its
    # own charge step takes the class AB mirror out of the tables and the design has no figures at all
    design, devices = sized
    weak = dataclasses.replace(design, cmfb_ff=40.0)
    figures, _bias = _evaluate(weak, devices, loads)
    assert figures["cm_growth_mhz"] > 0
    assert "cm_poles" in _missed(stage, figures)


# SEEDS

@pytest.mark.parametrize("record, seed", [(RECORD, 1), (ROOT / "build" / "sizing" / "seed2" / "stage1_ab.json", 2)])
def test_each_seed_finds_a_feasible_ota_ab(record, seed):
    data = json.loads(record.read_text())
    assert data["search"]["seed"] == seed
    assert data["feasible"], [row["name"] for row in data["rows"] if not row["met"]]
