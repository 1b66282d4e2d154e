"""Filter specification files"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Spec:
    name: str
    kit: str
    order: int
    cutoff_hz: float
    supply_v: float
    load_f: float
    trim_bits: int
    trim_span: tuple
    node_c_f: tuple
    gm_over_id: float
    gm_r: float
    pair_units: int
    tail_nf: int
    input_cm_v: float
    path: str = ""

    @property
    def unit_gm(self):
        """Gm of one unit from node 1: C1 = g1 Gm / wc with g1 = 1"""
        return self.node_c_f[0] * 2 * math.pi * self.cutoff_hz


def _get(table, key, kind, where):
    if key not in table:
        raise SpecError(f"{where}: missing '{key}'")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise SpecError(f"{where}: '{key}' must be {kind.__name__}, not {value!r}")
    return value


def read_toml(path, error=SpecError):
    """A TOML file as a table; a missing or garbled file raises the given error"""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as problem:
        raise error(f"cannot read {path}: {problem}") from problem
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not valid TOML ({problem})") from problem


def read_section(path, name, error=SpecError):
    """One table of a TOML file; a missing section raises the given error"""
    section = read_toml(path, error).get(name)
    if not isinstance(section, dict):
        raise error(f"{path}: no [{name}] section")
    return section


def is_positive(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
            and value > 0)


def read_numbers(path, name, keys, error=SpecError, whole=(), skip=()):
    """Keys of one section as positive numbers, those in whole as whole numbers of at least 1

    Keys in skip are returned as they stand, for the caller to check.
    """
    section = read_section(path, name, error)
    values = {}
    for key in keys:
        if key not in section:
            raise error(f"{path} [{name}]: missing '{key}'")
        value = section[key]
        if key in whole:
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise error(f"{path} [{name}]: '{key}' must be a whole number of at least 1, not {value!r}")
        elif key not in skip and not is_positive(value):
            raise error(f"{path} [{name}]: '{key}' must be a positive number, not {value!r}")
        values[key] = value
    return values


def load(path):
    path = Path(path)
    data = read_toml(path)
    where = str(path)
    filt = _get(data, "filter", dict, where)
    trim = _get(data, "trim", dict, where)
    ladder = _get(data, "ladder", dict, where)
    unit = _get(data, "unit", dict, where)
    try:
        kit_name = kit.check_kit(_get(data, "kit", str, where))
    except kit.KitError as error:
        raise SpecError(f"{where}: {error}") from error
    spec = Spec(
        name=_get(data, "name", str, where),
        kit=kit_name,
        order=_get(filt, "order", int, where + " [filter]"),
        cutoff_hz=_get(filt, "cutoff_hz", float, where + " [filter]"),
        supply_v=_get(filt, "supply_v", float, where + " [filter]"),
        load_f=_get(filt, "load_f", float, where + " [filter]"),
        trim_bits=_get(trim, "bits", int, where + " [trim]"),
        trim_span=tuple(_get(trim, "span", list, where + " [trim]")),
        node_c_f=tuple(_get(ladder, "node_c_f", list, where + " [ladder]")),
        gm_over_id=_get(unit, "gm_over_id", float, where + " [unit]"),
        gm_r=_get(unit, "gm_r", float, where + " [unit]"),
        pair_units=_get(unit, "pair_units", int, where + " [unit]"),
        tail_nf=_get(unit, "tail_nf", int, where + " [unit]"),
        input_cm_v=_get(unit, "input_cm_v", float, where + " [unit]"),
        path=str(path),
    )
    if len(spec.node_c_f) != spec.order:
        raise SpecError(f"{where}: [ladder] node_c_f needs one capacitance for each of the {spec.order} nodes")
    if any(not isinstance(c, (int, float)) or isinstance(c, bool) or c <= 0 for c in spec.node_c_f):
        raise SpecError(f"{where}: node capacitances must be positive numbers")
    for name in ("cutoff_hz", "supply_v", "load_f", "gm_over_id", "gm_r", "input_cm_v"):
        value = getattr(spec, name)
        if not math.isfinite(value) or value <= 0:
            raise SpecError(f"{where}: {name} must be positive, not {value}")
    if spec.input_cm_v >= spec.supply_v:
        raise SpecError(f"{where}: input_cm_v {spec.input_cm_v} V is not below the supply {spec.supply_v} V")
    if spec.trim_bits < 1:
        raise SpecError(f"{where}: the trim needs at least one bit")
    span = spec.trim_span
    if (len(span) != 2 or any(not isinstance(v, (int, float)) or isinstance(v, bool) for v in span)
            or not 0 < span[0] < 1 < span[1]):
        raise SpecError(f"{where}: trim span must be [low, high] around 1, not {list(span)}")
    return spec
