import math
from pathlib import Path

import numpy as np
import pytest

from gomsa.tables.table import DENSITY_FLOOR, FIGURES, OutOfGrid, Table, TableError, read_csv, write_csv

CASES = Path(__file__).parent / "cases" / "tables"


def test_good_table_loads():
    table = read_csv(CASES / "good.csv")
    assert table.device == "sky130_fd_pr__nfet_g5v0d10v5"
    assert table.temperature == 27
    assert list(table.axes["vgs"]) == [0.8, 1.0, 1.2]
    assert table.values.shape == (2, 2, 2, 3, len(FIGURES))


@pytest.mark.parametrize("case, message", [
    ("missing_column", "header lacks column cgd_f"),
    ("wrong_header", "header lacks column id_a"),
    ("nan", "line 12: gm_s is nan"),
    ("duplicated_point", "line 14: duplicated grid point"),
    ("unsorted_point", "line 10: grid point out of order"),
    ("missing_point", "23 rows, but the axes span 24 grid points"),
    ("negative_current", "line 9: id_a is -1e-06, not positive"),
    ("negative_gm", "line 11: gm_s is -2e-06, negative"),
    ("zero_gds", "line 13: gds_s is 0, not positive"),
    ("text_field", "line 8 holds a field that is not a number"),
    ("short_row", "line 8 has 13 fields"),
    ("no_temperature", "no temperature_c"),
    ("no_rows", "no data rows"),
])
def test_garbled_table_fails(case, message):
    with pytest.raises(TableError, match=message):
        read_csv(CASES / f"{case}.csv")


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="table not found"):
        read_csv(tmp_path / "none.csv")


def test_columns_out_of_order_fail(tmp_path):
    lines = (CASES / "good.csv").read_text().splitlines()
    header = lines[5].split(",")
    header[4], header[5] = header[5], header[4]
    lines[5] = ",".join(header)
    path = tmp_path / "swapped.csv"
    path.write_text("\n".join(lines))
    with pytest.raises(TableError, match="out of order"):
        read_csv(path)


def test_write_then_read_gives_the_same_table(tmp_path):
    table = read_csv(CASES / "good.csv")
    path = write_csv(tmp_path / "copy.csv", table.metadata, table.axes, table.values)
    again = read_csv(path)
    assert np.allclose(again.values, table.values, rtol=1e-6)
    for name in table.axes:
        assert np.array_equal(again.axes[name], table.axes[name])


# LOOKUPS ON THE SMALL TABLE

def test_grid_point_returns_stored_values():
    table = read_csv(CASES / "good.csv")
    figures = table.lookup(l=1.0, vgs=1.0, vds=0.5, vsb=0.5)
    stored = table.values[1, 1, 0, 1]
    for index, name in enumerate(FIGURES):
        assert figures[name] == pytest.approx(stored[index], rel=1e-9)


def test_midpoint_follows_the_interpolation_rule_worked_by_hand():
    table = read_csv(CASES / "good.csv")
    low, high = table.values[0, 0, 0, 0], table.values[0, 0, 0, 1]
    figures = table.lookup(l=0.5, vgs=0.9, vds=0.5, vsb=0.0)

    # current: geometric mean; gm: the mean gm/ID times that current
    current = math.sqrt(low[0] * high[0])
    gm = current * (low[1] / low[0] + high[1] / high[0]) / 2
    assert figures["id"] == pytest.approx(current, rel=1e-9)
    assert figures["gm"] == pytest.approx(gm, rel=1e-9)
    assert figures["vdsat"] == pytest.approx((low[9] + high[9]) / 2, rel=1e-9)


def test_length_is_interpolated_on_a_log_axis():
    table = read_csv(CASES / "good.csv")
    short, long = table.values[0, 0, 0, 2, 0], table.values[1, 0, 0, 2, 0]
    length = math.sqrt(0.5 * 1.0)
    expected = math.sqrt(short * long)
    assert table.value("id", l=length, vgs=1.2, vds=0.5, vsb=0.0) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("axis, value", [
    ("l", 0.49), ("l", 1.01), ("vsb", -0.01), ("vsb", 0.51),
    ("vds", 0.49), ("vds", 1.01), ("vgs", 0.79), ("vgs", 1.21),
])
def test_just_outside_the_small_grid_raises(axis, value):
    table = read_csv(CASES / "good.csv")
    bias = {"l": 0.5, "vgs": 1.0, "vds": 0.5, "vsb": 0.0, axis: value}
    with pytest.raises(OutOfGrid, match=rf"{axis} = {value:g}"):
        table.lookup(**bias)


def test_edges_of_the_small_grid_are_inside():
    table = read_csv(CASES / "good.csv")
    table.lookup(l=1.0, vgs=1.2, vds=1.0, vsb=0.5)
    table.lookup(l=0.5, vgs=0.8, vds=0.5, vsb=0.0)


def test_lookup_takes_one_gate_voltage():
    table = read_csv(CASES / "good.csv")
    with pytest.raises(TableError, match="lookup takes one vgs"):
        table.lookup(l=0.5, vgs=[0.9, 1.0], vds=0.5, vsb=0.0)


def test_unknown_figure_fails():
    table = read_csv(CASES / "good.csv")
    with pytest.raises(TableError, match="unknown figure"):
        table.value("ft", l=0.5, vgs=1.0, vds=0.5, vsb=0.0)


# DESIGN LOOKUPS ON A MADE-UP gm/ID CURVE

def curve_table(gm_id, first_current=1e-6):
    """One length, bulk and drain level; the current doubles every 0.1 V and gm/ID is given."""
    gates = np.round(np.arange(len(gm_id)) * 0.1, 6)
    values = np.ones((1, 1, 1, len(gates), len(FIGURES)))
    current = first_current * 2.0 ** np.arange(len(gates))
    values[0, 0, 0, :, FIGURES.index("id")] = current
    values[0, 0, 0, :, FIGURES.index("gm")] = current * np.asarray(gm_id)
    values[0, 0, 0, :, FIGURES.index("gds")] = current * 0.1
    values[0, 0, 0, :, FIGURES.index("cgg")] = 1e-14
    metadata = {"device": "made-up", "process": "tt", "temperature_c": 27.0, "w_um": 10.0}
    axes = {"l": [1.0, 2.0], "vsb": [0.0, 1.0], "vds": [1.0, 2.0], "vgs": gates}
    return Table(metadata, axes, np.repeat(np.repeat(np.repeat(values, 2, 0), 2, 1), 2, 2))


@pytest.mark.parametrize("gm_id", [
    [10, 20, 12, 16, 8, 4],   # higher hump first
    [10, 16, 12, 20, 8, 4],   # higher hump second
])
def test_gm_id_lookup_takes_the_highest_gate_voltage(gm_id):
    table = curve_table(gm_id)
    point = table.at_gm_id(14, l=1.0, vds=1.0, vsb=0.0)
    # both curves fall through 14 last between 0.3 V and 0.4 V
    low, high = gm_id[3], gm_id[4]
    assert point.vgs == pytest.approx(0.3 + 0.1 * (low - 14) / (low - high), abs=1e-9)
    assert point.gm_id == pytest.approx(14, rel=1e-9)


@pytest.mark.parametrize("gm_id, gate", [([10, 20, 12, 16, 8, 4], 0.1), ([10, 16, 12, 20, 8, 4], 0.3)])
def test_gm_id_above_the_largest_names_it(gm_id, gate):
    table = curve_table(gm_id)
    with pytest.raises(TableError, match=f"above the largest, gm/ID 20 S/A at vgs {gate} V"):
        table.at_gm_id(20.5, l=1.0, vds=1.0, vsb=0.0)
    assert table.at_gm_id(20, l=1.0, vds=1.0, vsb=0.0).gm_id == pytest.approx(20)


def test_gm_id_below_the_least_fails():
    table = curve_table([10, 20, 12, 16, 8, 4])
    with pytest.raises(TableError, match="below the least, gm/ID 4 S/A at vgs 0.5 V"):
        table.at_gm_id(3.9, l=1.0, vds=1.0, vsb=0.0)


def test_design_point_figures_worked_by_hand():
    table = curve_table([10, 20, 12, 16, 8, 4])
    point = table.at_gm_id(8, l=1.0, vds=1.0, vsb=0.0)
    assert point.vgs == pytest.approx(0.4)
    current = 16e-6
    assert point.id_w == pytest.approx(current / 10)
    assert point.gm_gds == pytest.approx(80)
    assert point.ft == pytest.approx(8 * current / (2 * math.pi * 1e-14))
    assert point.cgg_w == pytest.approx(1e-15)


def test_current_density_lookup_and_its_limits():
    table = curve_table([10, 20, 12, 16, 8, 4])
    point = table.at_current_density(4e-7, l=1.0, vds=1.0, vsb=0.0)
    assert point.vgs == pytest.approx(0.2)
    assert point.id_w == pytest.approx(4e-7)
    with pytest.raises(TableError, match="3.3e-06 A/um is above the largest, 3.2e-06 A/um"):
        table.at_current_density(3.3e-6, l=1.0, vds=1.0, vsb=0.0)
    with pytest.raises(TableError, match="9e-08 A/um is below the least, 1e-07 A/um"):
        table.at_current_density(0.9e-7, l=1.0, vds=1.0, vsb=0.0)


@pytest.mark.parametrize("factor, reached", [(0.99, False), (1.01, True)])
def test_density_floor_of_the_design_lookups(factor, reached):
    # the first point carries DENSITY_FLOOR times factor per um, and only it reaches 30 S/A
    table = curve_table([40, 30, 12, 8, 6, 4], first_current=DENSITY_FLOOR * 10 * factor)
    if reached:
        assert table.at_gm_id(35, l=1.0, vds=1.0, vsb=0.0).vgs == pytest.approx(0.05)
        assert table.at_current_density(DENSITY_FLOOR * factor * 1.2, l=1.0, vds=1.0, vsb=0.0).id_w > 0
    else:
        with pytest.raises(TableError, match="above the largest, gm/ID 30 S/A at vgs 0.1 V"):
            table.at_gm_id(35, l=1.0, vds=1.0, vsb=0.0)
        with pytest.raises(TableError, match="below the least"):
            table.at_current_density(DENSITY_FLOOR * factor * 1.2, l=1.0, vds=1.0, vsb=0.0)


@pytest.mark.parametrize("density", [0.0, -1e-6])
def test_current_density_must_be_positive(density):
    with pytest.raises(TableError, match="not positive"):
        curve_table([10, 20, 12, 16, 8, 4]).at_current_density(density, l=1.0, vds=1.0, vsb=0.0)
