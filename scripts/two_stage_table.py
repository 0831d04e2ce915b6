"""Print the comparison tables of doc/two_stage.md from both sizing records and both prediction tables."""

import argparse
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parents[1]))

from gomsa import mim  # noqa: E402
from gomsa.cells.ota import _side  # noqa: E402

ROWS = (
    ("dc_gain", "DC gain, least over ±1 V (dB)", "{:.1f}"),
    ("phase_margin", "phase margin, least over both loops and the switch levels (deg)", "{:.1f}"),
    ("residue_error", "residue error (LSB)", "{:.4f}"),
    ("input_noise", "input noise (µV)", "{:.1f}"),
    ("offset", "offset σ (mV)", "{:.3f}"),
    ("supply_current", "supply current (mA)", "{:.3f}"),
    ("loop_damping", "least damping of the closed-loop poles", "{:.3f}"),
    ("cm_step", "CMFB charge step of the output common mode (mV)", "{:.1f}"),
    ("cm_level", "output common mode from VCM (mV)", "{:.1f}"),
    ("cm_poles", "least damping of the common-mode poles", "{:.3f}"),
    ("class_ab_low", "least class AB difference over oc's design current", "{:.2f}"),
    ("class_ab_high", "greatest class AB difference over oc's design current", "{:.2f}"),
    ("cm_guard", "output common mode against the model's errors (mV)", "{:.1f}"),
)
LOOPS = (("phi1_ugf_mhz", "φ1 crossing at VCM (MHz)", "{:.1f}"), ("phi1_margin_deg", "φ1 margin at VCM (deg)", "{:.1f}"),
         ("phi2_ugf_mhz", "φ2 crossing at VCM (MHz)", "{:.1f}"), ("phi2_margin_deg", "φ2 margin at VCM (deg)", "{:.1f}"),
         ("phi1_excursion_v", "φ1 output excursion (V)", "{:.3f}"))
SIMULATED = (("phi1_margin", "φ1 margin (deg)"), ("phi2_margin", "φ2 margin (deg)"), ("dc_gain", "DC gain (dB)"),
             ("gbw", "GBW (MHz)"))
CMFB_GATES = 8  # transmission gates of one switched-capacitor CMFB


def worst(record, name):
    for row in record["rows"]:
        if row["name"] == name:
            return row
    return None


def areas(record):
    """Gate area of the OTA's devices and CMFB gates, and the area of its MIM capacitors (um2)."""
    kit = mim.load()
    gates = sum(device["w"] * device["l"] * device["count"] for device in record["devices"].values())
    capacitors = []
    for name in ("cmfb", "cmfb_out"):
        if name in record:
            cmfb = record[name]
            gates += CMFB_GATES * (cmfb["switch_w_n"] + cmfb["switch_w_p"]) * cmfb["switch_l"]
            capacitors += 2 * [cmfb["cc_pf"], cmfb["cr_pf"]]
    if "compensation" in record:
        capacitors += 2 * [record["compensation"]["cn_pf"], record["compensation"]["cp_pf"]]
    return gates, sum(_side(value, kit) ** 2 for value in capacitors)


def simulated(path):
    """{(corner, figure): value} of a prediction table; figures missing from it are left out."""
    found = {}
    if path is None or not Path(path).is_file():
        return found
    # columns of gomsa predict's table: corner, figure, predicted, simulated and the judgement
    for line in Path(path).read_text().splitlines()[1:]:
        corner, name, simulated = line[:8].strip(), line[9:33].strip(), line[47:59].strip()
        if not name.startswith("gm "):
            found[corner, name] = float(simulated)
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("ota")
    parser.add_argument("ota_ab")
    parser.add_argument("--figures", help="figures.txt of gomsa predict for the ota")
    parser.add_argument("--figures-ab", help="figures.txt of gomsa predict --topology ota_ab")
    args = parser.parse_args()
    records = [json.loads(Path(path).read_text()) for path in (args.ota, args.ota_ab)]

    print("| row | limit | ota | ota_ab |")
    print("|---|---|---|---|")
    for name, label, form in ROWS:
        cells = []
        limit = ""
        for record in records:
            row = worst(record, name)
            if row is None:
                cells.append("no row")
                continue
            limit = f"{'≥' if row['sense'] == 'min' else '≤'} {row['limit']:g}"
            cells.append(f"{form.format(row['value'])} at {row['corner']}{'' if row['met'] else ', missed'}")
        print(f"| {label} | {limit} | {cells[0]} | {cells[1]} |")

    print()
    corners = list(records[0]["corners"])
    print("| figure | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for index, record in enumerate(records):
        label = ("ota", "ota_ab")[index]
        print(f"| {label} supply (mA) | " + " | ".join(
            f"{record['corners'][corner]['figures']['supply_ma']:.3f}" for corner in corners) + " |")
    for key, label in (("ab_n_ua", "ota_ab NMOS half, each side (µA)"), ("ab_p_ua", "ota_ab PMOS half (µA)"),
                       ("ab_c_ua", "ota_ab oc, the difference (µA)")):
        print(f"| {label} | " + " | ".join(
            f"{records[1]['corners'][corner]['figures'][key]:.1f}" for corner in corners) + " |")
    for key, label, form in LOOPS:
        for index, record in enumerate(records):
            print(f"| {('ota', 'ota_ab')[index]} {label} | " + " | ".join(
                form.format(record["corners"][corner]["figures"][key]) for corner in corners) + " |")

    runs = [simulated(args.figures), simulated(args.figures_ab)]
    if any(runs):
        print()
        print("| ngspice | corner | ota | ota_ab |")
        print("|---|---|---|---|")
        for name, label in SIMULATED:
            for corner in corners:
                cells = []
                for found in runs:
                    value = found.get((corner, name))
                    if value is not None and name == "gbw":
                        value /= 1e6
                    cells.append("" if value is None else f"{value:.1f}")
                if any(cells):
                    print(f"| {label} | {corner} | {cells[0]} | {cells[1]} |")

    print()
    print("| area | ota | ota_ab |")
    print("|---|---|---|")
    found = [areas(record) for record in records]
    print(f"| gate area (µm²) | {found[0][0]:.0f} | {found[1][0]:.0f} |")
    print(f"| MIM area (µm²) | {found[0][1]:.0f} | {found[1][1]:.0f} |")
    return 0 if all(math.isfinite(value) for pair in found for value in pair) else 1


if __name__ == "__main__":
    sys.exit(main())
