"""Netlist context of the ota_ab cell, from its sizing record."""

from gomsa import mim
from gomsa.cells.ota import Roles, _side, _um, cmfb_sizes

# role -> instances of it in the template
COUNTS = {
    "in": 2, "tail": 1, "src": 2, "pcas": 2, "ncas": 2, "sink": 2,
    "on": 2, "oa": 2, "od": 2, "op": 2, "oc": 2,
    "b_ref": 1, "b_pleg": 1, "b_pdiode": 1, "b_gpleg": 1, "b_gpref": 1, "b_gnleg": 1, "b_gnref": 1,
    "b_cmleg": 1, "b_cmref": 1,
    "r_leg": 1, "r_xd": 1, "r_oa": 1, "r_od": 1, "r_op": 1, "r_on": 1, "r_oc": 1,
}


def _check(devices):
    missing = [role for role in COUNTS if role not in devices]
    if missing:
        raise ValueError(f"ota_ab: the sizing record has no device {', '.join(missing)}")
    unknown = [role for role in devices if role not in COUNTS]
    if unknown:
        raise ValueError(f"ota_ab: the netlist has no device {', '.join(unknown)}")
    for role, count in COUNTS.items():
        if devices[role]["count"] != count:
            raise ValueError(f"ota_ab: device {role} has count {devices[role]['count']}, the netlist draws {count}")


def netlist_context(record):
    devices = record["devices"]
    _check(devices)
    kit = mim.load()
    compensation = record["compensation"]
    return {
        "devices": Roles(dict(devices)),
        "cmfb": cmfb_sizes(record["cmfb"], kit),
        "cmfb_out": cmfb_sizes(record["cmfb_out"], kit),
        "compensation": {"cn_side": _um(_side(compensation["cn_pf"], kit)),
                         "cp_side": _um(_side(compensation["cp_pf"], kit))},
    }
