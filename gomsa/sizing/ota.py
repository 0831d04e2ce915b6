"""Sizes of the gain-boosted folded-cascode OTA and its operating point at a corner.

Every current is a whole multiple of IBIAS. The boosters copy the levels of the
main amplifier: their cascode gates sit on the same replica levels (VGP, VGN)
and their sources and sinks on the same mirror densities, so their internal
nodes sit where the main folding node F and sink node S sit.
"""

import math
from dataclasses import dataclass

from gomsa import corners as corner_file, tables
from gomsa.tables import grid
from gomsa.sizing.design import (CMFB_MIRROR, CMFB_PAIR, CMFB_SHARE, CMFB_SINK, CMFB_TAIL_UNITS, FINGER_MIN_UM,
                                 IBIAS, REFERENCE_UNITS, SWITCH_L_UM, fingers)

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
ITERATIONS = 6
VDS_FLOOR = 0.05  # the table's least VDS; a switch's on-resistance is read there
DESIGN_VDD = 3.0  # replica levels are set at ss, 85 C and the low supply
REPLICA_L_UM = 4.0
LOST = 1e-3 * IBIAS  # the least current a controlled sink is evaluated at
REFERENCE_SLACK = 1.1  # the CMFB reference diode's width over a finger before its trim

# the kinds, VDS and VSB at which each inversion level sets its devices' widths
NOMINAL_BIAS = {"gm_id_in": ((NFET,), 1.0, 0.5), "gm_id_nsrc": ((NFET,), 0.5, 0.0), "gm_id_psrc": ((PFET,), 0.5, 0.0),
                "gm_id_pc": ((PFET,), 0.7, 0.5), "gm_id_nc": ((NFET,), 0.7, 0.5), "gm_id_ns": ((NFET,), 0.5, 0.0),
                "gm_id_bi": ((NFET, PFET), 0.8, 1.5)}


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # NFET or PFET
    l: float  # um
    w: float  # um, total
    current: float  # A at every corner
    count: int = 1  # identical devices of this role
    finger_count: int = 0  # set for copies of a unit device, which keep its finger width

    @property
    def fingers(self):
        return self.finger_count or fingers(self.w)[0]

    @property
    def finger_w(self):
        return self.w / self.fingers


@dataclass(frozen=True)
class Point:
    """A device's operating point, scaled to its width."""
    vgs: float
    vds: float
    vsb: float
    vth: float
    vdsat: float
    gm: float
    gds: float
    gmb: float
    cgg: float
    cgs: float
    cgd: float
    cdb: float

    @property
    def gm_id(self):
        return self.gm / self.current if self.current else 0.0

    current: float = 0.0


def _table(kind, process, folder):
    return tables.load(kind, process, folder)


def operating(table, device, vds, vsb, current=None):
    current = device.current if current is None else current
    point = table.at_current_density(current / device.w, device.l, vds, vsb)
    w = device.w
    return Point(vgs=point.vgs, vds=vds, vsb=vsb, vth=point.vth, vdsat=point.vdsat,
                 gm=point.gm_w * w, gds=point.gds_w * w, gmb=point.gmb_w * w, cgg=point.cgg_w * w,
                 cgs=point.cgs_w * w, cgd=point.cgd_w * w, cdb=point.cdb_w * w, current=current)


def width_at(table, gm_id, current, l, vds, vsb):
    return current / table.at_gm_id(gm_id, l, vds, vsb).id_w


# SIZES

def size(design, tables_folder, vcm, headroom):
    """Devices of the OTA and the mdac_sc switches in its loops."""
    n_tt = _table(NFET, "tt", tables_folder)
    p_tt = _table(PFET, "tt", tables_folder)
    n_ss = _table(NFET, "ss", tables_folder)
    p_ss = _table(PFET, "ss", tables_folder)
    d = design
    if d.booster_tail_units % 2:
        raise SizingError("booster_tail_units must be even, so that each input device carries whole units")

    tail = d.tail_units * IBIAS
    branch = d.branch_units * IBIAS
    source = tail / 2 + branch
    booster_tail = d.booster_tail_units * IBIAS
    booster_branch = d.booster_branch_units * IBIAS

    # unit mirror devices, one IBIAS each, at a nominal bias
    n_length, n_unit = mirror_unit(n_tt, d.gm_id_nsrc, d.l_nsrc, _bias("gm_id_nsrc"))
    p_length, p_unit = mirror_unit(p_tt, d.gm_id_psrc, d.l_psrc, _bias("gm_id_psrc"))
    pcas_density = width_at(p_tt, d.gm_id_pc, branch, d.l_pc, *_bias("gm_id_pc")) / branch  # um per A
    ncas_density = width_at(n_tt, d.gm_id_nc, branch, d.l_nc, *_bias("gm_id_nc")) / branch
    sink_density = width_at(n_tt, d.gm_id_ns, branch, d.l_ns, *_bias("gm_id_ns")) / branch

    def copies(name, kind, length, unit, multiple, current, count=1):
        """multiple copies of a unit device, on the unit's own fingers so that the ratio holds in silicon"""
        return Device(name, kind, length, unit * multiple, current, count, round(fingers(unit)[0] * multiple))

    def mirror(name, kind, units, count=1):
        unit = n_unit if kind == NFET else p_unit
        length = n_length if kind == NFET else p_length
        return copies(name, kind, length, unit, units, units * IBIAS, count)

    devices = [
        Device("in", NFET, d.l_in, width_at(n_tt, d.gm_id_in, tail / 2, d.l_in, *_bias("gm_id_in")), tail / 2, 2),
        mirror("tail", NFET, d.tail_units),
        mirror("src", PFET, d.tail_units / 2 + d.branch_units, 2),
        Device("pcas", PFET, d.l_pc, pcas_density * branch, branch, 2),
        Device("ncas", NFET, d.l_nc, ncas_density * branch, branch, 2),
        Device("sink", NFET, d.l_ns, sink_density * branch, branch, 2),
    ]

    # boosters: BP (NMOS inputs) holds F, BN (PMOS inputs) holds S
    half = booster_tail / 2
    devices += [
        Device("bp_in", NFET, d.l_bi, width_at(n_tt, d.gm_id_bi, half, d.l_bi, *_bias("gm_id_bi")), half, 2),
        mirror("bp_tail", NFET, d.booster_tail_units),
        mirror("bp_src", PFET, d.booster_tail_units / 2 + d.booster_branch_units, 2),
        Device("bp_pcas", PFET, d.l_pc, pcas_density * booster_branch, booster_branch, 2),
        Device("bp_ncas", NFET, d.l_nc, ncas_density * booster_branch, booster_branch, 2),
        Device("bn_in", PFET, d.l_bi, width_at(p_tt, d.gm_id_bi, half, d.l_bi, *_bias("gm_id_bi")), half, 2),
        mirror("bn_tail", PFET, d.booster_tail_units),
        Device("bn_ncas", NFET, d.l_nc, ncas_density * booster_branch, booster_branch, 2),
        Device("bn_pcas", PFET, d.l_pc, pcas_density * booster_branch, booster_branch, 2),
        mirror("bn_src", PFET, d.booster_branch_units, 2),
    ]

    # Each booster's sinks are split: a fixed mirror and a part that its own CMFB
    # sets. Controlling only part of them on short NMOS gates keeps the
    # common-mode loop fast and its gain moderate.
    # common-mode pairs of each booster compare its outputs with its reference
    # level; the output-side current sets the controlled sinks through a short
    # PMOS diode and mirror and an NMOS diode that carries as much as both
    # controlled sinks, which keeps the loop's inner poles well above its crossing.
    # The reference side drains into a like diode, so that both sides of each
    # pair see the same drain voltage.
    pair_current = CMFB_TAIL_UNITS * IBIAS / 2
    pair_w = width_at(n_tt, CMFB_PAIR["gm_id"], pair_current, CMFB_PAIR["l"], 0.8, 0.8)
    sense = CMFB_TAIL_UNITS * IBIAS
    diode_w = width_at(p_tt, CMFB_MIRROR["gm_id"], sense, CMFB_MIRROR["l"], 1.0, 0.0)
    fast_unit = width_at(n_tt, CMFB_SINK["gm_id"], IBIAS, CMFB_SINK["l"], 0.4, 0.0)
    for booster, units in (("bp", d.booster_branch_units), ("bn", d.booster_tail_units // 2 + d.booster_branch_units)):
        controlled = max(1, units // CMFB_SHARE)
        drive = 2 * controlled * IBIAS
        devices += [
            mirror(f"{booster}_sink", NFET, units - controlled, 2),
            copies(f"{booster}_sinkc", NFET, CMFB_SINK["l"], fast_unit, controlled, controlled * IBIAS, 2),
            Device(f"{booster}_cm_pair", NFET, CMFB_PAIR["l"], pair_w, pair_current, 4),
            mirror(f"{booster}_cm_tail", NFET, CMFB_TAIL_UNITS, 2),
            copies(f"{booster}_cm_diode", PFET, CMFB_MIRROR["l"], diode_w, 1, sense),
            copies(f"{booster}_cm_load", PFET, CMFB_MIRROR["l"], diode_w, 1, sense),
            copies(f"{booster}_cm_mirror", PFET, CMFB_MIRROR["l"], diode_w, controlled, drive),
            copies(f"{booster}_cm_ndiode", NFET, CMFB_SINK["l"], fast_unit, 2 * controlled, drive),
        ]

    # bias: the IBIAS diode, the PMOS mirror diode and three replica levels, each on its own leg
    devices += bias_legs(mirror, sink_density, d.l_ns)
    replicas = _replicas(design, {device.name: device for device in devices}, n_ss, p_ss, vcm, headroom)
    devices += replicas
    for replica, leg, kind in zip(replicas, ("b_gnleg", "b_gpleg"), (PFET, NFET)):
        devices.append(mirror(leg, kind, round(replica.current / IBIAS)))
    devices = _trim_reference(on_fingers(devices), n_tt, vcm, tables_folder).values()
    narrow = [f"{device.name} ({device.w:.3g} um)" for device in devices if device.finger_w < FINGER_MIN_UM - 1e-9]
    if narrow:
        raise SizingError(f"narrower than the {FINGER_MIN_UM:g} um finger that the width-scaled tables describe: "
                          + ", ".join(narrow))
    return {device.name: device for device in devices}


def _bias(name):
    return NOMINAL_BIAS[name][1:]


def bias_legs(mirror, sink_density, length):
    """The IBIAS diode, the PMOS mirror diode on its leg and the CMFB reference diode, a replica of the sinks
    on as many units as keep it a finger wide, with room for its trim."""
    cm_units = max(REFERENCE_UNITS, math.ceil(REFERENCE_SLACK * FINGER_MIN_UM / (sink_density * IBIAS) - 1e-9))
    return [
        mirror("b_ref", NFET, 1),
        mirror("b_pleg", NFET, REFERENCE_UNITS),
        mirror("b_pdiode", PFET, REFERENCE_UNITS),
        mirror("b_cmleg", PFET, cm_units),
        Device("b_cmref", NFET, length, sink_density * cm_units * IBIAS, cm_units * IBIAS),
    ]


def on_fingers(devices):
    """{name: device} with every device at least a finger wide and its fingers on a 10 nm step, which the
    layout grid holds. Mirrors, replicas and the CMFB reference are kept a finger wide where they are made,
    so no ratio changes here."""
    widened = [Device(device.name, device.kind, device.l, max(device.w, FINGER_MIN_UM), device.current,
                      device.count, device.finger_count) for device in devices]
    return {device.name: Device(device.name, device.kind, device.l, device.fingers * round(device.finger_w, 2),
                                device.current, device.count, device.finger_count) for device in widened}


def _trim_reference(devices, table, vcm, tables_folder):
    """The CMFB reference diode widened or narrowed so that VBCM sits where the sinks need CMC at tt.

    A replica at the sinks' density sits 10 mV to 15 mV off, because its leg and the sinks' branch carry
    what their mirrors give at their own drain voltages, and that error reaches the output common mode
    whole. The trim is read at the typical process and the design supply, on the fingers' 10 nm step.
    """
    typical = corner_file.Corner("tt", "tt", DESIGN_VDD, table.temperature)
    try:
        solved = bias(devices, typical, vcm, tables_folder)
    except ValueError:
        return devices  # no bias point to trim at; the design's own evaluation names why
    need = solved.nodes["cmc"]
    reference = devices["b_cmref"]
    width = solved.points["b_cmref"].current / (table.value("id", reference.l, need, need, 0.0) / table.width)
    width = reference.fingers * round(width / reference.fingers, 2)
    devices["b_cmref"] = Device(reference.name, reference.kind, reference.l, width, reference.current,
                                reference.count, reference.finger_count)
    return devices


def mirror_unit(table, gm_id, length, bias):
    """Length and width of a one-IBIAS mirror unit at gm_id. Where the searched length gives a unit
    narrower than a finger, the shortest longer grid length that gives a whole finger is taken, and
    at the longest length the unit is widened to a finger."""
    for candidate in [value for value in grid.LENGTHS_UM if value >= length - 1e-9]:
        width = width_at(table, gm_id, IBIAS, candidate, *bias)
        if width >= FINGER_MIN_UM - 1e-9:
            return candidate, width
    return candidate, FINGER_MIN_UM


def _replicas(design, devices, n_ss, p_ss, vcm, headroom):
    """Diodes whose gate levels put the sources and sinks headroom + margin above vdsat at ss and 85 C."""
    vdd = DESIGN_VDD
    sinks = [devices[name] for name in ("sink", "bp_sink", "bn_sink", "bp_sinkc", "bn_sinkc")]
    sources = [devices[name] for name in ("src", "bp_src", "bn_src")]
    sink_vdsat = max(operating(n_ss, device, 0.6, 0.0).vdsat for device in sinks)
    source_vdsat = max(operating(p_ss, device, 0.6, 0.0).vdsat for device in sources)
    s_level = sink_vdsat + headroom + design.margin_v
    f_level = vdd - (source_vdsat + headroom + design.margin_v)

    ncas, pcas = devices["ncas"], devices["pcas"]
    gate_n = s_level + operating(n_ss, ncas, vcm - s_level, s_level).vgs
    gate_p = vdd - f_level + operating(p_ss, pcas, f_level - vcm, vdd - f_level).vgs  # VSG of the diode
    return [_replica("b_gnref", NFET, n_ss, gate_n), _replica("b_gpref", PFET, p_ss, gate_p)]


def _replica(name, kind, table, gate):
    """A diode at gate volts, long and fed with whole units of IBIAS so that it is no narrower than a finger.

    A diode at the cascode's own length would be under 1.5 um wide on one unit.
    """
    density = table.value("id", REPLICA_L_UM, gate, gate, 0.0) / table.width
    units = max(1, math.ceil(FINGER_MIN_UM * density / IBIAS))
    return Device(name, kind, REPLICA_L_UM, units * IBIAS / density, units * IBIAS)


# OPERATING POINT

def _diode(table, device, current=None):
    gate = 1.0
    for _ in range(ITERATIONS):
        gate = operating(table, device, gate, 0.0, current).vgs
    return gate


@dataclass
class Bias:
    """Node voltages and device points of one corner, with the output common mode at vout."""
    vdd: float
    vout: float
    nodes: dict
    points: dict


def bias(devices, corner, vcm, tables_folder, vout=None, booster_tail_scale=1.0):
    """Solve the bias chain of one corner.

    A mirror copies its diode's gate voltage, not its current: each mirror's
    current is read at that gate voltage and its own drain voltage. Where a
    CMFB sets a current, the current that the other devices leave decides its
    gate, and for a booster the offset of its common-mode pairs that this needs.
    Output levels other than vcm move only the output devices.
    """
    n = tables.for_corner(NFET, corner, tables_folder)
    p = tables.for_corner(PFET, corner, tables_folder)
    vdd = corner.vdd
    vout = vcm if vout is None else vout
    table = {NFET: n, PFET: p}

    def op(name, vds, vsb, current=None):
        device = devices[name]
        return operating(table[device.kind], device, max(vds, VDS_FLOOR), vsb, current)

    def copy(name, gate, vds, vsb=0.0):
        device = devices[name]
        own = table[device.kind]
        return own.value("id", device.l, gate, max(vds, VDS_FLOOR), vsb) / own.width * device.w

    # references: the IBIAS diode, the PMOS diode on its leg, the replica levels on theirs
    vgs_n = _diode(n, devices["b_ref"])
    vsg_p, gate_p, gate_n, cm_ref = 1.2, vdd - 1.5, 1.4, 1.0
    for _ in range(ITERATIONS):
        vsg_p = _diode(p, devices["b_pdiode"], copy("b_pleg", vgs_n, vdd - vsg_p))
        gate_p = vdd - _diode(p, devices["b_gpref"], copy("b_gpleg", vgs_n, gate_p))
        gate_n = _diode(n, devices["b_gnref"], copy("b_gnleg", vsg_p, vdd - gate_n))
        cm_ref = _diode(n, devices["b_cmref"], copy("b_cmleg", vsg_p, vdd - cm_ref))

    # main amplifier, both boosters and their CMFB offsets, solved together
    f = f_vcm = bp_fold = bn_top = vdd - 0.5
    s = bp_s = bn_fold = 0.5
    tail_node, bp_tail, bn_tail = 0.5, 1.2, 1.8
    shift = {"bp": 0.0, "bn": 0.0}  # booster output common mode over its reference level
    lost = {"bp": False, "bn": False}
    nodes_ct = {"bp": 0.4, "bn": 0.4}
    for _ in range(ITERATIONS):
        gp, gn = gate_p + shift["bp"], gate_n + shift["bn"]
        tail = copy("tail", vgs_n, tail_node)
        branch = copy("src", vsg_p, vdd - f_vcm) - tail / 2
        if branch <= 0:
            raise SizingError(f"{corner.name}: the main sources carry less than half of the tail")
        f = gp + op("pcas", f - vout, vdd - f, branch).vgs
        f_vcm = gp + op("pcas", f_vcm - vcm, vdd - f_vcm, branch).vgs
        s = gn - op("ncas", vout - s, s, branch).vgs
        tail_node = vcm - op("in", f_vcm - tail_node, tail_node, tail / 2).vgs

        bp_half = copy("bp_tail", vgs_n, bp_tail) * booster_tail_scale / 2
        bp_branch = copy("bp_src", vsg_p, vdd - bp_fold) - bp_half
        bp_fold = gate_p + op("bp_pcas", bp_fold - gp, vdd - bp_fold, bp_branch).vgs
        bp_s = gate_n - op("bp_ncas", gp - bp_s, bp_s, bp_branch).vgs
        bp_tail = f - op("bp_in", bp_fold - bp_tail, bp_tail, bp_half).vgs
        bp_control = bp_branch - copy("bp_sink", vgs_n, bp_s)

        bn_half = copy("bn_tail", vsg_p, vdd - bn_tail) * booster_tail_scale / 2
        bn_branch = copy("bn_src", vsg_p, vdd - bn_top)
        bn_fold = gate_n - op("bn_ncas", gn - bn_fold, bn_fold, bn_branch).vgs
        bn_top = gate_p + op("bn_pcas", bn_top - gn, vdd - bn_top, bn_branch).vgs
        bn_tail = s + op("bn_in", bn_tail - bn_fold, vdd - bn_tail, bn_half).vgs
        bn_control = bn_half + bn_branch - copy("bn_sink", vgs_n, bn_fold)

        for booster, control, sink_node, level in (("bp", bp_control, bp_s, gate_p), ("bn", bn_control, bn_fold, gate_n)):
            lost[booster] = control <= LOST
            if lost[booster]:
                shift[booster] = 0.0
                continue
            # the pairs' output side must carry what sets the controlled sinks to `control`
            gate_y = op(f"{booster}_sinkc", sink_node, 0.0, control).vgs
            drive = copy(f"{booster}_cm_ndiode", gate_y, gate_y)
            gate_x = op(f"{booster}_cm_mirror", vdd - gate_y, 0.0, drive).vgs
            sensed = copy(f"{booster}_cm_diode", gate_x, gate_x)
            pair_tail = copy(f"{booster}_cm_tail", vgs_n, nodes_ct[booster])
            pair = op(f"{booster}_cm_pair", vdd - gate_x - nodes_ct[booster], nodes_ct[booster], pair_tail / 2)
            nodes_ct[booster] = level + shift[booster] - pair.vgs
            if abs(sensed - pair_tail) >= 0.9 * pair_tail:
                lost[booster] = True
                shift[booster] = 0.0
                continue
            shift[booster] = (sensed - pair_tail) / pair.gm

    gp, gn = gate_p + shift["bp"], gate_n + shift["bn"]
    points = {
        "in": op("in", f_vcm - tail_node, tail_node, tail / 2),
        "tail": op("tail", tail_node, 0.0, tail),
        "src": op("src", vdd - f_vcm, 0.0, branch + tail / 2),
        "pcas": op("pcas", f - vout, vdd - f, branch),
        "ncas": op("ncas", vout - s, s, branch),
        "sink": op("sink", s, 0.0, branch),
        "bp_in": op("bp_in", bp_fold - bp_tail, bp_tail, bp_half),
        "bp_tail": op("bp_tail", bp_tail, 0.0, 2 * bp_half),
        "bp_src": op("bp_src", vdd - bp_fold, 0.0, bp_branch + bp_half),
        "bp_pcas": op("bp_pcas", bp_fold - gp, vdd - bp_fold, bp_branch),
        "bp_ncas": op("bp_ncas", gp - bp_s, bp_s, bp_branch),
        "bp_sink": op("bp_sink", bp_s, 0.0, bp_branch - max(bp_control, 0.0)),
        "bp_sinkc": op("bp_sinkc", bp_s, 0.0, max(bp_control, LOST)),
        "bn_in": op("bn_in", bn_tail - bn_fold, vdd - bn_tail, bn_half),
        "bn_tail": op("bn_tail", vdd - bn_tail, 0.0, 2 * bn_half),
        "bn_sink": op("bn_sink", bn_fold, 0.0, bn_half + bn_branch - max(bn_control, 0.0)),
        "bn_sinkc": op("bn_sinkc", bn_fold, 0.0, max(bn_control, LOST)),
        "bn_ncas": op("bn_ncas", gn - bn_fold, bn_fold, bn_branch),
        "bn_pcas": op("bn_pcas", bn_top - gn, vdd - bn_top, bn_branch),
        "bn_src": op("bn_src", vdd - bn_top, 0.0, bn_branch),
    }
    for booster, level in (("bp", gate_p), ("bn", gate_n)):
        ct = nodes_ct[booster]
        pair_tail = copy(f"{booster}_cm_tail", vgs_n, ct)
        control = max(points[f"{booster}_sinkc"].current, LOST)
        gate_y = op(f"{booster}_sinkc", points[f"{booster}_sinkc"].vds, 0.0, control).vgs
        drive = copy(f"{booster}_cm_ndiode", gate_y, gate_y)
        gate_x = op(f"{booster}_cm_mirror", vdd - gate_y, 0.0, drive).vgs
        sensed = min(max(copy(f"{booster}_cm_diode", gate_x, gate_x), 0.1 * pair_tail), 1.9 * pair_tail)
        points[f"{booster}_cm_pair"] = op(f"{booster}_cm_pair", vdd - gate_x - ct, ct, sensed / 2)
        points[f"{booster}_cm_pair_ref"] = op(f"{booster}_cm_pair", vdd - gate_x - ct, ct, pair_tail - sensed / 2)
        points[f"{booster}_cm_tail"] = op(f"{booster}_cm_tail", ct, 0.0, pair_tail)
        points[f"{booster}_cm_diode"] = op(f"{booster}_cm_diode", gate_x, 0.0, sensed)
        points[f"{booster}_cm_load"] = op(f"{booster}_cm_load", gate_x, 0.0, 2 * pair_tail - sensed)
        points[f"{booster}_cm_mirror"] = op(f"{booster}_cm_mirror", vdd - gate_y, 0.0, drive)
        points[f"{booster}_cm_ndiode"] = op(f"{booster}_cm_ndiode", gate_y, 0.0, drive)

    points.update(reference_points(op, copy, vdd, vgs_n, vsg_p, gate_p, gate_n, cm_ref))
    nodes = {"bp_cm_lost": float(lost["bp"]), "bn_cm_lost": float(lost["bn"]), "f": f, "s": s, "f_vcm": f_vcm,
             "tail": tail_node, "gate_p": gate_p, "gate_n": gate_n, "gp": gp, "gn": gn, "cm_ref": cm_ref,
             "cmc": points["sink"].vgs, "bp_fold": bp_fold, "bp_s": bp_s, "bp_tail": bp_tail, "bn_fold": bn_fold,
             "bn_top": bn_top, "bn_tail": bn_tail, "vbn": vgs_n, "vbp": vdd - vsg_p}
    return Bias(vdd=vdd, vout=vout, nodes=nodes, points=points)


def reference_points(op, copy, vdd, vgs_n, vsg_p, gate_p, gate_n, cm_ref):
    """Points of the bias legs and their diodes, from the levels the bias chain solved."""
    return {
        "b_ref": op("b_ref", vgs_n, 0.0),
        "b_pdiode": op("b_pdiode", vsg_p, 0.0, copy("b_pleg", vgs_n, vdd - vsg_p)),
        "b_pleg": op("b_pleg", vdd - vsg_p, 0.0, copy("b_pleg", vgs_n, vdd - vsg_p)),
        "b_gpref": op("b_gpref", vdd - gate_p, 0.0, copy("b_gpleg", vgs_n, gate_p)),
        "b_gpleg": op("b_gpleg", gate_p, 0.0, copy("b_gpleg", vgs_n, gate_p)),
        "b_gnref": op("b_gnref", gate_n, 0.0, copy("b_gnleg", vsg_p, vdd - gate_n)),
        "b_gnleg": op("b_gnleg", vdd - gate_n, 0.0, copy("b_gnleg", vsg_p, vdd - gate_n)),
        "b_cmref": op("b_cmref", cm_ref, 0.0, copy("b_cmleg", vsg_p, vdd - cm_ref)),
        "b_cmleg": op("b_cmleg", vdd - cm_ref, 0.0, copy("b_cmleg", vsg_p, vdd - cm_ref)),
    }


def switch(table_n, table_p, w, node, vdd, w_p=None):
    """Conductance (S) and capacitance on each side (F) of a transmission gate at a node voltage, its PMOS
    half as wide as its NMOS half unless w_p says otherwise."""
    w_p = w if w_p is None else w_p
    halves = [(table_n.lookup(SWITCH_L_UM, vdd - node, VDS_FLOOR, node), w / table_n.width)]
    # Below about VDD - 2.5 V the PMOS half's body bias leaves the grid. It then
    # conducts little, and leaving it out reads the gate's resistance high.
    if vdd - node <= table_p.axes["vsb"][-1]:
        halves.append((table_p.lookup(SWITCH_L_UM, node, VDS_FLOOR, vdd - node), w_p / table_p.width))
    conductance = sum(half["id"] * scale for half, scale in halves) / VDS_FLOOR
    side = sum((half["cdb"] + half["cgg"] / 2) * scale for half, scale in halves)
    return conductance, side
