"""The stage specification (specs/*.toml) with the corners and rows of its limits file."""

import math
from dataclasses import dataclass
from pathlib import Path

from gomsa import corners as corner_file
from gomsa.files import check_keys, read_toml

MIM_CORNERS = ("nominal", "low", "high")

# section -> key -> kind
SCHEMA = {
    "converter": {
        "bits": "count",
        "full_scale_vpp": "positive",
        "vref_v": "positive",
        "vcm_v": "positive",
        "sample_rate_hz": "positive",
    },
    "noise": {
        "target_uv": "positive",
        "mim_corner": "mim_corner",
    },
    "planning": {
        "cp_pf": "capacitance",
        "noise_excess": "at_least_one",
        "hold_noise_kt": "positive",
        "noise_bandwidth_excess": "non_negative",
        "ota_output_pf": "capacitance",
        "cmfb_pf": "capacitance",
        "comparator_input_ff": "capacitance",
        "comparators": "count",
        "wiring_ff": "capacitance",
    },
    "array": {
        "unit_side_max_um": "positive",
        "unit_side_step_um": "positive",
    },
    "sizing": {
        "offset_sigma_mv": "positive",
        "headroom_v": "non_negative",
        "loop_damping": "positive",
        "phi1_sample_lsb": "positive",
        "phi2_static_lsb": "positive",
        "phi2_settling_lsb": "positive",
        "cm_step_mv": "positive",
        "cm_level_mv": "positive",
        "trials": "count",
        "seed": "count",
    },
    "clock": {
        "phi1e_fall": "fraction",
        "phi2_rise": "fraction",
        "read": "fraction",
    },
}
ROWS = {"noise": "input_noise", "gain_error": "gain_error"}
CLOCK_ORDER = ("phi1e_fall", "phi2_rise", "read")
TOP_LEVEL = ("stage", "first_stage", "limits")


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    path: str
    number: int  # position in the pipeline, 1 for the first stage
    first_stage: str | None  # specification of stage 1 of the same converter, for a later stage
    limits: str
    corners: tuple  # gomsa.corners.Corner
    noise_limit_uv: float  # the input_noise row
    gain_error_limit_pct: float  # the gain_error row, 3 sigma
    converter: dict
    noise: dict
    planning: dict
    array: dict
    sizing: dict
    clock: dict  # edges as fractions of the sampling period
    rows: dict  # row name -> (bound, limit) of the limits file

    @property
    def stages(self):
        """1.5-bit stages ahead of the final 2-bit flash."""
        return self.converter["bits"] - 2

    @property
    def backend_bits(self):
        """Bits that this stage and the stages after it resolve."""
        return self.converter["bits"] - self.number + 1

    @property
    def lsb_v(self):
        return self.converter["full_scale_vpp"] / 2 ** self.backend_bits

    @property
    def period_s(self):
        return 1 / self.converter["sample_rate_hz"]

    @property
    def phi1_window_s(self):
        """From the rise of phi1 to the opening of the unity-gain switches."""
        return self.clock["phi1e_fall"] * self.period_s

    @property
    def phi2_window_s(self):
        """From the rise of phi2 to the read of the residue."""
        return (self.clock["read"] - self.clock["phi2_rise"]) * self.period_s

    @property
    def hottest(self):
        return max(self.corners, key=lambda corner: corner.temp)


def _value(path, section, key, kind, value):
    where = f"{path}: [{section}] {key}"
    if kind == "mim_corner":
        if value not in MIM_CORNERS:
            raise SpecError(f"{where} = {value!r} is not a MIM corner; corners are {', '.join(MIM_CORNERS)}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where} must be a number, got {value!r}")
    if kind == "count":
        if not isinstance(value, int) or value < 1:
            raise SpecError(f"{where} must be a whole number of 1 or more, got {value!r}")
        return value
    if kind == "capacitance" and value < 0:
        raise SpecError(f"{where} = {value} is a negative capacitance")
    if kind == "positive" and value <= 0:
        raise SpecError(f"{where} = {value} must be above zero")
    if kind == "non_negative" and value < 0:
        raise SpecError(f"{where} = {value} must not be negative")
    if kind == "at_least_one" and value < 1:
        raise SpecError(f"{where} = {value} must be 1 or more")
    if kind == "fraction" and not 0 < value <= 1:
        raise SpecError(f"{where} = {value} must be a fraction of the period, above 0 and at most 1")
    return float(value)


def _row(path, data, name, bound):
    rows = [row for row in data.get("spec", []) if isinstance(row, dict) and row.get("name") == name]
    if len(rows) != 1 or not isinstance(rows[0].get(bound), (int, float)):
        raise SpecError(f"{path}: expected one [[spec]] row {name} with a {bound} limit")
    return float(rows[0][bound])


def _number(path, data):
    if "stage" not in data:
        raise SpecError(f"{path}: missing field stage, the position of the stage in the pipeline")
    number = data["stage"]
    if isinstance(number, bool) or not isinstance(number, int) or number < 1:
        raise SpecError(f"{path}: stage must be a whole number of 1 or more, got {number!r}")
    return number


def _first_stage(path, data, number):
    if number == 1:
        if "first_stage" in data:
            raise SpecError(f"{path}: first_stage is only for a later stage, and this is stage 1")
        return None
    first = data.get("first_stage")
    if not isinstance(first, str):
        raise SpecError(f"{path}: missing field first_stage, the path of the stage-1 specification "
                        f"of the same converter")
    return first


def _check_first_stage(path, first, converter):
    # Read its stage number before loading it, so that a file naming itself cannot recurse.
    first_number = _number(first, read_toml(first, "stage specification", SpecError))
    if first_number != 1:
        raise SpecError(f"{path}: first_stage {first} is stage {first_number}, not stage 1")
    first_converter = load(first).converter
    for key, value in converter.items():
        if value != first_converter[key]:
            raise SpecError(f"{path}: [converter] {key} = {value:g} differs from {first_converter[key]:g} "
                            f"in the first stage {first}")


def load(path):
    path = Path(path)
    data = read_toml(path, "stage specification", SpecError)

    known = TOP_LEVEL + tuple(SCHEMA)
    unknown = sorted(key for key in data if key not in known)
    if unknown:
        raise SpecError(f"{path}: unknown key {', '.join(unknown)}; top-level keys are {', '.join(known)}")
    number = _number(path, data)
    first_stage = _first_stage(path, data, number)
    if not isinstance(data.get("limits"), str):
        raise SpecError(f"{path}: missing field limits, the path of the limits file")

    sections = {}
    for section, keys in SCHEMA.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise SpecError(f"{path}: missing section [{section}]")
        check_keys(table, tuple(keys), f"{path}: [{section}]", SpecError)
        sections[section] = {key: _value(path, section, key, kind, table[key]) for key, kind in keys.items()}

    converter = sections["converter"]
    if converter["bits"] < 4:
        raise SpecError(f"{path}: [converter] bits = {converter['bits']} leaves no 1.5-bit stage ahead of the flash")
    if not math.isclose(converter["full_scale_vpp"], 2 * converter["vref_v"], rel_tol=1e-9):
        raise SpecError(f"{path}: [converter] full_scale_vpp = {converter['full_scale_vpp']} V must be twice "
                        f"vref_v = {converter['vref_v']} V in a 1.5-bit stage")
    if number > converter["bits"] - 2:
        raise SpecError(f"{path}: stage = {number} is past the last of the {converter['bits'] - 2} "
                        f"1.5-bit stages")
    if first_stage is not None:
        _check_first_stage(path, first_stage, converter)

    clock = sections["clock"]
    for earlier, later in zip(CLOCK_ORDER, CLOCK_ORDER[1:]):
        if not clock[earlier] < clock[later]:
            raise SpecError(f"{path}: [clock] {earlier} = {clock[earlier]:g} must come before "
                            f"{later} = {clock[later]:g}")

    limits = Path(data["limits"])
    try:
        stage_corners = tuple(corner_file.load(limits))
        limit_data = read_toml(limits, "limits file", SpecError)
    except corner_file.CornerError as error:
        raise SpecError(str(error)) from None
    noise_limit = _row(limits, limit_data, ROWS["noise"], "max")
    if sections["noise"]["target_uv"] > noise_limit:
        raise SpecError(f"{path}: [noise] target_uv = {sections['noise']['target_uv']} uV is above the "
                        f"{ROWS['noise']} row's {noise_limit:g} uV")
    bounds = {row["name"]: (bound, float(row[bound])) for row in limit_data.get("spec", [])
              if isinstance(row, dict) and "name" in row for bound in ("min", "max") if bound in row}
    return Stage(path=str(path), number=number, first_stage=first_stage, limits=str(limits),
                 corners=stage_corners, noise_limit_uv=noise_limit,
                 gain_error_limit_pct=_row(limits, limit_data, ROWS["gain_error"], "max"), rows=bounds,
                 **sections)
