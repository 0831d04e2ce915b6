"""Figures read from the kit's combined model library under PDK_ROOT."""

import os
import re
from pathlib import Path

COMBINED = Path("sky130A/libs.tech/combined")
GLOBALS = "continuous/models_global.spice"
FETS = "continuous/models_fet.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class KitError(ValueError):
    pass


def folder(root=None, error=KitError, what="the kit's models"):
    root = root if root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise error(f"PDK_ROOT is not set, so {what} cannot be read")
    return Path(root) / COMBINED


def read(path, error=KitError):
    if not path.is_file():
        raise error(f"{path}: kit model file not found")
    return path.read_text()


def global_parameter(name, root=None, error=KitError):
    """A parameter of models_global.spice, written there as '+ name = value'."""
    path = folder(root, error) / GLOBALS
    matches = re.findall(rf"\+\s*{re.escape(name)}\s*=\s*({NUMBER})", read(path, error))
    if len(matches) != 1:
        raise error(f"{path}: expected one {name}, found {len(matches)}")
    return float(matches[0])


def threshold_mismatch(model, root=None):
    """Pelgrom coefficient of the threshold in V um: sigma = A / sqrt(w l mult)."""
    name = f"sw_mm_vth0_{model}"
    path = folder(root) / FETS
    term = f"{name}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    if term not in read(path).replace(" ", ""):
        raise KitError(f"{path}: no threshold mismatch term of the form {term}")
    value = global_parameter(name, root)
    if value <= 0:
        raise KitError(f"{folder(root) / GLOBALS}: {name} is {value:g}")
    return value
