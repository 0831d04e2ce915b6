"""The stage specification (specs/*.toml) with the corners and rows of its locked limits file."""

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
        "trials": "count",
        "seed": "count",
    },
}
ROWS = {"noise": "input_noise", "gain_error": "gain_error"}


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    path: str
    limits: str
    corners: tuple  # gomsa.corners.Corner
    noise_limit_uv: float  # the input_noise row
    gain_error_limit_pct: float  # the gain_error row, 3 sigma
    converter: dict
    noise: dict
    planning: dict
    array: dict
    sizing: dict
    rows: dict  # row name -> (bound, limit) of the limits file

    @property
    def stages(self):
        """1.5-bit stages ahead of the final 2-bit flash."""
        return self.converter["bits"] - 2

    @property
    def lsb_v(self):
        return self.converter["full_scale_vpp"] / 2 ** self.converter["bits"]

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
    return float(value)


def _row(path, data, name, bound):
    rows = [row for row in data.get("spec", []) if isinstance(row, dict) and row.get("name") == name]
    if len(rows) != 1 or not isinstance(rows[0].get(bound), (int, float)):
        raise SpecError(f"{path}: expected one [[spec]] row {name} with a {bound} limit")
    return float(rows[0][bound])


def load(path):
    path = Path(path)
    data = read_toml(path, "stage specification", SpecError)

    known = set(SCHEMA) | {"limits"}
    unknown = sorted(key for key in data if key not in known)
    if unknown:
        raise SpecError(f"{path}: unknown key {', '.join(unknown)}; top-level keys are limits, {', '.join(SCHEMA)}")
    if not isinstance(data.get("limits"), str):
        raise SpecError(f"{path}: missing field limits, the path of the locked limits file")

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
    return Stage(path=str(path), limits=str(limits), corners=stage_corners, noise_limit_uv=noise_limit,
                 gain_error_limit_pct=_row(limits, limit_data, ROWS["gain_error"], "max"), rows=bounds,
                 **sections)
