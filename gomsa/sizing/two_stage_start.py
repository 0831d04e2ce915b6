"""The first design of the ota_ab search, by the gm/ID method, from the specification, the plan and the tables."""

import dataclasses
import math

from gomsa import tables
from gomsa.sizing import ota, two_stage, two_stage_figures
from gomsa.sizing.design import FINGER_MIN_UM, IBIAS
from gomsa.sizing.start import (GM_MARGIN, OFFSET_SHARES, PHI1_OTA_SHARE, PHI2_OTA_SHARE, SLEW_SHARE, Construction,
                                _fast, _pair, _shortest, _slow)

UNITY_OHM = 175.0  # the unity-gain switch at the slow corner (R4.1)
SECOND_POLE = 1.25  # the output's pole in phi1 over the phi1 crossing
GM_ID_CASCODE = 12.0
GM_ID_OUTPUT = 6.0
GM_ID_PMOS = 3.0  # the PMOS output devices in strong inversion, their common-mode path below the NMOS device's
GM_ID_MIRROR = 8.0
LENGTH_UM = 1.0
CONTROL_SHARE = 0.25  # oc's current over the NMOS output device's
MIRROR_RATIO = 3
CMFB_FF = 100.0
GROWTH = 1.25  # of a capacitor in each step of the repair
REPAIRS = 24  # steps of the repair at most


def construct(stage, loads, folder, mismatch, box):
    """(DesignAB, Construction) of the start."""
    notes = Construction()
    slow = _slow(stage)
    n = tables.for_corner(ota.NFET, slow, folder)
    p = tables.for_corner(ota.PFET, slow, folder)
    n_tt = tables.load(ota.NFET, "tt", folder)
    planning, sizing = stage.planning, stage.sizing
    cs, cf, load, swing, lsb = loads.cs, loads.cf, loads.next_stage, loads.swing, loads.lsb
    c_out = (planning["ota_output_pf"] + planning["cmfb_pf"]) * 1e-12
    cp = planning["cp_pf"] * 1e-12
    beta = cf / (cs + cf + cp)
    notes.note("corner", slow.name, "", "tables of the slowest corner, headroom at its supply")

    # compensation from the hold noise: the plan's Ceff on the compensation capacitors
    c_eff = load + cf * (1 - beta) + c_out
    comp = box.snap("comp_n_ff", c_eff * 1e15 / 2, up=True)
    notes.note("comp_ff", comp, "fF", f"each of the two capacitors, half the plan's Ceff ({c_eff * 1e12:.3f} pF), "
               "which sets the phi2 hold noise in its place")
    c_comp = 2 * comp * 1e-15

    # first stage from both windows
    steps1 = math.log((cs + cf) * 2 * swing / (sizing["phi1_sample_lsb"] * lsb * cf))
    steps2 = math.log(swing / (sizing["phi2_settling_lsb"] * lsb))
    tau1 = loads.phi1_window * (1 - SLEW_SHARE) / steps1
    tau2 = loads.phi2_window * (1 - SLEW_SHARE) / steps2
    gm1 = GM_MARGIN * max(c_comp / (PHI1_OTA_SHARE * tau1), c_comp / (beta * PHI2_OTA_SHARE * tau2))
    slew = c_comp * 2 * swing / (SLEW_SHARE * loads.phi2_window)
    tail_units = box.snap("tail_units", 2 * slew / IBIAS, up=True)
    gm_id_in, l_in, tail_units = _pair(n, n_tt, gm1, tail_units, mismatch, sizing, box)
    notes.note("gm1_ms", gm1 * 1e3, "mS", "the greater of the phi1 and phi2 time constants on the compensation "
               f"capacitors, with a margin of {GM_MARGIN:g}")
    notes.note("tail_units", tail_units, "IBIAS", "twice the current that slews the compensation capacitors over "
               f"the full scale in {SLEW_SHARE:g} of the phi2 window")
    branch_units = box.snap("branch_units", tail_units / 2, up=True)

    # second stage from the phi1 loop: its output pole above the crossing, on both halves
    crossing = gm1 / (2 * math.pi * c_comp)
    c_load1 = c_out + cs + cf + cp
    gm2 = SECOND_POLE * 2 * math.pi * crossing * c_load1
    out_units = box.snap("out_units", gm2 / 2 / GM_ID_OUTPUT / IBIAS, up=True)
    control_units = box.snap("control_units", CONTROL_SHARE * out_units, up=True)
    notes.note("gm2_ms", gm2 * 1e3, "mS", f"the output's phi1 pole {SECOND_POLE:g} times above the phi1 crossing "
               f"({crossing / 1e6:.1f} MHz) on Cs + Cf + Cp and the output")
    notes.note("out_units", out_units, "IBIAS", f"half of gm2 from the NMOS device at gm/ID {GM_ID_OUTPUT:g}")
    notes.note("control_units", control_units, "IBIAS", f"{CONTROL_SHARE:g} of the NMOS device, the share that "
               "the PMOS half carries for oc")

    # sources and sinks at their least gm/ID, each as long as its share of the offset needs
    def offset_length(table, gm_id, current, kind, share):
        sigma = math.sqrt(share) * sizing["offset_sigma_mv"] * 1e-3 * gm1 / (gm_id * current)
        area = 2 * (mismatch[kind] / sigma) ** 2
        return _shortest(lambda length: current / table.at_gm_id(gm_id, length, 0.5, 0.0).id_w * length >= area)

    p_tt = tables.load(ota.PFET, "tt", folder)
    gm_id_psrc, gm_id_ns = box.values("gm_id_psrc")[0], box.values("gm_id_ns")[0]
    l_psrc = box.snap("l_psrc", offset_length(p_tt, gm_id_psrc, (tail_units / 2 + branch_units) * IBIAS, ota.PFET,
                                              OFFSET_SHARES["sources"]))
    l_ns = box.snap("l_ns", offset_length(n_tt, gm_id_ns, branch_units * IBIAS, ota.NFET, OFFSET_SHARES["sinks"]))
    notes.note("l_psrc", l_psrc, "um", f"shortest length at the least gm/ID ({gm_id_psrc:g}) for the sources' "
               f"{OFFSET_SHARES['sources']:g} share of the offset variance")
    notes.note("l_ns", l_ns, "um", f"shortest length at the least gm/ID ({gm_id_ns:g}) for the sinks' "
               f"{OFFSET_SHARES['sinks']:g} share of the offset variance")

    # switches: the unity-gain switch on its own, the others by the ota's rule of time constants
    def width(name, resistance, nodes):
        per_um = min(ota.switch(n, p, 1.0, node, slow.vdd)[0] for node in nodes)
        return box.snap(name, 1 / (resistance * per_um), up=True)

    swing_nodes = (loads.vcm - swing, loads.vcm + swing)
    w_unity = width("w_unity_um", UNITY_OHM, (loads.vcm,))
    w_bottom = width("w_bottom_um", (1 - PHI1_OTA_SHARE) / 2 * tau1 / (cs + cf), swing_nodes)
    w_feedback = width("w_feedback_um", (1 - PHI2_OTA_SHARE) * tau2 / c_eff, swing_nodes)
    notes.note("w_unity_um", w_unity, "um", f"{UNITY_OHM:g} ohm at VCM and {slow.name}")

    design = two_stage.DesignAB(
        l_in=l_in, gm_id_in=gm_id_in,
        l_nsrc=box.snap("l_nsrc", LENGTH_UM), gm_id_nsrc=box.snap("gm_id_nsrc", GM_ID_MIRROR),
        l_psrc=l_psrc, gm_id_psrc=gm_id_psrc,
        l_pc=box.snap("l_pc", LENGTH_UM), gm_id_pc=box.snap("gm_id_pc", GM_ID_CASCODE),
        l_nc=box.snap("l_nc", LENGTH_UM), gm_id_nc=box.snap("gm_id_nc", GM_ID_CASCODE),
        l_ns=l_ns, gm_id_ns=gm_id_ns,
        l_on=box.snap("l_on", LENGTH_UM), gm_id_on=box.snap("gm_id_on", GM_ID_OUTPUT),
        l_op=box.snap("l_op", LENGTH_UM), gm_id_op=box.snap("gm_id_op", GM_ID_PMOS),
        l_oc=box.snap("l_oc", LENGTH_UM), gm_id_oc=box.snap("gm_id_oc", GM_ID_OUTPUT),
        tail_units=tail_units, branch_units=branch_units, out_units=out_units, control_units=control_units,
        mirror_ratio=box.snap("mirror_ratio", MIRROR_RATIO), margin_v=box.snap("margin_v", 0.03),
        comp_n_ff=comp, comp_p_ff=box.snap("comp_p_ff", comp),
        w_unity_um=w_unity, w_bottom_um=w_bottom, w_feedback_um=w_feedback,
        cmfb_ff=box.snap("cmfb_ff", CMFB_FF), w_cmfb_n_um=box.snap("w_cmfb_n_um", FINGER_MIN_UM),
        w_cmfb_p_um=box.snap("w_cmfb_p_um", 2 * FINGER_MIN_UM),
        cmfb_out_ff=box.snap("cmfb_out_ff", planning["cmfb_pf"] * 1e3), w_cmfb_out_n_um=box.snap(
            "w_cmfb_out_n_um", FINGER_MIN_UM), w_cmfb_out_p_um=box.snap("w_cmfb_out_p_um", 2 * FINGER_MIN_UM))
    notes.note("fixed", "", "", f"other lengths {LENGTH_UM:g} um, cascodes at gm/ID {GM_ID_CASCODE:g}, mirrors at "
               f"{GM_ID_MIRROR:g}, mirror ratio {MIRROR_RATIO}, both CMFBs at {CMFB_FF:g} fF, left to the search")
    return _repair(design, stage, loads, folder, mismatch, box, notes), notes


def _repair(design, stage, loads, folder, mismatch, box, notes):
    """The start's capacitors grown until the slow and the fast corner meet the phase-margin, damping and
    common-mode rows: both compensation capacitors for the loops, each CMFB's capacitors for its steps."""
    corners = (_slow(stage), _fast(stage))
    sizing, bounds = stage.sizing, stage.rows
    margin_target = bounds["phase_margin"][1] + 3.0
    step_target = 0.5 * sizing["cm_step_mv"]

    def worst(candidate):
        devices = two_stage.size(candidate, folder, loads.vcm, sizing["headroom_v"])
        found = [two_stage_figures.evaluate(devices, candidate, corner, loads, mismatch, folder)[0]
                 for corner in corners]
        return {key: min(figures[key] for figures in found) for key in ("phase_margin_deg", "loop_damping",
                                                                      "cm_pole_damping")} | {
            key: max(figures[key] for figures in found) for key in ("x_step_mv", "cm_step_mv")}

    def grown(candidate, names):
        changes = {name: box.snap(name, getattr(candidate, name) * GROWTH, up=True) for name in names}
        return dataclasses.replace(candidate, **changes)

    for _ in range(REPAIRS):
        try:
            figures = worst(design)
        except (ValueError, ArithmeticError):
            break
        if figures["phase_margin_deg"] < margin_target:
            change = ("comp_n_ff", "comp_p_ff")
        elif figures["cm_pole_damping"] < 0.2 or figures["x_step_mv"] > step_target:
            change = ("cmfb_ff",)
        elif figures["cm_step_mv"] > step_target:
            change = ("cmfb_out_ff",)
        else:
            break
        repaired = grown(design, change)
        if repaired == design:
            break
        design = repaired
    notes.note("repair", {name: getattr(design, name) for name in ("comp_n_ff", "comp_p_ff", "cmfb_ff",
                                                                   "cmfb_out_ff")}, "fF",
               f"grown by {GROWTH:g} a step until {corners[0].name} and {corners[1].name} meet the phase margin "
               f"row with its margin, the common-mode poles a damping of 0.2 and each CMFB "
               f"half its step bound")
    return design
