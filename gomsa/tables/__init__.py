"""gm/ID tables of the thick-oxide devices at the processes of the specification."""

from functools import lru_cache
from pathlib import Path

import numpy as np

from gomsa.tables.grid import DEVICES, WIDTH_UM, axes, device
from gomsa.tables.table import (FIGURES, DesignPoint, OutOfGrid, Table, TableError,
                                read_csv)

FOLDER = Path("build/tables")

__all__ = ["DEVICES", "FIGURES", "DesignPoint", "OutOfGrid", "Table", "TableError",
           "load", "for_corner", "path_of"]


def path_of(name, process, folder=FOLDER):
    return Path(folder) / f"{device(name).name}_{process}.csv"


def load(name, process, folder=FOLDER):
    path = path_of(name, process, folder)
    stamp = path.stat().st_mtime_ns if path.is_file() else None
    return _load(str(path.resolve()), stamp, device(name).model, process)


@lru_cache(maxsize=16)
def _load(path, stamp, model, process):
    table = read_csv(path)
    if table.device != model or table.process != process:
        raise TableError(f"{path}: holds {table.device} at {table.process}, not {model} at {process}")
    if table.width != WIDTH_UM:
        raise TableError(f"{path}: characterised at W = {table.width:g} um, not {WIDTH_UM:g} um")
    for axis, values in axes().items():
        held = table.axes[axis]
        if len(held) != len(values) or np.abs(held - values).max() > 1e-6:
            raise TableError(f"{path}: its {axis} axis is not the grid of this version; rebuild with `gomsa tables`")
    return table


def for_corner(name, corner, folder=FOLDER):
    """The table of a corner of the specification, checked against its temperature."""
    table = load(name, corner.process, folder)
    if table.temperature != corner.temp:
        raise TableError(f"{table.source}: characterised at {table.temperature:g} C, "
                         f"but corner {corner.name} is at {corner.temp:g} C")
    return table
