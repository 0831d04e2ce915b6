"""Reading the project's input files with plain errors."""

import tomllib
from pathlib import Path


def read_toml(path, what, error):
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: {what} not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not valid TOML ({problem})") from None


def check_keys(table, keys, where, error):
    missing = [key for key in keys if key not in table]
    if missing:
        raise error(f"{where}: missing key {', '.join(missing)}; keys are {', '.join(keys)}")
    unknown = sorted(key for key in table if key not in keys)
    if unknown:
        raise error(f"{where}: unknown key {', '.join(unknown)}; keys are {', '.join(keys)}")
