#!/usr/bin/env python3
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import Akima1DInterpolator, CubicSpline, PchipInterpolator

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
os.chdir(ROOT)

from gomsa import corners, tables  # noqa: E402
from gomsa.tables import grid, sweep  # noqa: E402

BUILD = ROOT / "build" / "studies" / "tables"
PARALLEL_RUNS = 2
GRID_LENGTHS = list(grid.LENGTHS_UM)
MID_LENGTHS = [0.55, 0.7, 0.9, 1.25, 1.75, 2.5, 3.5]
BIASES = [(0.9, 0.5), (2.0, 0.0)]     # (VDS, VSB), magnitudes
LEAST_DENSITY = 1e-9                  # A/um; below it the comparison is leakage
LEAST_GATE = 0.5                      # V
DESIGN_BIAS = (0.87, 0.6)
DESIGN_LENGTHS = (0.5, 1.0, 4.0)
DESIGN_GM_ID = (6, 10, 14)
RATIO_GM_ID = (3, 5, 8, 10, 15, 20, 25)
RATIO_DENSITIES = (1e-9, 1e-8)        # A/um, weak inversion
PLATEAU_LENGTH = 4.0
PARAMETERS = ("id", "gm", "gds", "vth")


# NGSPICE

def run_sweep(device, process, temp, name, lengths, drain, bulk, step):
    folder = BUILD / f"{device.name}_{process}_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(sweep.SPICEINIT)
    sign = device.sign
    lines = [f"Length and gate sweeps of {device.model} at {process}, study deck",
             f".lib {sweep.library()} {process}", f".temp {temp:g}",
             "vg g 0 0", f"vd d 0 {sign * drain:g}", "vs s 0 0", f"vb b 0 {-sign * bulk + 0.0:g}"]
    for index, length in enumerate(lengths):
        lines.append(f"x{index} d g s b {device.model} w=10 l={length:g} ad=2.9 as=2.9 pd=20.58 ps=20.58")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for index in range(len(lengths)):
        lines.append("save " + " ".join(f"@m.x{index}.m{device.model}[{parameter}]" for parameter in PARAMETERS))
    lines += [f"dc vg 0 {sign * 3.6:g} {sign * step:g}", "wrdata sweep.txt all", ".endc", ".end"]
    (folder / "study.spice").write_text("\n".join(lines) + "\n")
    (folder / "sweep.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "study.spice"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "sweep.txt").is_file():
        sys.exit(f"ngspice failed in {folder}")
    text = (folder / "sweep.txt").read_text().splitlines()
    header = text[0].split()
    data = np.loadtxt(text[1:])
    gate = np.abs(data[:, 0])
    values = {parameter: np.array([np.abs(data[:, header.index(f"@m.x{index}.m{device.model}[{parameter}]")])
                                   for index in range(len(lengths))]) for parameter in PARAMETERS}
    expected = round(3.6 / step) + 1
    if len(gate) != expected:
        sys.exit(f"{folder}: {len(gate)} sweep points, expected {expected}")
    return gate, values


# LENGTH INTERPOLATION

def along_length(scheme, curve, length, values_at):
    """Estimate at one mid length from the eight grid lengths; curve holds log(ID) or a ratio a length."""
    logs = np.log(GRID_LENGTHS)
    if scheme in ("log L", "1/L", "1/L^2"):
        axis = {"log L": logs, "1/L": 1 / np.array(GRID_LENGTHS), "1/L^2": 1 / np.array(GRID_LENGTHS) ** 2}[scheme]
        query = {"log L": math.log(length), "1/L": 1 / length, "1/L^2": 1 / length ** 2}[scheme]
        order = np.argsort(axis)
        return np.interp(query, axis[order], curve[order])
    splines = {"cubic in log L": CubicSpline, "PCHIP in log L": PchipInterpolator,
               "Akima in log L": Akima1DInterpolator}
    return float(splines[scheme](logs, curve)(math.log(length)))


def overdrive_aligned(gate, values, parameter, index, length, spot):
    """log(ID) or ratio at the mid length, interpolated in log L at equal VGS - vth."""
    below = int(np.searchsorted(GRID_LENGTHS, length)) - 1
    fraction = (math.log(length) - math.log(GRID_LENGTHS[below])) / (
        math.log(GRID_LENGTHS[below + 1]) - math.log(GRID_LENGTHS[below]))
    thresholds = values["vth"][[below, below + 1], spot]
    threshold = thresholds[0] + fraction * (thresholds[1] - thresholds[0])
    estimates = []
    for offset, known in zip((below, below + 1), thresholds):
        shifted = gate[spot] - threshold + known
        estimates.append(np.interp(shifted, gate, transform(values, parameter)[offset]))
    return estimates[0] + fraction * (estimates[1] - estimates[0])


def transform(values, parameter):
    if parameter == "id":
        return np.log(values["id"])
    return values[parameter] / values["id"]


def back(values_log_or_ratio, parameter, current):
    if parameter == "id":
        return math.exp(values_log_or_ratio)
    return values_log_or_ratio * current


SCHEMES = ("log L", "1/L", "1/L^2", "cubic in log L", "PCHIP in log L", "Akima in log L", "overdrive in log L")


def length_study(runs):
    worst = {(scheme, parameter, length): (0.0, "") for scheme in SCHEMES for parameter in ("id", "gm", "gds")
             for length in MID_LENGTHS}
    for (device, process, bias), (gate, values) in runs.items():
        count = len(GRID_LENGTHS)
        for mid_index, length in enumerate(MID_LENGTHS):
            row = count + mid_index
            for spot in range(len(gate)):
                true_current = values["id"][row, spot]
                if gate[spot] < LEAST_GATE or true_current / 10 < LEAST_DENSITY:
                    continue
                current = {}
                for scheme in SCHEMES:
                    for parameter in ("id", "gm", "gds"):
                        if scheme == "overdrive in log L":
                            estimate = overdrive_aligned(gate, values, parameter, row, length, spot)
                        else:
                            curve = transform(values, parameter)[:count, spot]
                            estimate = along_length(scheme, curve, length, values)
                        if parameter == "id":
                            current[scheme] = math.exp(estimate)
                        value = back(estimate, parameter, current[scheme])
                        error = value / values[parameter][row, spot] - 1
                        key = (scheme, parameter, length)
                        if abs(error) > abs(worst[key][0]):
                            worst[key] = (error, f"{device} {process} vgs {gate[spot]:.2f} V vds {bias[0]:g} V")
    print("## Length interpolation")
    print()
    print(f"Worst error at lengths between the grid's, VGS from {LEAST_GATE} V and ID/W from "
          f"{LEAST_DENSITY:g} A/um, both devices, tt, ss and ff, VDS/VSB of "
          + " and ".join(f"{drain:g}/{bulk:g} V" for drain, bulk in BIASES) + ".")
    print()
    print("| scheme | figure | " + " | ".join(f"{length:g} um" for length in MID_LENGTHS) + " |")
    print("|---|---|" + "---|" * len(MID_LENGTHS))
    for scheme in SCHEMES:
        for parameter in ("id", "gm", "gds"):
            cells = [f"{100 * worst[(scheme, parameter, length)][0]:+.1f} %" for length in MID_LENGTHS]
            print(f"| {scheme} | {parameter} | " + " | ".join(cells) + " |")
    print()
    for parameter in ("id", "gds"):
        error, where = worst[("log L", parameter, 0.7)]
        print(f"Worst {parameter} at 0.7 um with log L: {100 * error:+.1f} % ({where}).")
    print()


# DESIGN LOOKUPS

def fixed_gate_lookup(table, gm_id, length, drain, bulk):
    """The first version's method: gm/ID along the VGS grid from direct lookups, then the highest crossing."""
    gates = table.axes["vgs"]
    figures = [table.lookup(length, gate, drain, bulk) for gate in gates]
    curve = np.array([figure["gm"] / figure["id"] for figure in figures])
    for index in range(len(gates) - 2, -1, -1):
        low, high = sorted((curve[index], curve[index + 1]))
        if low <= gm_id <= high:
            fraction = (gm_id - curve[index]) / (curve[index + 1] - curve[index])
            gate = gates[index] + fraction * (gates[index + 1] - gates[index])
            return table.point(length, gate, drain, bulk)
    raise ValueError(f"gm/ID {gm_id} not reached")


def design_study(fine_runs):
    drain, bulk = DESIGN_BIAS
    print("## Design lookups")
    print()
    print(f"Worst ID/W error at a target gm/ID of {', '.join(map(str, DESIGN_GM_ID))} S/A, lengths "
          f"{', '.join(f'{length:g}' for length in DESIGN_LENGTHS)} um, VDS {drain} V and VSB {bulk} V, "
          "against a 1 mV VGS sweep of a 10 um device.")
    print()
    print("| device | process | fixed VGS | slice by slice |")
    print("|---|---|---|---|")
    for (name, process), (gate, values) in fine_runs.items():
        table = tables.load(name, process)
        worst = {"fixed VGS": (0.0, ""), "slice by slice": (0.0, "")}
        for index, length in enumerate(DESIGN_LENGTHS):
            curve = values["gm"][index] / values["id"][index]
            for gm_id in DESIGN_GM_ID:
                for spot in range(len(gate) - 2, -1, -1):
                    low, high = sorted((curve[spot], curve[spot + 1]))
                    if low <= gm_id <= high:
                        break
                fraction = (gm_id - curve[spot]) / (curve[spot + 1] - curve[spot])
                density = (values["id"][index, spot] + fraction * (values["id"][index, spot + 1]
                                                                   - values["id"][index, spot])) / 10
                for method, point in (("fixed VGS", fixed_gate_lookup(table, gm_id, length, drain, bulk)),
                                      ("slice by slice", table.at_gm_id(gm_id, length, drain, bulk))):
                    error = point.id_w / density - 1
                    if abs(error) > abs(worst[method][0]):
                        worst[method] = (error, f"{length:g} um, {gm_id} S/A")
        print(f"| {name} | {process} | " + " | ".join(
            f"{100 * worst[method][0]:+.1f} % ({worst[method][1]})" for method in worst) + " |")
    print()


# CORNER RATIO

def ratio_study():
    print("## gm at ff over gm at ss at fixed ID/W")
    print()
    print("ID/W is taken from the tt table at the gm/ID of each column, or given in A/um, VDS 1 V, VSB 0 V.")
    for name in tables.DEVICES:
        typical, slow, fast = (tables.load(name, process) for process in ("tt", "ss", "ff"))
        print()
        print(f"| {name} L (um) | " + " | ".join(f"{gm_id} S/A" for gm_id in RATIO_GM_ID) + " | "
              + " | ".join(f"{density:g} A/um" for density in RATIO_DENSITIES) + " |")
        print("|---|" + "---|" * (len(RATIO_GM_ID) + len(RATIO_DENSITIES)))
        for length in GRID_LENGTHS:
            cells = []
            targets = [("gm_id", gm_id) for gm_id in RATIO_GM_ID] + [("density", d) for d in RATIO_DENSITIES]
            for kind, target in targets:
                try:
                    density = typical.at_gm_id(target, length, 1.0, 0.0).id_w if kind == "gm_id" else target
                    ratio = (fast.at_current_density(density, length, 1.0, 0.0).gm_w
                             / slow.at_current_density(density, length, 1.0, 0.0).gm_w)
                    cells.append(f"{ratio:.2f}")
                except tables.TableError:
                    cells.append("-")
            print(f"| {length:g} | " + " | ".join(cells) + " |")
    print()
    print("A dash marks a target that one of the three tables does not reach at that length.")
    print()


# CUT-OFF AND THE PLATEAU

def cutoff_study():
    print("## Cut-off")
    print()
    print("Grid points where the model gives gm = 0 or a negative gmb, and the largest drain current among them.")
    print()
    print("| device | process | gm = 0 | gmb < 0 | largest ID (A) |")
    print("|---|---|---|---|---|")
    for name in tables.DEVICES:
        for process in ("tt", "ss", "ff"):
            values = tables.load(name, process).values.reshape(-1, len(tables.FIGURES))
            zero = values[:, tables.FIGURES.index("gm")] <= 0
            negative = values[:, tables.FIGURES.index("gmb")] < 0
            either = zero | negative
            largest = f"{values[either, 0].max():.2g}" if either.any() else "-"
            print(f"| {name} | {process} | {int(zero.sum())} | {int(negative.sum())} | {largest} |")
    print()

    table = tables.load("nfet_g5v0d10v5", "ff")
    length = list(table.axes["l"]).index(PLATEAU_LENGTH)
    drain = list(table.axes["vds"]).index(1.0)
    rows = table.values[length, 0, drain]
    print(f"gm/ID of nfet_g5v0d10v5 at ff, L {PLATEAU_LENGTH:g} um, VDS 1 V, VSB 0 V:")
    print()
    print("| VGS (V) | ID/W (A/um) | gm/ID (S/A) |")
    print("|---|---|---|")
    for index, gate in enumerate(table.axes["vgs"]):
        if 0.4 <= gate <= 1.0:
            current = rows[index, tables.FIGURES.index("id")]
            print(f"| {gate:.2f} | {current / table.width:.2g} | "
                  f"{rows[index, tables.FIGURES.index('gm')] / current:.1f} |")
    print()


def main():
    processes = corners.processes(corners.load())
    work = [(device, process, temp, bias) for device in grid.DEVICES.values() for process, temp in processes
            for bias in BIASES]
    fine = [(device, process, temp) for device in grid.DEVICES.values() for process, temp in processes]
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        length_runs = pool.map(lambda item: run_sweep(item[0], item[1], item[2], f"lengths_{item[3][0]:g}",
                                                      GRID_LENGTHS + MID_LENGTHS, *item[3], 0.05), work)
        length_runs = {(device.name, process, bias): result
                       for (device, process, _, bias), result in zip(work, length_runs)}
        fine_runs = pool.map(lambda item: run_sweep(item[0], item[1], item[2], "design", DESIGN_LENGTHS,
                                                    *DESIGN_BIAS, 0.001), fine)
        fine_runs = {(device.name, process): result for (device, process, _), result in zip(fine, fine_runs)}
    length_study(length_runs)
    design_study(fine_runs)
    ratio_study()
    cutoff_study()


if __name__ == "__main__":
    main()
