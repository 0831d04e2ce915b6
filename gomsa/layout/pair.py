import laygo2.object as lo
import numpy as np

from gomsa.layout import mos
from gomsa.layout.layers import GRID_NM
from gomsa.layout.mos import (
    DUMMY_FINGERS,
    HVNTM_ENCLOSURE,
    IMPLANT_ENCLOSURE,
    LI_WIDTH,
    M1_SPACE,
    NFET,
    RING_M1_WIDTH,
    SD_WIDTH,
    TRACK_PITCH,
    VIA_PAD,
    nm,
)

# row 1 above the gate channel, row 2 below it, cross-coupled
ROWS = (("A", "B", "B", "A"), ("B", "A", "A", "B"))
DRAIN = {"A": "D1", "B": "D2"}
GATE = {"A": "INP", "B": "INN"}


def _track_plan(device, w):
    """y of every met2 track and wire end, with the gate channel centred on y = 0.

    Row 1 has its gate contacts below its diffusion and row 2 is its mirror
    image, so the layout is point-symmetric with A and B exchanged. The source
    and drain tracks run outside the rows in mirrored order.
    """
    gates = {"INP": TRACK_PITCH // 2, "INN": -TRACK_PITCH // 2}
    row_y = gates["INP"] + VIA_PAD // 2 + M1_SPACE - device.gate_strap_y0
    top = row_y + w
    above = {net: top + TRACK_PITCH // 2 + index * TRACK_PITCH for index, net in enumerate(("TAIL", "D1", "D2"))}
    below = {"TAIL": -above["TAIL"], "D2": -above["D1"], "D1": -above["D2"]}
    return {
        "row_y": row_y,
        "gates": gates,
        "strap": (row_y + device.gate_row_y, -(row_y + device.gate_row_y)),
        "land": (top, -top),
        "tracks": (above, below),
    }


def build(params):
    w, l, fingers = nm(params.w), nm(params.l), params.fingers
    device = mos.Mos(NFET, w, l, fingers)
    dummy = mos.Mos(NFET, w, l, DUMMY_FINGERS, dummy=True)
    device_template = mos.mos_template(NFET, w, l, fingers)
    dummy_template = mos.mos_template(NFET, w, l, DUMMY_FINGERS, dummy=True)
    pitch = device.pitch
    segments = len(ROWS[0])
    columns = segments * fingers  # source and drain columns 0 .. columns
    plan = _track_plan(device, w)
    if plan["row_y"] % GRID_NM:
        raise ValueError(f"pair: row origin {plan['row_y']} nm is off the grid")

    design = lo.Design(name="pair", libname="gomsa")
    placement = mos.placement_grid(l)
    rows_y = [*plan["gates"].values(), *plan["strap"], *plan["land"]]
    for tracks in plan["tracks"]:
        rows_y += list(tracks.values())
    sd_grid = mos.routing_grid("sd12", l, SD_WIDTH // 2, rows_y)
    gate_grid = mos.routing_grid("gate12", l, SD_WIDTH + l // 2, rows_y)

    def row_index(y):
        return int(sd_grid.hgrid.phy2abs(y))

    # PLACEMENT
    left_dummy = -(DUMMY_FINGERS + 1)
    right_dummy = columns + 1
    for row, pattern in enumerate(ROWS):
        transform = "R0" if row == 0 else "MX"
        y = plan["row_y"] if row == 0 else -plan["row_y"]
        n = y // GRID_NM
        for index, role in enumerate(pattern):
            inst = device_template.generate(name=f"row{row + 1}_{role}{index}", transform=transform)
            design.place(inst, placement, [index * fingers, n])
        for side, column in (("left", left_dummy), ("right", right_dummy)):
            inst = dummy_template.generate(name=f"row{row + 1}_dummy_{side}", transform=transform)
            design.place(inst, placement, [column, n])

    # one implant over each whole row, so that no gap narrower than the spacing rules remains
    x0 = left_dummy * pitch
    x1 = right_dummy * pitch + dummy.diff_x1
    for y0, y1 in ((plan["row_y"], plan["row_y"] + w), (-plan["row_y"] - w, -plan["row_y"])):
        design.append(mos.rect("nsdm", x0 - IMPLANT_ENCLOSURE, y0 - IMPLANT_ENCLOSURE, x1 + IMPLANT_ENCLOSURE, y1 + IMPLANT_ENCLOSURE))
        design.append(mos.rect("hvntm", x0 - HVNTM_ENCLOSURE, y0 - HVNTM_ENCLOSURE, x1 + HVNTM_ENCLOSURE, y1 + HVNTM_ENCLOSURE))

    # SOURCES AND DRAINS
    connectors = {
        "TAIL": (left_dummy - 1, right_dummy + DUMMY_FINGERS + 1),
        "D1": (left_dummy - 2,),
        "D2": (right_dummy + DUMMY_FINGERS + 2,),
    }
    spans = []
    for row, pattern in enumerate(ROWS):
        land = row_index(plan["land"][row])
        tracks = plan["tracks"][row]
        columns_of = {net: list(connectors[net]) for net in tracks}
        for column in range(columns + 1):
            net = "TAIL" if column % 2 == 0 else DRAIN[pattern[column // fingers]]
            columns_of[net].append(column)
            design.route(grid=sd_grid, mn=[[column, land], [column, row_index(tracks[net])]], via_tag=[False, True])
        spans.append({net: _span(sd_grid, tracks[net], used) for net, used in columns_of.items()})
        for span in spans[row].values():
            design.route(grid=sd_grid, mn=span)

    # top and bottom tracks of a net meet in a met1 column outside the dummies
    above, below = plan["tracks"]
    for net, columns_at in connectors.items():
        for column in columns_at:
            design.route(grid=sd_grid, mn=[[column, row_index(above[net])], [column, row_index(below[net])]], via_tag=[True, True])

    # GATES
    # row 1 drops from the first gate of each segment, row 2 from the last, so the drops never share a column
    drops = {"INP": [], "INN": []}
    for row, pattern in enumerate(ROWS):
        strap = row_index(plan["strap"][row])
        for index, role in enumerate(pattern):
            gate = index * fingers + (0 if row == 0 else fingers - 1)
            net = GATE[role]
            drops[net].append(gate)
            design.route(grid=gate_grid, mn=[[gate, strap], [gate, row_index(plan["gates"][net])]], via_tag=[False, True])
    gate_spans = {net: _span(gate_grid, plan["gates"][net], gates) for net, gates in drops.items()}
    for span in gate_spans.values():
        design.route(grid=gate_grid, mn=span)

    # GUARD RING
    left = int(sd_grid.vgrid[connectors["D1"][0]][0])
    right = int(sd_grid.vgrid[connectors["D2"][0]][0])
    clear = VIA_PAD // 2 + M1_SPACE + RING_M1_WIDTH // 2
    top = max(above.values()) + clear
    ring = mos.Ring("p", left - clear, -top, right + clear, top)
    ring_inst = mos.ring_template("p", ring.x0, ring.y0, ring.x1, ring.y1).generate(name="guard_ring")
    design.append(ring_inst)

    # dummies tie to the ring on li, under the met1 columns
    for row in range(2):
        strap = plan["strap"][row]
        y0, y1 = strap - LI_WIDTH // 2, strap + LI_WIDTH - LI_WIDTH // 2
        inner_left = dummy.sd_x(0)[0] + left_dummy * pitch + mos.LICON_DIFF_ENCLOSURE + LI_WIDTH
        inner_right = dummy.sd_x(DUMMY_FINGERS)[0] + right_dummy * pitch + mos.LICON_DIFF_ENCLOSURE
        design.append(mos.rect("li1", ring.x0, y0, inner_left, y1))
        design.append(mos.rect("li1", inner_right, y0, ring.x1, y1))

    # PINS
    for grid, net, span in (
        (sd_grid, "D1", spans[0]["D1"]),
        (sd_grid, "D2", spans[1]["D2"]),
        (sd_grid, "TAIL", spans[0]["TAIL"]),
        (gate_grid, "INP", gate_spans["INP"]),
        (gate_grid, "INN", gate_spans["INN"]),
    ):
        design.pin(name=net, grid=grid, mn=span, netname=net)
    design.append(ring.pin("VSS"))
    _assert_clear(plan, ring, (x0, x1), dummy, pitch, l)
    return design


def _assert_clear(plan, ring, row_x, dummy, pitch, l):
    """Spacings that the plan above sets only through its track pitch and columns."""
    x0, x1 = row_x
    outer_y = plan["row_y"] + dummy.w
    hole = ring.hole
    assert pitch - SD_WIDTH == l >= max(mos.DIFF_SPACE, mos.NPC_SPACE)  # dummy to row, diff and npc
    assert min(x0 - hole[0], hole[2] - x1, hole[3] - outer_y) >= mos.DIFF_TAP_SPACE
    assert 2 * (plan["row_y"] - IMPLANT_ENCLOSURE) >= mos.IMPLANT_SPACE
    assert 2 * (plan["row_y"] - HVNTM_ENCLOSURE) >= mos.HVNTM_SPACE


def _span(grid, y, columns):
    """Ends of the met2 track at y that reaches every listed column."""
    n = int(grid.hgrid.phy2abs(y))
    return np.array([[min(columns), n], [max(columns), n]])
