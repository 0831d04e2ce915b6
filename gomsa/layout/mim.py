"""MIM capacitor unit and met3/met4 routing grids for the SKY130 laygo2 technology."""

from dataclasses import dataclass

import laygo2.object as lo
import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, RoutingGrid

from gomsa.layout.layers import GRID_NM
from gomsa.layout.vias import CUT_RULES, cut_array, via_template

# CAPM RULES
CAPM_WIDTH = 1000  # capm.1
CAPM_SPACE = 840  # capm.2a
CAPM_PLATE_SPACE = 1200  # capm.2b, bottom plates taken as capm grown by capm.3
CAPM_MET3_ENCLOSURE = 140  # capm.3
CAPM_VIA3_ENCLOSURE = 140  # capm.4
CAPM_VIA3_SPACE = 140  # capm.5

# Magic's deck holds capm.11 at 1.34 um, the KLayout deck at 0.5 um. Any met3
# that reaches capm across a gap, the plate's own net included, keeps 1.34 um.
CAPM_MET3_SPACE = 1340

# MET3 AND MET4 RULES
MET3_WIDTH = 300  # m3.1
MET3_SPACE = 300  # m3.2
MET3_WIDE_SPACE = 400  # m3.3cd, next to met3 wider than 3 um
MET4_WIDTH = 300  # m4.1
MET4_SPACE = 300  # m4.2
MET4_WIDE_SPACE = 400  # m4.5ab, next to met4 wider than 3 um

VIA3 = CUT_RULES["via3"]
VIA_PAIRS = {("met2", "met3"): "via2", ("met3", "met4"): "via3"}


def _pad_width(cut):
    (left, _bottom), (right, _top) = cut_array(CUT_RULES[cut])["bottom"].xy
    return int(right - left)


# Routing wires are as wide as a lone via3 pad, so a via never widens its wire.
WIRE = max(_pad_width("via3"), MET3_WIDTH, MET4_WIDTH)
WIRE_PITCH = WIRE + max(MET3_SPACE, MET4_SPACE)


def rect(layer, left, bottom, right, top):
    return lo.Rect(xy=np.array([[left, bottom], [right, top]]), layer=[layer, "drawing"])


@dataclass(frozen=True)
class Unit:
    """One sky130_fd_pr__cap_mim_m3_1 unit in nm: met3 bottom plate, capm, via3 array and met4 top contact.

    The origin is the lower-left corner of capm. W runs along x and L along y,
    as in the kit's Magic extraction.
    """

    w: int
    l: int

    def __post_init__(self):
        for name, value in (("W", self.w), ("L", self.l)):
            if value < CAPM_WIDTH:
                raise ValueError(f"MIM unit {name} of {value} nm is below capm.1 ({CAPM_WIDTH} nm)")
            if value % (2 * GRID_NM):
                raise ValueError(f"MIM unit {name} of {value} nm is not a multiple of {2 * GRID_NM} nm")

    @property
    def plate(self):
        enclosure = CAPM_MET3_ENCLOSURE
        return (-enclosure, -enclosure, self.w + enclosure, self.l + enclosure)

    @property
    def cuts(self):
        """Columns and rows of the via3 array on capm."""
        pitch = VIA3.size + VIA3.space
        return tuple(max(1, (side - 2 * CAPM_VIA3_ENCLOSURE + VIA3.space) // pitch) for side in (self.w, self.l))

    def contact_rects(self):
        columns, rows = self.cuts
        shift = np.array([self.w // 2, self.l // 2])
        return {name: lo.Rect(xy=np.asarray(r.xy) + shift, layer=r.layer) for name, r in cut_array(VIA3, columns, rows).items()}

    @property
    def contact(self):
        (left, bottom), (right, top) = self.contact_rects()["top"].xy
        return (int(left), int(bottom), int(right), int(top))

    def short_centre(self, side):
        """Centre of the via3 that ties the bottom plate to the top contact, just outside capm."""
        offset = CAPM_VIA3_SPACE + VIA3.size // 2
        return {
            "south": (self.w // 2, -offset),
            "north": (self.w // 2, self.l + offset),
            "west": (-offset, self.l // 2),
            "east": (self.w + offset, self.l // 2),
        }[side]

    def short_rects(self, side):
        x, y = self.short_centre(side)
        rects = {f"short_{name}": lo.Rect(xy=np.asarray(r.xy) + np.array([x, y]), layer=r.layer) for name, r in cut_array(VIA3).items()}
        left, bottom, right, top = self.contact
        half = WIRE // 2
        edge = {"south": bottom, "north": top, "west": left, "east": right}[side]
        if side in ("south", "north"):
            rects["short_strap"] = rect("met4", x - half, min(y, edge), x + half, max(y, edge))
        else:
            rects["short_strap"] = rect("met4", min(x, edge), y - half, max(x, edge), y + half)
        return rects

    def elements(self, short=None):
        elements = {"capm": rect("capm", 0, 0, self.w, self.l), "plate": rect("met3", *self.plate)}
        elements.update(self.contact_rects())
        if short is not None:
            elements.update(self.short_rects(short))
        return elements


def unit_template(w, l):
    """laygo2 template of one MIM unit; params {"short": side} ties a dummy's plates together."""
    unit = Unit(int(w), int(l))

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        short = (params or {}).get("short")
        return lo.VirtualInstance(
            xy=np.array([0, 0]),
            libname="gomsa_sky130",
            cellname=f"mim_{unit.w}x{unit.l}" + (f"_short_{short}" if short else ""),
            native_elements=unit.elements(short),
            shape=shape,
            pitch=pitch,
            transform=transform,
            unit_size=np.array([unit.w, unit.l]),
            pins={},
            name=name,
        )

    def bbox(params=None):
        left, bottom, right, top = unit.plate
        return np.array([[left, bottom], [right, top]])

    return lo.UserDefinedTemplate(bbox_func=bbox, pins_func=lambda params=None: {}, generate_func=generate, name=f"mim_{unit.w}x{unit.l}")


def routing_grid(name, xs, ys, vertical="met4", horizontal="met3", width=WIRE):
    """Routing grid on the given track positions: vertical wires on one metal, horizontal on another.

    Two different metals must be neighbours (met2/met3 or met3/met4) and meet in
    a via2 or via3. With one metal for both directions the grid places no via.
    """
    xs, ys = sorted(int(x) for x in xs), sorted(int(y) for y in ys)
    if vertical == horizontal:
        via = None
    else:
        pair = tuple(sorted((vertical, horizontal), key=lambda metal: metal[-1]))
        if pair not in VIA_PAIRS:
            raise ValueError(f"no via joins {vertical} and {horizontal} in the routing grid")
        via = via_template(VIA_PAIRS[pair])
    vgrid = OneDimGrid(name=f"{name}_x", scope=[xs[0], xs[-1] + width], elements=xs)
    hgrid = OneDimGrid(name=f"{name}_y", scope=[ys[0], ys[-1] + width], elements=ys)
    half = width // 2
    return RoutingGrid(
        name=name,
        vgrid=vgrid,
        hgrid=hgrid,
        vwidth=CircularMapping([width] * len(xs)),
        hwidth=CircularMapping([width] * len(ys)),
        vextension=CircularMapping([half] * len(xs)),
        hextension=CircularMapping([half] * len(ys)),
        vlayer=CircularMapping([[vertical, "drawing"]] * len(xs), dtype=object),
        hlayer=CircularMapping([[horizontal, "drawing"]] * len(ys), dtype=object),
        pin_vlayer=CircularMapping([[vertical, "pin"]] * len(xs), dtype=object),
        pin_hlayer=CircularMapping([[horizontal, "pin"]] * len(ys), dtype=object),
        viamap=CircularMappingArray(elements=np.array([[via] * len(ys)] * len(xs), dtype=object), dtype=object),
        primary_grid="horizontal",
    )
