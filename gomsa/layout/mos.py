import math

import laygo2.object as lo
import numpy as np

from gomsa.layout.layers import GRID_NM
from gomsa.layout.vias import CUT_RULES, cut_array, snap_up, via_template

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
KINDS = {NFET: "n", PFET: "p"}

# RULES (nm)
GATE_LENGTH_MIN = 500  # poly.13
GATE_WIDTH_MIN = 420  # difftap.2
DIFF_WIDTH_MIN = 290  # difftap.14
DIFF_SPACE = 300  # difftap.15a
DIFF_TAP_SPACE = 370  # difftap.15b
TAP_WIDTH_MIN = 150  # difftap.1
POLY_SPACE = 210  # poly.2
POLY_ENDCAP = 130  # poly.8
DIFF_EXTENSION = 250  # poly.7
POLY_DIFF_SPACE = 75  # poly.4
LICON = 170  # licon.1
LICON_SPACE = 170  # licon.2
LICON_DIFF_ENCLOSURE = 60  # licon.5c
LICON_GATE_SPACE = 55  # licon.11
LICON_TAP_ENCLOSURE = 120  # licon.7
LICON_POLY_ENCLOSURE = 50  # licon.8
LICON_POLY_ENCLOSURE_END = 80  # licon.8a
POLY_CONTACT_NDIFF_SPACE = 190  # licon.14
POLY_CONTACT_PDIFF_SPACE = 235  # licon.9 + psdm.5a
NPC_ENCLOSURE = 100  # npc around a poly contact, as Magic grows it
NPC_SPACE = 270  # npc.2
NPC_DIFF_CONTACT_SPACE = 90  # licon.4
LI_WIDTH = 170  # li.1
LI_SPACE = 170  # li.3
LI_LICON_ENCLOSURE = 80  # li.5
MCON = CUT_RULES["mcon"].size  # ct.1
MCON_SPACE = CUT_RULES["mcon"].space  # ct.2
M1_MCON_ENCLOSURE = 30  # m1.4
M1_MCON_ENCLOSURE_END = CUT_RULES["mcon"].top_enclosure  # m1.5
M1_SPACE = 140  # m1.2
M2_SPACE = 140  # m2.2
IMPLANT_ENCLOSURE = 125  # nsd.5a, psd.5a
IMPLANT_SPACE = 380  # nsd.1, psd.1
HVNTM_ENCLOSURE = 185  # hvntm.3
HVNTM_SPACE = 700  # hvntm.2
HVI_ENCLOSURE = 185  # diff/tap.22 asks 180, Magic grows 185
NWELL_ENCLOSURE = 330  # diff/tap.17, diff/tap.19

# DERIVED SIZES
SD_WIDTH = LICON + 2 * LICON_DIFF_ENCLOSURE  # source or drain between two gates
TAP_WIDTH = LICON + 2 * LICON_DIFF_ENCLOSURE  # contact centred as in the diffusion
RING_LI_WIDTH = LI_WIDTH
RING_M1_WIDTH = MCON + 2 * M1_MCON_ENCLOSURE
STRAP_M1_WIDTH = MCON + 2 * M1_MCON_ENCLOSURE
VIA_PAD = int(np.ptp(cut_array(CUT_RULES["via"])["top"].xy[:, 0]))  # met1 and met2 around one via
TRACK_PITCH = VIA_PAD + M2_SPACE
DUMMY_FINGERS = 1

assert SD_WIDTH >= DIFF_WIDTH_MIN and SD_WIDTH >= DIFF_EXTENSION
assert SD_WIDTH >= POLY_SPACE  # poly bars of neighbouring devices
assert LICON_DIFF_ENCLOSURE >= LICON_GATE_SPACE
assert TAP_WIDTH >= TAP_WIDTH_MIN


def _snap_down(value):
    return int(math.floor(value / GRID_NM) * GRID_NM)


def nm(value_um):
    return int(round(value_um * 1000))


def cut_starts(low, high, size, space):
    """Lower edges of the most cuts that fit in [low, high], centred on the grid."""
    count = (high - low + space) // (size + space)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = low + _snap_down((high - low - span) / 2)
    return [first + index * (size + space) for index in range(count)]


def rect(layer, x0, y0, x1, y1):
    return lo.Rect(xy=np.array([[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]), layer=[layer, "drawing"])


class Shapes:
    """Named rects of one template in its own coordinates."""

    def __init__(self):
        self.rects = {}

    def add(self, layer, x0, y0, x1, y1):
        self.rects[f"{layer}_{len(self.rects)}"] = rect(layer, x0, y0, x1, y1)

    def cuts_x(self, layer, x0, x1, y, size, space):
        """A row of square cuts with lower edge y, spread along x."""
        for x in cut_starts(x0, x1, size, space):
            self.add(layer, x, y, x + size, y + size)

    def cuts_y(self, layer, y0, y1, x, size, space):
        for y in cut_starts(y0, y1, size, space):
            self.add(layer, x, y, x + size, y + size)

    def bbox(self):
        corners = np.array([r.xy for r in self.rects.values()]).reshape(-1, 2)
        return np.array([corners.min(axis=0), corners.max(axis=0)])


def _virtual(cellname, shapes, pins, name, transform, unit_size):
    return lo.VirtualInstance(
        xy=np.array([0, 0]),
        libname="gomsa_sky130",
        cellname=cellname,
        native_elements=shapes.rects,
        transform=transform,
        unit_size=np.asarray(unit_size),
        pins=pins,
        name=name,
    )


def _pin(x0, y0, x1, y1, netname, layer="met1", name=None):
    return lo.Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"], netname=netname, name=name)


# DEVICE


class Mos:
    """Geometry of one thick-oxide device with its gate contacts below the diffusion.

    The diffusion runs from x = 0 to fingers * pitch + SD_WIDTH and from y = 0 to w.
    A device's unit width is fingers * pitch, so devices placed one unit apart
    share their outer source or drain.
    """

    def __init__(self, device, w, l, fingers, dummy=False):
        if device not in KINDS:
            raise ValueError(f"unknown device {device}")
        if l < GATE_LENGTH_MIN:
            raise ValueError(f"{device}: L = {l} nm is below {GATE_LENGTH_MIN} nm (poly.13)")
        if w < GATE_WIDTH_MIN:
            raise ValueError(f"{device}: W = {w} nm is below {GATE_WIDTH_MIN} nm (difftap.2)")
        if fingers < 1:
            raise ValueError(f"{device}: needs at least one finger")
        if w % GRID_NM or l % (2 * GRID_NM):
            raise ValueError(f"{device}: W must be on the {GRID_NM} nm grid and L on twice that")
        self.device, self.kind = device, KINDS[device]
        self.w, self.l, self.fingers, self.dummy = w, l, fingers, dummy
        self.pitch = l + SD_WIDTH
        self.unit = fingers * self.pitch
        self.diff_x1 = self.unit + SD_WIDTH
        contact_space = POLY_CONTACT_NDIFF_SPACE if self.kind == "n" else POLY_CONTACT_PDIFF_SPACE
        self.contact_y1 = -contact_space
        self.contact_y0 = self.contact_y1 - LICON
        self.bar_y0 = self.contact_y0 - LICON_POLY_ENCLOSURE_END
        self.bar_y1 = self.contact_y1 + LICON_POLY_ENCLOSURE_END
        self.gate_strap_y0 = self.contact_y0 - M1_MCON_ENCLOSURE
        self.gate_strap_y1 = self.contact_y1 + M1_MCON_ENCLOSURE
        self.sd_li_y0 = LICON_DIFF_ENCLOSURE - LI_LICON_ENCLOSURE
        self.sd_li_y1 = w - self.sd_li_y0
        # the gate contact row clears the source and drain straps on li and met1
        assert self.contact_y0 < 0 and -self.contact_y1 + self.sd_li_y0 >= LI_SPACE
        assert -self.gate_strap_y1 >= M1_SPACE
        assert -(self.contact_y1 + NPC_ENCLOSURE) + LICON_DIFF_ENCLOSURE >= NPC_DIFF_CONTACT_SPACE
        assert -self.bar_y1 >= POLY_DIFF_SPACE

    def gate_x(self, index):
        x0 = SD_WIDTH + index * self.pitch
        return x0, x0 + self.l

    def sd_x(self, index):
        x0 = index * self.pitch
        return x0, x0 + SD_WIDTH

    def sd_net(self, index):
        return "S" if index % 2 == 0 else "D"

    @property
    def gate_row_y(self):
        return (self.contact_y0 + self.contact_y1) // 2

    def shapes(self):
        s = Shapes()
        w, kind = self.w, self.kind
        s.add("diff", 0, 0, self.diff_x1, w)

        # gates and the poly bar that joins them
        bar_x0, bar_x1 = self.gate_x(0)[0], self.gate_x(self.fingers - 1)[1]
        for index in range(self.fingers):
            x0, x1 = self.gate_x(index)
            s.add("poly", x0, self.bar_y0, x1, w + POLY_ENDCAP)
        s.add("poly", bar_x0, self.bar_y0, bar_x1, self.bar_y1)
        s.cuts_x("licon1", bar_x0 + LICON_POLY_ENCLOSURE, bar_x1 - LICON_POLY_ENCLOSURE, self.contact_y0, LICON, LICON_SPACE)
        s.add("npc", 0, self.contact_y0 - NPC_ENCLOSURE, self.diff_x1, self.contact_y1 + NPC_ENCLOSURE)
        li_overhang = LI_LICON_ENCLOSURE - LICON_POLY_ENCLOSURE
        if self.dummy:
            s.add("li1", LICON_DIFF_ENCLOSURE, self.contact_y0, self.diff_x1 - LICON_DIFF_ENCLOSURE, self.contact_y1)
        else:
            s.add("li1", bar_x0 - li_overhang, self.contact_y0, bar_x1 + li_overhang, self.contact_y1)
            s.cuts_x("mcon", bar_x0 + M1_MCON_ENCLOSURE_END, bar_x1 - M1_MCON_ENCLOSURE_END, self.contact_y0, MCON, MCON_SPACE)
            s.add("met1", bar_x0, self.gate_strap_y0, bar_x1, self.gate_strap_y1)

        # sources and drains
        for index in range(self.fingers + 1):
            x0 = self.sd_x(index)[0] + LICON_DIFF_ENCLOSURE
            s.cuts_y("licon1", LICON_DIFF_ENCLOSURE, w - LICON_DIFF_ENCLOSURE, x0, LICON, LICON_SPACE)
            li_y0 = self.contact_y0 if self.dummy else self.sd_li_y0
            s.add("li1", x0, li_y0, x0 + LICON, self.sd_li_y1)
            if not self.dummy:
                s.cuts_y("mcon", LICON_DIFF_ENCLOSURE, w - LICON_DIFF_ENCLOSURE, x0, MCON, MCON_SPACE)
                s.add("met1", x0 - M1_MCON_ENCLOSURE, 0, x0 + LICON + M1_MCON_ENCLOSURE, w)

        # implants and wells
        implant = "nsdm" if kind == "n" else "psdm"
        s.add(implant, -IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE, self.diff_x1 + IMPLANT_ENCLOSURE, w + IMPLANT_ENCLOSURE)
        low = min(self.bar_y0, self.contact_y0 - NPC_ENCLOSURE)
        if kind == "n":
            s.add("hvntm", -HVNTM_ENCLOSURE, -HVNTM_ENCLOSURE, self.diff_x1 + HVNTM_ENCLOSURE, w + HVNTM_ENCLOSURE)
            s.add("hvi", -HVI_ENCLOSURE, low - HVI_ENCLOSURE, self.diff_x1 + HVI_ENCLOSURE, w + HVI_ENCLOSURE)
        else:
            s.add("nwell", -NWELL_ENCLOSURE, low - NWELL_ENCLOSURE, self.diff_x1 + NWELL_ENCLOSURE, w + NWELL_ENCLOSURE)
            s.add("hvi", -NWELL_ENCLOSURE, low - NWELL_ENCLOSURE, self.diff_x1 + NWELL_ENCLOSURE, w + NWELL_ENCLOSURE)
        return s

    def pins(self):
        if self.dummy:
            return {}
        pins = {}
        for index in range(self.fingers + 1):
            x0 = self.sd_x(index)[0] + LICON_DIFF_ENCLOSURE - M1_MCON_ENCLOSURE
            pins[f"{self.sd_net(index)}{index}"] = _pin(x0, 0, x0 + STRAP_M1_WIDTH, self.w, self.sd_net(index))
        x0, x1 = self.gate_x(0)[0], self.gate_x(self.fingers - 1)[1]
        pins["G"] = _pin(x0, self.gate_strap_y0, x1, self.gate_strap_y1, "G")
        return pins


def mos_template(device, w, l, fingers, dummy=False):
    """laygo2 template of a thick-oxide device; w and l in nm, origin at the diffusion's lower left."""
    geometry = Mos(device, w, l, fingers, dummy)
    role = "dummy" if dummy else "mos"
    cellname = f"{geometry.kind}{role}_w{w}_l{l}_f{fingers}"

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        return _virtual(cellname, geometry.shapes(), geometry.pins(), name, transform, [geometry.unit, 0])

    return lo.UserDefinedTemplate(
        bbox_func=lambda params=None: geometry.shapes().bbox(),
        pins_func=lambda params=None: geometry.pins(),
        generate_func=generate,
        name=cellname,
    )


# TAPS AND RINGS


def _ring_rects(s, layer, x0, y0, x1, y1, width):
    """A closed ring of `layer` whose band, `width` wide, is centred on the given rectangle."""
    half = width // 2
    s.add(layer, x0 - half, y0 - half, x1 + half, y0 + width - half)
    s.add(layer, x0 - half, y1 - half, x1 + half, y1 + width - half)
    s.add(layer, x0 - half, y0 - half, x0 + width - half, y1 + width - half)
    s.add(layer, x1 - half, y0 - half, x1 + width - half, y1 + width - half)


def _cover(s, kind, x0, y0, x1, y1):
    """Implant, hvi and, for an n-well tap, the well around a tap area."""
    implant = "psdm" if kind == "p" else "nsdm"
    s.add(implant, x0 - IMPLANT_ENCLOSURE, y0 - IMPLANT_ENCLOSURE, x1 + IMPLANT_ENCLOSURE, y1 + IMPLANT_ENCLOSURE)
    if kind == "p":
        s.add("hvi", x0 - HVI_ENCLOSURE, y0 - HVI_ENCLOSURE, x1 + HVI_ENCLOSURE, y1 + HVI_ENCLOSURE)
    else:
        s.add("nwell", x0 - NWELL_ENCLOSURE, y0 - NWELL_ENCLOSURE, x1 + NWELL_ENCLOSURE, y1 + NWELL_ENCLOSURE)
        s.add("hvi", x0 - NWELL_ENCLOSURE, y0 - NWELL_ENCLOSURE, x1 + NWELL_ENCLOSURE, y1 + NWELL_ENCLOSURE)


def tap_shapes(kind, length):
    """A horizontal tap of `length` nm, centred on (0, 0): p+ in the substrate or n+ in its n-well."""
    if kind not in ("p", "n"):
        raise ValueError(f"tap kind must be p or n, not {kind!r}")
    s = Shapes()
    x0, x1 = -snap_up(length / 2), snap_up(length / 2)
    y0, y1 = -(TAP_WIDTH // 2), TAP_WIDTH - TAP_WIDTH // 2
    y = (y0 + y1) // 2 - LICON // 2
    s.add("tap", x0, y0, x1, y1)
    s.cuts_x("licon1", x0 + LICON_TAP_ENCLOSURE, x1 - LICON_TAP_ENCLOSURE, y, LICON, LICON_SPACE)
    s.cuts_x("mcon", x0 + LICON_TAP_ENCLOSURE, x1 - LICON_TAP_ENCLOSURE, y, MCON, MCON_SPACE)
    s.add("li1", x0 + LICON_TAP_ENCLOSURE - LI_LICON_ENCLOSURE, y, x1 - LICON_TAP_ENCLOSURE + LI_LICON_ENCLOSURE, y + LI_WIDTH)
    s.add("met1", x0 + LICON_TAP_ENCLOSURE - M1_MCON_ENCLOSURE_END, y - M1_MCON_ENCLOSURE, x1 - LICON_TAP_ENCLOSURE + M1_MCON_ENCLOSURE_END, y + LI_WIDTH + M1_MCON_ENCLOSURE)
    _cover(s, kind, x0, y0, x1, y1)
    return s


def tap_template(kind, length):
    s = tap_shapes(kind, length)
    cellname = f"{kind}tap_{length}"

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        return _virtual(cellname, s, {}, name, transform, [0, 0])

    return lo.UserDefinedTemplate(bbox_func=lambda params=None: s.bbox(), pins_func=lambda params=None: {}, generate_func=generate, name=cellname)


class Ring:
    """A closed guard ring whose tap band is centred on the rectangle (x0, y0)-(x1, y1).

    kind "p" is a p+ substrate ring, kind "n" an n+ ring with the n-well that it
    ties, which covers everything inside.
    """

    def __init__(self, kind, x0, y0, x1, y1):
        if kind not in ("p", "n"):
            raise ValueError(f"ring kind must be p or n, not {kind!r}")
        for value in (x0, y0, x1, y1):
            if value % GRID_NM:
                raise ValueError(f"ring edge {value} nm is off the {GRID_NM} nm grid")
        self.kind = kind
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1

    @property
    def hole(self):
        half = TAP_WIDTH // 2
        return self.x0 + TAP_WIDTH - half, self.y0 + TAP_WIDTH - half, self.x1 - half, self.y1 - half

    @property
    def outer(self):
        half = TAP_WIDTH // 2
        return self.x0 - half, self.y0 - half, self.x1 + TAP_WIDTH - half, self.y1 + TAP_WIDTH - half

    def shapes(self):
        s = Shapes()
        x0, y0, x1, y1 = self.x0, self.y0, self.x1, self.y1
        _ring_rects(s, "tap", x0, y0, x1, y1, TAP_WIDTH)
        _ring_rects(s, "li1", x0, y0, x1, y1, RING_LI_WIDTH)
        _ring_rects(s, "met1", x0, y0, x1, y1, RING_M1_WIDTH)

        # contacts kept clear of the corners, where the bars cross
        corner = TAP_WIDTH // 2 + LI_LICON_ENCLOSURE
        cut = LICON // 2
        for cut_layer, size, space in (("licon1", LICON, LICON_SPACE), ("mcon", MCON, MCON_SPACE)):
            s.cuts_x(cut_layer, x0 - TAP_WIDTH // 2 + corner, x1 + TAP_WIDTH // 2 - corner, y0 - cut, size, space)
            s.cuts_x(cut_layer, x0 - TAP_WIDTH // 2 + corner, x1 + TAP_WIDTH // 2 - corner, y1 - cut, size, space)
            clear = cut + space
            s.cuts_y(cut_layer, y0 + clear, y1 - clear, x0 - cut, size, space)
            s.cuts_y(cut_layer, y0 + clear, y1 - clear, x1 - cut, size, space)

        # implant band on both sides of the tap, well and hvi over the whole area
        implant = "psdm" if self.kind == "p" else "nsdm"
        _ring_rects(s, implant, x0, y0, x1, y1, TAP_WIDTH + 2 * IMPLANT_ENCLOSURE)
        ox0, oy0, ox1, oy1 = self.outer
        if self.kind == "p":
            s.add("hvi", ox0 - HVI_ENCLOSURE, oy0 - HVI_ENCLOSURE, ox1 + HVI_ENCLOSURE, oy1 + HVI_ENCLOSURE)
        else:
            s.add("nwell", ox0 - NWELL_ENCLOSURE, oy0 - NWELL_ENCLOSURE, ox1 + NWELL_ENCLOSURE, oy1 + NWELL_ENCLOSURE)
            s.add("hvi", ox0 - NWELL_ENCLOSURE, oy0 - NWELL_ENCLOSURE, ox1 + NWELL_ENCLOSURE, oy1 + NWELL_ENCLOSURE)
        return s

    def pin(self, netname):
        """The ring's met1 band along its top edge."""
        half = RING_M1_WIDTH // 2
        x0, y0 = self.x0 - half, self.y1 - half
        return _pin(x0, y0, self.x1 + RING_M1_WIDTH - half, y0 + RING_M1_WIDTH, netname, name=netname)


def ring_template(kind, x0, y0, x1, y1):
    ring = Ring(kind, x0, y0, x1, y1)
    cellname = f"{kind}ring"

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        return _virtual(cellname, ring.shapes(), {}, name, transform, [0, 0])

    return lo.UserDefinedTemplate(bbox_func=lambda params=None: ring.shapes().bbox(), pins_func=lambda params=None: {}, generate_func=generate, name=cellname)


# GRIDS


def placement_grid(l):
    """Thick-oxide rows: one column a poly pitch, rows on the manufacturing grid."""
    pitch = l + SD_WIDTH
    return lo.PlacementGrid(
        name=f"placement_mv_l{l}",
        vgrid=lo.OneDimGrid(name="mv_x", scope=[0, pitch], elements=[0]),
        hgrid=lo.OneDimGrid(name="mv_y", scope=[0, GRID_NM], elements=[0]),
    )


def routing_grid(name, l, x_offset, tracks_y):
    """met1 columns every poly pitch from x_offset, met2 rows at the given y.

    A vertical wire is a source, drain or gate strap (STRAP_M1_WIDTH); a row is a
    met2 track as wide as a via pad. Wires end at the edge of the via pad.
    """
    pitch = l + SD_WIDTH
    rows = sorted(set(int(y) for y in tracks_y))
    span = rows[-1] - rows[0] + TRACK_PITCH
    count = len(rows)
    via = via_template("via")
    CM, CMA = lo.CircularMapping, lo.CircularMappingArray
    return lo.RoutingGrid(
        name=name,
        vgrid=lo.OneDimGrid(name=f"{name}_x", scope=[0, pitch], elements=[x_offset % pitch]),
        hgrid=lo.OneDimGrid(name=f"{name}_y", scope=[rows[0], rows[0] + span], elements=rows),
        vwidth=CM([STRAP_M1_WIDTH]),
        hwidth=CM([VIA_PAD] * count),
        vextension=CM([VIA_PAD // 2]),
        hextension=CM([VIA_PAD // 2] * count),
        vlayer=CM([["met1", "drawing"]], dtype=object),
        hlayer=CM([["met2", "drawing"]] * count, dtype=object),
        pin_vlayer=CM([["met1", "pin"]], dtype=object),
        pin_hlayer=CM([["met2", "pin"]] * count, dtype=object),
        viamap=CMA(elements=np.array([[via] * count], dtype=object), dtype=object),
        primary_grid="horizontal",
        xcolor=CM([None], dtype=object),
        ycolor=CM([None] * count, dtype=object),
    )
