"""HD3 of the unit and of the ladder from cubic terms, against hand calculations"""

import math

import numpy as np
import pytest

from hodgmcsizer import distortion, ladder
from hodgmcsizer.distortion import DistortionError

GM = 18.85e-6
CUTOFF = 1.5e6
AMPLITUDE = 0.1
UNITS = ladder.mapping(3)
C_DIFF = distortion.prototype_values([1.0, 2.0, 1.0], CUTOFF, GM)
LOSSLESS = np.zeros(3)


def cubic(a3, a1=GM):
    return np.array([0.0, a1, 0.0, a3, 0.0, 0.0, 0.0, 0.0])


def test_unit_hd3_of_a_known_cubic():
    a3 = -0.02 * GM
    expected = 20 * math.log10(abs(a3) * AMPLITUDE ** 3 / 4 / (GM * AMPLITUDE + 0.75 * a3 * AMPLITUDE ** 3))
    assert distortion.unit_hd3(cubic(a3), AMPLITUDE) == pytest.approx(expected, abs=1e-9)


def test_fit_recovers_a_cubic():
    vd = np.linspace(-0.2, 0.2, 81)
    found = distortion.coefficients(vd, GM * vd - 0.5 * GM * vd ** 3)
    assert found[1] == pytest.approx(GM, rel=1e-9) and found[3] == pytest.approx(-0.5 * GM, rel=1e-6)


@pytest.mark.parametrize("vd, current", [
    (np.linspace(-0.2, 0.2, 5), np.zeros(5)),
    (np.linspace(-0.2, 0.2, 81), np.zeros(80)),
    (np.linspace(-0.2, 0.2, 81), np.where(np.arange(81) == 40, np.nan, 0.0)),
])
def test_fit_refuses_a_short_garbled_or_ragged_transfer(vd, current):
    with pytest.raises(DistortionError):
        distortion.coefficients(vd, current)


def test_identical_units_cancel_at_low_frequency():
    # At DC the doubly terminated ladder of identical units forces every node to the input
    polynomials = {ladder.UNIT: cubic(-0.5 * GM), ladder.TERMINATION: cubic(-0.5 * GM)}
    found = distortion.ladder_hd3(UNITS, 3, C_DIFF, LOSSLESS, polynomials, 100.0, AMPLITUDE)
    print(f"identical units at 100 Hz: output {found[-1]:.1f} dBc")
    assert found[-1] < -100


def test_a_linear_termination_leaves_half_the_unit_distortion():
    # With a linear termination, v3 = vin + d(vin) / 2 Gm at DC, so the output sits 6.02 dB under one unit
    polynomials = {ladder.UNIT: cubic(-0.5 * GM), ladder.TERMINATION: cubic(0.0)}
    found = distortion.ladder_hd3(UNITS, 3, C_DIFF, LOSSLESS, polynomials, 100.0, AMPLITUDE)
    unit = distortion.unit_hd3(cubic(-0.5 * GM), AMPLITUDE)
    print(f"linear termination at 100 Hz: output {found[-1]:.2f} dBc, one unit {unit:.2f} dBc")
    assert found[-1] == pytest.approx(unit - 20 * math.log10(2), abs=0.1)


def test_a_crossed_wire_breaks_the_cancellation():
    polynomials = {ladder.UNIT: cubic(-0.5 * GM), ladder.TERMINATION: cubic(-0.5 * GM)}
    wrong = [ladder.Unit(u.name, u.source, u.node, not u.crossed if u.name == "xf12" else u.crossed, u.cell)
             for u in UNITS]
    with np.errstate(all="ignore"):
        found = distortion.ladder_hd3(wrong, 3, C_DIFF, LOSSLESS, polynomials, 100.0, AMPLITUDE)
    assert found[-1] > -100 or not math.isfinite(found[-1])


def test_ladder_refuses_a_missing_cell():
    with pytest.raises(DistortionError, match="rxlpf_gmt"):
        distortion.ladder_hd3(UNITS, 3, C_DIFF, LOSSLESS, {ladder.UNIT: cubic(-GM)}, 300e3, AMPLITUDE)


def test_node_one_peaks_near_the_cutoff():
    # Node 1 of the third-order Butterworth ladder peaks at 1.58 times the input just above the cutoff
    peak = distortion.node_peak(UNITS, 3, C_DIFF, LOSSLESS, GM, 1)
    a, b = ladder.matrices(UNITS, 3, C_DIFF, LOSSLESS, GM)
    gain = abs(np.linalg.solve(2j * math.pi * peak * np.eye(3) - a, b)[0])
    print(f"node 1 peaks at {peak / 1e6:.3f} MHz, {gain:.4f} times the input")
    assert 1.0 < peak / CUTOFF < 1.1 and gain == pytest.approx(1.5836, abs=2e-3)


def test_node_peak_refuses_a_range_without_a_peak():
    with pytest.raises(DistortionError, match="no peak"):
        distortion.node_peak(UNITS, 3, C_DIFF, LOSSLESS, GM, 1, low_hz=1e3, high_hz=1e5)
