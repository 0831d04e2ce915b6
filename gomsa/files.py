"""Reading the project's input files with plain errors."""

import json
import math
import tomllib
from pathlib import Path

DIGITS = 6  # significant digits of the figures in written records


def read_toml(path, what, error):
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: {what} not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not valid TOML ({problem})") from None


def read_json(path, what, error, hint=""):
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: {what} not found{hint}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise error(f"{path}: not valid JSON ({problem})") from None


def rounded(value, digits=DIGITS):
    """A record with every float to `digits` significant digits and every infinite one as None."""
    if isinstance(value, float):
        return float(f"{value:.{digits}g}") if math.isfinite(value) else None
    if isinstance(value, dict):
        return {key: rounded(item, digits) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item, digits) for item in value]
    return value


def check_keys(table, keys, where, error):
    missing = [key for key in keys if key not in table]
    if missing:
        raise error(f"{where}: missing key {', '.join(missing)}; keys are {', '.join(keys)}")
    unknown = sorted(key for key in table if key not in keys)
    if unknown:
        raise error(f"{where}: unknown key {', '.join(unknown)}; keys are {', '.join(keys)}")
