"""Reading the sizes file that drives the netlist and layout generators."""

from gomsa.files import read_toml

KITS = ("sky130",)


class SizesError(ValueError):
    pass


def load(path):
    data = read_toml(path, "sizes file", SizesError)
    kit = data.get("kit")
    if kit not in KITS:
        raise SizesError(f"{path}: kit {kit!r} has no technology here, only {', '.join(KITS)}")
    return data


def cell_table(data, cell, path="sizes"):
    if cell not in data or not isinstance(data[cell], dict):
        raise SizesError(f"{path}: no [{cell}] table")
    return data[cell]
