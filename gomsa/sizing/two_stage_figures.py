"""Predicted figures of ota_ab in the MDAC at one corner.

The differential and the common-mode half circuits share their devices and differ where a device's gate
or a CMFB node crosses sides: in the differential mode oa is driven by the opposite first-stage output and
both CMFB nodes are AC ground, in the common mode oa follows its own side's output and both CMFB loops
close through their capacitors. Settling is the linear response of the half circuit in its network, delayed
by the time that the first stage spends slewing its compensation capacitors.
"""

import dataclasses
import math

import numpy as np
import scipy.linalg

from gomsa import planner, tables
from gomsa.sizing import cmfb, network, ota, performance, two_stage
from gomsa.sizing.design import IBIAS, SWITCH_L_UM
from gomsa.sizing.performance import FREQUENCIES, OUTPUT_WIRING_F, SUMMING_WIRING_F, parallel

# input, folding node, first-stage output, sink node, then the output driven from the first-stage output
# and the mirror node on the opposite side
NODES = ("in", "F", "Q", "S", "O", "M")
COMMON_NODES = NODES + ("T", "C1", "C2")  # tail, and the two CMFB control nodes
NODE_FLOOR_F = 1e-18  # on every node, so that the transient's capacitance matrix can be inverted
CHARGE_MODE = 2 * math.pi * 10.0  # rad/s; a pole below it is a floating node's held charge, not a response
STATES = ("phi1", "phi2", "open")
# points of the phi1 response at which its excursion is read, 0.1 ns apart at 10 MS/s: the peak comes
# about 1 ns after the step, and 24 points read it at two thirds of its height
PROBES = 460
# What the output common mode must stand besides the predicted: the first stage's common mode this far
# from its prediction (V, the held runs' bound, R4.4), and the class AB halves' currents this far off
# (relative, the mirrors' accuracy against ngspice)
X_GUARD = 5e-3
MIRROR_GUARD = 0.02


# HALF CIRCUITS

def half_circuit(points, design, loads_on, extra=(), common=False):
    """The half circuit in the differential mode, or in the common mode with both CMFB loops.

    loads_on: {node: F} to ground, and in the common mode the CMFB capacitors {"cc1", "cc2"} between each
    sensed node and its control node."""
    nodes = (COMMON_NODES if common else NODES) + tuple(extra)
    net = network.Network(nodes)
    tail = "T" if common else None
    net.transistor(points["in"], "F", "in", tail)
    net.transistor(points["src"], "F", None, None)
    net.transistor(points["pcas"], "Q", None, "F")
    net.transistor(points["ncas"], "Q", None, "S")
    net.transistor(points["sink"], "S", "C1" if common else None, None)
    if common:
        net.transistor(points["on"], "O", "Q", None)
        net.transistor(points["oa"], "M", "Q", None)
        net.transistor(points["tail"], "T", None, None)
        net.capacitor("O", "S", design.comp_n_ff * 1e-15)
        net.capacitor("O", "F", design.comp_p_ff * 1e-15)
    else:
        # O is the output of the other side: on's gate and the compensation capacitors' far ends sit on the
        # opposite side's nodes, -Q, -S and -F in the differential mode
        on = points["on"]
        net.transconductance("O", None, None, "Q", on.gm)
        net.conductance("O", None, on.gds)
        net.capacitor("Q", None, on.cgg - on.cgd)
        net.capacitor("O", None, on.cdb)
        _across(net, "Q", "O", on.cgd)
        _across(net, "O", "S", design.comp_n_ff * 1e-15)
        _across(net, "O", "F", design.comp_p_ff * 1e-15)
        net.transistor(points["oa"], "M", "Q", None)
    net.transistor(points["od"], "M", "M", None)
    net.transistor(points["op"], "O", "M", None)
    net.transistor(points["oc"], "O", "C2" if common else None, None)
    for node, value in loads_on.items():
        if node == "cc1":
            net.capacitor("Q", "C1" if common else None, value)
        elif node == "cc2":
            net.capacitor("O", "C2" if common else None, value)
        elif node in net.index:
            net.capacitor(node, None, value)
    for node in nodes:
        net.capacitor(node, None, NODE_FLOOR_F)
    return net


def _across(net, a, b, value):
    """A capacitor from node a to the mirror image of node b on the other side, -b in the differential mode."""
    for first, second in ((a, a), (b, b), (a, b), (b, a)):
        net.c[net.index[first], net.index[second]] += value


def open_interval(points, design, loads_on, c_out, c_sum):
    """Every switch of the MDAC open: the output on its own load, the summing node on its own."""
    net = half_circuit(points, design, loads_on, common=True)
    net.capacitor("O", None, c_out)
    net.capacitor("in", None, c_sum)
    return net


def phi2_bench(points, design, loads_on, c_extra_out, cs, cf, c_load):
    """The deck of gomsa predict: Cf with a 1 GH inductor across it, Cs to a driven node, the load."""
    net = half_circuit(points, design, loads_on, ("D",))
    net.capacitor("O", None, c_extra_out + c_load)
    net.capacitor("O", "in", cf)
    net.inductor("O", "in", 1e9)
    net.capacitor("in", "D", cs)
    net.conductance("D", None, network.DRIVE)
    return net


def dampings(poles):
    """Least damping ratio of every pole, real ones included (-1 for a real pole in the right half-plane),
    leaving out held charges, and the largest real part (rad/s)."""
    moving = poles[np.abs(poles) > CHARGE_MODE]
    if not len(moving):
        return 1.0, 0.0
    return float(np.min(-moving.real / np.abs(moving))), float(np.max(moving.real))


# TRANSIENT

def _system(net, start, drive):
    """The network's state equation with its drive as one more state held at 1, and its start."""
    size = len(net.index)
    state = np.zeros(size + 1)
    state[size] = 1.0
    for node, value in start.items():
        state[net.index[node]] = value
    current = np.zeros(size)
    for node, value in drive.items():
        current[net.index[node]] = value
    inverse = np.linalg.inv(net.c)
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = -inverse @ net.g
    augmented[:size, size] = inverse @ current
    return augmented, state


def transient(net, start, drive, time):
    """Node voltages at time (s) from the start voltages {node: V}, with the currents {node: A} driven in."""
    augmented, state = _system(net, start, drive)
    state = scipy.linalg.expm(augmented * time) @ state
    return {node: float(state[index]) for node, index in net.index.items()}


def transient_series(net, start, drive, step, count):
    """Node voltages at count times step apart after the start, as transient gives them."""
    augmented, state = _system(net, start, drive)
    advance = scipy.linalg.expm(augmented * step)
    found = []
    for _ in range(count):
        state = advance @ state
        found.append({node: float(state[index]) for node, index in net.index.items()})
    return found


def slew_delay(step, slew_rate, tau):
    """Time (s) that slewing adds to a linear settling of time constant tau from a step of step volts."""
    if step <= slew_rate * tau:
        return 0.0
    return (step - slew_rate * tau) / slew_rate - tau * math.log(step / (slew_rate * tau))


# GAIN

def first_stage_resistance(points, pcas, ncas):
    fold = 1 / (points["src"].gds + points["in"].gds)
    upper = 1 / pcas.gds + fold * (1 + (pcas.gm + pcas.gmb) / pcas.gds)
    lower = 1 / ncas.gds + (1 / points["sink"].gds) * (1 + (ncas.gm + ncas.gmb) / ncas.gds)
    return parallel(upper, lower)


def second_stage(points):
    """Transconductance of one side of the class AB stage, through both halves."""
    return points["on"].gm + points["op"].gm * points["oa"].gm / points["od"].gm


def least_gain(devices, bias, corner, tables_folder, loads):
    """Least incremental differential gain (dB) over the full-scale range, at its centre and at its ends."""
    n = tables.for_corner(ota.NFET, corner, tables_folder)
    p = tables.for_corner(ota.PFET, corner, tables_folder)
    points, vdd = bias.points, bias.vdd
    first = points["in"].gm * first_stage_resistance(points, points["pcas"], points["ncas"])
    transconductance = second_stage(points)
    conductance = {}
    for step in (-1.0, -0.5, 0.0, 0.5, 1.0):
        out = loads.vcm + step * loads.swing
        on = ota.operating(n, devices["on"], max(out, ota.VDS_FLOOR), 0.0, points["on"].current)
        op = ota.operating(p, devices["op"], max(vdd - out, ota.VDS_FLOOR), 0.0, points["op"].current)
        oc = ota.operating(n, devices["oc"], max(out, ota.VDS_FLOOR), 0.0, points["oc"].current)
        conductance[step] = on.gds + op.gds + oc.gds
    gains = [first * transconductance * (1 / conductance[step] + 1 / conductance[-step]) / 2 for step in (0.0, 0.5, 1.0)]
    return 20 * math.log10(min(gains)), 20 * math.log10(gains[0]), 20 * math.log10(gains[2]), 20 * math.log10(first)


# ONE CORNER

def _offset(devices, points, mismatch, first_gain):
    def sigma(name):
        device = devices[name]
        return mismatch[device.kind] / math.sqrt(device.w * device.l)

    gm = points["in"].gm
    terms = {"pair": math.sqrt(2) * sigma("in"),
             "sources": math.sqrt(2) * sigma("src") * points["src"].gm / gm,
             "sinks": math.sqrt(2) * sigma("sink") * points["sink"].gm / gm}
    drive = second_stage(points)
    halves = math.sqrt(sum((sigma(name) * points[name].gm) ** 2 for name in ("on", "oa", "od", "op")))
    terms["second_stage"] = math.sqrt(2) * halves / drive / first_gain
    return math.sqrt(sum(value ** 2 for value in terms.values())), terms


def supply_current(devices, points):
    """Current into VDDA (A), IBIAS not included."""
    names = ("src", "od", "op", "b_pleg", "b_gpleg", "b_gnleg", "b_cmleg", "r_leg", "r_od", "r_op")
    return sum(points[name].current * devices[name].count for name in names)


def evaluate(devices, design, corner, loads, mismatch, tables_folder, noise_temp=None):
    """Every predicted figure at one corner, as a flat dict, and the operating point."""
    bias = two_stage.bias(devices, corner, loads.vcm, tables_folder)
    points, nodes = bias.points, bias.nodes
    n = tables.for_corner(ota.NFET, corner, tables_folder)
    p = tables.for_corner(ota.PFET, corner, tables_folder)
    vdd, vcm, swing = corner.vdd, loads.vcm, loads.swing
    cs, cf = loads.cs, loads.cf
    gm = points["in"].gm
    figures = {}

    # gain, without boosters
    (figures["dc_gain_db"], figures["dc_gain_mid_db"], figures["dc_gain_end_db"],
     figures["first_stage_gain_db"]) = least_gain(devices, bias, corner, tables_folder, loads)
    figures["gm_in_ms"] = gm * 1e3
    figures["gm_second_ms"] = second_stage(points) * 1e3

    # switches: bottom and feedback at VCM and the swing ends, the unity-gain switch over the phi1 excursion
    levels = (0, -1, 1)
    r_bottom_at = {step: 1 / ota.switch(n, p, design.w_bottom_um, vcm + step * swing, vdd)[0] for step in levels}
    r_feedback_at = {step: 1 / ota.switch(n, p, design.w_feedback_um, vcm + step * swing, vdd)[0] for step in levels}
    g_unity, c_unity = ota.switch(n, p, design.w_unity_um, vcm, vdd)
    _g, c_feedback = ota.switch(n, p, design.w_feedback_um, vcm, vdd)
    _g, c_cmfb1 = ota.switch(n, p, design.w_cmfb_n_um, nodes["x"], vdd, design.w_cmfb_p_um)
    _g, c_cmfb2 = ota.switch(n, p, design.w_cmfb_out_n_um, vcm, vdd, design.w_cmfb_out_p_um)
    cc1 = cr1 = design.cmfb_ff * 1e-15
    cc2 = cr2 = design.cmfb_out_ff * 1e-15

    # loads per side besides the devices; the CMFB capacitors go apart, since they join two nodes
    cp = points["in"].cgg + c_unity + SUMMING_WIRING_F
    c_out_phi1 = c_out_phi2 = OUTPUT_WIRING_F + c_feedback + c_cmfb2 + c_unity
    beta = cf / (cs + cf + cp)
    c_q = c_cmfb1

    def loads_on(state):
        """In phi2 each Cr joins Cc between its sensed node and its control node."""
        joined = state == "phi2"
        return {"Q": c_q, "cc1": cc1 + (cr1 if joined else 0.0), "cc2": cc2 + (cr2 if joined else 0.0)}

    def circuit(state, common=False):
        return lambda extra: half_circuit(points, design, loads_on(state), extra, common)

    stamped_in = points["in"].cgg
    comp = (design.comp_n_ff + design.comp_p_ff) * 1e-15
    figures.update(cp_pf=cp * 1e12, beta=beta, comp_pf=comp * 1e12, c_out_pf=(c_out_phi2 + cc2 + cr2) * 1e12)

    def loop_networks(r_unity, r_b, r_f, common=False):
        phi1 = lambda summing: network.phi1(points, c_out_phi1, r_unity, r_b, cp - stamped_in, cs + cf, summing,
                                            circuit("phi1", common))
        phi2 = lambda summing: network.phi2(points, c_out_phi2, r_f, r_b, r_b / loads.next_scale, cs, cf,
                                            cp - stamped_in, loads.next_stage, summing, circuit("phi2", common))
        return {1: phi1, 2: phi2}

    def loops_at(r_unity):
        found = {}
        for step in levels:
            nets = loop_networks(r_unity, r_bottom_at[step], r_feedback_at[step])
            for phase in (1, 2):
                crossing, margin = performance._margin(network.loop_gain(nets[phase]("SUM"), FREQUENCIES))
                least, largest = network.damping(nets[phase]("in").poles())
                found[phase, step] = (crossing, margin, least, largest)
        return found

    # the phi1 excursion, then the unity-gain switch at its worst over it (R4.1). Each phase's figures are
    # at VCM, where an AC bench puts them, and the rows take the least over both switch levels.
    r_unity_vcm = 1 / g_unity
    tail, branch = devices["tail"].current, devices["pcas"].current
    slew_rate = min(tail / 2, branch) / comp

    def phi1_response(r_unity, crossing):
        r_b = max(r_bottom_at[-1], r_bottom_at[1])
        net = loop_networks(r_unity, r_b, None)[1]("in")
        old, new = swing, -swing
        tau = 1 / (2 * math.pi * crossing)
        probe = transient_series(net, {"B": old}, {"B": new / r_b}, loads.phi1_window / PROBES, PROBES)
        excursion = max(abs(state["O"]) for state in probe)
        delay = slew_delay(excursion, slew_rate, tau)
        end = transient(net, {"B": old}, {"B": new / r_b}, max(loads.phi1_window - delay, 0.0))
        v_plates, v_sum = end["B"] - end["in"], end["in"]
        error = (-(cs + cf) * v_plates + cp * v_sum) - (-(cs + cf) * new)
        return error, excursion, delay

    _error, excursion, _delay = phi1_response(r_unity_vcm, gm / (2 * math.pi * comp))
    if not excursion < vdd:
        raise ota.SizingError(f"{corner.name}: the phi1 loop does not settle with the unity-gain switch at VCM")
    r_unity_at = {step: 1 / ota.switch(n, p, design.w_unity_um, vcm + step * excursion, vdd)[0] for step in levels}
    r_unity = max(r_unity_at.values())
    loops = loops_at(r_unity_vcm)
    worst = loops_at(r_unity)
    error, excursion, delay1 = phi1_response(r_unity, worst[1, 0][0])
    figures.update(r_unity_ohm=r_unity, r_unity_vcm_ohm=r_unity_vcm, r_bottom_ohm=max(r_bottom_at.values()),
                   r_feedback_ohm=max(r_feedback_at.values()), r_bottom_vcm_ohm=r_bottom_at[0],
                   r_feedback_vcm_ohm=r_feedback_at[0])
    for phase in (1, 2):
        crossing, margin, least, _largest = loops[phase, 0]
        figures.update({f"phi{phase}_ugf_mhz": crossing / 1e6, f"phi{phase}_margin_deg": margin,
                        f"phi{phase}_damping": least})
    figures["phi1_excursion_margin_deg"] = worst[1, 0][1]
    both = {**loops, **{(phase, step, "excursion"): value for (phase, step), value in worst.items()}}
    figures.update(phase_margin_deg=performance.least_of(both, 1), loop_damping=performance.least_of(both, 2),
                   loop_growth_mhz=max(loop[3] for loop in both.values()) / (2 * math.pi) / 1e6)
    figures["gbw_mhz"] = gm / (2 * math.pi * comp) / 1e6

    # phi1 sample and phi2 settling
    figures["phi1_sample_lsb"] = float(abs(error) / cf / loads.lsb)
    figures["phi1_excursion_v"] = excursion
    figures["phi1_slew_ns"] = delay1 * 1e9
    r_b, r_f = max(r_bottom_at[-1], r_bottom_at[1]), max(r_feedback_at[-1], r_feedback_at[1])
    net2 = loop_networks(r_unity, r_b, r_f)[2]("in")
    v_in = v_dac = swing
    gain = 10 ** (figures["dc_gain_mid_db"] / 20)
    settled = ((cf + cs) * v_in - cs * v_dac) / (cf + (cf + cs + cp) / gain)
    delay2 = slew_delay(abs(settled), slew_rate, 1 / (2 * math.pi * worst[2, 0][0]))
    end = transient(net2, {"X": v_in, "Y": v_in, "Z": -swing}, {"Y": v_dac / r_b},
                    max(loads.phi2_window - delay2, 0.0))
    ideal = ((cs + cf) * v_in - cs * v_dac) / cf
    figures["phi2_static_lsb"] = abs(ideal - settled) / loads.lsb
    figures["phi2_settling_lsb"] = abs(end["O"] - settled) / loads.lsb
    figures["phi2_slew_ns"] = delay2 * 1e9
    figures["residue_error_lsb"] = float(figures["phi1_sample_lsb"] + figures["phi2_static_lsb"]
                                         + figures["phi2_settling_lsb"])
    figures["slew_current_ua"] = min(tail / 2, branch) * 1e6
    figures["fold_current_ratio"] = devices["src"].current / tail

    # common-mode poles of both CMFB loops, the class AB stage and both capacitors, in each state (R4.3)
    least_cm, growth_cm = [], []
    nets = loop_networks(r_unity, r_bottom_at[0], r_feedback_at[0], common=True)
    for state in STATES:
        if state == "open":
            net = open_interval(points, design, loads_on("open"), c_out_phi1, cp - stamped_in)
        else:
            net = nets[1 if state == "phi1" else 2]("in")
        least, largest = dampings(net.poles())
        figures[f"cm_{state}_damping"] = least
        figures[f"cm_{state}_growth_mhz"] = largest / (2 * math.pi) / 1e6
        least_cm.append(least)
        growth_cm.append(largest)
    figures["cm_pole_damping"] = min(least_cm)
    figures["cm_growth_mhz"] = max(growth_cm) / (2 * math.pi) / 1e6

    # noise; the hold noise's bandwidth is set by the compensation capacitors, not the load
    temp = corner.temp if noise_temp is None else noise_temp
    excess = 1 + (points["src"].gm + points["sink"].gm) / gm
    terms = (planner.switch_noise(cs, cf, cp, temp),
             planner.ota_sample_noise(cs, cf, cp, excess, temp),
             planner.hold_noise(cs, cf, cp, comp, 4 / 3 * excess, performance.BANDWIDTH_EXCESS, temp))
    figures.update(noise_excess=excess, noise_switches_uv=math.sqrt(terms[0]) * 1e6,
                   noise_phi1_uv=math.sqrt(terms[1]) * 1e6, noise_hold_uv=math.sqrt(terms[2]) * 1e6,
                   input_noise_uv=math.sqrt(sum(terms)) * 1e6)

    # offset
    sigma, parts = _offset(devices, points, mismatch, 10 ** (figures["first_stage_gain_db"] / 20))
    figures["offset_sigma_mv"] = sigma * 1e3
    figures.update({f"offset_{name}_mv": value * 1e3 for name, value in parts.items()})

    # common mode: each CMFB's reference error and its switches' steps. The first stage's outputs end each
    # phase off VXR by its CMFB's step, which moves the class AB halves' difference, and the output CMFB
    # takes that up on oc.
    figures["x_error_mv"] = (nodes["x"] - nodes["vxr"]) * 1e3
    first = cmfb.steps(n, p, vdd, nodes["vxr"], cc1, cr1, design.w_cmfb_n_um, design.w_cmfb_p_um, SWITCH_L_UM,
                       nodes["cmc1"], nodes["cm_ref"], 2 * points["sink"].cgg,
                       cc1 + cr1 + points["pcas"].cdb + points["ncas"].cdb + points["on"].cgg + points["oa"].cgg
                       + c_q, points["b_cmref"].cgg + points["b_cmref"].cdb + points["b_cmleg"].cdb)
    figures["x_step_mv"] = max(abs(first.phi1), abs(first.phi2)) * 1e3
    figures["x_level_mv"] = max(abs(figures["x_error_mv"] + first.phi1 * 1e3),
                                abs(figures["x_error_mv"] + first.phi2 * 1e3))

    # class AB halves at the centre and the swing ends, and with the first stage's outputs where each phase
    # leaves them, against the output CMFB devices' design current (R4.2)
    design_current = devices["oc"].current
    ratios = {}
    held = {}
    for shift in (0.0, first.phi1, first.phi2, -X_GUARD, X_GUARD):
        halves = two_stage.halves_at(devices, bias, corner, tables_folder, [vcm + step * swing for step in levels],
                                     shift)
        for step, (low, high) in zip(levels, halves):
            (held if abs(shift) == X_GUARD else ratios)[shift, step] = (high - low) / design_current
    figures.update(ab_n_ua=points["on"].current * 1e6, ab_p_ua=points["op"].current * 1e6,
                   ab_c_ua=points["oc"].current * 1e6, ab_low_ratio=min(ratios.values()),
                   ab_high_ratio=max(ratios.values()))

    figures["cm_error_mv"] = (nodes["out_cm"] - vcm) * 1e3
    moved = cmfb.steps(n, p, vdd, vcm, cc2, cr2, design.w_cmfb_out_n_um, design.w_cmfb_out_p_um, SWITCH_L_UM,
                       nodes["cmc2"], nodes["vbcm2"], 2 * points["oc"].cgg,
                       cc2 + cr2 + c_out_phi1 + points["on"].cdb + points["op"].cdb + points["oc"].cdb,
                       points["r_oc"].cgg + points["r_oc"].cdb + points["r_op"].cdb + points["r_on"].cdb)
    taken = {shift: (ratios[shift, 0] - ratios[0.0, 0]) * design_current / points["oc"].gm
             for shift in (first.phi1, first.phi2)}
    figures["cm_first_stage_mv"] = max(abs(value) for value in taken.values()) * 1e3
    moved = dataclasses.replace(moved, phi1=moved.phi1 + taken[first.phi1], phi2=moved.phi2 + taken[first.phi2])
    figures.update(performance.common_mode(figures["cm_error_mv"], moved))

    # the output common mode with the first stage's outputs X_GUARD either side of where the sizer puts them
    # and the PMOS half's current MIRROR_GUARD off, which oc takes up
    shifts = [(held[shift, 0] - ratios[0.0, 0]) * design_current for shift in (-X_GUARD, X_GUARD)]
    spread = max(abs(value) for value in shifts) + MIRROR_GUARD * points["op"].current
    figures["cm_guard_mv"] = (abs(figures["cm_error_mv"] * 1e-3) + spread / points["oc"].gm) * 1e3

    # headroom
    margins = {name: points[name].vds - points[name].vdsat for name in ("tail", "src", "sink")}
    figures["source_margin_v"] = min(margins.values())
    figures["source_margin_device"] = min(margins, key=margins.get)
    legs = ("b_pleg", "b_gpleg", "b_gnleg", "b_cmleg", "r_leg")
    figures["bias_margin_v"] = min(points[name].vds - points[name].vdsat for name in legs)
    high = max(vcm + swing, vcm + excursion)
    low = min(vcm - swing, vcm - excursion)
    largest = max(max(ratios.values()) * design_current, ota.LOST)
    oc_low = ota.operating(n, devices["oc"], max(low, ota.VDS_FLOOR), 0.0, largest)
    outputs = {
        "pcas": nodes["f"] - nodes["x"] - points["pcas"].vdsat,
        "ncas": nodes["x"] - nodes["s"] - points["ncas"].vdsat,
        "on": low - points["on"].vdsat,
        "op": vdd - high - points["op"].vdsat,
        "oc": low - oc_low.vdsat,
        "oa": points["oa"].vds - points["oa"].vdsat,
    }
    figures["output_margin_v"] = min(outputs.values())
    figures["output_margin_device"] = min(outputs, key=outputs.get)
    figures["supply_ma"] = (supply_current(devices, points) + IBIAS) * 1e3

    return figures, bias
