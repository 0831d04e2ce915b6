"""The search's first design, built by the gm/ID method from the specification, the plan and the tables."""

import math

from gomsa import tables
from gomsa.sizing import cmfb, ota
from gomsa.sizing.design import FINGER_MIN_UM, IBIAS, SWITCH_L_UM, Design
from gomsa.sizing.space import LENGTHS

SLEW_SHARE = 0.25  # of each window, kept for slewing
PHI1_OTA_SHARE = 0.6  # of the phi1 time constant, the rest split between the two switches
PHI2_OTA_SHARE = 0.75  # of the phi2 time constant, the rest for the feedback switch
GM_MARGIN = 1.25  # for the loops' higher order and the corners
EXCURSION = 1.3  # output excursion in phi1 over the full-scale swing, per side
OUTPUT_MARGIN_V = 0.04  # output devices above vdsat at the ends of the excursion
OFFSET_SHARES = {"pair": 0.6, "sources": 0.2, "sinks": 0.15}  # of the offset variance
GAIN_SLACK_DB = 20.0  # above the gain row, for the corners and the ends of the swing
BOOSTER_PLACE = 1.4  # booster unity-gain frequency over the faster loop crossing
BOOSTER_LOAD = 1.3  # a booster's output over the cascode gate it drives
GM_ID_PAIR_MAX = 15.0  # beyond it the pair widens, and Cp grows, for little more gm
GM_ID_CASCODE = 14.0
GM_ID_BOOSTER = 10.0
START_MARGIN_V = 0.03
SLACK_V = 0.05  # left between a source's vdsat and its room
MIRROR_VDSAT_V = 0.2
NOMINAL_VDS = 0.8
ITERATIONS = 3
CMFB_PMOS_REACH = 4.0  # the CMFB gates' PMOS half over their NMOS half, at most, in the start
CMFB_STEP_SHARE = 0.5  # of the common-mode step bound, aimed at by the start


class Construction:
    """Each choice of the start with its figure, in order."""

    def __init__(self):
        self.steps = []

    def note(self, name, value, unit, reason):
        self.steps.append({"name": name, "value": value, "unit": unit, "reason": reason})
        return value


def _slow(stage):
    """The corner of least gm and least headroom: the hottest process at the lowest supply."""
    hottest = stage.hottest
    return min((corner for corner in stage.corners if corner.process == hottest.process), key=lambda corner: corner.vdd)


def _fast(stage):
    """The corner of most gate charge: the coldest process at the highest supply."""
    coldest = min(stage.corners, key=lambda corner: corner.temp)
    return max((corner for corner in stage.corners if corner.process == coldest.process), key=lambda corner: corner.vdd)


def _least_gm_id(table, length, vdsat, vds, vsb, low, high):
    """The lowest gm/ID on the search step whose vdsat stays within vdsat, or the highest when none does."""
    value = low
    while value <= high + 1e-9:
        if table.at_gm_id(value, length, vds, vsb).vdsat <= vdsat:
            return value
        value += 0.5
    return high


def _range(box, name):
    return box.values(name)[0], box.values(name)[-1]


def _shortest(predicate):
    for length in LENGTHS:
        if predicate(length):
            return length
    return LENGTHS[-1]


def _slow_gm(slow, typical, gm_id, current, length, vds, vsb):
    """gm, width and slow-corner point of a device that the sizes give gm_id on the typical table."""
    width = current / typical.at_gm_id(gm_id, length, vds, vsb).id_w
    point = slow.at_current_density(current / width, length, vds, vsb)
    return point.gm_w * width, width, point


def _pair(slow, typical, gm1, tail_units, mismatch, sizing, box):
    """gm/ID, length and tail of the input pair: the least gm/ID that gives gm1 at the slow corner, with
    more tail where none up to GM_ID_PAIR_MAX does, and the shortest length that holds the pair's offset."""
    sigma = math.sqrt(OFFSET_SHARES["pair"]) * sizing["offset_sigma_mv"] * 1e-3
    area = 2 * (mismatch[ota.NFET] / sigma) ** 2
    while True:
        half = tail_units * IBIAS / 2
        for gm_id in [value for value in box.values("gm_id_in") if value <= GM_ID_PAIR_MAX]:
            length = _shortest(lambda value: _slow_gm(slow, typical, gm_id, half, value, 1.0, 0.5)[1] * value >= area)
            if _slow_gm(slow, typical, gm_id, half, length, 1.0, 0.5)[0] >= gm1:
                return gm_id, length, tail_units
        if tail_units >= box.values("tail_units")[-1]:
            return gm_id, length, tail_units
        tail_units = box.snap("tail_units", tail_units + 2, up=True)


def construct(stage, loads, folder, mismatch, box):
    """(Design, Construction) of the start."""
    notes = Construction()
    slow = _slow(stage)
    n = tables.for_corner(ota.NFET, slow, folder)
    p = tables.for_corner(ota.PFET, slow, folder)
    n_tt = tables.load(ota.NFET, "tt", folder)
    p_tt = tables.load(ota.PFET, "tt", folder)
    vdd = slow.vdd
    planning, sizing = stage.planning, stage.sizing
    cs, cf, load, swing, lsb = loads.cs, loads.cf, loads.next_stage, loads.swing, loads.lsb
    c_out = (planning["ota_output_pf"] + planning["cmfb_pf"]) * 1e-12
    notes.note("corner", slow.name, "", "tables of the slowest corner, headroom at its supply")

    # time constants from the windows
    steps1 = math.log((cs + cf) * 2 * swing / (sizing["phi1_sample_lsb"] * lsb * cf))
    steps2 = math.log(swing / (sizing["phi2_settling_lsb"] * lsb))
    tau1 = notes.note("tau_phi1_ns", loads.phi1_window * (1 - SLEW_SHARE) / steps1 * 1e9, "ns",
                      f"phi1 window less {SLEW_SHARE:g} for slewing, over {steps1:.2f} time constants that bring "
                      "the charge of a sign change to the phi1 share") * 1e-9
    tau2 = notes.note("tau_phi2_ns", loads.phi2_window * (1 - SLEW_SHARE) / steps2 * 1e9, "ns",
                      f"phi2 window less {SLEW_SHARE:g} for slewing, over {steps2:.2f} time constants that bring "
                      "a full-scale step to the phi2 settling share") * 1e-9

    # input pair, tail and summing node, iterated on Cp
    cp = planning["cp_pf"] * 1e-12
    for _ in range(ITERATIONS):
        beta = cf / (cs + cf + cp)
        c_eff = load + cf * (1 - beta) + c_out
        gm_phi1 = (cs + cf + cp + c_out) / (PHI1_OTA_SHARE * tau1)
        gm_phi2 = c_eff / (beta * PHI2_OTA_SHARE * tau2)
        gm1 = GM_MARGIN * max(gm_phi1, gm_phi2)
        charge = (c_out + cf * (1 - beta)) * swing + load * 2 * swing
        slew = charge / (SLEW_SHARE * loads.phi2_window)
        tail_units = box.snap("tail_units", 2 * slew / IBIAS, up=True)
        gm_id_in, l_in, tail_units = _pair(n, n_tt, gm1, tail_units, mismatch, sizing, box)
        half = tail_units * IBIAS / 2
        gm_in, width, pair = _slow_gm(n, n_tt, gm_id_in, half, l_in, 1.0, 0.5)
        cp = pair.cgg_w * width + (planning["cp_pf"] * 1e-12) / 2
    notes.note("cp_pf", cp * 1e12, "pF", "the pair's gate and half the planned rest of the summing node")
    notes.note("gm1_ms", gm1 * 1e3, "mS", f"the greater of phi1 ({gm_phi1 * 1e3:.3f} mS) and phi2 "
               f"({gm_phi2 * 1e3:.3f} mS) with a margin of {GM_MARGIN:g}")
    notes.note("slew_ua", slew * 1e6, "uA", f"{charge * 1e12:.3f} pC a side in {SLEW_SHARE:g} of the phi2 window, "
               "the next stage precharged to the opposite extreme")
    notes.note("tail_units", tail_units, "IBIAS", "twice the slew current, or more where the pair cannot reach "
               f"gm1 at gm/ID {GM_ID_PAIR_MAX:g}")
    notes.note("gm_id_in", gm_id_in, "S/A", f"least gm/ID that gives gm1 at {slow.name} on half the tail "
               f"({gm_in * 1e3:.3f} mS)")
    notes.note("l_in", l_in, "um", f"shortest length whose pair holds its {OFFSET_SHARES['pair']:g} share of the "
               "offset variance")
    branch_units = box.snap("branch_units", tail_units / 2, up=True)
    notes.note("branch_units", branch_units, "IBIAS", "half the tail, so that the sources carry the whole tail "
               "and either side can sink its share while slewing")

    # cascode and booster lengths from the gain row
    target = stage.rows["dc_gain"][1] + GAIN_SLACK_DB

    def gain_db(length):
        # at one length for every device, with the sources and sinks at the least gm/ID
        intrinsic = {name: table.at_gm_id(gm_id, length, NOMINAL_VDS, vsb).gm_gds
                     for name, table, gm_id, vsb in (("pcas", p, GM_ID_CASCODE, 0.5), ("ncas", n, GM_ID_CASCODE, 0.5),
                                                     ("bp", n, GM_ID_BOOSTER, 1.5), ("bn", p, GM_ID_BOOSTER, 1.5),
                                                     ("src", p, box.values("gm_id_psrc")[0], 0.0),
                                                     ("sink", n, box.values("gm_id_ns")[0], 0.0))}
        branch = branch_units * IBIAS
        source = branch + tail_units * IBIAS / 2
        upper = intrinsic["pcas"] * (1 + 0.5 * intrinsic["bp"] * intrinsic["pcas"]) \
            * intrinsic["src"] / (box.values("gm_id_psrc")[0] * source)
        lower = intrinsic["ncas"] * (1 + 0.5 * intrinsic["bn"] * intrinsic["ncas"]) \
            * intrinsic["sink"] / (box.values("gm_id_ns")[0] * branch)
        return 20 * math.log10(gm_in * upper * lower / (upper + lower))

    length = _shortest(lambda value: gain_db(value) >= target)
    notes.note("l_cascode", length, "um", f"shortest length whose boosted cascodes reach the gain row plus "
               f"{GAIN_SLACK_DB:g} dB ({gain_db(length):.1f} dB estimated)")
    l_pc = l_nc = l_bi = length

    # source and sink densities from headroom
    headroom = sizing["headroom_v"] + START_MARGIN_V
    high, low = loads.vcm + EXCURSION * swing, loads.vcm - EXCURSION * swing
    pcas_vdsat = p.at_gm_id(GM_ID_CASCODE, l_pc, NOMINAL_VDS, 0.5).vdsat
    ncas_vdsat = n.at_gm_id(GM_ID_CASCODE, l_nc, NOMINAL_VDS, 0.5).vdsat
    top = vdd - high - headroom - pcas_vdsat - OUTPUT_MARGIN_V
    bottom = low - headroom - ncas_vdsat - OUTPUT_MARGIN_V
    notes.note("source_vdsat_v", top, "V", f"supply {vdd:g} V less the output at {high:.2f} V, the headroom and "
               "the PMOS cascode")
    notes.note("sink_vdsat_v", bottom, "V", f"output at {low:.2f} V less the headroom and the NMOS cascode")

    # source and sink lengths from their shares of the offset
    def source_length(typical, gm_id, current, kind, share):
        sigma = math.sqrt(share) * sizing["offset_sigma_mv"] * 1e-3 * gm_in / (gm_id * current)
        area = 2 * (mismatch[kind] / sigma) ** 2
        return _shortest(lambda length: current / typical.at_gm_id(gm_id, length, 0.5, 0.0).id_w * length >= area)

    source = (tail_units / 2 + branch_units) * IBIAS
    l_psrc = l_ns = 1.0
    for _ in range(ITERATIONS):
        gm_id_psrc = _least_gm_id(p, l_psrc, top - SLACK_V, 0.5, 0.0, *_range(box, "gm_id_psrc"))
        l_psrc = source_length(p_tt, gm_id_psrc, source, ota.PFET, OFFSET_SHARES["sources"])
        gm_id_ns = _least_gm_id(n, l_ns, bottom - SLACK_V, 0.5, 0.0, *_range(box, "gm_id_ns"))
        l_ns = source_length(n_tt, gm_id_ns, branch_units * IBIAS, ota.NFET, OFFSET_SHARES["sinks"])
    notes.note("gm_id_psrc", gm_id_psrc, "S/A", f"lowest gm/ID whose vdsat is {SLACK_V:g} V inside the sources' room")
    notes.note("l_psrc", l_psrc, "um", f"shortest length for the sources' {OFFSET_SHARES['sources']:g} share "
               "of the offset variance")
    notes.note("gm_id_ns", gm_id_ns, "S/A", f"lowest gm/ID whose vdsat is {SLACK_V:g} V inside the sinks' room")
    notes.note("l_ns", l_ns, "um", f"shortest length for the sinks' {OFFSET_SHARES['sinks']:g} share "
               "of the offset variance")

    # NMOS mirrors: the tail, the booster sinks and tails and the bias legs
    l_nsrc = l_ns
    gm_id_nsrc = _least_gm_id(n, l_nsrc, MIRROR_VDSAT_V, 0.5, 0.0, *_range(box, "gm_id_nsrc"))
    notes.note("gm_id_nsrc", gm_id_nsrc, "S/A", f"lowest gm/ID whose vdsat stays within {MIRROR_VDSAT_V:g} V, "
               "the room of the booster CMFB tails, at the sinks' length")

    # boosters between the faster loop crossing and the node they hold
    crossing = max(gm_in / (2 * math.pi * (cs + cf + cp + c_out)), beta * gm_in / (2 * math.pi * c_eff))
    branch = branch_units * IBIAS
    cascodes = {"bp": (p, p_tt, l_pc), "bn": (n, n_tt, l_nc)}
    needed = {}
    for booster, (table, typical, length) in cascodes.items():
        width = branch / typical.at_gm_id(GM_ID_CASCODE, length, 0.7, 0.5).id_w
        gate = table.at_current_density(branch / width, length, NOMINAL_VDS, 0.5).cgg_w * width
        needed[booster] = 2 * math.pi * BOOSTER_PLACE * crossing * BOOSTER_LOAD * gate
    inputs = {"bp": (n, n_tt), "bn": (p, p_tt)}
    for booster_tail_units in box.values("booster_tail_units"):
        half = booster_tail_units * IBIAS / 2
        if all(_slow_gm(*inputs[booster], GM_ID_BOOSTER, half, l_bi, 0.8, 1.5)[0] >= needed[booster]
               for booster in inputs):
            break
    booster_branch_units = box.snap("booster_branch_units", booster_tail_units / 4, up=True)
    notes.note("loop_crossing_mhz", crossing / 1e6, "MHz", "the faster of the phi1 and phi2 loops, one pole each")
    notes.note("booster_tail_units", booster_tail_units, "IBIAS",
               f"least tail whose input pairs at gm/ID {GM_ID_BOOSTER:g} put both boosters {BOOSTER_PLACE:g} times "
               f"above the crossing on their cascode gates ({needed['bp'] * 1e3:.3f} and {needed['bn'] * 1e3:.3f} mS)")
    notes.note("booster_branch_units", booster_branch_units, "IBIAS", "a quarter of the booster tail")

    # switches from their share of the time constants
    share = (1 - PHI1_OTA_SHARE) / 2

    def switch_width(name, resistance, nodes):
        per_um = min(ota.switch(n, p, 1.0, node, vdd)[0] for node in nodes)
        return box.snap(name, 1 / (resistance * per_um), up=True)

    swing_nodes = (loads.vcm - swing, loads.vcm + swing)
    w_unity = switch_width("w_unity_um", share * tau1 / (cs + cf + cp), (loads.vcm,))
    w_bottom = switch_width("w_bottom_um", share * tau1 / (cs + cf), swing_nodes)
    w_feedback = switch_width("w_feedback_um", (1 - PHI2_OTA_SHARE) * tau2 / c_eff, swing_nodes)
    notes.note("w_unity_um", w_unity, "um", f"{share:g} of the phi1 time constant on the summing node")
    notes.note("w_bottom_um", w_bottom, "um", f"{share:g} of the phi1 time constant on the array")
    notes.note("w_feedback_um", w_feedback, "um", f"{1 - PHI2_OTA_SHARE:g} of the phi2 time constant on Ceff")

    # CMFB: the PMOS half that leaves the least charge on CMC, then the capacitance that holds the steps
    sink_width = branch / n_tt.at_gm_id(gm_id_ns, l_ns, 0.5, 0.0).id_w
    sink = n.at_current_density(branch / sink_width, l_ns, 0.5, 0.0)
    w_cmfb_n = box.snap("w_cmfb_n_um", FINGER_MIN_UM)
    planned = box.snap("cmfb_ff", planning["cmfb_pf"] * 1e3 / 2)

    fast = _fast(stage)
    ends = [(n, p, vdd), (tables.for_corner(ota.NFET, fast, folder), tables.for_corner(ota.PFET, fast, folder),
                          fast.vdd)]

    def moved(capacitance_ff, w_p):
        capacitance = capacitance_ff * 1e-15
        largest = 0.0
        for table_n, table_p, supply in ends:
            steps = cmfb.steps(table_n, table_p, supply, loads.vcm, capacitance, capacitance, w_cmfb_n, w_p,
                               SWITCH_L_UM, sink.vgs, sink.vgs, 2 * sink.cgg_w * sink_width,
                               planning["ota_output_pf"] * 1e-12 + 2 * capacitance, sink.cgg_w * FINGER_MIN_UM)
            largest = max(largest, abs(steps.phi1), abs(steps.phi2))
        return largest

    widths = [width for width in box.values("w_cmfb_p_um") if width <= CMFB_PMOS_REACH * w_cmfb_n]
    w_cmfb_p = min(widths, key=lambda width: moved(planned, width))
    aim = CMFB_STEP_SHARE * sizing["cm_step_mv"] * 1e-3
    cmfb_ff = box.snap("cmfb_ff", planned * moved(planned, w_cmfb_p) / aim, up=True)
    notes.note("w_cmfb_n_um", w_cmfb_n, "um", "the CMFB gates' NMOS half at one finger")
    notes.note("w_cmfb_p_um", w_cmfb_p, "um", f"the PMOS half, up to {CMFB_PMOS_REACH:g} times the NMOS half, whose "
               f"larger common-mode step at {slow.name} and {fast.name} is least with Cc and Cr at half the planned "
               "CMFB capacitance, the sinks' level on CMC and VBCM")
    notes.note("cmfb_ff", cmfb_ff, "fF", f"Cc and Cr that bring that step to {CMFB_STEP_SHARE:g} of its bound, "
               "the steps falling as the capacitors grow")

    design = Design(
        l_in=l_in, gm_id_in=gm_id_in, l_nsrc=l_nsrc, gm_id_nsrc=gm_id_nsrc, l_psrc=l_psrc, gm_id_psrc=gm_id_psrc,
        l_pc=l_pc, gm_id_pc=box.snap("gm_id_pc", GM_ID_CASCODE), l_nc=l_nc,
        gm_id_nc=box.snap("gm_id_nc", GM_ID_CASCODE), l_ns=l_ns, gm_id_ns=gm_id_ns, l_bi=l_bi,
        gm_id_bi=box.snap("gm_id_bi", GM_ID_BOOSTER), tail_units=tail_units, branch_units=branch_units,
        booster_tail_units=booster_tail_units, booster_branch_units=booster_branch_units,
        margin_v=box.snap("margin_v", START_MARGIN_V), w_unity_um=w_unity, w_bottom_um=w_bottom,
        w_feedback_um=w_feedback, cmfb_ff=cmfb_ff, w_cmfb_n_um=w_cmfb_n, w_cmfb_p_um=w_cmfb_p)
    return design, notes
