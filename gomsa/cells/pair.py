from dataclasses import dataclass
import math
from numbers import Real

DEVICE = "sky130_fd_pr__nfet_g5v0d10v5"
L_MIN_UM = 0.5  # thick-oxide models start here
W_MIN_UM = 0.42  # difftap.2
SEGMENTS = 4  # per device, ABBA over two rows


def _number(table, key):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"pair: {key} must be a number, got {value!r}")
    return float(value)


def _on_grid(value_um, step_nm):
    value_nm = value_um * 1000
    return abs(value_nm - step_nm * round(value_nm / step_nm)) < 1e-6


@dataclass(frozen=True)
class Params:
    w: float  # um, finger width
    l: float  # um
    fingers: int  # per segment

    KEYS = ("w", "l", "fingers")

    @classmethod
    def from_table(cls, table):
        if not isinstance(table, dict):
            raise ValueError(f"pair: sizes must be a table, got {type(table).__name__}")
        missing = [key for key in cls.KEYS if key not in table]
        if missing:
            raise ValueError(f"pair: missing key {', '.join(missing)}; needs {', '.join(cls.KEYS)}")
        unknown = sorted(set(table) - set(cls.KEYS))
        if unknown:
            raise ValueError(f"pair: unknown key {', '.join(unknown)}; allowed are {', '.join(cls.KEYS)}")

        w, l = _number(table, "w"), _number(table, "l")
        fingers = table["fingers"]
        if isinstance(fingers, bool) or not isinstance(fingers, int):
            raise ValueError(f"pair: fingers must be an integer, got {fingers!r}")

        if w <= 0:
            raise ValueError(f"pair: w = {w:g} um must be positive")
        if w < W_MIN_UM:
            raise ValueError(f"pair: w = {w:g} um is below the {W_MIN_UM} um minimum finger width")
        if l < L_MIN_UM:
            raise ValueError(f"pair: l = {l:g} um is below {L_MIN_UM} um, the shortest {DEVICE}")
        if not _on_grid(w, 5):
            raise ValueError(f"pair: w = {w:g} um is off the 0.005 um grid")
        if not _on_grid(l, 10):
            raise ValueError(f"pair: l = {l:g} um must be a multiple of 0.01 um, so each gate centre is on the grid")
        if fingers < 2 or fingers % 2:
            raise ValueError(
                f"pair: fingers = {fingers} must be even and at least 2, so that every segment "
                "starts and ends on the shared source"
            )
        return cls(w=w, l=l, fingers=fingers)


def netlist_context(params):
    return {
        "device": DEVICE,
        "w": f"{params.w:g}",
        "l": f"{params.l:g}",
        "m": SEGMENTS * params.fingers,
    }
