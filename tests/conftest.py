import math
import os
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np
import pytest

from gomsa import corners, spec, spice, tables
from gomsa.sizing import search, space
from gomsa.tables import grid, sweep

CASES = Path(__file__).parent / "cases"
MISSES = Path(__file__).parent / "misses.toml"
RUNS = Path("build/runs/tests/tables")

# the off-grid point of the table check, and the on-grid bias of the width check
POINT = {"l": 0.7, "vgs": 1.23, "vds": 0.87, "vsb": 0.6}
ON_GRID = {"vds": 1.0, "vsb": 0.0}
MEASURED_LENGTH = 1.0
FREQUENCY = 1e6
SCALED_WIDTHS = (0.8, 5.0, 10.0)
SCALED_LENGTHS = (0.5, 1.0, 4.0)
PARAMETERS = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo")


@dataclass
class CheckRun:
    operating_point: dict   # parameter -> value of the W = 10 um, L = 0.7 um device at POINT
    measured: dict          # figure -> value of the W = 10 um, L = MEASURED_LENGTH device at POINT
    gate: np.ndarray        # VGS magnitude of the fine sweeps
    off_grid: dict          # (w, l) -> {parameter: array over gate} at the VDS and VSB of POINT
    on_grid: dict           # the same at ON_GRID


def instance_name(width, length):
    return f"w{width:g}l{length:g}".replace(".", "p")


run_ngspice = spice.run


def _check_deck(device, process, temp):
    template = jinja2.Template((CASES / "tables" / "check.spice.j2").read_text(),
                               trim_blocks=True, lstrip_blocks=True, undefined=jinja2.StrictUndefined)
    devices = [{"name": "p", "w": 10.0, "l": POINT["l"]}]
    devices += [{"name": instance_name(width, length), "w": width, "l": length}
                for width in SCALED_WIDTHS for length in SCALED_LENGTHS]
    return template.render(model=device.model, process=process, temp=f"{temp:g}",
                           library=sweep.library(), sign=device.sign, gate=POINT["vgs"],
                           drain=POINT["vds"], bulk=POINT["vsb"], grid_drain=ON_GRID["vds"],
                           grid_bulk=ON_GRID["vsb"], devices=devices, measured_length=MEASURED_LENGTH,
                           frequency=f"{FREQUENCY:g}",
                           parameters=PARAMETERS, point="p")


def _run_check(device, process, temp):
    folder = RUNS / f"{device.name}_{process}"
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("off_grid.txt", "on_grid.txt"):
        (folder / name).unlink(missing_ok=True)
    log = run_ngspice(folder, "check.spice", _check_deck(device, process, temp))

    operating_point = {}
    for parameter in PARAMETERS:
        pattern = rf"@m\.xp\.m{device.model}\[{parameter}\]\s*=\s*(\S+)"
        found = re.search(pattern, log)
        if not found:
            raise RuntimeError(f"{folder}: no {parameter} in the operating point")
        operating_point[parameter] = abs(float(found[1]))

    printed = {}
    for name in ("vth", "vdsat", "id"):
        found = re.search(rf"@m\.xa\.m{device.model}\[{name}\]\s*=\s*(\S+)", log)
        if not found:
            raise RuntimeError(f"{folder}: no {name} of the measured device")
        printed[name] = abs(float(found[1]))
    for terminal in ("ga", "da", "sa", "ba"):
        for side in ("gate", "drain"):
            for part in ("real", "imag"):
                name = f"{terminal}_{side}_{part}"
                found = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
                if not found:
                    raise RuntimeError(f"{folder}: no {name} in the AC runs")
                printed[name] = abs(float(found[1]))
    omega = 2 * math.pi * FREQUENCY
    measured = {
        "id": printed["id"], "vth": printed["vth"], "vdsat": printed["vdsat"],
        "gm": printed["ga_drain_real"], "gds": printed["da_drain_real"], "gmb": printed["ba_drain_real"],
        "cgg": printed["ga_gate_imag"] / omega, "cgd": printed["da_gate_imag"] / omega,
        "cgs": printed["sa_gate_imag"] / omega, "cdb": printed["ba_drain_imag"] / omega,
    }

    sweeps = {}
    for name in ("off_grid", "on_grid"):
        lines = (folder / f"{name}.txt").read_text().splitlines()
        header = lines[0].split()
        data = np.loadtxt(lines[1:])
        instances = {(width, length): instance_name(width, length)
                     for width in SCALED_WIDTHS for length in SCALED_LENGTHS}
        instances[(10.0, POINT["l"])] = "p"
        sweeps[name] = {
            key: {parameter: np.abs(data[:, header.index(f"@m.x{instance}.m{device.model}[{parameter}]")])
                  for parameter in PARAMETERS}
            for key, instance in instances.items()}
        gate = device.sign * data[:, header.index("g")]
    return CheckRun(operating_point, measured, gate, sweeps["off_grid"], sweeps["on_grid"])


# LISTED MISSES

def listed_misses(text, collected):
    """Entries of misses.toml by test id; a garbled entry or one naming no collected test fails."""
    try:
        misses = tomllib.loads(text).get("miss", [])
    except tomllib.TOMLDecodeError as error:
        raise pytest.UsageError(f"{MISSES}: not valid TOML ({error})") from None
    listed = {}
    for entry in misses:
        if not {"test", "figure", "reason"} <= set(entry):
            raise pytest.UsageError(f"{MISSES}: every miss needs test, figure and reason")
        listed[entry["test"]] = entry
    files = {nodeid.split("::")[0] for nodeid in collected}
    stale = [test for test in listed if test.split("::")[0] in files and test not in collected]
    if stale:
        raise pytest.UsageError(f"{MISSES}: no such test {', '.join(stale)}")
    return listed


def pytest_collection_modifyitems(config, items):
    listed = listed_misses(MISSES.read_text(), {item.nodeid for item in items})
    for item in items:
        entry = listed.get(item.nodeid)
        if entry:
            reason = f"listed miss, {entry['figure']}: {' '.join(entry['reason'].split())}"
            item.add_marker(pytest.mark.xfail(reason=reason, strict=True))


@pytest.fixture(scope="session")
def processes():
    return corners.processes(corners.load())


@pytest.fixture(scope="session")
def built_tables(processes):
    held = {}
    for name in tables.DEVICES:
        for process, _ in processes:
            path = tables.path_of(name, process)
            if not path.is_file():
                pytest.fail(f"{path} is missing; `make` builds the tables")
            held[(name, process)] = tables.load(name, process)
    return held


@pytest.fixture(scope="session")
def check_runs(processes):
    work = [(device, process, temp) for device in grid.DEVICES.values() for process, temp in processes]
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        results = list(pool.map(lambda item: _run_check(*item), work))
    return {(device.name, process): result for (device, process, _), result in zip(work, results)}


# STAGE 1 AND ITS SEARCH BOX

@pytest.fixture(scope="session")
def stage():
    return spec.load("specs/stage1.toml")


@pytest.fixture(scope="session")
def loads(stage):
    return search.loads_of(stage, search.load_plan("build/plan/stage1.json"))


@pytest.fixture(scope="session")
def box(stage, loads):
    return space.build(stage, loads, "build/tables")
