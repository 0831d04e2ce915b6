"""Loop gains of the OTA in its phi1 and phi2 networks, their margins and their closed-loop poles."""

import math
from pathlib import Path

import numpy as np
import scipy.linalg

from gomsa import spice
from gomsa.sizing.design import IBIAS
from gomsa.sizing.performance import OUTPUT_WIRING_F, SUMMING_WIRING_F
from gomsa.tables import sweep
from gomsa.tables.grid import DRAIN_DIFFUSION_UM
from gomsa.templates import environment

PHASES = (1, 2)
START, STOP, POINTS = 1e5, 1e10, 50  # Hz and points per decade of both AC runs
OUTPUT = "loop.txt"
CROSSING_TOLERANCE = 0.20  # relative
MARGIN_TOLERANCE_DEG = 5.0
# Relative error at which the fit stops. At 1e-9 it follows the numerical noise of the AC runs with
# pole-zero pairs of almost no damping below 1 MHz. The runs write sixteen digits, because the nine of
# wrdata's default put that noise near 1e-8.
FIT_TOLERANCE = 1e-7
FIT_SUPPORT = 30  # support points at most
GHZ = 1e9  # s is scaled to Grad/s in the fit
# Closed-loop poles above this frequency are left out. The least damped poles of both loops sit at 160
# to 290 MHz, where the half circuit's loop gain and ngspice's agree within 5 degrees, and the folding
# and sink nodes below 900 MHz. Above it the kit's switch channels add a phase lag that the lumped
# model lacks, 20 degrees at 1 GHz and 45 degrees at 2 GHz.
BAND_HZ = 1e9
COMPLEX = 1e-6  # imaginary over magnitude above which a pole is complex, as network.damping
DOUBLET = 1e-6  # distance of a fit's zero from one of its poles, over the zero's size, below which both cancel

_ENV = environment("gomsa.predict")


class LoopError(ValueError):
    pass


def frequencies():
    decades = math.log10(STOP / START)
    return np.logspace(math.log10(START), math.log10(STOP), int(round(decades * POINTS)) + 1)


# MARGINS

def margin(frequencies, gain):
    """Last unity crossing (Hz) of a loop gain and its phase margin (deg), on the run's own frequencies."""
    frequencies = np.asarray(frequencies, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequencies) < 2 or len(frequencies) != len(gain):
        raise LoopError("a loop gain needs two or more frequencies, one value each")
    magnitude = np.abs(gain)
    above = np.flatnonzero(magnitude >= 1)
    if len(above) == 0:
        raise LoopError(f"the loop gain never reaches unity between {frequencies[0]:g} Hz and "
                        f"{frequencies[-1]:g} Hz (at most {magnitude.max():.3g})")
    index = above[-1]
    if index == len(frequencies) - 1:
        raise LoopError(f"the loop gain is still {magnitude[-1]:.3g} at the last frequency, {frequencies[-1]:g} Hz")
    low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
    fraction = low / (low - high)
    step = math.log(frequencies[index + 1] / frequencies[index])
    crossing = math.exp(math.log(frequencies[index]) + fraction * step)
    phase = np.unwrap(np.angle(gain))
    angle = phase[index] + fraction * (phase[index + 1] - phase[index])
    return crossing, 180 + math.degrees(angle)


def lesser(margins):
    """The loop of least phase margin and its margin, the first of equals, from {loop: margin}."""
    if not margins:
        raise LoopError("no loop to compare")
    name = min(margins, key=lambda loop: margins[loop])
    return name, margins[name]


# CLOSED-LOOP POLES

class Rational:
    """Barycentric rational function of the AAA algorithm (Nakatsukasa, Sete and Trefethen, 2018)."""

    def __init__(self, support, values, weights):
        self.support, self.values, self.weights = support, values, weights

    def zeros(self):
        return self._roots(self.weights * self.values)

    def poles(self):
        return self._roots(self.weights)

    def _roots(self, numerator):
        """Roots of the barycentric sum of numerator over (z - support), by the arrowhead pencil of the paper."""
        size = len(self.weights)
        pencil = np.zeros((size + 1, size + 1), dtype=complex)
        pencil[0, 1:] = numerator
        pencil[1:, 0] = 1
        pencil[1:, 1:] = np.diag(self.support)
        scale = np.eye(size + 1, dtype=complex)
        scale[0, 0] = 0
        found = scipy.linalg.eigvals(pencil, scale)
        return found[np.isfinite(found)]


def uncancelled(zeros, poles, distance=DOUBLET):
    """The zeros of a fit that no pole of the same fit cancels. A zero within distance times its own size of a
    pole is a Froissart doublet, a pair that the fit adds where the data are nearly flat and that cancels in
    the fitted function. In the ff_3v6 common-mode run of the ota_ab record that brought this in, the doublet's
    pair sat 2e-8 of its size apart, and the closest physical pair (the slowest pole, near -1.1 MHz, and its
    zero) 2.8e-3."""
    zeros, poles = np.asarray(zeros, dtype=complex), np.asarray(poles, dtype=complex)
    if not (np.all(np.isfinite(zeros)) and np.all(np.isfinite(poles))):
        raise LoopError("a zero or pole of the fit is not finite")
    if not len(poles):
        return zeros
    nearest = np.min(np.abs(zeros[:, np.newaxis] - poles[np.newaxis, :]), axis=1)
    return zeros[nearest > distance * np.abs(zeros)]


def aaa(points, values, tolerance=FIT_TOLERANCE, most=FIT_SUPPORT):
    """AAA fit of values at points; fails when most support points leave it above the tolerance.

    |1 + T| falls by four decades over a run, so the greedy choice of the next support point and the rows
    of the least-squares problem are weighted by 1/|value|, and the tolerance is a relative error.
    """
    points = np.asarray(points, dtype=complex)
    values = np.asarray(values, dtype=complex)
    if len(points) != len(values) or len(points) < 2 * most:
        raise LoopError(f"the fit needs at least {2 * most} points, one value each")
    if not np.all(np.isfinite(values)) or not np.all(values != 0):
        raise LoopError("the fit's values are not all finite and nonzero")
    weight = 1 / np.abs(values)
    free = np.ones(len(points), dtype=bool)
    fitted = np.full(len(points), np.mean(values))
    support = []
    error = math.inf
    for _count in range(most):
        worst = int(np.argmax(np.abs(values - fitted) * weight * free))
        support.append(worst)
        free[worst] = False
        cauchy = 1 / (points[free, np.newaxis] - points[support])
        loewner = (values[free, np.newaxis] - values[support]) * cauchy * weight[free, np.newaxis]
        weights = np.linalg.svd(loewner, full_matrices=False)[2][-1].conj()
        fitted = values.copy()
        fitted[free] = (cauchy @ (weights * values[support])) / (cauchy @ weights)
        error = np.max(np.abs(values - fitted) * weight)
        if error <= tolerance:
            return Rational(points[support], values[support], weights)
    raise LoopError(f"the rational fit stays {error:.3g} off after {most} support points, above its tolerance "
                    f"{tolerance:g}")


def closed_loop_damping(frequencies, gain, band=BAND_HZ):
    """Least damping of the complex closed-loop poles, the zeros of 1 + T in the left half-plane between the
    first frequency and band, and the frequency (Hz) of that pole; 1 and nan when every pole there is real."""
    frequencies = np.asarray(frequencies, dtype=float)
    fit = aaa(2j * math.pi * frequencies / GHZ, 1 + np.asarray(gain, dtype=complex))
    poles = fit.zeros() * GHZ
    size = np.abs(poles)
    kept = poles[(poles.real < 0) & (size >= 2 * math.pi * frequencies[0]) & (size <= 2 * math.pi * band)
                 & (np.abs(poles.imag) > COMPLEX * size)]
    if not len(kept):
        return 1.0, math.nan
    dampings = -kept.real / np.abs(kept)
    least = int(np.argmin(dampings))
    return float(dampings[least]), float(np.abs(kept[least]) / (2 * math.pi))


# NGSPICE

def gate(size, scale=1.0):
    """Instance parameters of both halves of a transmission gate, drawn as the sizing tests draw them."""
    halves = {}
    for kind in ("n", "p"):
        width = size[f"w_{kind}"] * scale
        area, perimeter = width * DRAIN_DIFFUSION_UM, 2 * (width + DRAIN_DIFFUSION_UM)
        halves[kind] = f"w={width:g} l={size['l']:g} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
    return halves


def switches_of(record):
    try:
        switches = record["switches"]
        sizes = {name: {key: float(switches[name][key]) for key in ("w_n", "w_p", "l")}
                 for name in ("unity", "bottom", "feedback")}
    except (KeyError, TypeError, ValueError):
        raise LoopError("the sizing record lacks w_n, w_p or l of its unity, bottom or feedback switch") from None
    return sizes


def ota_cmfb(vcm):
    """The ideal loop on the ota's CMFB node that holds its outputs at VCM."""
    return [{"name": "cm", "node": "x1.cmc", "level": f"v(x1.vbcm) + 20*((v(outp)+v(outn))/2 - {vcm:g})"}]


def deck(corner, phase, loads, switches, netlist, subcircuit="ota", cmfb=None, common_mode=False,
         frequency_range=(START, STOP, POINTS), output=OUTPUT):
    """The loop-gain deck, or with common_mode the phi2 deck that drives both outputs in phase; cmfb lists
    the drive of each CMFB node as {name, node, level}, the ota's ideal loop when None."""
    if common_mode and phase != 2:
        raise LoopError("the common-mode run is a phi2 run")
    gates = {name: gate(size) for name, size in switches.items()}
    gates["next"] = gate(switches["bottom"], loads.next_scale)
    start, stop, points = frequency_range
    return _ENV.get_template("loop.spice.j2").render(
        phase=phase, corner=corner.name, process=corner.process, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
        library=sweep.library(), netlist=Path(netlist).resolve(), ibias=f"{IBIAS:g}", vcm=f"{loads.vcm:g}",
        cs=f"{loads.cs:g}", cf=f"{loads.cf:g}", array=f"{loads.cs + loads.cf:g}", load=f"{loads.next_stage:g}",
        summing_wiring=f"{SUMMING_WIRING_F:g}", output_wiring=f"{OUTPUT_WIRING_F:g}", gates=gates,
        subcircuit=subcircuit, cmfb=ota_cmfb(loads.vcm) if cmfb is None else cmfb, common_mode=common_mode,
        points_per_decade=points, start=f"{start:g}", stop=f"{stop:g}", output=output)


def read(path):
    """Frequencies and complex loop gain of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: ngspice wrote no loop gain")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LoopError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[1] != 3 or len(data) < 2:
        raise LoopError(f"{path}: expected frequency, real and imaginary columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise LoopError(f"{path}: frequencies not rising from above zero, or a value not finite")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def run(corner, phase, loads, switches, netlist, folder, **options):
    """One run in its own folder, of a deck that takes the options of deck: its log and what it wrote."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / options.get("output", OUTPUT)
    output.unlink(missing_ok=True)
    log = spice.run(folder, "loop.spice", deck(corner, phase, loads, switches, netlist, **options), error=LoopError)
    return log, read(output)
