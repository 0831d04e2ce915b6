"""Print the Markdown tables of doc/sizing.md from a sizing record."""

import json
import sys

FIGURES = (
    ("dc_gain", "DC gain, least over ±1 V (dB)", "dc_gain_db", "{:.1f}"),
    ("phase_margin", "phase margin, least over both loops and the switch levels (deg)", "phase_margin_deg",
     "{:.1f}"),
    (None, "φ1 loop crossing at VCM (MHz)", "phi1_ugf_mhz", "{:.1f}"),
    (None, "φ1 loop margin at VCM (deg)", "phi1_margin_deg", "{:.1f}"),
    (None, "φ2 loop crossing at VCM (MHz)", "phi2_ugf_mhz", "{:.1f}"),
    (None, "φ2 loop margin at VCM (deg)", "phi2_margin_deg", "{:.1f}"),
    ("loop_damping", "least damping of the closed-loop poles", "loop_damping", "{:.3f}"),
    ("residue_error", "residue error, sum of shares (LSB)", "residue_error_lsb", "{:.4f}"),
    ("phi1_sample", "φ1 sample after a sign change (LSB)", "phi1_sample_lsb", "{:.4f}"),
    (None, "φ1 output excursion (V)", "phi1_excursion_v", "{:.3f}"),
    ("phi2_static", "φ2 static error (LSB)", "phi2_static_lsb", "{:.2e}"),
    ("phi2_settling", "φ2 settling error (LSB)", "phi2_settling_lsb", "{:.4f}"),
    ("input_noise", "input noise (µV)", "input_noise_uv", "{:.1f}"),
    (None, "  switches", "noise_switches_uv", "{:.1f}"),
    (None, "  OTA, φ1 sample", "noise_phi1_uv", "{:.1f}"),
    (None, "  OTA, φ2 hold", "noise_hold_uv", "{:.1f}"),
    ("offset", "offset σ (mV)", "offset_sigma_mv", "{:.3f}"),
    ("supply_current", "supply current (mA)", "supply_ma", "{:.3f}"),
    ("source_headroom", "sources and sinks above vdsat (V)", "source_margin_v", "{:.3f}"),
    ("output_headroom", "output devices above vdsat at the swing ends (V)", "output_margin_v", "{:.3f}"),
    ("cm_step", "CMFB charge step of the output common mode, end of either phase (mV)", "cm_step_mv", "{:.1f}"),
    (None, "  end of φ1", "cm_step_phi1_mv", "{:.1f}"),
    (None, "  end of φ2", "cm_step_phi2_mv", "{:.1f}"),
    ("cm_level", "output common mode from VCM, end of either phase (mV)", "cm_level_mv", "{:.1f}"),
    (None, "  of it, the CMFB reference's error", "cm_error_mv", "{:.1f}"),
    (None, "GBW into Ceff (MHz)", "gbw_mhz", "{:.1f}"),
    (None, "folding-node pole (MHz)", "fold_pole_mhz", "{:.0f}"),
    (None, "booster BP unity gain (MHz)", "booster_bp_ugf_mhz", "{:.0f}"),
    (None, "booster BN unity gain (MHz)", "booster_bn_ugf_mhz", "{:.0f}"),
    (None, "Cp, summing node (pF)", "cp_pf", "{:.3f}"),
)
DEVICE_CORNER = "ss_3v0"


def main(path):
    data = json.loads(open(path).read())
    names = list(data["corners"])
    rows = {row["name"]: row for row in data["rows"]}
    print("| figure | " + " | ".join(names) + " | limit | worst margin |")
    print("|---" * (len(names) + 3) + "|")
    for row_name, label, key, form in FIGURES:
        values = [form.format(data["corners"][name]["figures"][key]) for name in names]
        limit = margin = ""
        if row_name:
            row = rows[row_name]
            sign = "≥" if row["sense"] == "min" else "≤"
            limit = f"{sign} {row['limit']:g}"
            gap = row["value"] - row["limit"] if row["sense"] == "min" else row["limit"] - row["value"]
            margin = f"{form.format(gap)} at {row['corner']}"
        print(f"| {label} | " + " | ".join(values) + f" | {limit} | {margin} |")
    halved = data["halved_booster_tail_dc_gain_db"]
    print("| DC gain with both booster tails halved (dB) | " + " | ".join(f"{halved[name]:.1f}" for name in names)
          + " | | |")

    print()
    print(f"| device | kind | count | W (µm) | L (µm) | fingers | ID (µA) | gm/ID (S/A) | VDS (V) | VDS − VDSAT (V) |")
    print("|---" * 10 + "|")
    points = data["corners"][DEVICE_CORNER]["devices"]
    for name, device in data["devices"].items():
        point = points[name]
        kind = device["kind"].split("_")[0]
        print(f"| {name} | {kind} | {device['count']} | {device['w']:.2f} | {device['l']:g} | {device['fingers']} | "
              f"{point['id_ua']:.1f} | {point['gm_id']:.1f} | {point['vds']:.3f} | {point['vds_margin']:.3f} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/sizing/stage1.json")
