"""Prototype stage: ladder values, poles and the specification's keys"""


import numpy as np
import pytest
from scipy import signal

from hodgmcsizer import prototype
from hodgmcsizer.prototype import PrototypeError

SPEC = """name = "probe"
kit = "sky130"

[filter]
order = {order}
type = {kind}
cutoff_hz = 1.5e6
"""


def spec_file(tmp_path, order="3", kind='"butterworth"'):
    path = tmp_path / "probe.toml"
    path.write_text(SPEC.format(order=order, kind=kind))
    return path


def test_third_order_values():
    assert prototype.values(3) == pytest.approx([1.0, 2.0, 1.0], abs=1e-9)


def test_second_order_values():
    assert prototype.values(2) == pytest.approx([2 ** 0.5, 2 ** 0.5], abs=1e-9)


def test_values_against_the_closed_form():
    for order in prototype.ORDERS:
        closed = [2 * np.sin((2 * k - 1) * np.pi / (2 * order)) for k in range(1, order + 1)]
        assert prototype.values(order) == pytest.approx(closed, abs=1e-9), order


@pytest.mark.parametrize("order", list(prototype.ORDERS))
def test_ladder_poles_are_scipys(order):
    _, expected, _ = signal.buttap(order)
    found = prototype.poles(prototype.values(order))
    assert np.max(np.abs(np.sort_complex(found) - np.sort_complex(expected))) < 1e-9


def test_state_matrix_of_the_third_order_ladder_by_hand():
    # C1 v1' = -v1 - i2, L2 i2' = v1 - v3, C3 v3' = i2 - v3 with 1, 2, 1
    expected = [[-1, -1, 0], [0.5, 0, -0.5], [0, 1, -1]]
    assert prototype.state_matrix([1, 2, 1]) == pytest.approx(np.array(expected))


def test_specification_is_read(tmp_path):
    assert prototype.read(spec_file(tmp_path)) == (3, "butterworth")


@pytest.mark.parametrize("order, kind, key", [
    *(((order, '"butterworth"', "'order'") for order in ("1", "8", "0", "-3", '"three"', "3.0", "true", "[3]"))),
    *((("3", kind, "'type'") for kind in ('"chebyshev"', '"bessel"', '"Butterworth"', "3", "true",
                                          '["butterworth"]'))),
])
def test_order_or_type_that_cannot_be_built_fails(tmp_path, order, kind, key):
    with pytest.raises(PrototypeError, match=key):
        prototype.read(spec_file(tmp_path, order=order, kind=kind))


def test_missing_keys_fail(tmp_path):
    path = tmp_path / "probe.toml"
    path.write_text('name = "probe"\n[filter]\ncutoff_hz = 1.5e6\n')
    with pytest.raises(PrototypeError, match="'order'"):
        prototype.read(path)
    path.write_text('name = "probe"\n')
    with pytest.raises(PrototypeError, match=r"\[filter\]"):
        prototype.read(path)


def test_build_writes_and_reads_back(tmp_path):
    record = prototype.build(spec_file(tmp_path), tmp_path / "out")
    stored = prototype.load(tmp_path / "out" / "prototype.json")
    assert stored["g"] == pytest.approx([1.0, 2.0, 1.0], abs=1e-9)
    assert record["order"] == 3


@pytest.mark.parametrize("text", ["", "{", '{"g": []}', '{"g": [1, -2, 1]}', '{"g": [1, "2", 1]}', '[1, 2, 1]'])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "prototype.json"
    path.write_text(text)
    with pytest.raises(PrototypeError):
        prototype.load(path)
