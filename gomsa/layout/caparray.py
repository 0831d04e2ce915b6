"""Common-centroid MIM array of Cs and Cf for both sides, with a ring of dummy units."""

from dataclasses import dataclass
import math

import laygo2.object as lo
import numpy as np

from gomsa.cells.caparray import CAPACITORS
from gomsa.layout import mim
from gomsa.layout.mim import WIRE, WIRE_PITCH, rect

DUMMY = "dummy"
TOP = {"CSP": "SUMP", "CFP": "SUMP", "CSN": "SUMN", "CFN": "SUMN", DUMMY: "VSS"}
BOTTOM = {"CSP": "BSP", "CFP": "BFP", "CSN": "BSN", "CFN": "BFN", DUMMY: "VSS"}
SWAP = {"CSP": "CSN", "CSN": "CSP", "CFP": "CFN", "CFN": "CFP"}

# Spines of the bottom-plate nets beside the array, innermost first. The
# sampling nets close over the top of the array and the feedback nets under it,
# each in a U whose level follows the spine order.
SPINES = ("BSP", "BFN", "BSN", "BFP")
EXITS = {"top": ("BSP", "BSN"), "bottom": ("BFN", "BFP")}

# CHANNELS
# A vertical channel holds two met4 top-plate tracks, a horizontal channel two
# met3 bottom-plate tracks that keep the capm.11 distance from every capm.
TRACK_GAP_MET3 = max(mim.CAPM_MET3_SPACE, mim.CAPM_MET3_ENCLOSURE + mim.MET3_WIDE_SPACE)
TRACK_GAP_MET4 = mim.MET4_WIDE_SPACE  # the top contact lies inside capm

# SUMP and SUMN share every vertical channel. Their tracks are held 1.2 um
# apart, and the bottom-plate exits 1.2 um off the summing-node spines, to keep
# the SUMP-SUMN coupling and the Cs/Cf imbalance of the wiring small.
SUM_TRACK_SPACE = 4 * mim.MET4_SPACE
EXIT_GAP = 4 * mim.MET4_SPACE

VERTICAL_CHANNEL = max(
    2 * TRACK_GAP_MET4 + 2 * WIRE + SUM_TRACK_SPACE,
    mim.CAPM_PLATE_SPACE + 2 * mim.CAPM_MET3_ENCLOSURE,
    mim.CAPM_SPACE,
)
HORIZONTAL_CHANNEL = max(
    2 * TRACK_GAP_MET3 + 2 * WIRE + mim.MET3_SPACE,
    mim.CAPM_PLATE_SPACE + 2 * mim.CAPM_MET3_ENCLOSURE,
    mim.CAPM_SPACE,
)
OUTER = TRACK_GAP_MET3 + WIRE // 2  # first wire outside the ring, centre to capm


def pattern(rows, columns):
    """Capacitor of each core place, rows bottom up.

    The lower-left quadrant alternates Cs and Cf in a checkerboard and the side
    by row. The other quadrants follow from it: a point reflection keeps the
    capacitor and a reflection about the vertical axis swaps P and N, so every
    capacitor has point-symmetric pairs and the two sides mirror each other.
    """
    if rows % 2 or columns % 2:
        raise ValueError(f"caparray: a {rows}x{columns} core has no quadrants")
    grid = [[None] * columns for _ in range(rows)]
    for row in range(rows // 2):
        for column in range(columns // 2):
            kind = "S" if (row + column) % 2 == 0 else "F"
            side = "P" if row % 2 == 0 else "N"
            name = f"C{kind}{side}"
            grid[row][column] = name
            grid[row][columns - 1 - column] = SWAP[name]
            grid[rows - 1 - row][columns - 1 - column] = name
            grid[rows - 1 - row][column] = SWAP[name]
    return grid


@dataclass(frozen=True)
class Floorplan:
    w: int  # nm, unit side along x
    l: int  # nm, unit side along y
    rows: int  # core rows
    columns: int  # core columns

    @classmethod
    def of(cls, params):
        w, l = params.unit_w_nm, params.unit_l_nm
        count = len(CAPACITORS) * params.units
        best = None
        for rows in range(2, count + 1, 2):
            if count % rows or (count // rows) % 2:
                continue
            plan = cls(w, l, rows, count // rows)
            width, height = plan.extent
            score = abs(math.log(width / height))
            if best is None or score < best[0]:
                best = (score, plan)
        return best[1]

    @property
    def pitch_x(self):
        return self.w + VERTICAL_CHANNEL

    @property
    def pitch_y(self):
        return self.l + HORIZONTAL_CHANNEL

    @property
    def extent(self):
        """Width and height of the capm ring, outer edge to outer edge."""
        return (self.columns + 1) * self.pitch_x + self.w, (self.rows + 1) * self.pitch_y + self.l

    def origin(self, row, column):
        """Lower-left corner of capm at a place; row and column count the ring as 0."""
        return column * self.pitch_x, row * self.pitch_y

    def unit_centre(self, row, column):
        x, y = self.origin(row, column)
        return x + self.w // 2, y + self.l // 2

    def places(self):
        """Capacitor name (or dummy) of every place, ring included."""
        core = pattern(self.rows, self.columns)
        result = {}
        for row in range(self.rows + 2):
            for column in range(self.columns + 2):
                ring = row in (0, self.rows + 1) or column in (0, self.columns + 1)
                result[row, column] = DUMMY if ring else core[row - 1][column - 1]
        return result

    def short_side(self, row, column):
        """Side on which a dummy ties its plates together, always away from the core."""
        if row == 0:
            return "south"
        if row == self.rows + 1:
            return "north"
        return "west" if column == 0 else "east"

    def channel_track(self, row, upper):
        """Centre of a met3 track in the horizontal channel below place row `row`."""
        if upper:
            return row * self.pitch_y - TRACK_GAP_MET3 - WIRE // 2
        return (row - 1) * self.pitch_y + self.l + TRACK_GAP_MET3 + WIRE // 2

    def column_track(self, column, east):
        """Centre of a met4 track in the vertical channel west of place column `column`."""
        if east:
            return column * self.pitch_x - TRACK_GAP_MET4 - WIRE // 2
        return (column - 1) * self.pitch_x + self.w + TRACK_GAP_MET4 + WIRE // 2

    def spine(self, net, side):
        index = SPINES.index(net)
        left = -OUTER - index * WIRE_PITCH
        return left if side == "left" else self.extent[0] - left

    def exit_level(self, net):
        for edge, nets in EXITS.items():
            if net in nets:
                _width, height = self.extent
                step = EXIT_GAP + WIRE + nets.index(net) * WIRE_PITCH
                return edge, (height + OUTER + step if edge == "top" else -OUTER - step)
        raise KeyError(net)


def placement(params):
    """Placement map {(row, column): capacitor or dummy} with the ring in row and column 0."""
    return Floorplan.of(params).places()


class _Router:
    def __init__(self, design):
        self.design = design
        self.count = 0

    def add(self, obj, prefix):
        self.count += 1
        obj.name = f"{prefix}{self.count}"
        self.design.append(obj)

    def rect(self, layer, left, bottom, right, top, prefix="W"):
        self.add(rect(layer, *(int(v) for v in (min(left, right), min(bottom, top), max(left, right), max(bottom, top)))), prefix)

    def route(self, grid, points, via_tag=None):
        index = [grid.phy2abs[np.array(point)] for point in points]
        objects = grid.route(mn=index, via_tag=via_tag)
        for obj in objects if isinstance(objects, list) else [objects]:
            self.add(obj, "R")
        return objects

    def pin(self, net, layer, xy):
        xy = np.array(xy, dtype=int)
        self.design.append(lo.Pin(xy=xy, layer=[layer, "pin"], netname=net, name=net))


def build(params):
    plan = Floorplan.of(params)
    places = plan.places()
    template = mim.unit_template(plan.w, plan.l)
    unit = mim.Unit(plan.w, plan.l)
    design = lo.Design(name="caparray", libname="gomsa")
    router = _Router(design)
    _width, height = plan.extent
    half = WIRE // 2
    last_row, last_column = plan.rows + 1, plan.columns + 1

    # UNITS
    for (row, column), name in places.items():
        unit_params = {"short": plan.short_side(row, column)} if name == DUMMY else None
        inst = template.generate(name=f"U{row}_{column}", params=unit_params)
        inst.xy = np.array(plan.origin(row, column))
        design.append(inst)

    # DUMMY RING
    # Ring rows join on met3 and ring columns on met4, so the channel tracks
    # cross the ring on the other metal.
    plate_left, _bottom, plate_right, _top = unit.plate
    contact_left, contact_bottom, contact_right, contact_top = unit.contact
    for row in (0, last_row):
        for column in range(last_column):
            x, y = plan.origin(row, column)
            router.rect("met3", x + plate_right, y + plan.l // 2 - half, x + plan.pitch_x + plate_left, y + plan.l // 2 + half, "RING")
    for column in (0, last_column):
        for row in range(last_row):
            x, y = plan.origin(row, column)
            router.rect("met4", x + plan.w // 2 - half, y + contact_top, x + plan.w // 2 + half, y + plan.pitch_y + contact_bottom, "RING")
    x, y = plan.origin(0, 0)
    router.pin("VSS", "met3", [[x + plate_right, y + plan.l // 2 - half], [x + plan.pitch_x + plate_left, y + plan.l // 2 + half]])

    # BOTTOM PLATES
    # Cs units drop to the upper track of the channel below, Cf units rise to
    # the lower track of the channel above, so no tab crosses a track.
    tracks = {}
    for (row, column), name in places.items():
        if name == DUMMY:
            continue
        x, y = plan.unit_centre(row, column)
        side = "left" if column <= plan.columns // 2 else "right"
        if name in ("CSP", "CSN"):
            track_row, upper, start = row, True, plan.origin(row, column)[1] + unit.plate[1]
        else:
            track_row, upper, start = row + 1, False, plan.origin(row, column)[1] + unit.plate[3]
        track_y = plan.channel_track(track_row, upper)
        router.rect("met3", x - half, start, x + half, track_y + (-half if upper else half), "TAB")
        key = (track_row, upper, side)
        net, xs = tracks.setdefault(key, (BOTTOM[name], []))
        if net != BOTTOM[name]:
            raise AssertionError(f"caparray: track {key} holds {net} and {BOTTOM[name]}")
        xs.append(x)

    spine_ends = {}
    exits = {net: plan.exit_level(net) for net in SPINES}
    grid_xs = {plan.spine(net, side) for net in SPINES for side in ("left", "right")}
    grid_xs |= {x for _net, xs in tracks.values() for x in xs}
    grid_ys = {plan.channel_track(row, upper) for row, upper, _side in tracks} | {level for _edge, level in exits.values()}
    bottom_grid = mim.routing_grid("caparray_m3m4", grid_xs, grid_ys)
    for (row, upper, side), (net, xs) in sorted(tracks.items()):
        y = plan.channel_track(row, upper)
        spine_x = plan.spine(net, side)
        far = max(xs) if side == "left" else min(xs)
        router.route(bottom_grid, [(spine_x, y), (far, y)], via_tag=[True, False])
        ends = spine_ends.setdefault((net, side), [y, y])
        ends[0], ends[1] = min(ends[0], y), max(ends[1], y)
    for (net, side), (low, high) in sorted(spine_ends.items()):
        _edge, level = exits[net]
        x = plan.spine(net, side)
        router.route(bottom_grid, [(x, min(low, level)), (x, max(high, level))])
    for net, (_edge, level) in exits.items():
        left, right = plan.spine(net, "left"), plan.spine(net, "right")
        router.route(bottom_grid, [(left, level), (right, level)], via_tag=[True, True])
        router.pin(net, "met3", [[left, level - half], [right, level + half]])

    # TOP PLATES
    # P units reach west and N units east, so each vertical channel holds SUMN
    # on its west track and SUMP on its east track.
    columns = {}
    for (row, column), name in places.items():
        if name == DUMMY:
            continue
        _x, y = plan.unit_centre(row, column)
        origin_x = plan.origin(row, column)[0]
        if TOP[name] == "SUMP":
            track_column, east, start = column, True, origin_x + contact_left
        else:
            track_column, east, start = column + 1, False, origin_x + contact_right
        track_x = plan.column_track(track_column, east)
        router.rect("met4", start, y - half, track_x + (-half if east else half), y + half, "TAB")
        columns.setdefault((track_column, east, TOP[name]), []).append(y)

    # SUMP gathers above the array and SUMN below it, a mirror image in y.
    top_exit = {"SUMP": height + OUTER, "SUMN": -OUTER}
    top_xs = [plan.column_track(column, east) for column, east, _net in columns]
    top_grid = mim.routing_grid("caparray_m4", top_xs, set(top_exit.values()) | {y for ys in columns.values() for y in ys}, horizontal="met4")
    spans = {}
    for (column, east, net), ys in sorted(columns.items()):
        x = plan.column_track(column, east)
        far = min(ys) if net == "SUMP" else max(ys)
        router.route(top_grid, [(x, far), (x, top_exit[net])])
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, (low, high) in spans.items():
        y = top_exit[net]
        router.route(top_grid, [(low, y), (high, y)])
        router.pin(net, "met4", [[low - half, y - half], [high + half, y + half]])

    return design
