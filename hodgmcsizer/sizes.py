"""Size files of the build and the rounding of sizes"""

import json
import math
from dataclasses import asdict
from pathlib import Path

from .cells.gm import SizeError, gm_from_dict


def snap_size(value, step):
    return round(round(value / step) * step, 3)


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
