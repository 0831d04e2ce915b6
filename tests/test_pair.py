from pathlib import Path

import klayout.db as kdb
import pytest

from gomsa import sizes
from gomsa.cells.pair import Params, netlist_context
from gomsa.layout import pair
from gomsa.layout.export import write_gds
from gomsa.layout.layers import gds
from gomsa.layout.mos import DUMMY_FINGERS
from gomsa.netlist import render

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
GOOD = {"w": 5.0, "l": 1.0, "fingers": 2}


def sized(**changes):
    table = dict(GOOD)
    table.update(changes)
    return table


# PARAMETERS


def test_l_below_minimum_fails():
    with pytest.raises(ValueError, match=r"l = 0.45 um is below 0.5 um"):
        Params.from_table(sized(l=0.45))


def test_l_at_minimum_passes():
    assert Params.from_table(sized(l=0.5)).l == 0.5


def test_odd_fingers_fail():
    with pytest.raises(ValueError, match="fingers = 3 must be even"):
        Params.from_table(sized(fingers=3))


@pytest.mark.parametrize("fingers", [2, 4])
def test_even_fingers_pass(fingers):
    assert Params.from_table(sized(fingers=fingers)).fingers == fingers


@pytest.mark.parametrize("w", [0, -1.0])
def test_non_positive_w_fails(w):
    with pytest.raises(ValueError, match="must be positive"):
        Params.from_table(sized(w=w))


def test_missing_key_fails():
    table = sized()
    del table["fingers"]
    with pytest.raises(ValueError, match="missing key fingers"):
        Params.from_table(table)


def test_unknown_key_fails():
    with pytest.raises(ValueError, match="unknown key nf"):
        Params.from_table(sized(nf=2))


def test_text_for_a_number_fails():
    with pytest.raises(ValueError, match="w must be a number"):
        Params.from_table(sized(w="5u"))


# SIZES FILE


def test_sizes_with_unknown_kit_fail():
    with pytest.raises(sizes.SizesError, match="kit 'nokit' has no technology"):
        sizes.load(CASES / "sizes_nokit.toml")


def test_placeholder_sizes_give_params():
    path = ROOT / "specs" / "placeholders.toml"
    params = Params.from_table(sizes.cell_table(sizes.load(path), "pair", path))
    assert params == Params(w=5.0, l=1.0, fingers=2)


# NETLIST


def test_netlist_has_two_devices_of_four_segments():
    text = render("pair", netlist_context(Params.from_table(sized(fingers=4))))
    lines = [line.split() for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0] == [".subckt", "pair", "D1", "D2", "INP", "INN", "TAIL", "VSS"]
    assert lines[1] == ["XM1", "D1", "INP", "TAIL", "VSS", "sky130_fd_pr__nfet_g5v0d10v5", "W=5", "L=1", "m=16"]
    assert lines[2] == ["XM2", "D2", "INN", "TAIL", "VSS", "sky130_fd_pr__nfet_g5v0d10v5", "W=5", "L=1", "m=16"]


# LAYOUT READ BACK FROM GDS


class Readback:
    """Gates, diffusions and nets of a written GDS, traced through its own layers."""

    def __init__(self, path):
        self.layout = kdb.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.top_cell()
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.cell, []))
        get = self.layer
        self.diff, self.tap, self.poly = get("diff"), get("tap"), get("poly")
        self.gates = self.poly & self.diff
        self.sd = self.diff - self.poly
        self.l2n.register(self.gates, "gates")
        self.l2n.register(self.sd, "sd")
        conductors = [self.poly, self.sd, self.tap] + [get(name) for name in ("licon1", "li1", "mcon", "met1", "via", "met2")]
        for conductor in conductors:
            self.l2n.connect(conductor)
        for lower, upper in zip(conductors[3:], conductors[4:]):
            self.l2n.connect(lower, upper)
        for contacted in conductors[:3]:
            self.l2n.connect(contacted, conductors[3])
        for metal, index in (("met1", 6), ("met2", 8)):
            text = self.l2n.make_text_layer(self.layout.layer(*gds((metal, "label"))), f"{metal}_label")
            self.l2n.connect(conductors[index], text)
        self.l2n.extract_netlist()

    def layer(self, name):
        return self.l2n.make_layer(self.layout.layer(*gds(name)), name)

    def net(self, layer, point):
        dbu = self.layout.dbu
        net = self.l2n.probe_net(layer, kdb.DPoint(point.x * dbu, point.y * dbu))
        return net.expanded_name() if net else None

    def rows(self, region):
        """Polygons of the upper and the lower row, each from left to right."""
        polygons = [polygon for polygon in region.merged().each()]
        upper = sorted((p for p in polygons if p.bbox().center().y > 0), key=lambda p: p.bbox().left)
        lower = sorted((p for p in polygons if p.bbox().center().y < 0), key=lambda p: p.bbox().left)
        return upper, lower

    def gate_nets(self):
        return [[self.net(self.poly, p.bbox().center()) for p in row] for row in self.rows(self.gates)]

    def sd_nets(self):
        return [[self.net(self.sd, p.bbox().center()) for p in row] for row in self.rows(self.sd)]


@pytest.fixture(scope="module", params=[2, 4], ids=["fingers2", "fingers4"])
def readback(request, tmp_path_factory):
    fingers = request.param
    path = tmp_path_factory.mktemp(f"pair{fingers}") / "pair.gds"
    write_gds(pair.build(Params.from_table(sized(fingers=fingers))), path, "pair")
    return fingers, Readback(path)


def expected_row(first, second, fingers, dummy="VSS"):
    segments = [first, second, second, first]
    return [dummy] * DUMMY_FINGERS + [net for net in segments for _ in range(fingers)] + [dummy] * DUMMY_FINGERS


def test_device_count(readback):
    fingers, gds_file = readback
    per_row = 4 * fingers + 2 * DUMMY_FINGERS
    assert [len(row) for row in gds_file.rows(gds_file.gates)] == [per_row, per_row]


def test_gates_are_abba_over_baab(readback):
    fingers, gds_file = readback
    upper, lower = gds_file.gate_nets()
    assert upper == expected_row("INP", "INN", fingers)
    assert lower == expected_row("INN", "INP", fingers)


def test_sources_shared_and_drains_follow_their_gates(readback):
    fingers, gds_file = readback
    for row, (first, second) in zip(gds_file.sd_nets(), (("D1", "D2"), ("D2", "D1"))):
        active = row[2 * DUMMY_FINGERS : -2 * DUMMY_FINGERS]
        assert active[0::2] == ["TAIL"] * (2 * fingers + 1)
        drains = [first, second, second, first]
        assert active[1::2] == [net for net in drains for _ in range(fingers // 2)]


def test_dummies_at_both_ends_on_own_diffusion_tied_to_vss(readback):
    fingers, gds_file = readback
    for diffusions, sd_nets in zip(gds_file.rows(gds_file.diff), gds_file.sd_nets()):
        assert len(diffusions) == 3
        left, middle, right = diffusions
        assert left.bbox().right < middle.bbox().left and middle.bbox().right < right.bbox().left
        ends = sd_nets[: 2 * DUMMY_FINGERS] + sd_nets[-2 * DUMMY_FINGERS :]
        assert ends == ["VSS"] * len(ends)


def test_guard_ring_closed_around_everything(readback):
    _, gds_file = readback
    rings = list(gds_file.tap.merged().each())
    assert len(rings) == 1
    assert rings[0].holes() == 1
    hole = kdb.Polygon(list(rings[0].each_point_hole(0)))
    assert (gds_file.diff - kdb.Region(hole)).is_empty()
    assert gds_file.net(gds_file.tap, rings[0].bbox().p1 + kdb.Vector(10, 10)) == "VSS"


def test_drawing_point_symmetric(readback):
    # turned by 180 degrees the drawing is unchanged, and ABBA over BAAB maps A onto B
    _, gds_file = readback
    centre = gds_file.cell.bbox().center()
    turn = kdb.Trans(2, False, 2 * centre.x, 2 * centre.y)
    for name in ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2"):
        region = kdb.Region(gds_file.cell.begin_shapes_rec(gds_file.layout.layer(*gds(name)))).merged()
        assert (region ^ region.transformed(turn)).is_empty(), name


def test_every_port_labelled_on_metal(readback):
    _, gds_file = readback
    labels = set()
    for metal in ("met1", "met2"):
        shapes = gds_file.cell.shapes(gds_file.layout.layer(*gds((metal, "label"))))
        labels |= {shape.text.string for shape in shapes.each() if shape.is_text()}
    assert labels == {"D1", "D2", "INP", "INN", "TAIL", "VSS"}
