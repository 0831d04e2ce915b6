import math
import os
import re
import shutil
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import pytest

from conftest import run_ngspice
from gomsa import kit as kit_files, mim
from gomsa.tables import sweep

DECK = Path(__file__).parent / "cases" / "mim" / "mim.spice.j2"
RUNS = Path("build/runs/tests/mim")
SIDE = 8.05  # um, the plan's unit
FREQUENCY = 1e6
SAMPLES = 200
SEED = 7
# library section of each run: the two corners and the nominal corner with mismatch on
RUN_SECTIONS = {"nominal": ("tt", 1), "low": ("ll", 1), "mismatch": ("tt_mm", SAMPLES)}
KIT_FILES = (mim.LIBRARY, mim.MODEL, mim.GLOBALS, "continuous/parameters_cap_nom.spice",
             "continuous/parameters_cap_low.spice", "continuous/parameters_cap_high.spice")


@pytest.fixture(scope="module")
def kit():
    return mim.load()


def _run(name, section, count):
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    template = jinja2.Template(DECK.read_text(), trim_blocks=True, lstrip_blocks=True,
                               undefined=jinja2.StrictUndefined)
    deck = template.render(side=SIDE, section=section, library=sweep.library(), count=count,
                           frequency=f"{FREQUENCY:g}")
    log = run_ngspice(folder, "mim.spice", deck, sweep.SPICEINIT + f"set rndseed={SEED}\n")
    values = [float(value) for value in re.findall(r"^unit \d+ = (\S+)$", log, re.MULTILINE)]
    if len(values) != count:
        raise RuntimeError(f"{folder}: {len(values)} units printed, expected {count}")
    return values


@pytest.fixture(scope="module")
def simulated():
    with ThreadPoolExecutor(max_workers=min(len(RUN_SECTIONS), os.cpu_count() or 1)) as pool:
        futures = {name: pool.submit(_run, name, section, count)
                   for name, (section, count) in RUN_SECTIONS.items()}
        return {name: future.result() for name, future in futures.items()}


# THE KIT AS READ

def test_kit_figures_are_those_of_the_model_files(kit):
    assert kit.corner("nominal").density == pytest.approx(2.0e-15)
    assert kit.corner("low").density == pytest.approx(1.78e-15)
    assert kit.corner("high").density == pytest.approx(2.23e-15)
    assert kit.corner("nominal").dw == pytest.approx(0.15)
    assert kit.corner("low").dw == pytest.approx(0.055)
    assert kit.mismatch == pytest.approx(4.7e-3)


@pytest.mark.parametrize("corner", ["nominal", "low"])
def test_unit_capacitance_matches_ngspice(kit, simulated, corner):
    [measured] = simulated[corner]
    assert kit.capacitance(SIDE, SIDE, corner) == pytest.approx(measured, rel=2e-3)


def test_unit_mismatch_matches_ngspice(kit, simulated):
    values = simulated["mismatch"]
    spread = statistics.stdev(values) / statistics.mean(values)
    # 200 samples give sigma within about 5 % (one standard error), so 20 % still
    # catches a sqrt(2) or a factor of 2
    assert spread == pytest.approx(kit.sigma(SIDE, SIDE), rel=0.2)


def test_sigma_falls_with_the_root_of_the_unit_count(kit):
    assert kit.sigma(SIDE, SIDE, 4) == pytest.approx(kit.sigma(SIDE, SIDE) / 2)
    assert kit.sigma(SIDE, SIDE) == pytest.approx(4.7e-3 / (SIDE + 0.15))


def test_unknown_corner_fails(kit):
    with pytest.raises(mim.MimError, match="no MIM corner 'slow'"):
        kit.capacitance(SIDE, SIDE, "slow")


# GARBLED KIT

@pytest.fixture
def copied_kit(tmp_path):
    source = Path(os.environ["PDK_ROOT"]) / mim.COMBINED
    target = tmp_path / mim.COMBINED
    for name in KIT_FILES:
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / name, target / name)
    return tmp_path, target


def _edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{path} lacks {old!r}"
    path.write_text(text.replace(old, new, 1))


def test_copied_kit_reads_the_same(copied_kit, kit):
    root, _folder = copied_kit
    assert mim.load(root).corners == kit.corners


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(mim.MimError, match="PDK_ROOT is not set"):
        mim.load()


def test_missing_parameter_file_fails(copied_kit):
    root, folder = copied_kit
    (folder / "continuous/parameters_cap_low.spice").unlink()
    with pytest.raises(mim.MimError, match="parameters_cap_low.spice: kit model file not found"):
        mim.load(root)


# each case: the kit file edited, the text replaced, its replacement, the message
GARBLED = {
    "missing_section": (mim.LIBRARY, ".lib ll\n", ".lib ll_gone\n", "no section ll for the low MIM corner"),
    "changed_model_form": (mim.MODEL, "sw_mm_cmim/sqrt(wc*lc*mult)", "sw_mm_cmim/sqrt(wc*lc)", "lacks"),
    "unparsed_density": ("continuous/parameters_cap_low.spice", "{2e-15+corner_factor*", "{2e-15*corner_factor+",
                         "expected one sw_cap_mim_ca"),
    "missing_mismatch": (mim.GLOBALS, "sw_mm_cmim =", "sw_mm_cvar =", "expected one sw_mm_cmim, found 0"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_kit_fails(copied_kit, case):
    root, folder = copied_kit
    name, old, new, message = GARBLED[case]
    _edit(folder / name, old, new)
    with pytest.raises(mim.MimError, match=message):
        mim.load(root)


def test_corner_factor_scales_the_spread(copied_kit):
    root, folder = copied_kit
    text = (folder / mim.LIBRARY).read_text()
    start = text.index(".lib ll\n")
    head, tail = text[:start], text[start:]
    (folder / mim.LIBRARY).write_text(head + tail.replace(".param corner_factor=1", ".param corner_factor=2", 1))
    low = mim.load(root).corner("low")
    assert low.density == pytest.approx(2e-15 - 2 * 2.2e-16)
    assert math.isclose(low.dw, 0.15 - 2 * 0.095)


# THRESHOLD MISMATCH OF THE TRANSISTORS

NFET = "sky130_fd_pr__nfet_g5v0d10v5"


@pytest.fixture
def copied_fets(tmp_path):
    source = Path(os.environ["PDK_ROOT"]) / kit_files.COMBINED
    target = tmp_path / kit_files.COMBINED
    for name in (kit_files.GLOBALS, kit_files.FETS):
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / name, target / name)
    return tmp_path, target


def test_threshold_mismatch_is_read_from_the_kit(copied_fets):
    root, _folder = copied_fets
    assert kit_files.threshold_mismatch(NFET, root) == pytest.approx(8.2e-3)
    assert kit_files.threshold_mismatch("sky130_fd_pr__pfet_g5v0d10v5", root) == pytest.approx(12e-3)


def test_threshold_mismatch_of_another_form_fails(copied_fets):
    root, folder = copied_fets
    text = (folder / kit_files.FETS).read_text().replace(f"sw_mm_vth0_{NFET}*mismatch_factor", f"sw_mm_vth0_{NFET}*2")
    (folder / kit_files.FETS).write_text(text)
    with pytest.raises(kit_files.KitError, match="no threshold mismatch term"):
        kit_files.threshold_mismatch(NFET, root)


def test_missing_threshold_mismatch_fails(copied_fets):
    root, folder = copied_fets
    _edit(folder / kit_files.GLOBALS, f"sw_mm_vth0_{NFET} =", f"sw_mm_vth0_{NFET}_old =")
    with pytest.raises(kit_files.KitError, match=f"expected one sw_mm_vth0_{NFET}, found 0"):
        kit_files.threshold_mismatch(NFET, root)
