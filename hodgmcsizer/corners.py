"""Corners and crossings of a design"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .spec import read_toml


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    crossing: bool = False

    def models(self):
        return kit.model_lines(self.process, self.res, self.cap)

    def describe(self):
        passives = "typical passives" if self.res == "typ" else f"res {self.res}, cap {self.cap}"
        return f"{self.name}: {self.process}, {self.vdd:g} V, {self.temp:g} C, {passives}"


def _corner(entry, where, crossing):
    if not isinstance(entry, dict):
        raise CornerError(f"{where}: expected a table")
    unknown = sorted(set(entry) - {"name", "process", "vdd", "temp", "res", "cap", "about"})
    if unknown:
        raise CornerError(f"{where}: unknown key {', '.join(unknown)}")
    for key in ("name", "process", "vdd", "temp"):
        if key not in entry:
            raise CornerError(f"{where}: missing '{key}'")
    for key in ("vdd", "temp"):
        value = entry[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise CornerError(f"{where}: '{key}' must be a number, not {value!r}")
    corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]),
                    str(entry.get("res", "typ")), str(entry.get("cap", "typ")), crossing)
    if corner.process not in kit.PROCESSES:
        raise CornerError(f"{where}: unknown process corner '{corner.process}'")
    for part in ("res", "cap"):
        if getattr(corner, part) not in kit.PASSIVE_CORNERS:
            raise CornerError(f"{where}: {part} must be one of {', '.join(kit.PASSIVE_CORNERS)}")
    if (corner.res == "typ") != (corner.cap == "typ"):
        raise CornerError(f"{where}: the kit moves resistors and capacitors together, so give both as low or high")
    if not 0.5 <= corner.vdd <= 2.0:
        raise CornerError(f"{where}: vdd {corner.vdd} V is outside 0.5 to 2 V")
    if not -60 <= corner.temp <= 175:
        raise CornerError(f"{where}: temp {corner.temp} C is outside -60 to 175 C")
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", corner.name):
        raise CornerError(f"{where}: '{corner.name}' is not a corner name (a letter, then letters, digits or _)")
    if corner.name == "tt" and (corner.process, corner.res, corner.cap) != ("tt", "typ", "typ"):
        raise CornerError(f"{where}: the corner named tt must have tt transistors and typical passives")
    return corner


def load(limits, spec):
    """The sign-off corners from the copied limits, then the crossings from the specification"""
    found = []
    for path, key, crossing in ((Path(limits), "corner", False), (Path(spec), "crossing", True)):
        data = read_toml(path, CornerError)
        entries = data.get(key, [])
        if not isinstance(entries, list) or not entries:
            raise CornerError(f"{path}: no [[{key}]] entries")
        for index, entry in enumerate(entries):
            found.append(_corner(entry, f"{path} [[{key}]] {index + 1}", crossing))
    names = [corner.name for corner in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise CornerError(f"corner names given twice in {limits} and {spec}: {', '.join(twice)}")
    if "tt" not in names:
        raise CornerError(f"{limits}: no corner named tt")
    return found
