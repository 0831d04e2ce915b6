"""Predicted figures of the sized OTA in the MDAC at one corner.

Small-signal figures are differential and come from the half circuit. The
phi1 sample and the phi2 settling are integrated in time with the OTA as a
transconductor whose output current saturates at the tail and branch currents.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

from gomsa import planner, tables
from gomsa.sizing import cmfb, network, ota
from gomsa.sizing.design import IBIAS, SWITCH_L_UM

SUMMING_WIRING_F = 50e-15  # top-plate wiring of the array to the OTA input, per side, until extraction
OUTPUT_WIRING_F = 20e-15  # OTA output to the feedback and CMFB capacitors, per side
FREQUENCIES = np.logspace(3, 11, 321)
BANDWIDTH_EXCESS = 0.15  # extra noise bandwidth of a loop near 60 deg of margin


@dataclass(frozen=True)
class Loads:
    """What the MDAC puts around the OTA, per side, from the plan."""
    cs: float  # F
    cf: float
    next_stage: float  # F, next stage's sampling capacitors, comparators and wiring
    next_scale: float  # next stage over this stage, for its switches
    vcm: float
    swing: float  # V per side at full scale
    lsb: float  # V, differential at the stage input
    phi1_window: float  # s, from phi1's rise to the unity-gain switches opening
    phi2_window: float  # s, from phi2's rise to the residue's read


def parallel(*resistances):
    return 1 / sum(1 / value for value in resistances)


# GAIN

def booster_gain(points, name):
    """DC gain and output resistance of a booster, from its own devices."""
    p = points
    gm = p[f"{name}_in"].gm
    if name == "bp":  # NMOS inputs fold into the PMOS sources
        top = 1 / (p["bp_src"].gds + p["bp_in"].gds)
        up = p["bp_pcas"]
        upper = 1 / up.gds + top * (1 + (up.gm + up.gmb) / up.gds)
        down = p["bp_ncas"]
        sink = 1 / (p["bp_sink"].gds + p["bp_sinkc"].gds)
        lower = 1 / down.gds + sink * (1 + (down.gm + down.gmb) / down.gds)
    else:  # PMOS inputs fold into the NMOS sinks
        bottom = 1 / (p["bn_sink"].gds + p["bn_sinkc"].gds + p["bn_in"].gds)
        down = p["bn_ncas"]
        lower = 1 / down.gds + bottom * (1 + (down.gm + down.gmb) / down.gds)
        up = p["bn_pcas"]
        upper = 1 / up.gds + (1 / p["bn_src"].gds) * (1 + (up.gm + up.gmb) / up.gds)
    resistance = parallel(upper, lower)
    return gm * resistance, resistance


def output_resistance(points, pcas, ncas, lost=()):
    """Main output resistance per side with both boosters, given the cascode points at an output level.
    A booster in `lost` has lost its common mode and adds no gain."""
    boost_p = 0.0 if "bp" in lost else booster_gain(points, "bp")[0]
    boost_n = 0.0 if "bn" in lost else booster_gain(points, "bn")[0]
    fold = 1 / (points["src"].gds + points["in"].gds)
    upper = 1 / pcas.gds + fold * (1 + (pcas.gm + pcas.gmb) / pcas.gds * (1 + boost_p))
    sink = 1 / points["sink"].gds
    lower = 1 / ncas.gds + sink * (1 + (ncas.gm + ncas.gmb) / ncas.gds * (1 + boost_n))
    return parallel(upper, lower)


def cascodes_at(devices, bias, corner, tables_folder, vout):
    """Both output cascodes at an output level. Where the output leaves a cascode less than the tables'
    least VDS, it is read at that VDS, so that a design whose output runs into its cascodes still has
    figures, and its output margin shows how far it is off."""
    n = tables.for_corner(ota.NFET, corner, tables_folder)
    p = tables.for_corner(ota.PFET, corner, tables_folder)
    f, s, vdd = bias.nodes["f"], bias.nodes["s"], bias.vdd
    return (ota.operating(p, devices["pcas"], max(f - vout, ota.VDS_FLOOR), vdd - f),
            ota.operating(n, devices["ncas"], max(vout - s, ota.VDS_FLOOR), s))


def least_gain(devices, bias, corner, tables_folder, loads):
    """Least incremental differential gain (dB) over the full-scale output range, the gain at its centre and
    the gain at its ends (+-1 V differential at a 0.5 V swing)."""
    gm = bias.points["in"].gm
    lost = [booster for booster in ("bp", "bn") if bias.nodes[f"{booster}_cm_lost"]]
    resistance = {}
    for step in (-1.0, -0.5, 0.0, 0.5, 1.0):
        vout = loads.vcm + step * loads.swing
        pcas, ncas = cascodes_at(devices, bias, corner, tables_folder, vout)
        resistance[step] = output_resistance(bias.points, pcas, ncas, lost)
    gains = [gm * (resistance[step] + resistance[-step]) / 2 for step in (0.0, 0.5, 1.0)]
    return 20 * math.log10(min(gains)), 20 * math.log10(gains[0]), 20 * math.log10(gains[2])


# LOOPS

def _margin(gain):
    """Crossing frequency and phase margin of a loop gain sampled on FREQUENCIES."""
    magnitude = np.abs(gain)
    above = np.flatnonzero(magnitude >= 1)
    if len(above) == 0 or above[-1] == len(FREQUENCIES) - 1:
        raise ota.SizingError("the loop gain does not cross unity inside 1 kHz to 100 GHz")
    index = above[-1]
    low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
    fraction = low / (low - high)
    frequency = math.exp(math.log(FREQUENCIES[index]) + fraction * math.log(FREQUENCIES[index + 1] / FREQUENCIES[index]))
    phase = np.unwrap(np.angle(gain))
    angle = phase[index] + fraction * (phase[index + 1] - phase[index])
    return frequency, 180 + math.degrees(angle)


def least_of(loops, index):
    """The least of one figure over every loop and switch level, {(phase, level): figures}."""
    if not loops:
        raise ota.SizingError("no loop to judge")
    return min(figures[index] for figures in loops.values())


# TIME DOMAIN

def _ota_current(v_sum, gm, sink_limit, source_limit):
    """Output current of one side for a summing-node deviation, saturating at the available currents."""
    limit = sink_limit if v_sum > 0 else source_limit
    return -limit * math.tanh(gm * v_sum / limit)


def phi1_sample(gm, conductance, sink_limit, source_limit, c_out, r_unity, r_bottom, c_sum, c_array,
                old, new, window):
    """Top-plate charge error (C) of the phi1 sample when the input moves from old to new volts per side,
    and the largest output excursion from the common mode."""
    def derivative(_t, state):
        v_plates, v_sum, v_out = state  # across the array (bottom minus top), summing node, output
        i_unity = (v_out - v_sum) / r_unity
        i_bottom = (new - (v_plates + v_sum)) / r_bottom
        d_out = (_ota_current(v_sum, gm, sink_limit, source_limit) - i_unity - conductance * v_out) / c_out
        return [i_bottom / c_array, (i_unity + i_bottom) / c_sum, d_out]

    # settled on the old input, with the summing node and the output at the common mode
    result = solve_ivp(derivative, (0, window), [old, 0.0, 0.0], method="LSODA",
                       rtol=1e-8, atol=1e-12)
    if not result.success:
        raise ota.SizingError(f"phi1 transient failed: {result.message}")
    v_plates, v_sum, _v_out = result.y[:, -1]
    # the unity-gain switches open here and the top-plate charge is kept
    error = (-c_array * v_plates + c_sum * v_sum) - (-c_array * new)
    excursion = float(np.max(np.abs(result.y[2])))
    return error, excursion


def phi2_settle(gm, conductance, sink_limit, source_limit, c_out, r_feedback, r_bottom, r_next,
                cs, cf, cp, c_load, v_in, v_dac, v_load, window):
    """Output at the read instant and its settled value, per side, from the common mode."""
    def derivative(_t, state):
        u_f, u_s, v_sum, v_out, v_z = state  # across Cf, across Cs, summing node, output, next stage
        i_f = (v_out - (u_f + v_sum)) / r_feedback
        i_s = (v_dac - (u_s + v_sum)) / r_bottom
        i_n = (v_out - v_z) / r_next
        d_out = (_ota_current(v_sum, gm, sink_limit, source_limit) - i_f - i_n - conductance * v_out) / c_out
        return [i_f / cf, i_s / cs, (i_f + i_s) / cp, d_out, i_n / c_load]

    # the array holds the sample, the output starts from the common mode, the next stage from v_load
    result = solve_ivp(derivative, (0, window), [v_in, v_in, 0.0, 0.0, v_load], method="LSODA",
                       rtol=1e-8, atol=1e-12)
    if not result.success:
        raise ota.SizingError(f"phi2 transient failed: {result.message}")
    gain = gm / conductance
    settled = ((cf + cs) * v_in - cs * v_dac) / (cf + (cf + cs + cp) / gain)
    return float(result.y[3, -1]), settled


# ONE CORNER

def _offset(devices, points, mismatch):
    """Input-referred offset sigma (V) of the main amplifier with every term."""
    def sigma(name):
        device = devices[name]
        return mismatch[device.kind] / math.sqrt(device.w * device.l)

    gm = points["in"].gm
    terms = {
        "pair": math.sqrt(2) * sigma("in"),
        "sources": math.sqrt(2) * sigma("src") * points["src"].gm / gm,
        "sinks": math.sqrt(2) * sigma("sink") * points["sink"].gm / gm,
    }
    # A booster's offset moves its node (F or S), and the sources or sinks turn that into current
    for booster, node_conductance in (("bp", points["src"].gds + points["in"].gds), ("bn", points["sink"].gds)):
        gm_in = points[f"{booster}_in"].gm
        loads = ("bp_src",) if booster == "bp" else ("bn_sink", "bn_sinkc")
        own = math.sqrt(sigma(f"{booster}_in") ** 2
                        + sum((sigma(load) * points[load].gm / gm_in) ** 2 for load in loads)) * math.sqrt(2)
        terms[f"booster_{booster}"] = own * node_conductance / gm
    return math.sqrt(sum(value ** 2 for value in terms.values())), terms


def supply_current(devices, points):
    """Current into VDDA (A), IBIAS not included."""
    names = ("src", "bp_src", "bn_src", "bn_tail", "b_pleg", "b_gpleg", "b_gnleg", "b_cmleg")
    total = sum(points[name].current * devices[name].count for name in names)
    for booster in ("bp", "bn"):
        for role in ("cm_tail", "cm_mirror"):
            total += points[f"{booster}_{role}"].current * devices[f"{booster}_{role}"].count
    return total


def common_mode(error_mv, moved):
    """Output common mode at the end of each phase from the reference's error (mV) and the CMFB's steps,
    and the larger of each pair in magnitude."""
    figures = {"cm_step_phi1_mv": moved.phi1 * 1e3, "cm_step_phi2_mv": moved.phi2 * 1e3,
               "cm_phi1_mv": error_mv + moved.phi1 * 1e3, "cm_phi2_mv": error_mv + moved.phi2 * 1e3,
               "cmfb_charge_fc": moved.cmc_charge * 1e15, "cmfb_island_fc": moved.island_charge * 1e15}
    figures["cm_step_mv"] = max(abs(figures["cm_step_phi1_mv"]), abs(figures["cm_step_phi2_mv"]))
    figures["cm_level_mv"] = max(abs(figures["cm_phi1_mv"]), abs(figures["cm_phi2_mv"]))
    return figures


def evaluate(devices, design, corner, loads, mismatch, tables_folder, noise_temp=None):
    """Every predicted figure at one corner, as a flat dict."""
    bias = ota.bias(devices, corner, loads.vcm, tables_folder)
    points, nodes = bias.points, bias.nodes
    n = tables.for_corner(ota.NFET, corner, tables_folder)
    p = tables.for_corner(ota.PFET, corner, tables_folder)
    vdd, vcm = corner.vdd, loads.vcm
    gm = points["in"].gm
    figures = {}

    # gain
    figures["dc_gain_db"], figures["dc_gain_mid_db"], figures["dc_gain_end_db"] = least_gain(
        devices, bias, corner, tables_folder, loads)
    conductance = 1 / output_resistance(points, points["pcas"], points["ncas"])
    figures["booster_bp_gain_db"] = 20 * math.log10(booster_gain(points, "bp")[0])
    figures["booster_bn_gain_db"] = 20 * math.log10(booster_gain(points, "bn")[0])

    # switches of mdac_sc in the loops at VCM and the ends of the swing; settling takes their worst
    levels = (0, -1, 1)
    r_bottom_at = {step: 1 / ota.switch(n, p, design.w_bottom_um, vcm + step * loads.swing, vdd)[0]
                   for step in levels}
    r_feedback_at = {step: 1 / ota.switch(n, p, design.w_feedback_um, vcm + step * loads.swing, vdd)[0]
                     for step in levels}
    g_unity, c_unity = ota.switch(n, p, design.w_unity_um, vcm, vdd)
    _g, c_feedback = ota.switch(n, p, design.w_feedback_um, vcm, vdd)
    _g, c_cmfb = ota.switch(n, p, design.w_cmfb_n_um, vcm, vdd, design.w_cmfb_p_um)
    r_unity = 1 / g_unity
    r_bottom, r_feedback = max(r_bottom_at[-1], r_bottom_at[1]), max(r_feedback_at[-1], r_feedback_at[1])
    r_next = r_bottom / loads.next_scale
    figures.update(r_unity_ohm=r_unity, r_bottom_ohm=r_bottom, r_feedback_ohm=r_feedback,
                   r_bottom_vcm_ohm=r_bottom_at[0], r_feedback_vcm_ohm=r_feedback_at[0])

    # capacitances per side; the CMFB's output-side gate hangs on the output in both phases
    cc = cr = design.cmfb_ff * 1e-15
    pc, nc = points["pcas"], points["ncas"]
    drains = pc.cdb + pc.cgd + nc.cdb + nc.cgd + OUTPUT_WIRING_F + c_feedback + c_cmfb
    c_out1 = drains + cc + c_unity
    c_out2 = drains + cc + cr + c_unity
    cp = points["in"].cgg + c_unity + SUMMING_WIRING_F
    cs, cf = loads.cs, loads.cf
    beta = cf / (cs + cf + cp)
    c_eff = c_out2 + loads.next_stage + cf * (1 - beta)
    fold = points["src"].cdb + points["in"].cdb + points["in"].cgd + (pc.cgg - pc.cgd) + points["bp_in"].cgg
    sink_node = points["sink"].cdb + (nc.cgg - nc.cgd) + points["bn_in"].cgg
    fold_pole = (pc.gm + pc.gmb) / fold
    sink_pole = (nc.gm + nc.gmb) / sink_node
    figures.update(cp_pf=cp * 1e12, beta=beta, ceff_pf=c_eff * 1e12, c_out_pf=c_out2 * 1e12,
                   c_out_phi1_pf=c_out1 * 1e12, output_conductance_ns=conductance * 1e9,
                   fold_pole_mhz=fold_pole / (2 * math.pi) / 1e6, sink_pole_mhz=sink_pole / (2 * math.pi) / 1e6,
                   gm_in_ms=gm * 1e3, gbw_mhz=gm / (2 * math.pi * c_eff) / 1e6)

    # Both loops in the half circuit with both boosters, the bottom-plate, feedback and next-stage switches
    # at VCM and at the ends of the swing, since their on-resistance puts a zero in each loop and moves
    # with the level. Each phase's figures are at VCM, where an AC bench puts them, and the rows take the
    # least over the levels.
    stamped_out = pc.cdb + pc.cgd + nc.cdb + nc.cgd
    stamped_in = points["in"].cgg
    loops = {}
    for step in levels:
        r_b, r_f = r_bottom_at[step], r_feedback_at[step]
        for phase in (1, 2):
            def net(summing, r_b=r_b, r_f=r_f, phase=phase):
                if phase == 1:
                    return network.phi1(points, c_out1 - stamped_out, r_unity, r_b, cp - stamped_in, cs + cf,
                                        summing)
                return network.phi2(points, c_out2 - stamped_out, r_f, r_b, r_b / loads.next_scale, cs, cf,
                                    cp - stamped_in, loads.next_stage, summing)

            crossing, margin = _margin(network.loop_gain(net("SUM"), FREQUENCIES))
            least, largest = network.damping(net("in").poles())
            loops[phase, step] = (crossing, margin, least, largest)
    for phase in (1, 2):
        crossing, margin, least, _largest = loops[phase, 0]
        figures.update({f"phi{phase}_ugf_mhz": crossing / 1e6, f"phi{phase}_margin_deg": margin,
                        f"phi{phase}_damping": least})
    figures.update(phase_margin_deg=least_of(loops, 1), loop_damping=least_of(loops, 2),
                   loop_growth_mhz=max(loop[3] for loop in loops.values()) / (2 * math.pi) / 1e6)
    f1, f2 = loops[1, 0][0], loops[2, 0][0]

    # boosters: unity-gain frequency between the loop crossing and the node pole they hold; each
    # output carries a main cascode gate, its own cascodes' drains and one gate of its CMFB pairs
    booster_load = {booster: cascode.cgg + points[f"{booster}_pcas"].cdb + points[f"{booster}_ncas"].cdb
                    + points[f"{booster}_cm_pair"].cgg for booster, cascode in (("bp", pc), ("bn", nc))}
    for booster, c_node in booster_load.items():
        figures[f"booster_{booster}_ugf_mhz"] = points[f"{booster}_in"].gm / (2 * math.pi * c_node) / 1e6

    # boosters' common-mode loops: pairs, PMOS diode, mirror, NMOS diode, controlled sinks, cascode, output
    s = 2j * math.pi * FREQUENCIES
    margins = []
    for booster, c_out in booster_load.items():
        q = {role: points[f"{booster}_{role}"] for role in ("cm_pair", "cm_diode", "cm_mirror", "cm_ndiode",
                                                           "sinkc", "sink", "ncas", "in")}
        resistance = booster_gain(points, booster)[1]
        c_x = q["cm_diode"].cgg + q["cm_mirror"].cgg + 2 * q["cm_pair"].cdb + q["cm_diode"].cdb
        c_y = q["cm_ndiode"].cgg + 2 * q["sinkc"].cgg + q["cm_mirror"].cdb + q["cm_ndiode"].cdb
        c_s = q["sink"].cdb + q["sinkc"].cdb + (q["ncas"].cgg - q["ncas"].cgd)
        if booster == "bn":
            c_s += q["in"].cdb
        cascode = (q["ncas"].gm + q["ncas"].gmb) / c_s
        gain = (q["cm_pair"].gm * q["cm_mirror"].gm / ((q["cm_diode"].gm + s * c_x) * (q["cm_ndiode"].gm + s * c_y))
                * q["sinkc"].gm / (1 + s / cascode) * resistance / (1 + s * resistance * c_out))
        frequency, margin = _margin(gain)
        figures[f"booster_{booster}_cm_ugf_mhz"] = frequency / 1e6
        figures[f"booster_{booster}_cm_margin_deg"] = margin
        margins.append(margin)
    figures["booster_cm_margin_deg"] = min(margins)

    loop = max(f1, f2)  # Hz
    figures["booster_low_ratio"] = min(figures["booster_bp_ugf_mhz"], figures["booster_bn_ugf_mhz"]) * 1e6 / loop
    figures["booster_high_ratio"] = min(figures["fold_pole_mhz"] / figures["booster_bp_ugf_mhz"],
                                        figures["sink_pole_mhz"] / figures["booster_bn_ugf_mhz"])

    # time domain
    tail = devices["tail"].current
    branch = devices["pcas"].current
    sink_limit, source_limit = min(tail / 2, branch), tail / 2
    error, excursion = phi1_sample(gm, conductance, sink_limit, source_limit, c_out1, r_unity, r_bottom, cp,
                                   cs + cf, loads.swing, -loads.swing, loads.phi1_window)
    figures["phi1_sample_lsb"] = float(abs(error) / cf / loads.lsb)
    figures["phi1_excursion_v"] = excursion
    read, settled = phi2_settle(gm, conductance, sink_limit, source_limit, c_out2, r_feedback, r_bottom, r_next,
                                cs, cf, cp, loads.next_stage, loads.swing, loads.swing, -loads.swing,
                                loads.phi2_window)
    ideal = ((cs + cf) * loads.swing - cs * loads.swing) / cf
    figures["phi2_static_lsb"] = abs(ideal - settled) / loads.lsb
    figures["phi2_settling_lsb"] = abs(read - settled) / loads.lsb
    figures["residue_error_lsb"] = float(figures["phi1_sample_lsb"] + figures["phi2_static_lsb"]
                                         + figures["phi2_settling_lsb"])
    figures["slew_current_ua"] = min(sink_limit, source_limit) * 1e6
    # below 1 the sources cannot carry the whole tail, so a folding node collapses while the pair slews
    figures["fold_current_ratio"] = devices["src"].current / tail

    # noise at the corner's temperature
    temp = corner.temp if noise_temp is None else noise_temp
    excess = 1 + (points["src"].gm + points["sink"].gm) / gm
    terms = (planner.switch_noise(cs, cf, cp, temp),
             planner.ota_sample_noise(cs, cf, cp, excess, temp),
             planner.hold_noise(cs, cf, cp, c_eff, 4 / 3 * excess, BANDWIDTH_EXCESS, temp))
    figures.update(noise_excess=excess, noise_switches_uv=math.sqrt(terms[0]) * 1e6,
                   noise_phi1_uv=math.sqrt(terms[1]) * 1e6, noise_hold_uv=math.sqrt(terms[2]) * 1e6,
                   input_noise_uv=math.sqrt(sum(terms)) * 1e6)

    # offset
    figures["booster_input_area_um2"] = min(devices[name].w * devices[name].l for name in ("bp_in", "bn_in"))
    sigma, parts = _offset(devices, points, mismatch)
    figures["offset_sigma_mv"] = sigma * 1e3
    figures.update({f"offset_{name}_mv": value * 1e3 for name, value in parts.items()})

    # headroom: sources and sinks above vdsat, output devices over the swing and the phi1 excursion
    margins = {
        "tail": points["tail"].vds - points["tail"].vdsat,
        "src": points["src"].vds - points["src"].vdsat,
        "sink": points["sink"].vds - points["sink"].vdsat,
        "bp_src": points["bp_src"].vds - points["bp_src"].vdsat,
        "bp_sink": points["bp_sink"].vds - points["bp_sink"].vdsat,
        "bp_sinkc": points["bp_sinkc"].vds - points["bp_sinkc"].vdsat,
        "bn_sink": points["bn_sink"].vds - points["bn_sink"].vdsat,
        "bn_sinkc": points["bn_sinkc"].vds - points["bn_sinkc"].vdsat,
        "bn_src": points["bn_src"].vds - points["bn_src"].vdsat,
    }
    figures["source_margin_v"] = min(margins.values())
    figures["source_margin_device"] = min(margins, key=margins.get)
    bias_sources = ("bp_tail", "bn_tail", "bp_cm_tail", "bn_cm_tail", "bp_cm_mirror", "bn_cm_mirror", "b_pleg",
                    "b_gpleg", "b_gnleg", "b_cmleg")
    figures["bias_margin_v"] = min(points[name].vds - points[name].vdsat for name in bias_sources)
    high = max(vcm + loads.swing, vcm + excursion)
    low = min(vcm - loads.swing, vcm - excursion)
    top, bottom = cascodes_at(devices, bias, corner, tables_folder, high)[0], \
        cascodes_at(devices, bias, corner, tables_folder, low)[1]
    figures["output_margin_v"] = min(nodes["f"] - high - top.vdsat, low - nodes["s"] - bottom.vdsat)
    figures["swing_vpp"] = 2 * ((nodes["f"] - points["pcas"].vdsat) - (nodes["s"] + points["ncas"].vdsat))

    figures["supply_ma"] = (supply_current(devices, points) + IBIAS) * 1e3

    # output common mode at the end of each phase: the replica's error and the CMFB switches' charge
    figures["cm_error_mv"] = (nodes["cmc"] - nodes["cm_ref"]) * 1e3
    moved = cmfb.steps(n, p, vdd, vcm, cc, cr, design.w_cmfb_n_um, design.w_cmfb_p_um, SWITCH_L_UM, nodes["cmc"],
                       nodes["cm_ref"], 2 * points["sink"].cgg, c_out2,
                       points["b_cmref"].cgg + points["b_cmref"].cdb + points["b_cmleg"].cdb)
    figures.update(common_mode(figures["cm_error_mv"], moved))
    return figures, bias
