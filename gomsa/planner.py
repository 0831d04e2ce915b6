"""Capacitor scaling of the pipeline and the sampling and feedback capacitors of a stage.

The power model is Eq. 1 to 3 of "A Low-Voltage Low-Power 10-Bit 200 MS/s
Pipelined ADC in 90 nm CMOS" (Sec. 2.1, Fig. 1(b)).
"""

import math
from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import minimize_scalar

from gomsa import spec

BOLTZMANN = 1.380649e-23  # J/K
KELVIN = 273.15
CONFIGURATIONS = (1, 2)
DELTA_GRID = np.linspace(0.02, 1.0, 99)
UNIT_COUNTS = range(4, 65, 4)  # per capacitor; a multiple of 4 puts one of each capacitor in every quadrant


class PlanError(ValueError):
    pass


# POWER MODEL

def power(capacitors):
    """Eq. 1: relative power of a pipeline whose S/H and stages sample on these capacitors."""
    capacitors = [float(value) for value in capacitors]
    if not capacitors or any(not math.isfinite(value) or value <= 0 for value in capacitors):
        raise PlanError(f"stage capacitors must be positive, got {capacitors}")
    # stage i is referred to the input by the gain 2^i of the stages ahead of it
    noise = sum(1 / (4 ** index * value) for index, value in enumerate(capacitors))
    return noise * sum(capacitors)


def stage_capacitors(configuration, delta, stages):
    """S/H and stage capacitors relative to stage 1, for a configuration of Fig. 1(b)."""
    if stages < 3:
        raise PlanError(f"the configurations need three stages or more, got {stages}")
    rest = [delta ** 2] * (stages - 2)
    if configuration == 1:
        return [1.0, 1.0, delta] + rest
    if configuration == 2:
        return [1.0, 1.0, 1.0] + rest
    raise PlanError(f"no configuration {configuration!r}; configurations are 1 and 2")


def curve(configuration, stages):
    """P(delta) of one configuration: Eq. 2 for the first and Eq. 3 for the second with 8 stages."""
    stage_capacitors(configuration, 1.0, stages)
    return lambda delta: power(stage_capacitors(configuration, delta, stages))


def lesser(function, deltas):
    """The delta of least function value."""
    if not deltas:
        raise PlanError("no candidate delta")
    return min(deltas, key=function)


@dataclass(frozen=True)
class Optimum:
    configuration: int
    delta: float
    power: float
    relative: float  # to P(1), where both configurations meet


def optimum(configuration, stages):
    function = curve(configuration, stages)
    values = [function(delta) for delta in DELTA_GRID]
    index = int(np.argmin(values))
    if index in (0, len(DELTA_GRID) - 1):
        raise PlanError(f"configuration {configuration}: P(delta) has no minimum inside "
                        f"{DELTA_GRID[0]:g} to {DELTA_GRID[-1]:g}")
    bracket = tuple(DELTA_GRID[index - 1:index + 2])
    result = minimize_scalar(function, bracket=bracket, method="brent", options={"xtol": 1e-12})
    if not result.success or not bracket[0] < result.x < bracket[2]:
        raise PlanError(f"configuration {configuration}: the minimiser left its bracket {bracket} ({result.message})")
    delta = float(lesser(function, [float(result.x), float(DELTA_GRID[index])]))
    return Optimum(configuration, delta, function(delta), function(delta) / function(1.0))


def choose_configuration(optima):
    return min(optima, key=lambda item: item.power)


def relative_capacitance(configuration, delta, stages, number):
    """Capacitors of stage `number` over those of stage 1."""
    capacitors = stage_capacitors(configuration, delta, stages)
    if not 1 <= number < len(capacitors):
        raise PlanError(f"a pipeline of {stages} stages of 1.5 bits has no stage {number}")
    return capacitors[number] / capacitors[1]


def next_stage_scale(configuration, delta, stages, number=1):
    """Capacitors of the stage after stage `number` over its own."""
    if number >= stages:
        raise PlanError(f"stage {number} is the last of {stages} stages of 1.5 bits and has no next stage "
                        f"to scale")
    return (relative_capacitance(configuration, delta, stages, number + 1)
            / relative_capacitance(configuration, delta, stages, number))


# NOISE
# Every term is a differential power in V^2 referred to the stage input.

def kt(temp_c):
    return BOLTZMANN * (temp_c + KELVIN)


def kt_over_c(capacitance, temp_c):
    return kt(temp_c) / capacitance


def feedback_factor(cs, cf, cp):
    return cf / (cs + cf + cp)


def switch_noise(cs, cf, cp, temp_c):
    """phi1 sample of the switches."""
    return 2 * kt(temp_c) * (cs + cf + cp) / (cs + cf) ** 2


def ota_sample_noise(cs, cf, cp, excess, temp_c):
    """OTA noise sampled in its phi1 unity-gain loop, on the top plates and then referred to the input."""
    top = 4 / 3 * excess * kt_over_c(cs + cf + cp, temp_c)
    return top * ((cs + cf + cp) / (2 * cf)) ** 2


def effective_load(cs, cf, cp, load, ota, cmfb):
    """phi2 load per side: next stage, feedback network, the OTA's own output and the CMFB capacitors."""
    return load + cf * (1 - feedback_factor(cs, cf, cp)) + ota + cmfb


def hold_noise(cs, cf, cp, ceff, factor, bandwidth_excess, temp_c):
    """phi2 hold noise of the OTA at the output, divided by the stage gain."""
    output = factor * kt(temp_c) / (feedback_factor(cs, cf, cp) * ceff) * (1 + bandwidth_excess)
    return output / ((cs + cf) / cf) ** 2


@dataclass(frozen=True)
class Noise:
    switches_uv: float
    ota_sample_uv: float
    ota_hold_uv: float
    total_uv: float
    beta: float
    load_pf: float  # next stage, comparators and wiring, per side
    ceff_pf: float
    temp_c: float


def stage_noise(stage, cs, cf, next_scale):
    """The three terms for Cs and Cf in F as built, with the next stage scaled alike."""
    planning = stage.planning
    temp_c = stage.hottest.temp
    cp = planning["cp_pf"] * 1e-12
    load = (next_scale * (cs + cf) + planning["comparators"] * planning["comparator_input_ff"] * 1e-15
            + planning["wiring_ff"] * 1e-15)
    ceff = effective_load(cs, cf, cp, load, planning["ota_output_pf"] * 1e-12, planning["cmfb_pf"] * 1e-12)
    terms = (switch_noise(cs, cf, cp, temp_c),
             ota_sample_noise(cs, cf, cp, planning["noise_excess"], temp_c),
             hold_noise(cs, cf, cp, ceff, planning["hold_noise_kt"], planning["noise_bandwidth_excess"], temp_c))
    switches, sample, hold = (math.sqrt(term) * 1e6 for term in terms)
    return Noise(switches, sample, hold, math.sqrt(sum(terms)) * 1e6, feedback_factor(cs, cf, cp),
                 load * 1e12, ceff * 1e12, temp_c)


# CAPACITORS

def gain_error_3sigma_pct(mim, side, units, corner):
    """3 sigma of the interstage gain from unit mismatch, in %.

    One side's gain 1 + Cs/Cf moves by half the difference of the relative
    errors of Cs and Cf, sigma/sqrt(2). The differential gain averages the two
    sides, which takes a further sqrt(2).
    """
    return 3 * mim.sigma(side, side, units, corner) / 2 * 100


def unit_sides(low, high, step):
    first = math.ceil(round(low / step, 9))
    last = math.floor(round(high / step, 9))
    return [round(index * step, 6) for index in range(first, last + 1)]


@dataclass(frozen=True)
class Choice:
    units: int  # per capacitor
    side_um: float  # square unit
    unit_ff: float  # nominal
    cs_pf: float  # nominal, Cf alike
    cs_corner_pf: float  # at the noise target's MIM corner
    noise: Noise
    gain_error_pct: float


def array_sides(stage, side_limits):
    low, high = side_limits
    sides = unit_sides(low, min(high, stage.array["unit_side_max_um"]), stage.array["unit_side_step_um"])
    if not sides:
        raise PlanError(f"no unit side on the {stage.array['unit_side_step_um']} um step lies in "
                        f"{low} um to {min(high, stage.array['unit_side_max_um'])} um")
    return sides


def _choice(stage, mim, units, side, next_scale):
    corner = stage.noise["mim_corner"]
    capacitance = units * mim.capacitance(side, side, corner)
    return Choice(units, side, mim.capacitance(side, side) * 1e15, units * mim.capacitance(side, side) * 1e12,
                  capacitance * 1e12, stage_noise(stage, capacitance, capacitance, next_scale),
                  gain_error_3sigma_pct(mim, side, units, corner))


def choose_capacitors(stage, mim, next_scale, side_limits, target_uv=None):
    """The fewest units whose side stays within the largest one, and then the smallest side, that meet
    the noise target and the gain-error row."""
    target = stage.noise["target_uv"] if target_uv is None else target_uv
    sides = array_sides(stage, side_limits)
    best = None
    for units in UNIT_COUNTS:
        for side in sides:
            choice = _choice(stage, mim, units, side, next_scale)
            if choice.noise.total_uv <= target and choice.gain_error_pct <= stage.gain_error_limit_pct:
                return choice
            best = choice.noise
    raise PlanError(f"no array of up to {UNIT_COUNTS[-1]} units of {sides[-1]} um meets the noise target "
                    f"of {target:g} uV; the largest gives {best.total_uv:.1f} uV")


# PLAN

def match_capacitance(stage, mim, target_pf, next_scale, side_limits):
    """The fewest units whose side stays within the largest one, and then the smallest side, whose nominal
    capacitance reaches the target."""
    sides = array_sides(stage, side_limits)
    for units in UNIT_COUNTS:
        for side in sides:
            if units * mim.capacitance(side, side) * 1e12 >= target_pf:
                return _choice(stage, mim, units, side, next_scale)
    raise PlanError(f"no array of up to {UNIT_COUNTS[-1]} units of {sides[-1]} um reaches {target_pf:.4f} pF")


def _record(stage, mim, configurations, configuration, delta, scale, choice, first_stage=None):
    nominal = stage_noise(stage, choice.cs_pf * 1e-12, choice.cs_pf * 1e-12, scale)
    planning = stage.planning
    record = {"stage": stage.number, "specification": stage.path}
    if first_stage is not None:
        record["first_stage"] = first_stage
    record.update({
        "limits": stage.limits,
        "kit": {
            "model": mim.source,
            "mim_density_ff_um2": {name: value.density * 1e15 for name, value in mim.corners.items()},
            "mim_dw_um": {name: value.dw for name, value in mim.corners.items()},
            "mim_mismatch_pct_um": mim.mismatch * 100,
        },
        "power": {
            "configurations": configurations,
            "chosen": configuration,
        },
        "capacitors": {
            "cs_pf": choice.cs_pf,
            "cf_pf": choice.cs_pf,
            "units": choice.units,
            "unit_side_um": choice.side_um,
            "unit_ff": choice.unit_ff,
            "mim_corner": stage.noise["mim_corner"],
            "cs_at_corner_pf": choice.cs_corner_pf,
            "cp_pf": planning["cp_pf"],
            "gain_error_3sigma_pct": choice.gain_error_pct,
            "gain_error_limit_pct": stage.gain_error_limit_pct,
        },
        "noise": {
            "target_uv": stage.noise["target_uv"],
            "limit_uv": stage.noise_limit_uv,
            "noise_excess": planning["noise_excess"],
            "at_corner": asdict(choice.noise),
            "nominal": asdict(nominal),
        },
        "next_stage": {
            "configuration": configuration,
            "delta": delta,
            "scale": scale,
            "cs_pf": scale * choice.cs_pf,
            "cf_pf": scale * choice.cs_pf,
            "comparators": planning["comparators"],
            "comparator_input_ff": planning["comparator_input_ff"],
            "wiring_ff": planning["wiring_ff"],
            "load_pf": nominal.load_pf,
        },
        "caparray": {"unit_w": choice.side_um, "unit_l": choice.side_um, "units": choice.units},
    })
    return record


def plan(stage, mim, side_limits):
    if stage.number > 1:
        return plan_later_stage(stage, mim, side_limits)
    optima = [optimum(configuration, stage.stages) for configuration in CONFIGURATIONS]
    chosen = choose_configuration(optima)
    scale = next_stage_scale(chosen.configuration, chosen.delta, stage.stages)
    choice = choose_capacitors(stage, mim, scale, side_limits)
    return _record(stage, mim, [asdict(item) for item in optima], chosen.configuration, chosen.delta, scale, choice)


def plan_later_stage(stage, mim, side_limits):
    """A stage after the first, scaled from the plan of stage 1 and then held to its own noise target and row."""
    first = plan(spec.load(stage.first_stage), mim, side_limits)
    configuration, delta = first["power"]["chosen"], first["next_stage"]["delta"]
    first_cs = first["capacitors"]["cs_pf"]
    target = relative_capacitance(configuration, delta, stage.stages, stage.number) * first_cs
    scale = next_stage_scale(configuration, delta, stage.stages, stage.number)
    choice = match_capacitance(stage, mim, target, scale, side_limits)

    noise = choice.noise
    array = (f"{stage.path}: stage {stage.number} at Cs = Cf = {choice.cs_pf:.4f} pF "
             f"({choice.units} units of {choice.side_um:g} um)")
    if noise.total_uv > stage.noise["target_uv"]:
        raise PlanError(f"{array} gives {noise.total_uv:.1f} uV at its input at {noise.temp_c:g} C and the "
                        f"{stage.noise['mim_corner']} MIM corner (switches {noise.switches_uv:.1f} uV, "
                        f"OTA phi1 sample {noise.ota_sample_uv:.1f} uV, OTA phi2 hold {noise.ota_hold_uv:.1f} uV), "
                        f"above its target of {stage.noise['target_uv']:g} uV")
    if choice.gain_error_pct > stage.gain_error_limit_pct:
        raise PlanError(f"{array} has a 3-sigma gain error of {choice.gain_error_pct:.4f} %, above the "
                        f"{stage.gain_error_limit_pct:g} % of its gain_error row")

    first_stage = {"specification": first["specification"], "configuration": configuration, "delta": delta,
                   "cs_pf": first_cs, "target_cs_pf": target}
    return _record(stage, mim, first["power"]["configurations"], configuration, delta, scale, choice, first_stage)
