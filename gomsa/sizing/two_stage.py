"""Sizes and operating point of ota_ab, the two-stage class A/AB amplifier with hybrid-cascode compensation.

The first stage is a folded cascode with NMOS inputs whose switched-capacitor CMFB holds its outputs (XA, XB)
at VXR, the gate level of a diode at the density of the class AB NMOS devices. On each side of the second
stage an NMOS device (on) is driven by the first-stage output of that side, and a PMOS device (op) through a
PMOS mirror (od) from an NMOS device (oa) on the opposite first-stage output. The PMOS half carries the NMOS
half's current plus that of the output CMFB's common-source device (oc), which the second switched-capacitor
CMFB sets from VBCM2, the gate level of oc in a scaled replica of the half.
"""

import math
from dataclasses import dataclass

from gomsa import corners as corner_file, tables
from gomsa.sizing import ota
from gomsa.sizing.design import FINGER_MIN_UM, IBIAS, Variables, fingers
from gomsa.sizing.ota import NFET, PFET, Device, SizingError, operating, width_at

DESIGN_VDD = 3.0
ITERATIONS = 5
DIODE_STEPS = 4
SOLVE_STEPS = 24  # bisection steps of a node level
REPLICA_L_UM = 4.0

# the kinds, VDS and VSB at which each inversion level sets its devices' widths
NOMINAL_BIAS = {"gm_id_in": ((NFET,), 1.0, 0.5), "gm_id_nsrc": ((NFET,), 0.5, 0.0), "gm_id_psrc": ((PFET,), 0.5, 0.0),
                "gm_id_pc": ((PFET,), 0.7, 0.5), "gm_id_nc": ((NFET,), 0.7, 0.5), "gm_id_ns": ((NFET,), 0.5, 0.0),
                "gm_id_on": ((NFET,), 1.0, 0.0), "gm_id_op": ((PFET,), 1.0, 0.0), "gm_id_oc": ((NFET,), 1.0, 0.0)}
PAIRS = ("in", "src", "pcas", "ncas", "sink", "on", "oa", "od", "op", "oc")


@dataclass(frozen=True)
class DesignAB(Variables):
    """One point of the search of ota_ab."""
    l_in: float
    gm_id_in: float
    l_nsrc: float  # NMOS mirrors: tail and bias legs
    gm_id_nsrc: float
    l_psrc: float  # PMOS mirrors: first-stage sources and legs
    gm_id_psrc: float
    l_pc: float
    gm_id_pc: float
    l_nc: float
    gm_id_nc: float
    l_ns: float  # first-stage sinks, set by its CMFB
    gm_id_ns: float
    l_on: float  # class AB NMOS devices, on and oa
    gm_id_on: float
    l_op: float  # class AB PMOS devices, op and od
    gm_id_op: float
    l_oc: float  # output CMFB devices
    gm_id_oc: float
    tail_units: int
    branch_units: int
    out_units: int  # NMOS output device, each side
    control_units: int  # output CMFB device, each side
    mirror_ratio: int  # op over od
    margin_v: float
    comp_n_ff: float  # output to the NMOS cascode's source, each side
    comp_p_ff: float  # output to the PMOS cascode's source
    w_unity_um: float
    w_bottom_um: float
    w_feedback_um: float
    cmfb_ff: float  # first-stage CMFB, Cc and Cr
    w_cmfb_n_um: float
    w_cmfb_p_um: float
    cmfb_out_ff: float  # output CMFB
    w_cmfb_out_n_um: float
    w_cmfb_out_p_um: float


def _bias(name):
    return NOMINAL_BIAS[name][1:]


# SIZES

def size(design, tables_folder, vcm, headroom):
    n_tt = tables.load(NFET, "tt", tables_folder)
    p_tt = tables.load(PFET, "tt", tables_folder)
    n_ss = tables.load(NFET, "ss", tables_folder)
    p_ss = tables.load(PFET, "ss", tables_folder)
    d = design
    tail = d.tail_units * IBIAS
    branch = d.branch_units * IBIAS
    n_length, n_unit = ota.mirror_unit(n_tt, d.gm_id_nsrc, d.l_nsrc, _bias("gm_id_nsrc"))
    p_length, p_unit = ota.mirror_unit(p_tt, d.gm_id_psrc, d.l_psrc, _bias("gm_id_psrc"))

    def copies(name, kind, length, unit, multiple, current, count=1):
        return Device(name, kind, length, unit * multiple, current, count, round(fingers(unit)[0] * multiple))

    def mirror(name, kind, units, count=1):
        unit, length = (n_unit, n_length) if kind == NFET else (p_unit, p_length)
        return copies(name, kind, length, unit, units, units * IBIAS, count)

    def density(table, gm_id, current, length, name):
        return width_at(table, gm_id, current, length, *_bias(name)) / current

    # first stage
    devices = [
        Device("in", NFET, d.l_in, width_at(n_tt, d.gm_id_in, tail / 2, d.l_in, *_bias("gm_id_in")), tail / 2, 2),
        mirror("tail", NFET, d.tail_units),
        mirror("src", PFET, d.tail_units / 2 + d.branch_units, 2),
        Device("pcas", PFET, d.l_pc, density(p_tt, d.gm_id_pc, branch, d.l_pc, "gm_id_pc") * branch, branch, 2),
        Device("ncas", NFET, d.l_nc, density(n_tt, d.gm_id_nc, branch, d.l_nc, "gm_id_nc") * branch, branch, 2),
    ]
    sink_density = density(n_tt, d.gm_id_ns, branch, d.l_ns, "gm_id_ns")
    devices.append(Device("sink", NFET, d.l_ns, sink_density * branch, branch, 2))

    # class AB halves: od is the unit of op, and oa sits at the density of on
    low = d.out_units * IBIAS
    control = d.control_units * IBIAS
    high = low + control
    n_density = density(n_tt, d.gm_id_on, low, d.l_on, "gm_id_on")
    p_density = density(p_tt, d.gm_id_op, high, d.l_op, "gm_id_op")
    diode_w = max(p_density * high / d.mirror_ratio, FINGER_MIN_UM)
    diode_current = diode_w / p_density
    devices += [
        Device("on", NFET, d.l_on, n_density * low, low, 2),
        Device("oa", NFET, d.l_on, n_density * diode_current, diode_current, 2),
        copies("od", PFET, d.l_op, diode_w, 1, diode_current, 2),
        copies("op", PFET, d.l_op, diode_w, d.mirror_ratio, diode_current * d.mirror_ratio, 2),
        Device("oc", NFET, d.l_oc, density(n_tt, d.gm_id_oc, control, d.l_oc, "gm_id_oc") * control, control, 2),
    ]
    named = {device.name: device for device in devices}

    # replica of one half on 1/scale of its width, its mirror at one to one, so that oc's replica is a finger
    scale = max(1, math.floor(min(named[name].w for name in ("on", "op", "oc")) / FINGER_MIN_UM))
    replica_high = named["op"].current / scale
    devices += [
        Device("r_on", NFET, d.l_on, named["on"].w / scale, named["on"].current / scale),
        Device("r_oa", NFET, d.l_on, n_density * replica_high, replica_high),
        Device("r_od", PFET, d.l_op, named["op"].w / scale, replica_high),
        Device("r_op", PFET, d.l_op, named["op"].w / scale, replica_high),
        Device("r_oc", NFET, d.l_oc, named["oc"].w / scale, named["oc"].current / scale),
    ]
    level_units = max(1, math.ceil(FINGER_MIN_UM / (n_density * IBIAS) - 1e-9))
    devices += [mirror("r_leg", PFET, level_units),
                Device("r_xd", NFET, d.l_on, n_density * level_units * IBIAS, level_units * IBIAS)]

    # bias legs, cascode levels and the first-stage CMFB reference
    devices += ota.bias_legs(mirror, sink_density, d.l_ns)
    named = {device.name: device for device in devices}
    replicas = _replicas(design, named, n_ss, p_ss, vcm, headroom)
    devices += replicas
    for replica, leg, kind in zip(replicas, ("b_gnleg", "b_gpleg"), (PFET, NFET)):
        devices.append(mirror(leg, kind, round(replica.current / IBIAS)))
    devices = ota.on_fingers(devices)
    devices = _trim(devices, n_tt, vcm, tables_folder)
    narrow = [f"{device.name} ({device.w:.3g} um)" for device in devices.values()
              if device.finger_w < FINGER_MIN_UM - 1e-9]
    if narrow:
        raise SizingError(f"narrower than the {FINGER_MIN_UM:g} um finger that the width-scaled tables describe: "
                          + ", ".join(narrow))
    return devices


def _replicas(design, devices, n_ss, p_ss, vcm, headroom):
    """Cascode gate levels that put the first stage's sources and sinks headroom + margin above vdsat at ss."""
    vdd = DESIGN_VDD
    sink_vdsat = operating(n_ss, devices["sink"], 0.6, 0.0).vdsat
    source_vdsat = operating(p_ss, devices["src"], 0.6, 0.0).vdsat
    s_level = sink_vdsat + headroom + design.margin_v
    f_level = vdd - (source_vdsat + headroom + design.margin_v)
    x_level = _diode(n_ss, devices["r_xd"])
    gate_n = s_level + operating(n_ss, devices["ncas"], x_level - s_level, s_level).vgs
    gate_p = vdd - f_level + operating(p_ss, devices["pcas"], f_level - x_level, vdd - f_level).vgs
    return [ota._replica("b_gnref", NFET, n_ss, gate_n), ota._replica("b_gpref", PFET, p_ss, gate_p)]


def _trim(devices, table, vcm, tables_folder):
    """Both CMFB references trimmed at tt and the design supply: b_cmref to the gate that the first stage's
    sinks need with XA and XB at VXR, r_oc to the gate that oc needs with the outputs at VCM."""
    typical = corner_file.Corner("tt", "tt", DESIGN_VDD, table.temperature)
    for name, need in (("b_cmref", "cmc1_need"), ("r_oc", "cmc2_need")):
        try:
            solved = bias(devices, typical, vcm, tables_folder)
        except (ValueError, ArithmeticError):
            return devices
        current, gate = solved.points[name].current, solved.nodes[need]
        device = devices[name]
        width = current / (table.value("id", device.l, gate, gate, 0.0) / table.width)
        width = device.fingers * round(width / device.fingers, 2)
        if width / device.fingers >= FINGER_MIN_UM:
            devices[name] = Device(device.name, device.kind, device.l, width, device.current, device.count,
                                   device.finger_count)
    return devices


# OPERATING POINT

def _diode(table, device, current=None):
    gate = 1.0
    for _ in range(DIODE_STEPS):
        gate = operating(table, device, gate, 0.0, current).vgs
    return gate


def _root(function, low, high):
    """A level in [low, high] where function changes sign, or the end nearer to it."""
    f_low, f_high = function(low), function(high)
    if f_low * f_high > 0:
        return low if abs(f_low) < abs(f_high) else high
    for _ in range(SOLVE_STEPS):
        middle = (low + high) / 2
        f_middle = function(middle)
        if f_middle * f_low > 0:
            low, f_low = middle, f_middle
        else:
            high = middle
    return (low + high) / 2


def bias(devices, corner, vcm, tables_folder, vout=None, held=False):
    """Node levels and device points of one corner with both outputs at vout (the CMFB's level when None).

    Both CMFBs are switched-capacitor loops whose refresh holds each control gate at its reference plus the
    sensed node's distance from its refresh level, so the first stage's outputs sit at VXR plus the sinks'
    gate error, and the outputs where oc carries what the two halves leave. With held, ideal loops hold the
    first stage's outputs at VXR and the outputs at VCM, as the benches' 1 GH loops do.
    """
    n = tables.for_corner(NFET, corner, tables_folder)
    p = tables.for_corner(PFET, corner, tables_folder)
    table = {NFET: n, PFET: p}
    vdd = corner.vdd

    def op(name, vds, vsb=0.0, current=None):
        device = devices[name]
        return operating(table[device.kind], device, max(vds, ota.VDS_FLOOR), vsb, current)

    def copy(name, gate, vds, vsb=0.0):
        device = devices[name]
        own = table[device.kind]
        return own.value("id", device.l, gate, max(vds, ota.VDS_FLOOR), vsb) / own.width * device.w

    # references
    vgs_n = _diode(n, devices["b_ref"])
    vsg_p, gate_p, gate_n, cm_ref, vxr = 1.2, vdd - 1.5, 1.4, 1.0, 1.0
    for _ in range(ITERATIONS):
        vsg_p = _diode(p, devices["b_pdiode"], copy("b_pleg", vgs_n, vdd - vsg_p))
        gate_p = vdd - _diode(p, devices["b_gpref"], copy("b_gpleg", vgs_n, gate_p))
        gate_n = _diode(n, devices["b_gnref"], copy("b_gnleg", vsg_p, vdd - gate_n))
        cm_ref = _diode(n, devices["b_cmref"], copy("b_cmleg", vsg_p, vdd - cm_ref))
        vxr = _diode(n, devices["r_xd"], copy("r_leg", vsg_p, vdd - vxr))

    # replica half: its mirror diode, then the level of r_oc's diode where the halves' difference flows
    def replica_diode(level):
        return _diode(p, devices["r_od"], copy("r_oa", vxr, vdd - level))

    rd = 1.0
    for _ in range(ITERATIONS):
        rd = replica_diode(rd)

    def replica_balance(level):
        return (copy("r_op", rd, vdd - level) - copy("r_on", vxr, level)) - copy("r_oc", level, level)

    vbcm2 = _root(replica_balance, 0.3, min(vdd - 0.3, 2.5))

    # first stage at its outputs' level
    f = vdd - 0.5
    s = 0.5
    tail_node = 0.5
    x = vxr
    for _ in range(ITERATIONS):
        tail = copy("tail", vgs_n, tail_node)
        branch = copy("src", vsg_p, vdd - f) - tail / 2
        if branch <= 0:
            raise SizingError(f"{corner.name}: the sources carry less than half of the tail")
        f = gate_p + op("pcas", f - x, vdd - f, branch).vgs
        s = gate_n - op("ncas", x - s, s, branch).vgs
        tail_node = vcm - op("in", f - tail_node, tail_node, tail / 2).vgs
        cmc1 = op("sink", s, 0.0, branch).vgs
        x = vxr if held else vxr + (cmc1 - cm_ref)

    # class AB halves and the output common mode; the mirror diode does not see the output
    d_node = _diode(p, devices["od"], copy("oa", x, vdd - 1.0))
    for _ in range(2):
        d_node = _diode(p, devices["od"], copy("oa", x, vdd - d_node))

    def halves(level):
        return copy("on", x, level), copy("op", d_node, vdd - level)

    def balance(level):
        low, high = halves(level)
        return copy("oc", vbcm2 + (level - vcm), level) - (high - low)

    centre_low, centre_high = halves(vcm)
    cmc2_need = _root(lambda gate: copy("oc", gate, vcm) - (centre_high - centre_low), 0.0, vdd)
    common = vcm if held else _root(balance, vcm - 0.5, vcm + 0.5)
    out = common if vout is None else vout
    low, high = halves(out)
    control = high - low
    cmc2 = cmc2_need if held else vbcm2 + (common - vcm)

    points = {
        "in": op("in", f - tail_node, tail_node, tail / 2),
        "tail": op("tail", tail_node, 0.0, tail),
        "src": op("src", vdd - f, 0.0, branch + tail / 2),
        "pcas": op("pcas", f - x, vdd - f, branch),
        "ncas": op("ncas", x - s, s, branch),
        "sink": op("sink", s, 0.0, branch),
        "on": op("on", out, 0.0, low),
        "oa": op("oa", vdd - d_node, 0.0, copy("oa", x, vdd - d_node)),
        "od": op("od", d_node, 0.0, copy("oa", x, vdd - d_node)),
        "op": op("op", vdd - out, 0.0, high),
        "oc": op("oc", out, 0.0, max(control, 1e-3 * IBIAS)),
    }
    replica_low, replica_high = copy("r_on", vxr, vbcm2), copy("r_op", rd, vdd - vbcm2)
    points.update({
        "r_xd": op("r_xd", vxr, 0.0, copy("r_leg", vsg_p, vdd - vxr)),
        "r_leg": op("r_leg", vdd - vxr, 0.0, copy("r_leg", vsg_p, vdd - vxr)),
        "r_oa": op("r_oa", vdd - rd, 0.0, copy("r_oa", vxr, vdd - rd)),
        "r_od": op("r_od", rd, 0.0, copy("r_oa", vxr, vdd - rd)),
        "r_op": op("r_op", vdd - vbcm2, 0.0, replica_high),
        "r_on": op("r_on", vbcm2, 0.0, replica_low),
        "r_oc": op("r_oc", vbcm2, 0.0, max(replica_high - replica_low, 1e-3 * IBIAS)),
    })
    points.update(ota.reference_points(op, copy, vdd, vgs_n, vsg_p, gate_p, gate_n, cm_ref))
    nodes = {"f": f, "s": s, "x": x, "tail": tail_node, "gate_p": gate_p, "gate_n": gate_n, "vxr": vxr,
             "cm_ref": cm_ref, "cmc1": cmc1, "cmc1_need": cmc1, "vbcm2": vbcm2, "cmc2": cmc2,
             "cmc2_need": cmc2_need, "d": vdd - d_node, "rd": vdd - rd, "out_cm": common, "vbn": vgs_n, "vbp": vdd - vsg_p}
    return ota.Bias(vdd=vdd, vout=out, nodes=nodes, points=points)


def halves_at(devices, bias, corner, tables_folder, outs, shift=0.0):
    """Currents (A) of the NMOS and PMOS halves of one side with its output at each level of outs and the
    first stage's outputs shift volts from their level."""
    n = tables.for_corner(NFET, corner, tables_folder)
    p = tables.for_corner(PFET, corner, tables_folder)
    vdd, x = bias.vdd, bias.nodes["x"] + shift

    def copy(name, table, gate, vds):
        device = devices[name]
        return table.value("id", device.l, gate, max(vds, ota.VDS_FLOOR), 0.0) / table.width * device.w

    diode = _diode(p, devices["od"], copy("oa", n, x, vdd - 1.0))
    for _ in range(2):
        diode = _diode(p, devices["od"], copy("oa", n, x, vdd - diode))
    return [(copy("on", n, x, out), copy("op", p, diode, vdd - out)) for out in outs]
