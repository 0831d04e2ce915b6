"""Corners of the specification, read from the locked limits file."""

from dataclasses import dataclass
from pathlib import Path

from gomsa.files import read_toml

LIMITS = Path("signoff/mdac.limits.toml")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def load(path=LIMITS):
    path = Path(path)
    data = read_toml(path, "limits file", CornerError)

    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path}: no [[corner]] entries")
    corners = []
    for number, entry in enumerate(entries, 1):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise CornerError(f"{path}: corner {number} has no {', '.join(missing)}")
        try:
            corners.append(Corner(str(entry["name"]), str(entry["process"]),
                                  float(entry["vdd"]), float(entry["temp"])))
        except (TypeError, ValueError):
            raise CornerError(f"{path}: corner {number} has a vdd or temp that is not a number") from None
    return corners


def processes(corners):
    """Each process once, with its temperature, in the order of first use."""
    temps = {}
    for corner in corners:
        known = temps.setdefault(corner.process, corner.temp)
        if known != corner.temp:
            raise CornerError(f"process {corner.process} appears at {known:g} C and at {corner.temp:g} C; "
                              "a table holds one temperature a process")
    return list(temps.items())
