"""Via templates from li1 to met4 for the SKY130 laygo2 technology.

All numbers are nm. Each template draws an array of cuts with the lower and
upper metal around it. The larger enclosure of each rule is used on all four
sides, so a via may be entered from any direction, and a lone via pad is grown
to the metal's minimum area.
"""

from dataclasses import dataclass
import math

import laygo2.object as lo
import numpy as np

from gomsa.layout.layers import GRID_NM


@dataclass(frozen=True)
class CutRule:
    cut: str
    bottom: str
    top: str
    size: int
    space: int
    bottom_enclosure: int
    top_enclosure: int


CUT_RULES = {
    "mcon": CutRule("mcon", "li1", "met1", 170, 190, 0, 60),
    "via": CutRule("via", "met1", "met2", 150, 170, 85, 85),
    "via2": CutRule("via2", "met2", "met3", 200, 200, 85, 65),
    "via3": CutRule("via3", "met3", "met4", 200, 200, 90, 65),
}

MIN_AREA_NM2 = {
    "li1": 56_100,
    "met1": 83_000,
    "met2": 67_600,
    "met3": 240_000,
    "met4": 240_000,
}

MIN_WIDTH_NM = {"li1": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300}


def snap_up(value):
    return int(math.ceil(value / GRID_NM) * GRID_NM)


def _pad(width, height, metal):
    """Grow a centred pad to the metal's minimum width and area, on the 2*grid."""
    width = max(width, MIN_WIDTH_NM[metal])
    height = max(height, MIN_WIDTH_NM[metal])
    if width * height < MIN_AREA_NM2[metal]:
        side = snap_up(math.sqrt(MIN_AREA_NM2[metal]))
        width, height = max(width, side), max(height, side)
        if width * height < MIN_AREA_NM2[metal]:
            height = snap_up(MIN_AREA_NM2[metal] / width)
    # even multiples of the grid keep a centred pad on the grid
    step = 2 * GRID_NM
    return int(math.ceil(width / step) * step), int(math.ceil(height / step) * step)


def cut_array(rule, columns=1, rows=1):
    """Rects of one cut array centred on (0, 0): cuts, bottom pad, top pad."""
    if columns < 1 or rows < 1:
        raise ValueError(f"{rule.cut}: needs at least one cut, got {columns}x{rows}")
    pitch = rule.size + rule.space
    span_x = columns * rule.size + (columns - 1) * rule.space
    span_y = rows * rule.size + (rows - 1) * rule.space
    if (span_x // 2) % GRID_NM or (span_y // 2) % GRID_NM:
        raise ValueError(f"{rule.cut}: a {columns}x{rows} array is off the grid when centred")
    rects = {}
    x0, y0 = -span_x // 2, -span_y // 2
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            rects[f"cut_{column}_{row}"] = lo.Rect(
                xy=np.array([[x, y], [x + rule.size, y + rule.size]]), layer=[rule.cut, "drawing"]
            )
    for side, metal, enclosure in (("bottom", rule.bottom, rule.bottom_enclosure), ("top", rule.top, rule.top_enclosure)):
        width, height = _pad(span_x + 2 * enclosure, span_y + 2 * enclosure, metal)
        rects[side] = lo.Rect(
            xy=np.array([[-width // 2, -height // 2], [width // 2, height // 2]]), layer=[metal, "drawing"]
        )
    return rects


def via_template(cut, columns=1, rows=1):
    """A laygo2 template of one via array, placed by its centre."""
    rule = CUT_RULES[cut]

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        count = dict(columns=columns, rows=rows, **(params or {}))
        elements = cut_array(rule, count["columns"], count["rows"])
        return lo.VirtualInstance(
            xy=np.array([0, 0]),
            libname="gomsa_sky130",
            cellname=f"{cut}_{count['columns']}x{count['rows']}",
            native_elements=elements,
            shape=shape,
            pitch=pitch,
            transform=transform,
            unit_size=np.array([0, 0]),
            pins={},
            name=name,
        )

    def bbox(params=None):
        count = dict(columns=columns, rows=rows, **(params or {}))
        rects = cut_array(rule, count["columns"], count["rows"])
        return np.array(rects["bottom"].xy)

    return lo.UserDefinedTemplate(bbox_func=bbox, pins_func=lambda params=None: {}, generate_func=generate, name=f"{cut}_{columns}x{rows}")


def stack(bottom, top, columns=1, rows=1):
    """Cut templates that join metal `bottom` to metal `top`, lowest first."""
    order = ["li1", "met1", "met2", "met3", "met4"]
    low, high = order.index(bottom), order.index(top)
    if high <= low:
        raise ValueError(f"no via stack from {bottom} up to {top}")
    return [via_template(rule.cut, columns, rows) for rule in CUT_RULES.values() if low <= order.index(rule.bottom) < high]
