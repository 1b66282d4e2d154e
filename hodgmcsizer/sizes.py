"""Cell sizes and their checks"""

import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

from . import kit

NFET = "sky130_fd_pr__nfet_01v8_lvt"
RES_HIGH = "sky130_fd_pr__res_high_po_0p69"
RES_XHIGH = "sky130_fd_pr__res_xhigh_po_1p41"
GRID = 0.005
SUFFIXES = "abcdefgh"
MAX_COUNT = len(SUFFIXES)


class SizeError(ValueError):
    pass


def snap_size(value, step):
    return round(round(value / step) * step, 3)


@dataclass(frozen=True)
class GmSizes:
    """Sizes of rxlpf_gm in um, per finger where a device has fingers"""

    pair_w: float
    pair_l: float
    pair_units: int
    tail_w: float
    tail_l: float
    tail_nf: int
    rhigh_l: float
    rxhigh_l: float

    def check(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.type in ("int", int):
                if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                    raise SizeError(f"{field.name} must be a whole number of at least 1, not {value!r}")
            else:
                if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
                    raise SizeError(f"{field.name} must be a positive length in um, not {value!r}")
                if abs(round(value / GRID) * GRID - value) > 1e-9:
                    raise SizeError(f"{field.name} = {value} um is off the {GRID} um grid")
        if self.pair_units % 2:
            raise SizeError(f"pair_units must be even, so that each half of the pair row holds as many M1 as M2 "
                            f"units, not {self.pair_units}")
        if self.tail_nf % 2:
            raise SizeError(f"tail_nf must be even so that both ends of a tail are sources, not {self.tail_nf}")
        for name in ("pair_units", "tail_nf"):
            if getattr(self, name) > MAX_COUNT:
                raise SizeError(f"{name} = {getattr(self, name)} is more than the {MAX_COUNT} that the netlist names")
        kit.check_device(NFET, self.pair_w, self.pair_l)
        kit.check_device(NFET, self.tail_w, self.tail_l)
        kit.check_device(RES_HIGH, 0.69, self.rhigh_l)
        kit.check_device(RES_XHIGH, 1.41, self.rxhigh_l)
        return self


def gm_from_dict(data, where="sizes"):
    if not isinstance(data, dict):
        raise SizeError(f"{where}: expected a table of sizes, found {type(data).__name__}")
    names = [field.name for field in fields(GmSizes)]
    missing = [name for name in names if name not in data]
    if missing:
        raise SizeError(f"{where}: missing {', '.join(missing)}")
    unknown = sorted(set(data) - set(names))
    if unknown:
        raise SizeError(f"{where}: unknown {', '.join(unknown)}")
    return GmSizes(**{name: data[name] for name in names}).check()


def read_json(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizeError(f"cannot read sizes: {error}") from error
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise SizeError(f"{path}: not valid JSON ({error})") from error


def load(path):
    data = read_json(path)
    if not isinstance(data, dict) or "rxlpf_gm" not in data:
        raise SizeError(f"{path}: no rxlpf_gm entry")
    return gm_from_dict(data["rxlpf_gm"], f"{path}: rxlpf_gm")


def dump(path, gm, extra=None):
    data = {"rxlpf_gm": asdict(gm)}
    if extra:
        data.update(extra)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=2) + "\n")


def load_extra(path, names=("tail_reference_a", "input_cm_v")):
    """Bias figures that travel with the sizes"""
    data = read_json(path)
    if not isinstance(data, dict):
        raise SizeError(f"{path}: expected a table")
    extra = {}
    for name in names:
        value = data.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise SizeError(f"{path}: {name} must be a positive number, not {value!r}")
        extra[name] = float(value)
    return extra


def load_figures(path, key="prediction"):
    """A table of figures that the sizing stage wrote, such as its prediction or one corner's window"""
    table = read_json(path)
    for part in key.split("."):
        table = table.get(part) if isinstance(table, dict) else None
    if not isinstance(table, dict):
        raise SizeError(f"{path}: no {key}")
    for name, value in table.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise SizeError(f"{path}: {key} {name} is not a number")
    return table


def load_prediction(path):
    """The sizing stage's predicted figures of the unit"""
    return load_figures(path, "prediction")
