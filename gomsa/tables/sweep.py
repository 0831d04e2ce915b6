"""Batch ngspice sweeps that write the gm/ID tables."""

import os
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from gomsa import spice
from gomsa.tables import grid
from gomsa.templates import environment
from gomsa.tables.table import AXES, FIGURES, TableError, check_values, write_csv

PARAMETERS = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdb", "vth", "vdsat",
              "cgso", "cgdo", "cgbo", "capbd")
OUTPUT = "sweep.txt"
SPICEINIT = spice.SPICEINIT
LOG_FAULTS = ("error", "could not find", "no such", "unknown", "aborted", "singular matrix")

_ENV = environment("gomsa.tables")


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise TableError(f"{path}: kit library not found")
    return path


def _number(value):
    return f"{value + 0.0:g}"  # adding 0.0 turns -0.0 into 0.0


def _scaled(segment, sign):
    return {"start": _number(sign * segment.start), "stop": _number(sign * segment.stop),
            "step": _number(sign * segment.step)}


def deck(device, process, temp, library_path):
    sign = device.sign
    return _ENV.get_template("sweep.spice.j2").render(
        model=device.model,
        process=process,
        temp=f"{temp:g}",
        library=library_path,
        lengths=[f"{length:g}" for length in grid.LENGTHS_UM],
        width=f"{grid.WIDTH_UM:g}",
        area=f"{grid.WIDTH_UM * grid.DRAIN_DIFFUSION_UM:g}",
        perimeter=f"{2 * (grid.WIDTH_UM + grid.DRAIN_DIFFUSION_UM):g}",
        parameters=PARAMETERS,
        gate=_scaled(grid.GATE, sign),
        drain_segments=[_scaled(segment, sign) for segment in grid.DRAIN_SEGMENTS],
        bulk_levels=[_number(-sign * level) for level in grid.BULK.values()],
        output=OUTPUT,
    )


# PARSING

def _blocks(path):
    """Header and rows of every wrdata call appended to one file."""
    if not path.is_file():
        raise TableError(f"{path}: ngspice wrote no sweep output")
    blocks = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "v-sweep":
            blocks.append((words, []))
            continue
        if not blocks:
            raise TableError(f"{path}: line {number} comes before any header")
        try:
            blocks[-1][1].append([float(word) for word in words])
        except ValueError:
            raise TableError(f"{path}: line {number} is not a row of numbers") from None
    return blocks


def _column(header, name, path):
    if name not in header:
        raise TableError(f"{path}: ngspice output has no column {name}")
    return header.index(name)


def parse(path, device):
    """Table values, shaped like the grid axes in AXES order with one entry a figure."""
    path = Path(path)
    axes = grid.axes()
    sign = device.sign
    segments = [segment.values() for segment in grid.DRAIN_SEGMENTS]
    blocks = _blocks(path)
    expected = len(axes["vsb"]) * len(segments)
    if len(blocks) != expected:
        raise TableError(f"{path}: {len(blocks)} sweeps, expected {expected}")

    shape = tuple(len(axes[name]) for name in AXES)
    raw = {parameter: np.full(shape, np.nan) for parameter in PARAMETERS}
    gates = axes["vgs"]
    for number, (header, rows) in enumerate(blocks):
        bulk_index, segment_index = divmod(number, len(segments))
        drains = segments[segment_index]
        if len(rows) != len(gates) * len(drains) or any(len(row) != len(header) for row in rows):
            raise TableError(f"{path}: sweep {number + 1} has {len(rows)} rows, expected "
                             f"{len(gates) * len(drains)} rows of {len(header)} columns")
        rows = np.array(rows)

        # the simulator's own node voltages must land on the grid
        gate = sign * rows[:, _column(header, "g", path)]
        drain = sign * rows[:, _column(header, "d", path)]
        bulk = -sign * rows[:, _column(header, "b", path)]
        if (np.abs(gate - np.tile(gates, len(drains))).max() > 1e-6
                or np.abs(drain - np.repeat(drains, len(gates))).max() > 1e-6
                or np.abs(bulk - axes["vsb"][bulk_index]).max() > 1e-6):
            raise TableError(f"{path}: sweep {number + 1} does not run over the expected grid")

        first = sum(len(earlier) for earlier in segments[:segment_index])
        for length_index in range(len(grid.LENGTHS_UM)):
            for parameter in PARAMETERS:
                name = f"@m.x{length_index}.m{device.model}[{parameter}]"
                values = rows[:, _column(header, name, path)].reshape(len(drains), len(gates))
                raw[parameter][length_index, bulk_index, first:first + len(drains), :] = values

    # ngspice reports id, vth and vdsat of the PMOS as magnitudes already
    figures = {
        "id": raw["id"],
        "gm": raw["gm"],
        "gds": raw["gds"],
        "gmb": raw["gmbs"],
        # intrinsic charge derivatives are dQg/dVx, hence the signs; overlaps
        # and the drain junction are separate instance values
        "cgg": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
        "cgs": -raw["cgs"] + raw["cgso"],
        "cgd": -raw["cgd"] + raw["cgdo"],
        "cdb": -raw["cdb"] + raw["capbd"],
        "vth": raw["vth"],
        "vdsat": raw["vdsat"],
    }
    values = np.stack([figures[name] for name in FIGURES], axis=-1)
    shape = values.shape

    def where(row):
        point = np.unravel_index(row, shape[:-1])
        bias = ", ".join(f"{name} {grid.axes()[name][index]:g}" for name, index in zip(AXES, point))
        return f"{path}: {bias}"

    check_values(values, where)
    return values


# RUNS

def check_log(log):
    text = log.read_text(errors="replace")
    for line in text.splitlines():
        lowered = line.lower()
        if any(fault in lowered for fault in LOG_FAULTS):
            raise TableError(f"{log}: {line.strip()}")


def run_one(device, process, temp, runs, out, library_path):
    folder = Path(runs) / f"{device.name}_{process}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / OUTPUT).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "sweep.spice").write_text(deck(device, process, temp, library_path))
    log = folder / "ngspice.out"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", "sweep.spice"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment)
    elapsed = time.monotonic() - start
    if result.returncode != 0:
        raise TableError(f"ngspice exited {result.returncode} in {folder}, see {log}")
    check_log(log)
    values = parse(folder / OUTPUT, device)
    metadata = {"device": device.model, "process": process, "temperature_c": f"{temp:g}",
                "w_um": f"{grid.WIDTH_UM:g}"}
    path = write_csv(Path(out) / f"{device.name}_{process}.csv", metadata, grid.axes(), values)
    return path, elapsed


def build(processes, out="build/tables", runs="build/runs/tables", jobs=None, report=print):
    library_path = library()
    work = [(device, process, temp) for device in grid.DEVICES.values() for process, temp in processes]
    jobs = jobs or os.cpu_count() or 1
    report(f"tables: {len(work)} ngspice runs on {min(jobs, len(work))} workers")
    paths = []
    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_one, device, process, temp, runs, out, library_path): (device, process, temp)
                   for device, process, temp in work}
        for done, future in enumerate(as_completed(futures), 1):
            device, process, temp = futures[future]
            try:
                path, elapsed = future.result()
            except TableError as error:
                failures.append(str(error))
                report(f"tables: [{done}/{len(work)}] {device.name} {process} failed")
                continue
            paths.append(path)
            report(f"tables: [{done}/{len(work)}] {device.name} {process} ({temp:g} C) "
                   f"in {elapsed:.1f} s -> {path}")
    if failures:
        raise TableError("; ".join(failures))
    return paths
