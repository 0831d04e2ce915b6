import dataclasses
import json
from pathlib import Path

import pytest

from gomsa import predict
from gomsa.predict import clocked

RECORD = Path("build/sizing/stage1.json")
NETLIST = Path("build/netlist/ota.spice")
RUNS = Path("build/runs/tests/clocked")
VCM = 1.5


def _series(*levels):
    return [clocked.Period(level, level, 1.15) for level in levels]


def _log(periods=clocked.PERIODS, left_out=None, garbled=None):
    """Measures as ngspice prints them, one left out or one garbled as (name, text)."""
    lines = []
    for number in range(periods):
        for name, value in (("cm_phi1", "1.512e+00"), ("cm_phi2", "1.498e+00"), ("cmc", "1.154e+00")):
            key = f"{name}_{number}"
            if key == left_out:
                continue
            if garbled and key == garbled[0]:
                value = garbled[1]
            lines.append(f"{key:20}=  {value}")
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def record():
    if not RECORD.is_file():
        pytest.fail(f"{RECORD} is missing; `make` sizes the ota")
    return json.loads(RECORD.read_text())


# TOLERANCE

@pytest.mark.parametrize("difference, passed", [(0.0199, True), (0.0201, False), (-0.0199, True), (-0.0201, False)])
def test_common_mode_tolerance_just_inside_and_just_outside(difference, passed):
    figures = clocked.figures("ss_3v0", VCM, _series(VCM, VCM + difference))
    assert [figure.name for figure in figures] == ["cm phi1 end", "cm phi2 end"]
    assert all(figure.passed is passed for figure in figures)


@pytest.mark.parametrize("levels, passed", [((VCM + 0.1, VCM), True), ((VCM, VCM + 0.1), False)])
def test_last_period_is_judged_in_either_order(levels, passed):
    assert all(figure.passed is passed for figure in clocked.figures("ff_3v6", VCM, _series(*levels)))


def test_phases_are_judged_apart():
    series = [clocked.Period(VCM + 0.05, VCM + 0.001, 1.15)]
    assert [figure.passed for figure in clocked.figures("ss_3v0", VCM, series)] == [False, True]


def test_no_period_fails():
    with pytest.raises(predict.PredictError, match="no period"):
        clocked.figures("ss_3v0", VCM, [])


# GARBLED LOG

def test_full_log_is_read(tmp_path):
    series = clocked.parse(tmp_path, _log())
    assert len(series) == clocked.PERIODS
    assert series[-1] == clocked.Period(1.512, 1.498, 1.154)


@pytest.mark.parametrize("name", ["cm_phi1_0", "cm_phi2_23", "cmc_10"])
def test_log_without_a_measure_fails(tmp_path, name):
    with pytest.raises(predict.PredictError, match=f"no {name} in the ngspice log"):
        clocked.parse(tmp_path, _log(left_out=name))


@pytest.mark.parametrize("value", ["1.5e+0x", "nan", "failed!"])
def test_measure_that_is_not_a_number_fails(tmp_path, value):
    with pytest.raises(predict.PredictError, match="cm_phi2_3 = .* is not a number"):
        clocked.parse(tmp_path, _log(garbled=("cm_phi2_3", value)))


def test_log_of_fewer_periods_fails(tmp_path):
    with pytest.raises(predict.PredictError, match=f"no cm_phi1_{clocked.PERIODS - 1} in the ngspice log"):
        clocked.parse(tmp_path, _log(periods=clocked.PERIODS - 1))


# PERIOD COUNT

def test_period_count_below_the_least_is_refused(tmp_path, stage, loads, record):
    corner = stage.corners[0]
    few = clocked.LEAST_PERIODS - 1
    with pytest.raises(predict.PredictError, match=f"at least {clocked.LEAST_PERIODS}"):
        clocked.deck(corner, stage, loads, record, NETLIST, few)
    with pytest.raises(predict.PredictError, match=f"at least {clocked.LEAST_PERIODS}"):
        clocked.parse(tmp_path, _log(periods=few), few)
    with pytest.raises(predict.PredictError, match=f"at least {clocked.LEAST_PERIODS}"):
        clocked.check(stage, loads, record, NETLIST, tmp_path, periods=few)


def test_least_period_count_is_taken(tmp_path):
    assert len(clocked.parse(tmp_path, _log(periods=clocked.LEAST_PERIODS), clocked.LEAST_PERIODS)) == 20


# DECK

def test_clock_edges_at_ten_megasamples(stage):
    edges = {name: (round(rise * 1e9, 6), round(fall * 1e9, 6)) for name, (rise, fall) in clocked.edges(stage).items()}
    assert edges == {"phi1": (0, 47), "phi1e": (0, 46), "phi2": (49, 97)}
    reads = [(round(phi1 * 1e9, 6), round(phi2 * 1e9, 6)) for phi1, phi2 in clocked.read_times(stage, 2)]
    assert reads == [(45.9, 96.5), (145.9, 196.5)]


def test_deck_holds_the_network_of_the_record(stage, loads, record):
    corner = next(corner for corner in stage.corners if corner.name == "ss_3v0")
    text = clocked.deck(corner, stage, loads, record, NETLIST)
    assert text.startswith("* ota clocked in its MDAC network at ss_3v0")
    assert f".ic v(x1.cmc)={record['corners']['ss_3v0']['nodes']['cmc']:.4f}" in text
    assert f"meas tran cm_phi1_{clocked.PERIODS - 1} find cm at=" in text
    assert f"meas tran cm_phi1_{clocked.PERIODS} " not in text
    assert f" w={record['switches']['unity']['w_n']:g} " in text
    assert f"tran 1e-10 {clocked.PERIODS * stage.period_s:g} 0 5e-11" in text


def test_record_without_the_corner_node_fails(stage, loads, record):
    corner = next(corner for corner in stage.corners if corner.name == "ss_3v0")
    broken = dict(record, corners={name: entry for name, entry in record["corners"].items() if name != "ss_3v0"})
    with pytest.raises(predict.PredictError, match="no predicted nodes.cmc at ss_3v0"):
        clocked.deck(corner, stage, loads, broken, NETLIST)


def test_record_without_switch_sizes_fails(stage, loads, record):
    corner = stage.corners[0]
    broken = dict(record, switches={"unity": record["switches"]["unity"]})
    with pytest.raises(predict.PredictError, match="switches lack"):
        clocked.deck(corner, stage, loads, broken, NETLIST)


def test_missing_netlist_fails(tmp_path, stage, loads, record):
    with pytest.raises(predict.PredictError, match="ota netlist not found"):
        clocked.check(stage, loads, record, tmp_path / "ota.spice", tmp_path)


def test_stage_without_a_corner_of_the_run_fails(tmp_path, stage, loads, record):
    others = tuple(corner for corner in stage.corners if corner.name != "ff_3v6")
    with pytest.raises(predict.PredictError, match="no corner ff_3v6"):
        clocked.check(dataclasses.replace(stage, corners=others), loads, record, NETLIST, tmp_path)


def test_failed_run_fails(tmp_path, stage, loads, record):
    netlist = tmp_path / "ota.spice"
    netlist.write_text("* no ota subcircuit here\n")
    corner = next(corner for corner in stage.corners if corner.name == "ss_3v0")
    with pytest.raises(predict.PredictError, match="ngspice exited"):
        clocked.run(corner, stage, loads, record, netlist, tmp_path)


# COMMITTED DESIGN

def test_committed_design_holds_the_output_common_mode(stage, loads, record):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; `make build/netlist` writes it")
    figures, series = clocked.check(stage, loads, record, NETLIST, RUNS)
    for corner, items in series.items():
        print("\n".join(clocked.lines(corner, items)))
    outside = [f"{figure.corner} {figure.name} {figure.simulated:.4f} V" for figure in figures if not figure.passed]
    assert not outside, f"output common mode more than 20 mV from {loads.vcm:g} V: {', '.join(outside)}"
