"""Differential half circuit of the OTA with both boosters, in its phi1 and phi2 networks.

Common-mode nodes (tails, CMFB nodes, bias lines) are AC ground in the
differential mode. Each transistor is stamped as a transconductance, an output
conductance and its capacitances. The closed-loop poles show every loop at
once: the main loop, each booster's own loop and the doublets they make.
"""

import numpy as np
import scipy.linalg

MAIN = ("in", "F", "O", "S", "GP", "GN", "BPF", "BPS", "BNF", "BNT")
# device role: (drain, gate, source); None is AC ground
TRANSISTORS = {
    "in": ("F", "in", None),
    "src": ("F", None, None),
    "pcas": ("O", "GP", "F"),
    "ncas": ("O", "GN", "S"),
    "sink": ("S", None, None),
    "bp_in": ("BPF", "F", None),
    "bp_src": ("BPF", None, None),
    "bp_pcas": ("GP", None, "BPF"),
    "bp_ncas": ("GP", None, "BPS"),
    "bp_sink": ("BPS", None, None),
    "bp_sinkc": ("BPS", None, None),
    "bn_in": ("BNF", "S", None),
    "bn_sink": ("BNF", None, None),
    "bn_sinkc": ("BNF", None, None),
    "bn_ncas": ("GN", None, "BNF"),
    "bn_pcas": ("GN", None, "BNT"),
    "bn_src": ("BNT", None, None),
}
CM_GATES = {"GP": "bp_cm_pair", "GN": "bn_cm_pair"}  # each booster output carries one CMFB pair gate


class Network:
    def __init__(self, nodes):
        self.index = {name: number for number, name in enumerate(nodes)}
        size = len(nodes)
        self.g = np.zeros((size, size))
        self.c = np.zeros((size, size))
        self.gamma = np.zeros((size, size))  # inverse inductances

    def _stamp(self, matrix, a, b, value):
        for node, sign in ((a, 1), (b, -1)):
            if node is None:
                continue
            i = self.index[node]
            matrix[i, i] += value
            other = b if sign == 1 else a
            if other is not None:
                matrix[i, self.index[other]] -= value

    def conductance(self, a, b, value):
        self._stamp(self.g, a, b, value)

    def capacitor(self, a, b, value):
        self._stamp(self.c, a, b, value)

    def inductor(self, a, b, value):
        self._stamp(self.gamma, a, b, 1 / value)

    def transconductance(self, out_from, out_to, control_plus, control_minus, value):
        """Current value * (v+ - v-) leaving node out_from and entering out_to."""
        for node, sign in ((out_from, 1), (out_to, -1)):
            if node is None:
                continue
            i = self.index[node]
            for control, weight in ((control_plus, 1), (control_minus, -1)):
                if control is not None:
                    self.g[i, self.index[control]] += sign * weight * value

    def transistor(self, point, drain, gate, source):
        self.transconductance(drain, source, gate, source, point.gm)
        self.transconductance(drain, source, None, source, point.gmb)  # body on a rail
        self.conductance(drain, source, point.gds)
        self.capacitor(gate, source, point.cgs)
        self.capacitor(gate, drain, point.cgd)
        self.capacitor(gate, None, max(point.cgg - point.cgs - point.cgd, 0.0))
        self.capacitor(drain, None, point.cdb)
        if source is not None:
            self.capacitor(source, None, point.cdb)  # the source junction, as large as the drain's

    def poles(self):
        """Closed-loop poles (rad/s) of the network with no source and no inductor."""
        if np.any(self.gamma):
            raise ValueError("the poles of a network with inductors are not solved here")
        values = scipy.linalg.eigvals(-self.g, self.c)
        return values[np.isfinite(values)]

    def voltages(self, frequencies, drive):
        """Node voltages (frequency x node) with 1 A into node `drive`."""
        s = 2j * np.pi * np.asarray(frequencies)[:, np.newaxis, np.newaxis]
        matrices = self.g + s * self.c + self.gamma / s
        current = np.zeros((len(frequencies), len(self.index), 1), dtype=complex)
        current[:, self.index[drive], 0] = 1.0
        return np.linalg.solve(matrices, current)[..., 0]


def half_circuit(points, extra_nodes):
    network = Network(MAIN + tuple(extra_nodes))
    for role, (drain, gate, source) in TRANSISTORS.items():
        network.transistor(points[role], drain, gate, source)
    for node, role in CM_GATES.items():
        network.capacitor(node, None, points[role].cgg)
    return network


def _core(points, circuit, extra):
    """The OTA's half circuit with the MDAC's nodes: the folded cascode's, or circuit(extra) of another OTA
    whose nodes include "in" and "O"."""
    if circuit is None:
        return half_circuit(points, tuple(node for node in extra if node not in MAIN))
    return circuit(tuple(node for node in extra if node != "in"))


def phi1(points, c_out, r_unity, r_bottom, c_sum, c_array, summing="in", circuit=None):
    """Unity gain: the output through its switch to the summing node, the array behind the bottom-plate switch.
    With summing="SUM" the summing node stands apart from the OTA input, for a probe between them."""
    network = _core(points, circuit, (summing, "B"))
    network.capacitor("O", None, c_out)
    network.conductance("O", summing, 1 / r_unity)
    network.capacitor(summing, None, c_sum)
    network.capacitor(summing, "B", c_array)
    network.conductance("B", None, 1 / r_bottom)
    return network


def phi2(points, c_out, r_feedback, r_bottom, r_next, cs, cf, cp, c_load, summing="in", circuit=None):
    """Amplification: Cf from the output through its switch, Cs to the DAC, the next stage behind its switch."""
    network = _core(points, circuit, (summing, "X", "Y", "Z"))
    network.capacitor("O", None, c_out)
    network.conductance("O", "X", 1 / r_feedback)
    network.capacitor("X", summing, cf)
    network.capacitor(summing, None, cp)
    network.capacitor(summing, "Y", cs)
    network.conductance("Y", None, 1 / r_bottom)
    network.conductance("O", "Z", 1 / r_next)
    network.capacitor("Z", None, c_load)
    return network


def loop_gain(network, frequencies, forward="in", back="SUM"):
    """Loop gain with a probe between node back and node forward, from a voltage and a current injection.

    The probe is a voltage source from back to forward and a current source into back. With D the voltage
    at back in the first run and A the probe current in the second, Tv = -D/(D + 1), Ti = -(1 + A)/A and
    T = (Tv Ti - 1)/(Tv + Ti + 2), whose 1 + T vanishes at the closed loop's poles.
    """
    size = len(network.index)
    f, b = network.index[forward], network.index[back]
    s = 2j * np.pi * np.asarray(frequencies)[:, np.newaxis, np.newaxis]
    matrices = np.zeros((len(frequencies), size + 1, size + 1), dtype=complex)
    matrices[:, :size, :size] = network.g + s * network.c
    matrices[:, f, size] += 1  # the probe current leaves forward and enters back
    matrices[:, b, size] -= 1
    matrices[:, size, f] = 1
    matrices[:, size, b] = -1
    drives = np.zeros((len(frequencies), size + 1, 2), dtype=complex)
    drives[:, size, 0] = 1.0  # 1 V across the probe
    drives[:, b, 1] = 1.0  # 1 A into back
    solved = np.linalg.solve(matrices, drives)
    voltage, current = solved[:, b, 0], solved[:, size, 1]
    tv = -voltage / (voltage + 1)
    ti = -(1 + current) / current
    return (tv * ti - 1) / (tv + ti + 2)


def damping(poles):
    """Least damping ratio of the complex poles (1 when all are real), and the largest real part."""
    complex_poles = poles[np.abs(poles.imag) > 1e-6 * np.maximum(np.abs(poles), 1.0)]
    least = float(np.min(-complex_poles.real / np.abs(complex_poles))) if len(complex_poles) else 1.0
    return least, float(np.max(poles.real))


DRIVE = 1.0  # S from the ideal source of the bench to its node


def phi2_bench(points, c_extra_out, cs, cf, c_load):
    """The deck of gomsa predict: Cf with a 1 GH inductor across it, Cs to a driven node, the load."""
    network = half_circuit(points, ("D",))
    network.capacitor("O", None, c_extra_out + c_load)
    network.capacitor("O", "in", cf)
    network.inductor("O", "in", 1e9)
    network.capacitor("in", "D", cs)
    network.conductance("D", None, DRIVE)
    return network


def open_loop_gain(network, frequencies):
    """Output over input of the OTA in its network, driven from node D."""
    voltages = network.voltages(frequencies, "D")
    return voltages[:, network.index["O"]] / voltages[:, network.index["in"]]
