"""Density, corner spread and mismatch of the MIM capacitor, read from the kit's model files."""

import math
import re
from dataclasses import dataclass

from gomsa import kit
from gomsa.kit import COMBINED, GLOBALS, NUMBER

DEVICE = "sky130_fd_pr__cap_mim_m3_1"
LIBRARY = "sky130.lib.spice"
MODEL = "continuous/models_capacitors.spice"

# library sections whose capacitor parameters set each MIM corner
SECTIONS = {"nominal": "tt", "low": "ll", "high": "hh"}

# The planner reads the model in this form and no other. A kit whose model
# differs fails here instead of giving wrong capacitances.
FORM = ("wc={w+sw_cap_mim_dw*1e6}",
        "lc={l+sw_cap_mim_dw*1e6}",
        "carea={sw_cap_mim_ca*wc*lc*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))}",
        "c1c0c1c={carea}")


class MimError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    density: float  # F/um2, sw_cap_mim_ca
    dw: float  # um, grown onto each side length, sw_cap_mim_dw


@dataclass(frozen=True)
class Mim:
    corners: dict  # MIM corner name -> Corner
    mismatch: float  # relative sigma times sqrt(area in um2), sw_mm_cmim * mismatch_factor
    source: str  # the library that was read, under PDK_ROOT

    def corner(self, name):
        if name not in self.corners:
            raise MimError(f"no MIM corner {name!r}; corners are {', '.join(self.corners)}")
        return self.corners[name]

    def capacitance(self, w, l, corner="nominal"):
        """Capacitance in F of one w x l um unit."""
        values = self.corner(corner)
        return values.density * (w + values.dw) * (l + values.dw)

    def sigma(self, w, l, units=1, corner="nominal"):
        """Relative sigma of the sum of `units` w x l um units."""
        values = self.corner(corner)
        return self.mismatch / math.sqrt((w + values.dw) * (l + values.dw) * units)


def _read(path):
    return kit.read(path, MimError)


def _sections(path):
    """Body lines of every .lib section of the library."""
    sections = {}
    current = None
    for line in _read(path).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            current = words[1]
            sections[current] = []
        elif words[:1] and words[0].lower() == ".endl":
            current = None
        elif current is not None:
            sections[current].append(line)
    return sections


def _section_param(lines, name, path, section):
    values = [match.group(1) for line in lines
              if (match := re.fullmatch(rf"\s*\.param\s+{name}\s*=\s*({NUMBER})\s*", line, re.IGNORECASE))]
    if len(values) != 1:
        raise MimError(f"{path}: section {section} sets {name} {len(values)} times, expected once")
    return float(values[0])


def _section_include(lines, path, section):
    names = [match.group(1) for line in lines
             if (match := re.fullmatch(r"\s*\.include\s+(continuous/parameters_cap_\w+\.spice)\s*", line))]
    if len(names) != 1:
        raise MimError(f"{path}: section {section} includes {len(names)} capacitor parameter files, expected one")
    return names[0]


def _corner_value(text, name, path, corner_factor):
    """A parameter written as {nominal+corner_factor*shift}, Monte Carlo terms after it left out."""
    pattern = rf"\.param\s+{name}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}"
    matches = re.findall(pattern, text)
    if len(matches) != 1:
        raise MimError(f"{path}: expected one {name} of the form {{nominal+corner_factor*shift}}, found {len(matches)}")
    nominal, shift = (float(value) for value in matches[0])
    return nominal + corner_factor * shift


def _check_form(path):
    text = _read(path)
    match = re.search(rf"\.subckt\s+{DEVICE}\b(.*?)\.ends\s+{DEVICE}", text, re.DOTALL)
    if not match:
        raise MimError(f"{path}: no subcircuit {DEVICE}")
    body = re.sub(r"\s+", "", "".join(line.lstrip("+") for line in match.group(1).splitlines()
                                      if not line.lstrip().startswith("*")))
    missing = [term for term in FORM if term not in body]
    if missing:
        raise MimError(f"{path}: the {DEVICE} model lacks {missing[0]!r}, so its density, corners and "
                       "mismatch cannot be read")


def load(root=None):
    folder = kit.folder(root, MimError, f"the {DEVICE} model")
    library = folder / LIBRARY
    sections = _sections(library)
    _check_form(folder / MODEL)

    corners = {}
    factors = set()
    for corner, section in SECTIONS.items():
        if section not in sections:
            raise MimError(f"{library}: no section {section} for the {corner} MIM corner")
        lines = sections[section]
        corner_factor = _section_param(lines, "corner_factor", library, section)
        factors.add(_section_param(lines, "mismatch_factor", library, section))
        parameters = folder / _section_include(lines, library, section)
        text = _read(parameters)
        density = _corner_value(text, "sw_cap_mim_ca", parameters, corner_factor)  # F/um2, w and l are in um
        dw = _corner_value(text, "sw_cap_mim_dw", parameters, corner_factor) * 1e6  # m to um
        if density <= 0:
            raise MimError(f"{parameters}: the {corner} MIM density is {density:g} F/um2")
        corners[corner] = Corner(density=density, dw=dw)
    if len(factors) != 1:
        raise MimError(f"{library}: the MIM sections disagree on mismatch_factor ({sorted(factors)})")

    mismatch = kit.global_parameter("sw_mm_cmim", root, MimError) * factors.pop()
    if mismatch <= 0:
        raise MimError(f"{folder / GLOBALS}: sw_mm_cmim is {mismatch:g}")
    return Mim(corners=corners, mismatch=mismatch, source=f"$PDK_ROOT/{COMBINED / LIBRARY}")
