"""The search space: each variable's allowed values, in order."""

import math

from gomsa.tables import grid

LENGTHS = grid.LENGTHS_UM
LENGTH_NAMES = ("l_in", "l_nsrc", "l_psrc", "l_pc", "l_nc", "l_ns", "l_bi")
GM_ID = {"gm_id_in": (6.0, 18.0), "gm_id_nsrc": (4.0, 12.0), "gm_id_psrc": (4.0, 12.0), "gm_id_pc": (6.0, 16.0),
         "gm_id_nc": (6.0, 16.0), "gm_id_ns": (4.0, 12.0), "gm_id_bi": (6.0, 16.0)}
GM_ID_STEP = 0.5
UNITS = {"tail_units": (4, 80, 2), "branch_units": (2, 60, 1), "booster_tail_units": (2, 20, 2),
         "booster_branch_units": (2, 10, 1)}
MARGIN_V = (0.0, 0.15, 0.01)
SWITCH_UM = (5.0, 100.0, 1.0)
SWITCH_NAMES = ("w_unity_um", "w_bottom_um", "w_feedback_um")


def _steps(low, high, step):
    count = int(round((high - low) / step)) + 1
    return tuple(round(low + step * index, 6) for index in range(count))


def _build():
    values = {name: LENGTHS for name in LENGTH_NAMES}
    values.update({name: _steps(low, high, GM_ID_STEP) for name, (low, high) in GM_ID.items()})
    values.update({name: tuple(range(low, high + 1, step)) for name, (low, high, step) in UNITS.items()})
    values["margin_v"] = _steps(*MARGIN_V)
    values.update({name: _steps(*SWITCH_UM) for name in SWITCH_NAMES})
    return values


VALUES = _build()


def snap(name, value, up=False):
    """The allowed value of a variable nearest to value, or the least one not below it; clamped to the range."""
    allowed = VALUES[name]
    if not math.isfinite(value):
        raise ValueError(f"{name} = {value} is not a number")
    if up:
        for candidate in allowed:
            if candidate >= value - 1e-9:
                return candidate
        return allowed[-1]
    return min(allowed, key=lambda candidate: (abs(candidate - value), candidate))


def index_of(name, value):
    allowed = VALUES[name]
    for index, candidate in enumerate(allowed):
        if math.isclose(candidate, value, rel_tol=0, abs_tol=1e-6):
            return index
    raise ValueError(f"{name} = {value} is not a value of the search space")
