import math

import numpy as np
import pytest

from conftest import MEASURED_LENGTH, ON_GRID, POINT, SCALED_LENGTHS
from gomsa import corners, tables
from gomsa.tables import OutOfGrid

PAIRS = [(name, process) for name in tables.DEVICES for process in ("tt", "ss", "ff")]
PAIR_IDS = [f"{name}-{process}" for name, process in PAIRS]

POINT_TOLERANCE = 0.03
SECOND_SIMULATION_TOLERANCE = 0.10  # catches a swapped or scaled column; accuracy is held by the 3 % rows
WIDTH_TOLERANCE = 0.07
CONTROL_TOLERANCE = 0.03
LOOKUP_TOLERANCE = 0.05
GATE_TOLERANCE_V = 0.005
DESIGN_GM_ID = (6, 10, 14)
WIDTH_GM_ID = (5, 10, 15)
CORNER_GM_ID = (3, 5, 8, 10, 15)
CORNER_WEAK_DENSITIES = (1e-9, 1e-8)  # A/um
CORNER_RATIO = 1.3


def highest_crossing(curve, target):
    """Index and fraction of the highest cell of a fine sweep where curve equals target."""
    for index in range(len(curve) - 2, -1, -1):
        low, high = sorted((curve[index], curve[index + 1]))
        if low <= target <= high:
            if curve[index + 1] == curve[index]:
                return index, 1.0
            return index, (target - curve[index]) / (curve[index + 1] - curve[index])
    raise AssertionError(f"the fine sweep never reaches {target:g}")


def at(values, index, fraction):
    return values[index] + fraction * (values[index + 1] - values[index])


def test_highest_crossing_takes_the_last_of_two():
    assert highest_crossing(np.array([0.0, 2.0, 0.0, 2.0]), 1.0) == (2, 0.5)
    assert highest_crossing(np.array([2.0, 0.0, 2.0, 0.0]), 1.0) == (2, 0.5)


# GRID

def test_tables_hold_the_grid_and_the_temperatures_of_the_limits(built_tables, processes):
    for (name, process), table in built_tables.items():
        assert table.device == tables.DEVICES[name].model
        assert (process, table.temperature) in processes
        assert table.width == 10


def test_every_corner_finds_its_table(built_tables):
    for corner in corners.load():
        for name in tables.DEVICES:
            assert tables.for_corner(name, corner).process == corner.process


def test_table_at_another_temperature_fails(built_tables):
    corner = corners.Corner("tt_hot", "tt", 3.0, 85.0)
    with pytest.raises(tables.TableError, match="characterised at 27 C, but corner tt_hot is at 85 C"):
        tables.for_corner("nfet_g5v0d10v5", corner)


@pytest.mark.parametrize("name", list(tables.DEVICES))
def test_booster_source_to_bulk_voltage_is_inside(built_tables, name):
    table = built_tables[(name, "ss")]
    assert table.value("id", l=1.0, vgs=1.5, vds=0.5, vsb=1.9) > 0


@pytest.mark.parametrize("axis, value", [
    ("vsb", 2.6), ("vsb", -0.01), ("l", 0.45), ("l", 4.05),
    ("vgs", 3.65), ("vgs", -0.01), ("vds", 0.04), ("vds", 3.65),
])
def test_just_outside_the_grid_raises(built_tables, axis, value):
    table = built_tables[("nfet_g5v0d10v5", "tt")]
    bias = {"l": 1.0, "vgs": 1.2, "vds": 1.0, "vsb": 0.0, axis: value}
    with pytest.raises(OutOfGrid, match=rf"{axis} = {value:g} "):
        table.lookup(**bias)


@pytest.mark.parametrize("axis, value", [("vsb", 2.6), ("l", 0.45), ("vds", 3.65)])
def test_design_lookup_outside_the_grid_raises(built_tables, axis, value):
    table = built_tables[("pfet_g5v0d10v5", "ss")]
    bias = {"l": 1.0, "vds": 1.0, "vsb": 0.0, axis: value}
    with pytest.raises(OutOfGrid, match=rf"{axis} = {value:g} "):
        table.at_gm_id(10, **bias)
    with pytest.raises(OutOfGrid, match=rf"{axis} = {value:g} "):
        table.at_current_density(1e-6, **bias)


def test_grid_edges_are_inside(built_tables):
    table = built_tables[("pfet_g5v0d10v5", "ff")]
    table.lookup(l=0.5, vgs=0.0, vds=0.05, vsb=0.0)
    table.lookup(l=4.0, vgs=3.6, vds=3.6, vsb=2.5)


# SECOND SIMULATION

@pytest.mark.parametrize("figure", ["id", "gm"])
@pytest.mark.parametrize("name, process", PAIRS, ids=PAIR_IDS)
def test_off_grid_point_matches_an_operating_point(built_tables, check_runs, name, process, figure):
    interpolated = built_tables[(name, process)].value(figure, **POINT)
    simulated = check_runs[(name, process)].operating_point[figure]
    ratio = interpolated / simulated
    assert abs(ratio - 1) <= POINT_TOLERANCE, f"{figure}: table / ngspice = {ratio:.4f}"


@pytest.mark.parametrize("figure", tables.FIGURES)
@pytest.mark.parametrize("name, process", PAIRS, ids=PAIR_IDS)
def test_every_figure_matches_ac_and_operating_point(built_tables, check_runs, name, process, figure):
    table = built_tables[(name, process)]
    interpolated = table.value(figure, MEASURED_LENGTH, POINT["vgs"], POINT["vds"], POINT["vsb"])
    measured = check_runs[(name, process)].measured[figure]
    ratio = interpolated / measured
    assert abs(ratio - 1) <= SECOND_SIMULATION_TOLERANCE, f"{figure}: table / ngspice = {ratio:.4f}"


@pytest.mark.parametrize("length", sorted(SCALED_LENGTHS + (POINT["l"],)))
@pytest.mark.parametrize("name, process", PAIRS, ids=PAIR_IDS)
def test_design_lookups_match_a_fine_sweep(built_tables, check_runs, name, process, length):
    table = built_tables[(name, process)]
    run = check_runs[(name, process)]
    misses = []
    sweep = run.off_grid[(10.0, length)]
    for gm_id in DESIGN_GM_ID:
        point = table.at_gm_id(gm_id, length, POINT["vds"], POINT["vsb"])
        index, fraction = highest_crossing(sweep["gm"] / sweep["id"], gm_id)
        gm = at(sweep["gm"], index, fraction)
        cgg = at(sweep["cgg"] + sweep["cgso"] + sweep["cgdo"] + sweep["cgbo"], index, fraction)
        simulated = {
            "id_w": at(sweep["id"], index, fraction) / 10,
            "gm_gds": gm / at(sweep["gds"], index, fraction),
            "ft": gm / (2 * math.pi * cgg),
        }
        for figure, value in simulated.items():
            ratio = getattr(point, figure) / value
            if abs(ratio - 1) > LOOKUP_TOLERANCE:
                misses.append(f"l {length:g} gm/ID {gm_id}: {figure} table / ngspice = {ratio:.3f}")
        gate = at(run.gate, index, fraction)
        if abs(point.vgs - gate) > GATE_TOLERANCE_V:
            misses.append(f"l {length:g} gm/ID {gm_id}: vgs {point.vgs:.4f} V against {gate:.4f} V")
    assert not misses, "; ".join(misses)


@pytest.mark.parametrize("width", [0.8, 5.0, 10.0])
@pytest.mark.parametrize("name, process", PAIRS, ids=PAIR_IDS)
def test_width_scaled_table_gives_gm_at_fixed_current_density(built_tables, check_runs, name, process, width):
    table = built_tables[(name, process)]
    run = check_runs[(name, process)]
    tolerance = CONTROL_TOLERANCE if width == 10.0 else WIDTH_TOLERANCE
    worst = (0.0, "")
    for length in SCALED_LENGTHS:
        sweep = run.on_grid[(width, length)]
        for gm_id in WIDTH_GM_ID:
            density = table.at_gm_id(gm_id, length, **ON_GRID).id_w
            predicted = table.at_current_density(density, length, **ON_GRID).gm_w * width
            index, fraction = highest_crossing(np.log(sweep["id"] / width), math.log(density))
            error = predicted / at(sweep["gm"], index, fraction) - 1
            if abs(error) > abs(worst[0]):
                worst = (error, f"l {length:g} at {density:.3g} A/um")
    assert abs(worst[0]) <= tolerance, f"worst gm error {100 * worst[0]:+.1f} % ({worst[1]})"


# CORNER SENSE

def test_nmos_gm_at_ff_exceeds_ss_at_fixed_current_density(built_tables):
    typical, slow, fast = (built_tables[("nfet_g5v0d10v5", process)] for process in ("tt", "ss", "ff"))
    least = (math.inf, "")
    for length in typical.axes["l"]:
        densities = [typical.at_gm_id(gm_id, length, **ON_GRID).id_w for gm_id in CORNER_GM_ID]
        for density in densities + list(CORNER_WEAK_DENSITIES):
            ratio = (fast.at_current_density(density, length, **ON_GRID).gm_w
                     / slow.at_current_density(density, length, **ON_GRID).gm_w)
            if ratio < least[0]:
                least = (ratio, f"l {length:g} at {density:.3g} A/um")
    assert least[0] > CORNER_RATIO, f"least ff/ss gm ratio {least[0]:.3f} ({least[1]})"
