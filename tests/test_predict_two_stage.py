import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from gomsa import corners, netlist, predict, spec
from gomsa.cells.ota_ab import netlist_context
from gomsa.predict import loops, two_stage
from gomsa.sizing import search

ROOT = Path(__file__).parents[1]
STAGE1 = ROOT / "specs" / "stage1.toml"
PLAN = ROOT / "build" / "plan" / "stage1.json"
RECORD = ROOT / "tests" / "cases" / "sizes_ab_example.json"
CASES = ROOT / "tests" / "cases" / "predict"
CORNER = corners.Corner("tt_3v0", "tt", 3.0, 27)
OFFSET = 10e-3  # V, the held loop's target moved off VXR


@pytest.fixture(scope="module")
def loads():
    return search.loads_of(spec.load(STAGE1), search.load_plan(PLAN))


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    record = json.loads(RECORD.read_text())
    path = netlist.write("ota_ab", netlist_context(record), tmp_path_factory.mktemp("netlist"))
    return path, predict.instances(path.read_text())


def _log(**values):
    printed = {"v(outp)-v(outn)": "1.0e-9", "(v(outp)+v(outn))/2": "1.5", two_stage.X_ERROR: "1.0e-6",
               "@m.x1.xon_a.msky130_fd_pr__nfet_g5v0d10v5[id]": "2.9e-4",
               "@m.x1.xop_a.msky130_fd_pr__pfet_g5v0d10v5[id]": "-4.1e-4",
               "@m.x1.xoc_a.msky130_fd_pr__nfet_g5v0d10v5[id]": "1.2e-4"}
    printed.update(values)
    return "".join(f"{name} = {value}\n" for name, value in printed.items() if value is not None)


# FIRST-STAGE GUARD

@pytest.fixture(scope="module")
def held_runs(tmp_path_factory, loads, written):
    """The held run at tt_3v0 with the first stage's target at VXR and 10 mV off it, and the refreshed run."""
    runs = tmp_path_factory.mktemp("runs")
    path, instances = written

    def held(x_offset):
        try:
            return two_stage.run_held(CORNER, loads, path, instances, runs / f"{x_offset:g}", x_offset)
        except predict.PredictError as error:
            return error

    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {offset: pool.submit(held, offset) for offset in (0.0, OFFSET)}
        refreshed = pool.submit(two_stage.run_refreshed, CORNER, loads, path, instances, runs)
        return {offset: future.result() for offset, future in futures.items()}, refreshed.result()


def test_held_run_with_its_loop_on_vxr_passes(held_runs, written):
    _vod, common, gm, _frequencies, _gain = held_runs[0][0.0]
    assert common == pytest.approx(1.5, abs=predict.VCM_LIMIT)
    assert set(gm) == {item["name"] for item in written[1]}


def test_held_run_with_its_loop_10_mv_off_fails(held_runs):
    failed = held_runs[0][OFFSET]
    assert isinstance(failed, predict.PredictError)
    assert re.search(r"tt_3v0: the first stage's common mode sits \+(9|10)\.\d\d mV from VXR", str(failed))


def test_refreshed_run_reads_the_class_ab_currents(held_runs):
    vod, _common, currents = held_runs[1]
    assert abs(vod) <= predict.VOD_LIMIT
    assert set(currents) == set(two_stage.CURRENT_ROLES)
    assert all(value > 0 for value in currents.values())


@pytest.mark.parametrize("error, passed", [(4.99e-3, True), (5.01e-3, False), (-4.99e-3, True), (-5.01e-3, False)])
def test_first_stage_error_just_inside_and_just_past_its_limit(tmp_path, error, passed):
    log = _log(**{two_stage.X_ERROR: f"{error:g}"})
    if passed:
        assert two_stage.first_stage_error(CORNER, tmp_path, log) == error
    else:
        with pytest.raises(predict.PredictError, match=re.escape(f"{error * 1e3:+.2f} mV from VXR")):
            two_stage.first_stage_error(CORNER, tmp_path, log)


# GARBLED INPUT

@pytest.mark.parametrize("value", [None, "nan"])
def test_first_stage_error_missing_or_nan_fails(tmp_path, value):
    with pytest.raises(predict.PredictError, match=r"no \(v\(x1\.xa\)|is not a number"):
        two_stage.first_stage_error(CORNER, tmp_path, _log(**{two_stage.X_ERROR: value}))


@pytest.mark.parametrize("name", ["@m.x1.xop_a.msky130_fd_pr__pfet_g5v0d10v5[id]", "(v(outp)+v(outn))/2"])
@pytest.mark.parametrize("value", [None, "nan"])
def test_refreshed_log_missing_or_nan_fails(tmp_path, written, name, value):
    with pytest.raises(predict.PredictError, match="no .* in the ngspice log|is not a number"):
        two_stage.parse_refreshed(tmp_path, _log(**{name: value}), written[1])


def test_netlist_without_a_class_ab_device_fails(written):
    instances = [item for item in written[1] if item["name"] != "oc_a"]
    with pytest.raises(predict.PredictError, match="no oc_a"):
        two_stage.side_a(instances)


def test_record_without_a_design_fails(tmp_path, written):
    with pytest.raises(predict.PredictError, match="design is not one of ota_ab"):
        two_stage.check_two_stage(STAGE1, RECORD, PLAN, written[0], ROOT / "build" / "tables", tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(predict.PredictError, match="ota_ab netlist not found"):
        two_stage.check_two_stage(STAGE1, RECORD, PLAN, tmp_path / "none.spice", ROOT / "build" / "tables",
                                  tmp_path)


# COMMON-MODE POLES

def _impedance(*poles_hz):
    """Output impedance over the common-mode run with a real pole at -2 pi f for each f of poles_hz, so a
    negative f is a right-half-plane pole."""
    start, stop, points = two_stage.CM_RANGE
    frequencies = np.logspace(math.log10(start), math.log10(stop), int(round(math.log10(stop / start) * points)) + 1)
    s = 2j * math.pi * frequencies
    impedance = np.ones(len(s), dtype=complex) * 1e3
    for pole in poles_hz:
        impedance /= 1 + s / (2 * math.pi * pole)
    return frequencies, impedance


@pytest.mark.parametrize("poles, growth", [((20e6, 300e6), -20e6), ((-20e6, 300e6), 20e6)])
def test_fit_finds_the_largest_real_part(poles, growth):
    assert two_stage.common_mode_growth(*_impedance(*poles)) / (2 * math.pi) == pytest.approx(growth, rel=1e-3)


@pytest.mark.parametrize("predicted, poles, passed", [(-7.0, (20e6, 300e6), True), (-7.0, (-20e6, 300e6), False),
                                                      (7.0, (20e6, 300e6), True), (7.0, (-20e6, 300e6), True)])
def test_right_half_plane_pole_fails_only_where_none_is_predicted(predicted, poles, passed):
    sizer = {"cm_phi2_growth_mhz": predicted}
    figure, = two_stage.compare_common_mode(CORNER, sizer, (0.0, 1.5, *_impedance(*poles)))
    assert figure.passed is passed


@pytest.mark.parametrize("simulated, passed", [(-1e-6, True), (0.0, False), (1e-6, False), (math.nan, False)])
def test_growth_just_below_and_at_zero(simulated, passed):
    figure = predict.Figure("ff_3v6", "cm_phi2_growth", -7.0, simulated, "MHz", "stable")
    assert figure.passed is passed


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("apart, kept", [(0.9e-6, False), (1.1e-6, True)])
def test_a_zero_that_a_pole_of_the_fit_cancels_is_left_out(order, apart, kept):
    doublet, free = 1e-4 * (1 + 0.3j), -2e-3 + 0j
    zeros = np.array([doublet, free])[::order]
    found = loops.uncancelled(zeros, np.array([doublet * (1 + apart), -5e-2 + 0j]))
    assert list(found) == ([doublet, free] if kept else [free])[::order]


def test_without_poles_every_zero_is_kept():
    assert list(loops.uncancelled(np.array([1e-3 + 0j]), np.array([]))) == [1e-3 + 0j]


def test_a_zero_that_is_not_finite_fails():
    with pytest.raises(loops.LoopError, match="not finite"):
        loops.uncancelled(np.array([complex(math.nan, 0)]), np.array([1e-3 + 0j]))


def test_the_doublet_of_the_committed_ota_ab_at_ff_3v6_is_left_out():
    """The run that put a Froissart doublet at +0.0155 MHz: its slowest physical pole is real, near -1.1 MHz."""
    frequencies, impedance = loops.read(CASES / "ota_ab_ff_3v6_cm.txt")
    fit = loops.aaa(2j * math.pi * frequencies / loops.GHZ, 1 / impedance)
    assert max(fit.zeros().real) > 0
    growth = two_stage.common_mode_growth(frequencies, impedance) / (2 * math.pi)
    assert growth == pytest.approx(-1.115e6, rel=0.01)


def test_common_mode_impedance_with_a_nan_fails():
    frequencies, impedance = _impedance(20e6)
    impedance[10] = math.nan
    with pytest.raises(predict.PredictError, match="not all finite and nonzero"):
        two_stage.common_mode_growth(frequencies, impedance)


def test_common_mode_impedance_without_a_pole_in_the_band_fails():
    with pytest.raises(predict.PredictError, match="no pole between"):
        two_stage.common_mode_growth(*_impedance(5e9))


# DECKS

def test_held_deck_prints_every_instance_and_holds_both_cmfb_nodes(loads, written):
    path, instances = written
    deck = two_stage.held_deck(CORNER, loads, path, instances)
    assert len(instances) == 37
    for item in instances:
        assert f"print @m.x1.x{item['name']}.msky130_fd_pr__{item['kind']}[gm]\n" in deck
    assert f"print {two_stage.X_ERROR}\n" in deck
    assert "ecm1 cm1drive 0 vol='v(x1.vbcm1) + 100*((v(x1.xa)+v(x1.xb))/2 - (v(x1.vxr) +0))'" in deck
    assert "lcm2 cm2drive x1.cmc2 1e9" in deck
    assert " ota_ab\n" in deck


def test_refreshed_deck_drives_both_cmfb_nodes_at_their_steady_state(loads, written):
    deck = two_stage.refreshed_deck(CORNER, loads, *written)
    assert "vol='v(x1.vbcm2) + 1*((v(outp)+v(outn))/2 - 1.5)'" in deck
    assert "print @m.x1.xoc_a.msky130_fd_pr__nfet_g5v0d10v5[id]" in deck
    assert "\nac " not in deck


@pytest.mark.parametrize("common_mode", [False, True])
def test_loop_deck_of_ota_ab(loads, written, common_mode):
    switches = loops.switches_of(json.loads(RECORD.read_text()))
    deck = loops.deck(CORNER, 2, loads, switches, written[0], subcircuit="ota_ab",
                      cmfb=two_stage.cmfb_drives(loads.vcm, two_stage.HELD_GAIN), common_mode=common_mode)
    assert "phi2b ota_ab\n" in deck
    assert "lcm1 cm1drive x1.cmc1 1e9" in deck and "lcm2 cm2drive x1.cmc2 1e9" in deck
    assert ("icmp 0 outp dc 0 ac 1" in deck) is common_mode
    assert ("alter @iprp[acmag] = 1" in deck) is not common_mode


def test_common_mode_deck_in_phi1_fails(loads, written):
    switches = loops.switches_of(json.loads(RECORD.read_text()))
    with pytest.raises(loops.LoopError, match="phi2 run"):
        loops.deck(CORNER, 1, loads, switches, written[0], subcircuit="ota_ab", common_mode=True)
