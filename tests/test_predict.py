import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gomsa import corners, predict, spec
from gomsa.sizing import search

ROOT = Path(__file__).parents[1]
STAGE1 = ROOT / "specs" / "stage1.toml"
RECORD = ROOT / "build" / "sizing" / "stage1.json"
PLAN = ROOT / "build" / "plan" / "stage1.json"
NETLIST = ROOT / "build" / "netlist" / "ota.spice"
FAULT = ROOT / "tests" / "faults" / "ss_read_as_ff.patch"
CORNER = corners.Corner("tt_3v0", "tt", 3.0, 27)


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
