"""Reading the sizes file that drives the netlist and layout generators."""

import tomllib
from pathlib import Path

KITS = ("sky130",)


class SizesError(ValueError):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"{path}: sizes file not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: not valid TOML ({error})") from None
    kit = data.get("kit")
    if kit not in KITS:
        raise SizesError(f"{path}: kit {kit!r} has no technology here, only {', '.join(KITS)}")
    return data


def cell_table(data, cell, path="sizes"):
    if cell not in data or not isinstance(data[cell], dict):
        raise SizesError(f"{path}: no [{cell}] table")
    return data[cell]
