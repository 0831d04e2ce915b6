import json
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from gomsa import corners, predict, spec
from gomsa.predict import loops
from gomsa.sizing import network, performance, search
from gomsa.sizing.design import Design

ROOT = Path(__file__).parents[1]
STAGE1 = ROOT / "specs" / "stage1.toml"
RECORD = ROOT / "build" / "sizing" / "stage1.json"
PLAN = ROOT / "build" / "plan" / "stage1.json"
NETLIST = ROOT / "build" / "netlist" / "ota.spice"
FAULT = ROOT / "tests" / "faults" / "ss_read_as_ff.patch"
COMMITTED = ROOT / "designs" / "stage1" / "sizes.json"
TABLES = ROOT / "build" / "tables"
CASES = ROOT / "tests" / "cases" / "predict"
CORNER = corners.Corner("tt_3v0", "tt", 3.0, 27)
FLOOR = 0.5


def _figure(name, predicted, simulated):
    if name == "dc_gain":
        return predict.Figure("tt_3v0", name, predicted, simulated, "dB", "difference", predict.GAIN_TOLERANCE_DB)
    return predict.Figure("tt_3v0", name, predicted, simulated, "")


# TOLERANCES

@pytest.mark.parametrize("name", ["gm in_a", "gbw"])
@pytest.mark.parametrize("ratio, passed", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_ratio_tolerance_just_inside_and_just_outside(name, ratio, passed):
    assert _figure(name, 1.0, ratio).passed is passed


@pytest.mark.parametrize("difference, passed", [(2.99, True), (3.01, False), (-2.99, True), (-3.01, False)])
def test_gain_tolerance_just_inside_and_just_outside(difference, passed):
    assert _figure("dc_gain", 100.0, 100.0 + difference).passed is passed


@pytest.mark.parametrize("order", [1, -1])
def test_worst_figure_is_named_in_either_order(order):
    figures = [_figure("gm in_a", 1.0, 1.25), _figure("gm src_a", 1.0, 0.7)][::order]
    assert predict.worst(figures).name == "gm src_a"


def test_worst_of_nothing_fails():
    with pytest.raises(predict.PredictError, match="no figure"):
        predict.worst([])


# GARBLED INPUT

def _simulated(gm):
    frequencies = predict.ac_frequencies()
    return 0.0, 1.5, gm, frequencies, np.full(len(frequencies), 10.0)


def test_prediction_without_a_device_fails():
    with pytest.raises(predict.PredictError, match="no prediction for device bp_in_a"):
        predict.compare(CORNER, ({"in": 1e-3}, 80.0, 1e8), _simulated({"in_a": 1e-3, "bp_in_a": 1e-4}))


def test_record_device_without_a_size_fails():
    with pytest.raises(predict.PredictError, match="device in lacks"):
        predict.devices_of({"devices": {"in": {"kind": "nfet_g5v0d10v5", "l": 1.0}}})


def test_log_without_an_operating_point_fails(tmp_path):
    instances = [{"name": "in_a", "kind": "nfet_g5v0d10v5"}]
    with pytest.raises(predict.PredictError, match=r"no v\(outp\)-v\(outn\)"):
        predict.parse(tmp_path, "Note: no op was run\n", instances, 1.5)


@pytest.mark.parametrize("value", ["nan", "inf", "1.5x"])
def test_operating_point_that_is_not_a_number_fails(tmp_path, value):
    log = f"v(outp)-v(outn) = {value}\n(v(outp)+v(outn))/2 = 1.5\n"
    with pytest.raises(predict.PredictError, match=r"v\(outp\)-v\(outn\) = .* is not a number"):
        predict.parse(tmp_path, log, [], 1.5)


def test_operating_point_off_its_common_mode_fails(tmp_path):
    log = "v(outp)-v(outn) = 1.0e-3\n(v(outp)+v(outn))/2 = 1.53\n"
    with pytest.raises(predict.PredictError, match="operating point is off"):
        predict.parse(tmp_path, log, [], 1.5)


def test_operating_point_with_an_output_offset_fails(tmp_path):
    log = "v(outp)-v(outn) = 1.1e-2\n(v(outp)+v(outn))/2 = 1.5\n"
    with pytest.raises(predict.PredictError, match="Vod = 11.00 mV"):
        predict.parse(tmp_path, log, [], 1.5)


def test_failing_ngspice_run_fails(tmp_path):
    stage = spec.load(STAGE1)
    loads = search.loads_of(stage, search.load_plan(PLAN))
    broken = tmp_path / "ota.spice"
    broken.write_text("* no subcircuit here\n")
    corner = stage.corners[0]
    with pytest.raises(predict.PredictError):
        predict.run(corner, stage, loads, broken, [{"name": "in_a", "kind": "nfet_g5v0d10v5"}], tmp_path / "runs")


def test_missing_netlist_fails(tmp_path, capsys):
    from gomsa import cli
    assert cli.main(["predict", "--netlist", str(tmp_path / "none.spice"), "--runs", str(tmp_path)]) == 1
    assert "ota netlist not found" in capsys.readouterr().err


# FAULT SENSE

PREDICTED_GM = """
import json, sys
from gomsa import corners, predict, spec
from gomsa.sizing import search
stage = spec.load("specs/stage1.toml")
loads = search.loads_of(stage, search.load_plan("build/plan/stage1.json"))
record = json.loads(open("build/sizing/stage1.json").read())
corner = [corner for corner in stage.corners if corner.name == "ff_3v0"][0]
gm, _gain, _gbw = predict.predicted(predict.devices_of(record), record["cmfb"], corner, stage, loads,
                                    "build/tables")
print(json.dumps(gm))
"""


def _predicted_gm(root):
    result = subprocess.run([sys.executable, "-c", PREDICTED_GM], cwd=root, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(root)))
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def test_ss_read_as_ff_moves_every_nmos_gm(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "gomsa", copy / "gomsa")
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULT)], cwd=copy, check=True)
    for name in ("specs", "signoff"):
        shutil.copytree(ROOT / name, copy / name)
    (copy / "build").symlink_to(ROOT / "build")
    clean, faulty = _predicted_gm(ROOT), _predicted_gm(copy)
    kinds = {name: device["kind"] for name, device in json.loads(RECORD.read_text())["devices"].items()}
    ratios = {role: clean[role] / faulty[role] for role in clean if kinds.get(role.removesuffix("_ref")) ==
              "nfet_g5v0d10v5"}
    assert ratios
    least = min(ratios, key=lambda role: abs(ratios[role] - 1))
    assert max(ratios[least], 1 / ratios[least]) >= 1.3, f"{least} moves by only {ratios[least]:.3f}"


# LOOPS

def _second_order(zeta, natural_hz=200e6):
    """Loop gain w0^2/(s (s + 2 zeta w0)), whose closed loop has damping zeta at w0."""
    frequencies = loops.frequencies()
    s = 2j * math.pi * frequencies
    w0 = 2 * math.pi * natural_hz
    return frequencies, w0 ** 2 / (s * (s + 2 * zeta * w0))


def _loop_runs(*zetas):
    return {phase: (0.0, 1.5, *_second_order(zeta)) for phase, zeta in zip(loops.PHASES, zetas)}


def _sizer(runs, crossing_ratio=1.0, margin_shift=0.0):
    """Sizer figures that differ from the runs by a crossing ratio and a margin shift."""
    figures = {}
    for phase, (_vod, _common, frequencies, gain) in runs.items():
        crossing, margin = loops.margin(frequencies, gain)
        figures[f"phi{phase}_ugf_mhz"] = crossing / 1e6 / crossing_ratio
        figures[f"phi{phase}_margin_deg"] = margin - margin_shift
        figures[f"phi{phase}_damping"] = 0.6
    return figures


def _named(figures, name):
    return next(figure for figure in figures if figure.name == name)


@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_margin_of_a_second_order_loop(zeta):
    crossing, margin = loops.margin(*_second_order(zeta))
    root = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    assert crossing == pytest.approx(200e6 * root, rel=1e-3)
    assert margin == pytest.approx(math.degrees(math.atan(2 * zeta / root)), abs=0.05)


@pytest.mark.parametrize("shift, passed", [(4.99, True), (5.01, False), (-4.99, True), (-5.01, False)])
def test_margin_just_inside_and_just_past_its_tolerance(shift, passed):
    runs = _loop_runs(0.6, 0.6)
    figures = predict.compare_loops(CORNER, _sizer(runs, margin_shift=shift), runs, FLOOR)
    assert _named(figures, "phi1_margin").passed is passed
    assert _named(figures, "phi2_margin").passed is passed


@pytest.mark.parametrize("ratio, passed", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_crossing_just_inside_and_just_past_its_tolerance(ratio, passed):
    runs = _loop_runs(0.6, 0.6)
    figures = predict.compare_loops(CORNER, _sizer(runs, crossing_ratio=ratio), runs, FLOOR)
    assert _named(figures, "phi1_crossing").passed is passed


@pytest.mark.parametrize("margins, loop", [({"phi1": 70.0, "phi2": 80.0}, "phi1"),
                                           ({"phi1": 80.0, "phi2": 70.0}, "phi2")])
def test_lesser_loop_is_found_in_either_order(margins, loop):
    assert loops.lesser(margins) == (loop, 70.0)


@pytest.mark.parametrize("zetas, loop", [((0.4, 0.7), "phi1"), ((0.7, 0.4), "phi2")])
def test_lesser_loop_is_the_phase_margin_figure(zetas, loop):
    runs = _loop_runs(*zetas)
    figures = predict.compare_loops(CORNER, _sizer(runs), runs, FLOOR)
    lesser = [figure for figure in figures if figure.name.startswith("phase_margin")]
    assert [figure.name for figure in lesser] == [f"phase_margin {loop}"]
    assert lesser[0].simulated == _named(figures, f"{loop}_margin").simulated


def test_lesser_of_no_loop_fails():
    with pytest.raises(loops.LoopError, match="no loop"):
        loops.lesser({})


def test_loop_gain_that_never_reaches_unity_fails():
    frequencies = loops.frequencies()
    with pytest.raises(loops.LoopError, match="never reaches unity"):
        loops.margin(frequencies, 0.5 / (1 + 1j * frequencies / 1e6))


def test_loop_gain_above_unity_at_the_last_frequency_fails():
    frequencies = loops.frequencies()
    with pytest.raises(loops.LoopError, match="still .* at the last frequency"):
        loops.margin(frequencies, 1e6 / (1 + 1j * frequencies / 1e5))


def test_loop_gain_that_never_reaches_unity_fails_the_corner():
    runs = _loop_runs(0.6, 0.6)
    sizer = _sizer(runs)
    _vod, _common, frequencies, gain = runs[2]
    runs[2] = (0.0, 1.5, frequencies, gain * 1e-6)
    with pytest.raises(predict.PredictError, match="tt_3v0 phi2 loop: the loop gain never reaches unity"):
        predict.compare_loops(CORNER, sizer, runs, FLOOR)


@pytest.mark.parametrize("case", ["loop_text_in_a_number.txt", "loop_missing_column.txt"])
def test_garbled_loop_gain_file_fails(case):
    with pytest.raises(loops.LoopError, match="not a table of numbers|expected frequency, real and imaginary"):
        loops.read(CASES / case)


def test_missing_loop_gain_file_fails(tmp_path):
    with pytest.raises(loops.LoopError, match="wrote no loop gain"):
        loops.read(tmp_path / "loop.txt")


def test_record_without_switches_fails():
    with pytest.raises(loops.LoopError, match="lacks w_n, w_p or l"):
        loops.switches_of({"switches": {"unity": {"w_n": 38.0, "w_p": 38.0, "l": 0.5}}})


# SWING ENDS

def test_log_without_the_swing_end_output_level_fails(tmp_path):
    log = (CASES / "swing_log_without_level.txt").read_text()
    with pytest.raises(predict.PredictError, match=r"no v\(outp\)-v\(outn\)"):
        predict.parse(tmp_path, log, [], 1.5, level=1.0)


@pytest.mark.parametrize("vod, passed", [(0.9901, True), (0.9899, False), (1.0099, True), (1.0101, False)])
def test_swing_end_output_level_just_inside_and_just_past_its_limit(tmp_path, vod, passed):
    log = f"v(outp)-v(outn) = {vod}\n(v(outp)+v(outn))/2 = 1.5\n"
    if passed:
        assert predict.operating_point(tmp_path, log, 1.5, level=1.0) == (vod, 1.5)
    else:
        with pytest.raises(predict.PredictError, match="against 1000 mV"):
            predict.operating_point(tmp_path, log, 1.5, level=1.0)


@pytest.mark.parametrize("difference, passed", [(2.99, True), (3.01, False), (-2.99, True), (-3.01, False)])
def test_swing_end_gain_just_inside_and_just_past_its_tolerance(difference, passed):
    frequencies = predict.ac_frequencies()
    gain = np.full(len(frequencies), 10 ** ((120.0 + difference) / 20))
    figures = predict.compare_swing(CORNER, {"dc_gain_end_db": 120.0},
                                    {1.0: (1.0, 1.5, {}, frequencies, gain), -1.0: (-1.0, 1.5, {}, frequencies, gain)})
    assert [figure.name for figure in figures] == ["dc_gain +1V", "dc_gain -1V"]
    assert all(figure.passed is passed for figure in figures)


# CLOSED-LOOP POLES

@pytest.mark.parametrize("damping, passed", [(0.4999, False), (0.5001, True)])
def test_damping_just_below_and_just_above_the_floor(damping, passed):
    assert predict.Figure("tt_3v0", "phi1_damping", 0.6, damping, "", "floor", FLOOR).passed is passed


@pytest.mark.parametrize("floor, passed", [(0.601, False), (0.599, True)])
def test_damping_of_a_loop_against_the_floor(floor, passed):
    runs = _loop_runs(0.6, 0.8)
    figures = predict.compare_loops(CORNER, _sizer(runs), runs, floor)
    assert _named(figures, "phi1_damping").passed is passed
    assert _named(figures, "phi2_damping").passed


@pytest.mark.parametrize("zeta", [0.2, 0.5, 0.8])
def test_fit_recovers_the_damping_of_a_second_order_loop(zeta):
    damping, frequency = loops.closed_loop_damping(*_second_order(zeta))
    assert damping == pytest.approx(zeta, abs=0.01)
    assert frequency == pytest.approx(200e6, rel=0.01)


def test_loop_with_real_closed_loop_poles_has_damping_one():
    frequencies = loops.frequencies()
    damping, _frequency = loops.closed_loop_damping(frequencies, 1e8 / (1j * frequencies))
    assert damping == 1.0


def test_fit_that_cannot_reach_its_tolerance_fails():
    frequencies, gain = _second_order(0.5)
    noise = np.random.default_rng(1).normal(size=len(gain))
    with pytest.raises(loops.LoopError, match="above its tolerance"):
        loops.closed_loop_damping(frequencies, gain * (1 + 1e-3 * noise))


@pytest.fixture(scope="module")
def half_circuit():
    """The committed design at ss_3v0 and its sizer figures."""
    stage = spec.load(STAGE1)
    loads = search.loads_of(stage, search.load_plan(PLAN))
    record = json.loads(COMMITTED.read_text())
    corner = next(corner for corner in stage.corners if corner.name == "ss_3v0")
    figures, bias = performance.evaluate(predict.devices_of(record), Design.from_dict(record["design"]), corner,
                                         loads, search.mismatch(), TABLES)
    return loads, figures, bias.points


@pytest.mark.parametrize("phase", [1, 2])
def test_fit_gives_the_least_damping_of_the_half_circuit(half_circuit, phase):
    loads, figures, points = half_circuit
    stamped_out = sum(points[role].cdb + points[role].cgd for role in ("pcas", "ncas"))
    c_sum = figures["cp_pf"] * 1e-12 - points["in"].cgg
    r_bottom = figures["r_bottom_ohm"]

    def net(summing):
        if phase == 1:
            return network.phi1(points, figures["c_out_phi1_pf"] * 1e-12 - stamped_out, figures["r_unity_ohm"],
                                r_bottom, c_sum, loads.cs + loads.cf, summing=summing)
        return network.phi2(points, figures["c_out_pf"] * 1e-12 - stamped_out, figures["r_feedback_ohm"],
                            r_bottom, r_bottom / loads.next_scale, loads.cs, loads.cf, c_sum, loads.next_stage,
                            summing=summing)

    frequencies = loops.frequencies()
    fitted, _frequency = loops.closed_loop_damping(frequencies, network.loop_gain(net("SUM"), frequencies))
    least, _growth = network.damping(net("in").poles())
    assert fitted == pytest.approx(least, abs=0.02)


# NGSPICE

@pytest.fixture(scope="module")
def corner_runs(tmp_path_factory):
    """The phi1 and phi2 loop runs and the +1 V swing end of the built design at tt_3v0, against the
    sizer's figures."""
    runs = tmp_path_factory.mktemp("predict")
    stage = spec.load(STAGE1)
    loads = search.loads_of(stage, search.load_plan(PLAN))
    record = json.loads(RECORD.read_text())
    corner = next(corner for corner in stage.corners if corner.name == CORNER.name)
    switches = loops.switches_of(record)
    with ThreadPoolExecutor(max_workers=3) as pool:
        loop_runs = {phase: pool.submit(predict.run_loop, corner, phase, loads, switches, NETLIST, runs)
                     for phase in loops.PHASES}
        high = pool.submit(predict.run, corner, stage, loads, NETLIST, [], runs, 2 * loads.swing)
        sizer = predict.sizer_figures(predict.devices_of(record), Design.from_dict(record["design"]), corner,
                                      loads, TABLES)
        loop_runs = {phase: future.result() for phase, future in loop_runs.items()}
        high = high.result()
    figures = predict.compare_loops(corner, sizer, loop_runs, stage.sizing["loop_damping"])
    figures += predict.compare_swing(corner, sizer, {2 * loads.swing: high})
    return {figure.name: figure for figure in figures}, high


@pytest.mark.parametrize("name", ["phi1_crossing", "phi1_margin", "phi1_damping", "phi2_crossing", "phi2_margin",
                                  "phi2_damping", "dc_gain +1V"])
def test_ngspice_run_matches_the_sizer(corner_runs, name):
    figure = corner_runs[0][name]
    assert figure.passed, f"{name}: predicted {figure.predicted:.5g}, ngspice {figure.simulated:.5g}"


def test_swing_end_run_sits_at_its_level(corner_runs):
    vod, common = corner_runs[1][:2]
    assert vod == pytest.approx(1.0, abs=predict.VOD_LIMIT)
    assert common == pytest.approx(1.5, abs=predict.VCM_LIMIT)
