"""Figures of a low-pass magnitude response"""

import math

import numpy as np

PASSBAND_HZ = 100e3
STOPBAND_HZ = 4.5e6


class MeasureError(ValueError):
    pass


def _checked(freq, gain_db):
    freq = np.asarray(freq, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if freq.ndim != 1 or freq.shape != gain_db.shape or len(freq) < 2:
        raise MeasureError("a response needs matching frequency and gain columns of two points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain_db))):
        raise MeasureError("the response holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequencies must be positive and rise")
    return freq, gain_db


def gain_at(freq, gain_db, at):
    """Gain in dB at a frequency, linear in log frequency between points"""
    freq, gain_db = _checked(freq, gain_db)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the response's {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(math.log(at), np.log(freq), gain_db))


def cutoff(freq, gain_db, reference_hz=PASSBAND_HZ):
    """First frequency above the reference where the gain falls 3 dB under the gain there"""
    freq, gain_db = _checked(freq, gain_db)
    reference = gain_at(freq, gain_db, reference_hz)
    level = reference - 3
    if np.any(gain_db[freq < reference_hz] > reference + 3):
        raise MeasureError(f"the gain is already 3 dB down at {reference_hz:g} Hz")
    start = int(np.searchsorted(freq, reference_hz, side="right"))
    below = np.flatnonzero(gain_db[start:] <= level)
    if not len(below):
        raise MeasureError(f"the gain never falls 3 dB under its {reference_hz:g} Hz value by {freq[-1]:g} Hz")
    k = start + int(below[0])
    x0, x1 = math.log(freq[k - 1]), math.log(freq[k])
    y0, y1 = gain_db[k - 1], gain_db[k]
    return math.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def figures(freq, gain_db):
    """Cutoff, gain at 100 kHz and attenuation at 4.5 MHz relative to it"""
    gain = gain_at(freq, gain_db, PASSBAND_HZ)
    return {"f3db_hz": cutoff(freq, gain_db), "gain_db": gain,
            "att_db": gain - gain_at(freq, gain_db, STOPBAND_HZ)}


def read_wrdata(path, columns=2):
    """Columns of an ngspice wrdata file of real vectors; a short, garbled or empty file fails"""
    rows = []
    try:
        text = open(path).read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != columns:
            raise MeasureError(f"{path} line {number}: {len(parts)} columns, expected {columns}")
        try:
            rows.append([float(part) for part in parts])
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: not a number ({error})") from error
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    return [data[:, k] for k in range(columns)]
