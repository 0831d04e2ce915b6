from collections import Counter
import json
import math
from pathlib import Path

import klayout.db as kdb
import pytest

from gomsa import netlist, sizes
from gomsa.cells.caparray import CAPACITORS, Params, netlist_context, size_limits
from gomsa.layout import caparray as generator
from gomsa.layout import mim
from gomsa.layout.export import write_gds
from gomsa.layout.layers import gds

CASES = Path(__file__).parent / "cases"
PLAN = Path(__file__).parents[1] / "build" / "plan" / "stage1.json"
PLATES = {
    ("SUMP", "BSP"): "CSP",
    ("SUMP", "BFP"): "CFP",
    ("SUMN", "BSN"): "CSN",
    ("SUMN", "BFN"): "CFN",
    ("VSS", "VSS"): "dummy",
}


def _table(**changes):
    table = {"unit_w": 6.0, "unit_l": 6.0, "units": 8}
    table.update(changes)
    return table


# PARAMETERS


@pytest.mark.parametrize("units", [2, 8])
def test_even_unit_counts_pass(units):
    assert Params.from_table(_table(units=units)).units == units


@pytest.mark.parametrize("units", [3, 1, 0, -2])
def test_counts_without_a_common_centroid_fail(units):
    with pytest.raises(ValueError, match="common centroid"):
        Params.from_table(_table(units=units))


@pytest.mark.parametrize("units", [4.0, "8", True])
def test_count_that_is_not_a_whole_number_fails(units):
    with pytest.raises(ValueError, match="whole number"):
        Params.from_table(_table(units=units))


@pytest.mark.parametrize("key", ["unit_w", "unit_l"])
def test_unit_side_at_the_kit_limits(key):
    wmin, wmax, lmin, lmax = size_limits()
    low, high = (wmin, wmax) if key == "unit_w" else (lmin, lmax)
    name = "w" if key == "unit_w" else "l"
    assert getattr(Params.from_table(_table(**{key: low})), key) == low
    assert getattr(Params.from_table(_table(**{key: high})), key) == high
    with pytest.raises(ValueError, match=f"below {low} um.*{name}min"):
        Params.from_table(_table(**{key: round(low - 0.01, 2)}))
    with pytest.raises(ValueError, match=f"above {high} um.*{name}max"):
        Params.from_table(_table(**{key: round(high + 0.01, 2)}))


def test_limits_come_from_the_kit():
    wmin, wmax, lmin, lmax = size_limits()
    assert 0 < wmin < wmax and 0 < lmin < lmax


def test_unit_side_off_the_grid_fails():
    with pytest.raises(ValueError, match="multiple of 0.01 um"):
        Params.from_table(_table(unit_w=6.005))


@pytest.mark.parametrize("value", ["6", None, float("nan")])
def test_garbled_unit_side_fails(value):
    with pytest.raises(ValueError, match="unit_l must be a number"):
        Params.from_table(_table(unit_l=value))


@pytest.mark.parametrize("key", ["unit_w", "unit_l", "units"])
def test_missing_key_fails(key):
    table = _table()
    del table[key]
    with pytest.raises(ValueError, match=f"missing key {key}"):
        Params.from_table(table)


def test_unknown_key_fails():
    with pytest.raises(ValueError, match="unknown key unit_area"):
        Params.from_table(_table(unit_area=36.0))


def test_netlist_has_one_instance_a_unit_top_plate_first():
    text = netlist.render("caparray", netlist_context(Params.from_table(_table(unit_w=4.5, units=4))))
    assert ".subckt caparray SUMP SUMN BSP BFP BSN BFN VSS" in text
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert [line[:3] for line in devices] == [
        [f"X{name}_{unit}", top, bottom]
        for name, top, bottom in (("CSP", "SUMP", "BSP"), ("CFP", "SUMP", "BFP"),
                                  ("CSN", "SUMN", "BSN"), ("CFN", "SUMN", "BFN"))
        for unit in range(4)
    ]
    # one instance a unit, never m, so that every unit draws its own mismatch
    assert all(line[3:] == ["sky130_fd_pr__cap_mim_m3_1", "w=4.5", "l=6"] for line in devices)


# TEMPLATE AND GRIDS


def test_unit_off_the_grid_fails():
    with pytest.raises(ValueError, match="not a multiple of 10 nm"):
        mim.Unit(6005, 6000)


def test_routing_grids_use_the_via_between_their_metals():
    for vertical, horizontal, cut in (("met4", "met3", "via3"), ("met2", "met3", "via2")):
        grid = mim.routing_grid("g", [0, 1000], [0, 2000], vertical=vertical, horizontal=horizontal)
        objects = grid.route(mn=[[0, 0], [1, 0], [1, 1]], via_tag=[True, False, True])
        vias = [obj for obj in objects if hasattr(obj, "native_elements")]
        assert len(vias) == 2 and all(via.cellname == f"{cut}_1x1" for via in vias)
    with pytest.raises(ValueError, match="no via joins met2 and met4"):
        mim.routing_grid("g", [0], [0], vertical="met2", horizontal="met4")


# STRUCTURE OF THE GENERATED GDS
# Each capm is named by the nets it touches: its top net through via3 on capm
# to met4, its bottom net through the met3 plate under it. Both are traced
# from the labels in the GDS, not taken from the generator's placement map.


def _units(path):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

    def layer(name, purpose="drawing"):
        return l2n.make_layer(layout.layer(*gds((name, purpose))), f"{name}_{purpose}")

    capm, met3, via3, met4 = layer("capm"), layer("met3"), layer("via3"), layer("met4")
    via3_plate, via3_capm = via3 - capm, via3 & capm
    l2n.register(via3_plate, "via3_plate")
    l2n.register(via3_capm, "via3_capm")
    labels = {}
    for metal, region in (("met3", met3), ("met4", met4)):
        labels[metal] = l2n.make_text_layer(layout.layer(*gds((metal, "label"))), f"{metal}_text")
        l2n.connect(region)
        l2n.connect(region, labels[metal])
    l2n.connect(capm)
    l2n.connect(met3, via3_plate)
    l2n.connect(via3_plate, met4)
    l2n.connect(capm, via3_capm)
    l2n.connect(via3_capm, met4)
    l2n.extract_netlist()

    units = []
    for polygon in capm.each():
        centre = polygon.bbox().center()
        nets = [l2n.probe_net(region, centre) for region in (capm, met3)]
        units.append((centre.x, centre.y, PLATES.get(tuple(net.name if net else None for net in nets), "open")))
    return units


@pytest.fixture(scope="module", params=["plan", CASES / "caparray_4um.toml", "smallest"])
def built(request, tmp_path_factory):
    if request.param == "smallest":
        wmin, _wmax, lmin, _lmax = size_limits()
        params = Params.from_table({"unit_w": wmin, "unit_l": lmin, "units": 2})
    elif request.param == "plan":
        params = Params.from_table(json.loads(PLAN.read_text())["caparray"])
    else:
        params = Params.from_table(sizes.cell_table(sizes.load(request.param), "caparray"))
    path = tmp_path_factory.mktemp("caparray") / "caparray.gds"
    write_gds(generator.build(params), path, "caparray")
    return params, _units(path)


def _places(units):
    xs = sorted({x for x, _y, _name in units})
    ys = sorted({y for _x, y, _name in units})
    return {(ys.index(y), xs.index(x)): name for x, y, name in units}, len(ys), len(xs)


def test_unit_count_is_four_capacitors_and_a_ring(built):
    params, units = built
    places, rows, columns = _places(units)
    ring = 2 * rows + 2 * columns - 4
    assert len(units) == rows * columns == len(places)
    assert len(units) == len(CAPACITORS) * params.units + ring
    counts = Counter(name for _x, _y, name in units)
    assert counts == {**{name: params.units for name in CAPACITORS}, "dummy": ring}


def test_dummy_ring_is_complete(built):
    _params, units = built
    places, rows, columns = _places(units)
    for (row, column), name in places.items():
        on_ring = row in (0, rows - 1) or column in (0, columns - 1)
        assert (name == "dummy") == on_ring, f"place {row},{column} holds {name}"


def test_every_centroid_is_the_array_centre(built):
    params, units = built
    count = len(units)
    centre_x = sum(x for x, _y, _name in units)
    centre_y = sum(y for _x, y, _name in units)
    for capacitor in CAPACITORS:
        mine = [(x, y) for x, y, name in units if name == capacitor]
        assert sum(x for x, _y in mine) * count == centre_x * params.units, capacitor
        assert sum(y for _x, y in mine) * count == centre_y * params.units, capacitor


def test_every_capacitor_is_spread_over_the_array(built):
    params, units = built
    places, rows, columns = _places(units)
    for capacitor in CAPACITORS:
        quadrants = {(2 * row >= rows, 2 * column >= columns) for (row, column), name in places.items() if name == capacitor}
        assert len(quadrants) == min(4, params.units), capacitor


def test_placement_map_agrees_with_the_gds(built):
    params, units = built
    places, _rows, _columns = _places(units)
    assert generator.placement(params) == places


@pytest.mark.parametrize("unit_w, unit_l", [(6.0, 30.0), (30.0, 6.0)])
def test_floorplan_takes_the_shape_nearest_square(unit_w, unit_l):
    params = Params.from_table({"unit_w": unit_w, "unit_l": unit_l, "units": 8})
    chosen = generator.Floorplan.of(params)
    candidates = [generator.Floorplan(chosen.w, chosen.l, rows, 32 // rows) for rows in (2, 4, 8, 16)]
    score = {(plan.rows, plan.columns): abs(math.log(plan.extent[0] / plan.extent[1])) for plan in candidates}
    assert score[(chosen.rows, chosen.columns)] == min(score.values())
    # tall units go into more columns than rows, wide units the other way
    assert (chosen.columns > chosen.rows) == (unit_l > unit_w)
