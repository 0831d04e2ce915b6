"""The sizing record (build/sizing/*.json) and the sizes that the netlist and layout generators read from it."""

import json
from pathlib import Path

from gomsa.files import read_json, rounded
from gomsa.sizing.design import IBIAS, SWITCH_L_UM
from gomsa.sizing.search import FEASIBLE

SWITCHES = ("unity", "bottom", "feedback")
BOOSTERS = ("bp", "bn")
BOOSTER_ROLES = ("in", "tail", "src", "pcas", "ncas", "sink", "sinkc", "cm_pair", "cm_tail", "cm_diode", "cm_load", "cm_mirror",
                 "cm_ndiode")


class RecordError(ValueError):
    pass


def device_entry(device):
    return {"kind": device.kind, "l": device.l, "w": device.w, "fingers": device.fingers, "finger_w": device.finger_w,
            "current_ua": device.current * 1e6, "ibias_ratio": device.current / IBIAS, "count": device.count}


def point_entry(point):
    return {"vgs": point.vgs, "vds": point.vds, "vsb": point.vsb, "vdsat": point.vdsat,
            "vds_margin": point.vds - point.vdsat, "gm_id": point.gm / point.current, "id_ua": point.current * 1e6,
            "gm_us": point.gm * 1e6, "gds_us": point.gds * 1e6, "cgg_ff": point.cgg * 1e15}


def build(generator, stage, plan_path, start, construction, method, statistics, box, best, halved, rows,
          topology="ota"):
    """The record of the best outcome of the study. An outcome that could not be sized has no devices."""
    corners = {}
    for corner, figures in best.results:
        figures = dict(figures)
        nodes = figures.pop("nodes")
        points = figures.pop("points")
        corners[corner.name] = {"figures": figures, "nodes": nodes,
                                "devices": {name: point_entry(point) for name, point in points.items()}}
    design = best.design
    record = {
        "generator": f"{generator}; generated, not edited",
        **({} if topology == "ota" else {"topology": topology}),
        "specification": stage.path,
        "plan": str(plan_path),
        "feasible": best.rank[0] == FEASIBLE,
        "search": {**method, **statistics},
        "box": box.as_dict(),
        "start": {"design": start.as_dict(), "construction": construction},
        "design": design.as_dict(),
        "edges": [{"variable": name, "side": side, "value": value, "reason": reason}
                  for name, side, value, reason in box.edges(design)],
        "ibias_ua": IBIAS * 1e6,
    }
    if best.devices is None or not best.results:
        record["error"] = best.error
        return rounded(record)
    if topology == "ota":
        own = {"halved_booster_tail_dc_gain_db": halved}
    else:
        own = {"cmfb_out": {"cc_pf": design.cmfb_out_ff * 1e-3, "cr_pf": design.cmfb_out_ff * 1e-3,
                            "switch_w_n": design.w_cmfb_out_n_um, "switch_w_p": design.w_cmfb_out_p_um,
                            "switch_l": SWITCH_L_UM},
               "compensation": {"cn_pf": design.comp_n_ff * 1e-3, "cp_pf": design.comp_p_ff * 1e-3},
               "boosters": "none; dc_gain_db at every corner is the gain without them"}
    record.update({
        "devices": {name: device_entry(device) for name, device in best.devices.items()},
        "switches": {name: {"w_n": getattr(design, f"w_{name}_um"), "w_p": getattr(design, f"w_{name}_um"),
                            "l": SWITCH_L_UM} for name in SWITCHES},
        "cmfb": {"cc_pf": design.cmfb_ff * 1e-3, "cr_pf": design.cmfb_ff * 1e-3,
                 "switch_w_n": design.w_cmfb_n_um, "switch_w_p": design.w_cmfb_p_um, "switch_l": SWITCH_L_UM},
        "rows": [{"name": row.name, "figure": row.figure, "limit": row.limit, "sense": row.sense,
                  "margin": row.margin, "corner": corner, "value": value, "met": met}
                 for row, corner, value, met in rows],
        **own,
        "corners": corners,
    })
    if best.error:
        record["error"] = best.error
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
