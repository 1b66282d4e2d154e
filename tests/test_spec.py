"""Loading filter specifications"""

import math

import pytest

from hodgmcsizer import spec
from hodgmcsizer.spec import SpecError


def broken_copy(spec_path, tmp_path, old, new):
    text = spec_path.read_text()
    assert old in text
    path = tmp_path / "rxlpf.toml"
    path.write_text(text.replace(old, new))
    return path


def test_real_spec(spec_path):
    design = spec.load(spec_path)
    assert (design.name, design.kit, design.order) == ("rxlpf", "sky130", 3)
    assert design.unit_gm == pytest.approx(2e-12 * 2 * math.pi * 1.5e6)


def test_unknown_kit(spec_path, tmp_path):
    path = broken_copy(spec_path, tmp_path, 'kit = "sky130"', 'kit = "nokit"')
    with pytest.raises(SpecError, match="nokit"):
        spec.load(path)


def test_missing_cutoff(spec_path, tmp_path):
    path = broken_copy(spec_path, tmp_path, "cutoff_hz = 1.5e6\n", "")
    with pytest.raises(SpecError, match="cutoff_hz"):
        spec.load(path)


def test_garbled_toml(spec_path, tmp_path):
    path = broken_copy(spec_path, tmp_path, "[filter]", "[filter")
    with pytest.raises(SpecError, match="not valid TOML"):
        spec.load(path)


@pytest.mark.parametrize("old, new, word", [
    ("cutoff_hz = 1.5e6", "cutoff_hz = -1.5e6", "cutoff_hz"),
    ("input_cm_v = 0.8", "input_cm_v = 1.2", "input_cm_v"),
    ("span = [0.75, 1.30]", "span = [0.75, 1.0]", "span"),
    ("span = [0.75, 1.30]", "span = [1.30, 0.75]", "span"),
    ("bits = 3", "bits = 0", "bit"),
])
def test_value_out_of_range(spec_path, tmp_path, old, new, word):
    path = broken_copy(spec_path, tmp_path, old, new)
    with pytest.raises(SpecError, match=word):
        spec.load(path)
