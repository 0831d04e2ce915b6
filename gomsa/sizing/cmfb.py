"""Common-mode steps that the switched-capacitor CMFB's switches leave on the OTA output.

On each side Cc joins the output to CMC, and Cr is charged between VCM and VBCM in phi1 (its plates RP1 and
RP2) and put between the output and CMC in phi2. The main CM loop holds CMC at the level the sinks need, so
a charge q left on CMC moves the output common mode by q over the two Cc, and a charge that each refresh
carries into the island of CMC and RP2 settles the phi2 level where the refresh takes as much out again
through the two Cr.
"""

from dataclasses import dataclass

import numpy as np

from gomsa.sizing import ota

EDGE_S = 0.5e-9  # clock edges of the benches
STEPS = 150


@dataclass(frozen=True)
class Steps:
    phi1: float  # V, output common mode at the end of phi1, from its level without the switches' charge
    phi2: float
    cmc_charge: float  # C, left on CMC on each side as phi2 ends
    island_charge: float  # C, that each refresh carries into the island on each side


@dataclass(frozen=True)
class Gate:
    """A transmission gate at its level: its coupling into each side along the turn-off edge, conductance
    against overdrive, its junctions and the whole charge that its gate swing moves."""
    level: float
    into: np.ndarray  # A, gate current into each side along the edge
    coupling: np.ndarray  # F, its capacitance to each side along the edge
    junction: float  # F, on each side
    overdrive: np.ndarray
    conductance_n: np.ndarray  # S, against overdrive
    conductance_p: np.ndarray

    @property
    def swing_charge(self):
        """Charge (C) that the gates move into both sides as the gate closes; it opens with the opposite."""
        return -float(2 * np.sum(self.into[1:]) * EDGE_S / STEPS)


def gate(n, p, w_n, w_p, length, level, vdd):
    share = np.linspace(0.0, 1.0, STEPS + 1)
    gate_n, gate_p = vdd * (1 - share), vdd * share
    grid_n, grid_p = n.axes["vgs"], p.axes["vgs"]
    body_p = min(vdd - level, p.axes["vsb"][-1])
    scale_n, scale_p = w_n / n.width, w_p / p.width
    curves_n = n.curves(length, grid_n, ota.VDS_FLOOR, level)
    curves_p = p.curves(length, grid_p, ota.VDS_FLOOR, body_p)

    # along the edge; below the grid the gate is off and couples through its overlaps alone
    def along(curves, grid, overdrive, name, scale):
        return np.interp(overdrive, grid, curves[name]) * scale

    slope = vdd / EDGE_S
    # half of the gate's capacitance to each side, as at zero drain-source voltage
    c_n = sum(along(curves_n, grid_n, gate_n - level, name, scale_n) for name in ("cgs", "cgd")) / 2
    c_p = sum(along(curves_p, grid_p, level - gate_p, name, scale_p) for name in ("cgs", "cgd")) / 2
    junction = curves_n["cdb"][0] * scale_n + curves_p["cdb"][0] * scale_p

    # beyond the grid's body bias the PMOS half does not conduct
    overdrive = np.asarray(grid_n, dtype=float)
    conductance_n = curves_n["id"] * scale_n / ota.VDS_FLOOR
    conductance_p = np.interp(overdrive, grid_p, curves_p["id"]) * scale_p / ota.VDS_FLOOR
    if vdd - level > p.axes["vsb"][-1]:
        conductance_p = np.zeros_like(overdrive)
    return Gate(level, (c_p - c_n) * slope, c_n + c_p, junction, overdrive, conductance_n, conductance_p)


def release(capacitance, switches, vdd):
    """Charges (C) left on floating nodes as their gates open together on one edge.

    capacitance: Maxwell matrix (F) of the floating nodes; switches: (a, b, Gate) with a and b indices of
    floating nodes or None for a driven node at the gate's level. Each gate couples into its sides through its
    halves while its channel conducts between them until it pinches off, so a fast edge leaves the channel
    charge half and half and a slow one by the sides' capacitances.
    """
    size = len(capacitance)
    share = np.linspace(0.0, 1.0, STEPS + 1)
    gate_n, gate_p = vdd * (1 - share), vdd * share
    step = EDGE_S / STEPS
    totals = np.repeat(np.asarray(capacitance, dtype=float)[np.newaxis], STEPS + 1, axis=0)
    for a, b, switch in switches:
        for node in (a, b):
            if node is not None:
                totals[:, node, node] += switch.coupling + switch.junction
    voltages = np.zeros(size)
    for index in range(1, STEPS + 1):
        matrix = totals[index] / step
        right = matrix @ voltages
        for a, b, switch in switches:
            sides = [voltages[node] if node is not None else 0.0 for node in (a, b)]
            low, high = switch.level + min(sides), switch.level + max(sides)
            g = (np.interp(gate_n[index] - low, switch.overdrive, switch.conductance_n, left=0.0)
                 + np.interp(high - gate_p[index], switch.overdrive, switch.conductance_p, left=0.0))
            for node, other in ((a, b), (b, a)):
                if node is None:
                    continue
                right[node] += switch.into[index]
                matrix[node, node] += g
                if other is not None:
                    matrix[node, other] -= g
        voltages = np.linalg.solve(matrix, right)
    return totals[-1] @ voltages


def steps(n, p, vdd, vcm, cc, cr, w_n, w_p, length, cmc, cm_ref, c_cmc, c_out, c_reference):
    """Common-mode steps of the output at the end of each phase.

    cmc: level of CMC (V); cm_ref: VBCM (V); c_cmc: capacitance of CMC to ground besides Cc (F, both sides);
    c_out: capacitance of each output (F), Cc and Cr included; c_reference: capacitance of VBCM (F). VCM is
    driven. The outputs and VBCM are high-impedance nodes, so over an edge they hold the charge they get.
    """
    if min(cc, cr, c_cmc, c_out - cc - cr, c_reference) <= 0 or min(w_n, w_p, length) <= 0:
        raise ota.SizingError("the CMFB needs positive capacitors and gates")
    output_gate = gate(n, p, w_n, w_p, length, vcm, vdd)
    sense_gate = gate(n, p, w_n, w_p, length, cmc, vdd)
    reference_gate = gate(n, p, w_n, w_p, length, cm_ref, vdd)

    # phi2 ends: RP1 leaves the output and RP2 leaves CMC, on one edge; nodes RP1, RP2, CMC and the output
    nodes = np.zeros((4, 4))
    for first, second, value in ((0, 1, cr), (2, 3, cc)):
        nodes[first, first] += value
        nodes[second, second] += value
        nodes[first, second] -= value
        nodes[second, first] -= value
    nodes[2, 2] += c_cmc / 2
    nodes[3, 3] += c_out - cc - cr
    left = release(nodes, [(3, 0, output_gate), (2, 1, sense_gate)], vdd)
    on_cmc = left[2]

    # phi1 ends: RP1 leaves VCM and RP2 leaves VBCM, which both sides share
    nodes = np.array([[cr, -cr, 0.0], [-cr, cr, 0.0], [0.0, 0.0, c_reference / 2]])
    refreshed = release(nodes, [(None, 0, output_gate), (2, 1, reference_gate)], vdd)[1]

    # phi2 starts: the island of CMC and RP2 takes the sense gate's whole charge as it closes
    island = on_cmc + refreshed + sense_gate.swing_charge
    phi2 = -island / cr
    return Steps(phi1=float(phi2 - on_cmc / cc), phi2=float(phi2), cmc_charge=float(on_cmc),
                 island_charge=float(island))
