"""Rows that the sizer holds its predictions to, with the margin it keeps."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    limit: float
    sense: str  # "min" or "max"
    margin: float = 0.0  # kept inside the limit by the search
    scale: float = 1.0  # a violation of this much counts as one
    processes: tuple = ()  # empty: every corner

    def target(self):
        return self.limit + self.margin if self.sense == "min" else self.limit - self.margin

    def violation(self, value, with_margin=True):
        bound = self.target() if with_margin else self.limit
        short = bound - value if self.sense == "min" else value - bound
        return max(0.0, short) / self.scale

    def applies(self, corner):
        return not self.processes or corner.process in self.processes


def rows(limits, shares, hot_processes):
    """Rows of the sizer: the binding rows of the specification it can predict, their shares and the design rules.

    limits: row name -> limit of the locked limits file; shares of the residue error in LSB.
    """
    return [
        Row("dc_gain", "dc_gain_db", limits["dc_gain"], "min", margin=3.0, scale=3.0),
        Row("phase_margin", "phase_margin_deg", limits["phase_margin"], "min", margin=3.0, scale=5.0),
        Row("residue_error", "residue_error_lsb", limits["residue_error"], "max", scale=0.1),
        Row("phi1_sample", "phi1_sample_lsb", shares["phi1_sample"], "max", scale=0.02),
        Row("phi2_static", "phi2_static_lsb", shares["phi2_static"], "max", scale=0.05),
        Row("phi2_settling", "phi2_settling_lsb", shares["phi2_settling"], "max", scale=0.1),
        Row("input_noise", "input_noise_uv", limits["input_noise"], "max", margin=10.0, scale=10.0),
        Row("offset", "offset_sigma_mv", limits["offset_sigma"], "max", scale=0.1),
        Row("supply_current", "supply_ma", limits["supply_current"], "max", margin=0.25, scale=0.1),
        Row("source_headroom", "source_margin_v", limits["headroom"], "min", scale=0.05, processes=hot_processes),
        Row("bias_headroom", "bias_margin_v", 0.0, "min", margin=0.02, scale=0.05),
        Row("output_headroom", "output_margin_v", 0.0, "min", margin=0.02, scale=0.05),
        Row("fold_current", "fold_current_ratio", 1.0, "min", scale=0.1),
        Row("loop_damping", "loop_damping", limits["damping"], "min", margin=0.05, scale=0.1),
        Row("booster_cm_margin", "booster_cm_margin_deg", limits["phase_margin"], "min", margin=3.0, scale=5.0),
        Row("booster_above_loop", "booster_low_ratio", 1.0, "min", margin=0.2, scale=0.2),
        Row("booster_below_pole", "booster_high_ratio", 1.0, "min", margin=0.2, scale=0.2),
        Row("cm_step", "cm_step_mv", limits["cm_step"], "max", margin=3.0, scale=5.0),
        Row("cm_level", "cm_level_mv", limits["cm_level"], "max", margin=5.0, scale=5.0),
    ]


AB_LOW = 0.25  # least share of oc's design current that the halves' difference leaves it
AB_HIGH = 4.0  # most, where oc's gate would sit far above the level its CMFB was sized at
BOOSTER_ROWS = ("booster_cm_margin", "booster_above_loop", "booster_below_pole")


def two_stage_rows(limits, shares, hot_processes):
    """Rows of ota_ab: the ota's rows without its boosters, the class AB halves' difference inside the
    range of the output CMFB's devices (R4.2), every common-mode pole in the left half-plane (R4.3), and the
    output common mode with the first stage's common mode 10 mV either side of its prediction (R4.4)."""
    kept = [row for row in rows(limits, shares, hot_processes) if row.name not in BOOSTER_ROWS]
    return kept + [
        Row("class_ab_low", "ab_low_ratio", AB_LOW, "min", margin=0.05, scale=0.1),
        Row("class_ab_high", "ab_high_ratio", AB_HIGH, "max", margin=0.5, scale=0.5),
        Row("cm_poles", "cm_pole_damping", 0.0, "min", margin=0.2, scale=0.1),
        Row("cm_guard", "cm_guard_mv", limits["cm_level"], "max", margin=5.0, scale=5.0),
    ]


def worst_corner(row, results):
    """(corner name, value) of the worst corner of a row, over the corners it applies to."""
    candidates = [(corner.name, figures[row.figure]) for corner, figures in results if row.applies(corner)]
    if not candidates:
        return None
    pick = min if row.sense == "min" else max
    return pick(candidates, key=lambda item: item[1])
