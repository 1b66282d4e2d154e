"""Figures of a magnitude response: cutoff, passband gain and attenuation"""

import math

import numpy as np
import pytest

from hodgmcsizer import measure
from hodgmcsizer.measure import MeasureError

FC = 1.5e6


def butterworth(order=3, points_per_decade=100, start=10e3, stop=20e6, gain_db=0.0):
    freq = np.logspace(math.log10(start), math.log10(stop), int(round(math.log10(stop / start) * points_per_decade)) + 1)
    return freq, gain_db - 10 * np.log10(1 + (freq / FC) ** (2 * order))


def three_db_point(order=3):
    """Where the gain lies exactly 3 dB under its 100 kHz value, a little below the half-power FC"""
    droop = 10 * math.log10(1 + (100e3 / FC) ** (2 * order))
    return FC * (10 ** ((3 + droop) / 10) - 1) ** (1 / (2 * order))


def test_cutoff_of_a_sampled_butterworth():
    freq, gain = butterworth()
    assert measure.cutoff(freq, gain) == pytest.approx(three_db_point(), rel=5e-4)


def test_attenuation_by_hand():
    # 10 log10(1 + 3^6) at three times the cutoff, less the 100 kHz droop
    freq, gain = butterworth()
    figures = measure.figures(freq, gain)
    expected = 10 * math.log10(1 + 3 ** 6) - 10 * math.log10(1 + (100e3 / FC) ** 6)
    assert figures["att_db"] == pytest.approx(expected, abs=0.01)
    assert figures["gain_db"] == pytest.approx(0.0, abs=1e-4)


def test_cutoff_is_relative_to_the_passband_gain():
    freq, gain = butterworth(gain_db=-6.0)
    assert measure.cutoff(freq, gain) == pytest.approx(three_db_point(), rel=5e-4)


def test_dip_just_short_of_3_db_is_no_cutoff():
    freq = np.logspace(4, 7, 301)
    gain = np.where(freq > 1e6, -2.99, 0.0)
    with pytest.raises(MeasureError, match="never falls 3 dB"):
        measure.cutoff(freq, gain)
    gain = np.where(freq > 1e6, -3.01, 0.0)
    assert 0.9e6 < measure.cutoff(freq, gain) <= 1.0e6 * 1.03


def test_first_of_two_crossings_is_taken():
    freq = np.logspace(4, 7, 301)
    for early, late in ((2e5, 2e6), (2e6, 2e5)):
        first = min(early, late)
        gain = np.where((freq > early) & (freq < early * 1.5), -10.0, 0.0)
        gain = np.where((freq > late) & (freq < late * 1.5), -10.0, gain)
        assert measure.cutoff(freq, gain) == pytest.approx(first, rel=0.03)


def test_gain_at_interpolates_in_log_frequency():
    freq = np.array([1e5, 1e6])
    gain = np.array([0.0, -20.0])
    assert measure.gain_at(freq, gain, math.sqrt(1e5 * 1e6)) == pytest.approx(-10.0)


@pytest.mark.parametrize("freq, gain", [
    ([1e5, 1e6, 5e5], [0.0, -1.0, -2.0]),
    ([1e5, 1e5, 1e6], [0.0, -1.0, -2.0]),
    ([0.0, 1e5, 1e6], [0.0, -1.0, -2.0]),
    ([1e5, 1e6], [0.0, float("nan")]),
    ([1e5, 1e6], [0.0]),
    ([1e5], [0.0]),
])
def test_garbled_response_fails(freq, gain):
    with pytest.raises(MeasureError):
        measure.cutoff(freq, gain)


def test_frequency_outside_the_response_fails():
    freq, gain = butterworth(start=200e3)
    with pytest.raises(MeasureError, match="outside"):
        measure.figures(freq, gain)
    freq, gain = butterworth(stop=4e6)
    with pytest.raises(MeasureError, match="outside"):
        measure.figures(freq, gain)


def test_wrdata_is_read(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1.00000000e+03 -1.71449205e-04 \n 3.16227766e+03 -1.71418755e-03 \n")
    freq, gain = measure.read_wrdata(path)
    assert list(freq) == [1e3, 3.16227766e3]
    assert gain[1] == pytest.approx(-1.71418755e-03)


@pytest.mark.parametrize("text", [
    "",
    " 1.0e+03 -1.0e-04 \n",
    " 1.0e+03 -1.0e-04 \n 2.0e+03 \n",
    " 1.0e+03 -1.0e-04 0.0\n 2.0e+03 -2.0e-04 0.0\n",
    " 1.0e+03 -1.0e-04 \n 2.0e+03 abc \n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_wrdata(tmp_path / "none.txt")
