#!/usr/bin/env python3
import math
import os
import random
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
STUDY = ROOT / "studies" / "review2"
BUILD = ROOT / "build" / "studies" / "review2"
if "PDK_ROOT" not in os.environ:
    sys.exit("run.py: PDK_ROOT is not set")
PDK_ROOT = Path(os.environ["PDK_ROOT"])
LIBRARY = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

PAIRS = 200
BOOTSTRAP_DRAWS = 2000
BOOTSTRAP_SEED = 1
PARALLEL_RUNS = 2

# name, library section, temperature, seed, w, l, m
PAIR_RUNS = [
    ("tt_27", "tt_mm", 27, 4711, 20, 5, 1),
    ("ss_85", "ss_mm", 85, 4711, 20, 5, 1),
    ("ff_m40", "ff_mm", -40, 4711, 20, 5, 1),
    ("ss_85_seed2", "ss_mm", 85, 815, 20, 5, 1),
    ("tt_27_m2", "tt_mm", 27, 4711, 10, 5, 2),
]

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def run_ngspice(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / "ngspice.out"
    with log.open("w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        sys.exit(f"ngspice failed in {folder} (exit {result.returncode}), see {log}")
    return text


# CASE 1, OFFSET STORAGE

def offset_storage():
    text = run_ngspice(STUDY / "offset_storage.sp", BUILD / "offset_storage")
    pattern = re.compile(r"residue_lsb variant=(\w+) vos=(\S+) vin=(\S+) value=(\S+)")
    rows = [(m[1], m[2], float(m[3]), float(m[4])) for m in pattern.finditer(text)]
    if len(rows) != 30:
        sys.exit(f"offset_storage: expected 30 residue lines, found {len(rows)}")

    print("Case 1: residue error in LSB, D = 0, Vin from -0.25 V to 0.25 V")
    print(f"{'Vos':>8} {'plain Vin=0':>12} {'plain worst':>12} {'stored Vin=0':>13} {'stored worst':>13}")
    for offset in ("0", "1.5m", "6m"):
        figures = []
        for variant in ("plain", "stored"):
            values = {vin: value for v, o, vin, value in rows if v == variant and o == offset}
            figures += [values[0.0], max(values.values())]
        print(f"{offset + 'V':>8} {figures[0]:12.3f} {figures[1]:12.3f} {figures[2]:13.3f} {figures[3]:13.3f}")
    print()


# CASE 2, INPUT PAIR MONTE CARLO

def pair_run(spec):
    name, section, temperature, seed, width, length, multiplier = spec
    folder = BUILD / "pair" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "setup.spice").write_text(
        f".lib {LIBRARY} {section}\n"
        f".temp {temperature}\n"
        f".option seed={seed}\n"
        f".param wdev={width} ldev={length} mdev={multiplier}\n")
    text = run_ngspice(STUDY / "pair_offset.sp", folder)

    offsets = {}
    for match in re.finditer(r"^xb(\d+)\.xp(\d+)\.vid = (\S+)", text, re.MULTILINE):
        offsets[int(match[1]) * 10 + int(match[2])] = float(match[3])
    if sorted(offsets) != list(range(PAIRS)):
        sys.exit(f"pair {name}: expected {PAIRS} offsets, found {len(offsets)}, see {folder}")
    samples = [offsets[index] for index in range(PAIRS)]
    source = re.search(r"^v\(xb0\.xp0\.s\) = (\S+)", text, re.MULTILINE)
    if source is None:
        sys.exit(f"pair {name}: no source voltage printed, see {folder}")
    (folder / "offsets.csv").write_text(
        "pair,offset_v\n" + "".join(f"{i},{v:.6e}\n" for i, v in enumerate(samples)))
    return name, (samples, 1.5 - float(source[1]))


def ratio_spread(numerator, denominator, paired):
    # Paired runs share the seed, so both are resampled with the same indices.
    generator = random.Random(BOOTSTRAP_SEED)
    count = len(numerator)
    ratios = []
    for _ in range(BOOTSTRAP_DRAWS):
        picks = [generator.randrange(count) for _ in range(count)]
        other = picks if paired else [generator.randrange(count) for _ in range(count)]
        ratios.append(statistics.stdev([numerator[i] for i in picks])
                      / statistics.stdev([denominator[i] for i in other]))
    return statistics.stdev(ratios)


def pair_offset():
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        runs = dict(pool.map(pair_run, PAIR_RUNS))
    results = {name: samples for name, (samples, _) in runs.items()}

    spread = 1 / math.sqrt(2 * (PAIRS - 1))
    print(f"Case 2: input pair offset, {PAIRS} pairs per run, sigma spread {spread:.1%} (1 s.d.)")
    print(f"{'run':>12} {'section':>8} {'T':>5} {'seed':>5} {'W/L/m':>8} {'VGS V':>6} {'mean mV':>8} {'sigma mV':>9}")
    for name, section, temperature, seed, width, length, multiplier in PAIR_RUNS:
        samples = results[name]
        print(f"{name:>12} {section:>8} {temperature:>5} {seed:>5} "
              f"{f'{width}/{length}/{multiplier}':>8} {runs[name][1]:6.3f} {statistics.mean(samples) * 1e3:8.3f} "
              f"{statistics.stdev(samples) * 1e3:9.3f}")
    print()

    print(f"{'ratio':>22} {'value':>7} {'spread':>7}  draws")
    for top, bottom, paired in (("ss_85", "tt_27", True), ("ff_m40", "tt_27", True),
                                ("ss_85_seed2", "tt_27", False), ("tt_27_m2", "tt_27", True)):
        ratio = statistics.stdev(results[top]) / statistics.stdev(results[bottom])
        print(f"{top + '/' + bottom:>22} {ratio:7.3f} {ratio_spread(results[top], results[bottom], paired):7.4f}"
              f"  {'same seed' if paired else 'independent'}")

    difference = max(abs(a - b) for a, b in zip(results["ss_85"], results["tt_27"]))
    print(f"largest per-pair difference ss_85 - tt_27: {difference * 1e6:.2f} uV")


if __name__ == "__main__":
    offset_storage()
    pair_offset()
