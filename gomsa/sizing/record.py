"""The sizing record (build/sizing/*.json) and the sizes that the netlist and layout generators read from it."""

import json
from pathlib import Path

from gomsa.files import read_json, rounded
from gomsa.sizing.design import IBIAS, SC_CMFB_PF, SWITCH_L_UM, fingers

SWITCHES = ("unity", "bottom", "feedback")
BOOSTERS = ("bp", "bn")
BOOSTER_ROLES = ("in", "tail", "src", "pcas", "ncas", "sink", "sinkc", "cm_pair", "cm_tail", "cm_diode", "cm_load", "cm_mirror",
                 "cm_ndiode")
CMFB_SWITCH_UM = 5.0  # each half of the CMFB transmission gates


class RecordError(ValueError):
    pass


def device_entry(device):
    count, finger_w = fingers(device.w)
    return {"kind": device.kind, "l": device.l, "w": device.w, "fingers": count, "finger_w": finger_w,
            "current_ua": device.current * 1e6, "ibias_ratio": device.current / IBIAS, "count": device.count}


def point_entry(point):
    return {"vgs": point.vgs, "vds": point.vds, "vsb": point.vsb, "vdsat": point.vdsat,
            "vds_margin": point.vds - point.vdsat, "gm_id": point.gm / point.current, "id_ua": point.current * 1e6,
            "gm_us": point.gm * 1e6, "gds_us": point.gds * 1e6, "cgg_ff": point.cgg * 1e15}


def build(generator, stage, plan_path, design, devices, results, halved, rows, study):
    feasible = sum(1 for trial in study.trials if trial.user_attrs.get("feasible"))
    corners = {}
    for corner, figures in results:
        figures = dict(figures)
        nodes = figures.pop("nodes")
        points = figures.pop("points")
        corners[corner.name] = {"figures": figures, "nodes": nodes,
                                "devices": {name: point_entry(point) for name, point in points.items()}}
    record = {
        "generator": f"{generator}; generated, not edited",
        "specification": stage.path,
        "plan": str(plan_path),
        "search": {"sampler": "optuna TPE", "trials": len(study.trials), "seed": stage.sizing["seed"],
                   "feasible_trials": feasible},
        "design": design.as_dict(),
        "ibias_ua": IBIAS * 1e6,
        "devices": {name: device_entry(device) for name, device in devices.items()},
        "switches": {name: {"w_n": getattr(design, f"w_{name}_um"), "w_p": getattr(design, f"w_{name}_um"),
                            "l": SWITCH_L_UM} for name in SWITCHES},
        "cmfb": {"cc_pf": SC_CMFB_PF["cc"], "cr_pf": SC_CMFB_PF["cr"], "switch_w": CMFB_SWITCH_UM,
                 "switch_l": SWITCH_L_UM},
        "rows": [{"name": row.name, "figure": row.figure, "limit": row.limit, "sense": row.sense,
                  "margin": row.margin, "corner": corner, "value": value, "met": met}
                 for row, corner, value, met in rows],
        "halved_booster_tail_dc_gain_db": halved,
        "corners": corners,
    }
    return rounded(record)


def write(record, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def load(path):
    record = read_json(path, "sizing record", RecordError, "; gomsa size writes it")
    for key in ("devices", "switches", "cmfb", "ibias_ua"):
        if key not in record:
            raise RecordError(f"{path}: the sizing record has no {key}")
    return record


def booster_sizes(record):
    """Sizes of both boosters' devices, the tails included, as the netlist and layout draw them."""
    devices = record["devices"]
    sizes = {}
    for booster in BOOSTERS:
        for role in BOOSTER_ROLES:
            name = f"{booster}_{role}"
            if name not in devices:
                raise RecordError(f"the sizing record has no device {name}")
            sizes[name] = dict(devices[name])
    return sizes
