"""hd3: trim search, the tone's transient and the post step's FFT"""

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from .. import measure
from ..cells.caps import codes as code_list
from ..render import render
from . import ac, runs

BENCH = Path("benches/hd3.sp")
DONE = "HD3 DONE"
WAVE_FILE = "hd3_wave.txt"
TONE_HZ = 300e3
# 200 mVpp differential
AMPLITUDE_V = 0.1
# Samples a period; 64 and 256 gave the same HD3 within 0.1 dB at tt and ss_cold
POINTS = 128
SETTLE = 10
PERIODS = 14

# Post step
SIGNALS = (("the output", "hd3_dbc"), ("node 1", "node1_hd3_dbc"))
# Whole periods in a window of the settledness check. The FFT takes two windows at least.
WINDOW_PERIODS = 2
# A drift of a thousandth of the tone is -60 dBc, 20 dB under the hd3 row's -40 dBc
FUNDAMENTAL_SHARE = 1e-3
# HD3 that moves by 1 dB between the windows is a transient in the harmonic, not a settled tone
HD3_DB = 1.0
# Under -120 dBc a harmonic is the solver's noise, so the windows' HD3 compare no lower than that
FLOOR_DBC = -120.0
# The passband gain is 0 dB and node 1 equals the output at DC, so a tone this far from the input's is a broken block
LEVEL_DB = 6.0
# Times may lie off the tone's grid by this share of a step, far more than wrdata's digits resolve
STEP_SHARE = 1e-4


class HarmonicError(ValueError):
    pass


def deck(state, bits, aim_hz, load_f, command, generator, tone_hz=TONE_HZ, periods=PERIODS, settle=SETTLE):
    step = 1 / tone_hz / POINTS
    return render("hd3.sp.j2", command=command, generator=generator, state=state, aim_hz=aim_hz,
                  reference_hz=measure.PASSBAND_HZ, stopband_hz=measure.STOPBAND_HZ, none_hz=ac.NONE_HZ,
                  codes=code_list(bits), bits=bits, load_f=f"{load_f:.6e}", points_per_decade=ac.POINTS_PER_DECADE,
                  search_start=f"{ac.START_HZ:g}", search_stop=f"{ac.STOP_HZ:g}", tone_hz=tone_hz,
                  amplitude=AMPLITUDE_V, points=POINTS, periods=periods, settle=settle, step=f"{step:.9e}",
                  stop=f"{periods / tone_hz:.9e}", wave_file=WAVE_FILE, node1=state.pairs[0], done=DONE)


def bench_shape(deck_text):
    """Tone, amplitude, periods, settle and points that a bench deck was written for, from its shape line"""
    for line in deck_text.splitlines():
        if line.startswith("* shape:"):
            try:
                words = dict(word.split("=", 1) for word in line[len("* shape:"):].split())
                shape = SimpleNamespace(tone_hz=float(words["tone_hz"]), amplitude_v=float(words["amplitude_v"]),
                                        periods=int(words["periods"]), settle=int(words["settle"]),
                                        points=int(words["points"]))
            except (KeyError, ValueError) as error:
                raise HarmonicError(f"the bench's shape line is unread: '{line}'") from error
            if not (math.isfinite(shape.tone_hz) and shape.tone_hz > 0
                    and math.isfinite(shape.amplitude_v) and shape.amplitude_v > 0 and shape.settle >= 0):
                raise HarmonicError(f"the bench's shape line needs a positive tone and amplitude and no negative "
                                    f"settle: '{line}'")
            if shape.points < 7:
                raise HarmonicError(f"{shape.points} points a period put the third harmonic at or past Nyquist")
            if shape.periods - shape.settle < 2 * WINDOW_PERIODS:
                raise HarmonicError(f"the shape's {shape.periods} periods leave fewer than the "
                                    f"{2 * WINDOW_PERIODS} that the FFT needs after the first {shape.settle}")
            return shape
    raise HarmonicError("the bench has no shape line")


def read_wave(path, shape):
    """Time, vout and vnode1 of the wrdata file: time vout time vnode1 on the tone's grid"""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise HarmonicError(f"cannot read {path}: {error}") from error
    lines = text.splitlines()
    if not text.strip():
        raise HarmonicError(f"{path} is empty")
    if not text.endswith("\n"):
        raise HarmonicError(f"{path} is truncated: its line {len(lines)} has no end")
    rows = []
    for number, line in enumerate(lines, 1):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != 4:
            raise HarmonicError(f"{path} line {number} is garbled: '{line.strip()}'")
        rows.append(values)
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        number = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0]) + 1
        raise HarmonicError(f"{path} line {number}: a value is not finite")
    time = data[:, 0]
    if np.any(data[:, 2] != time):
        number = int(np.flatnonzero(data[:, 2] != time)[0]) + 1
        raise HarmonicError(f"{path} line {number}: the time columns disagree")

    # Grid of the tone
    needed = (shape.settle + 2 * WINDOW_PERIODS) * shape.points + 1
    if len(time) < needed:
        raise HarmonicError(f"{path} holds {len(time)} rows, fewer than the {needed} of the first {shape.settle} "
                            f"periods and the {2 * WINDOW_PERIODS} that the FFT needs")
    expected = shape.periods * shape.points + 1
    if len(time) != expected:
        raise HarmonicError(f"{path} holds {len(time)} rows, not the {expected} of the shape's {shape.periods} "
                            f"periods")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if np.max(np.abs(np.diff(time) - step)) > STEP_SHARE * abs(step):
        raise HarmonicError(f"{path}: the step is not uniform")
    period_step = 1 / shape.tone_hz / shape.points
    if abs(step - period_step) > STEP_SHARE * period_step:
        raise HarmonicError(f"{path}: the step is {step:.6e} s, not 1/{shape.points} of a period "
                            f"({period_step:.6e} s)")
    if abs(time[0]) > STEP_SHARE * period_step:
        raise HarmonicError(f"{path}: the record starts at {time[0]:.6e} s, not at 0")
    return time, data[:, 1], data[:, 3]


def harmonics(wave, periods):
    """Amplitudes of the fundamental and the third harmonic of a record of whole periods"""
    spectrum = np.abs(np.fft.rfft(wave)) * 2 / len(wave)
    return spectrum[periods], spectrum[3 * periods]


def dbc(first, third):
    if third <= 0:
        raise HarmonicError("the third harmonic is exactly zero, which no simulation gives")
    return 20 * math.log10(third / first)


def hd3(wave, shape, name):
    """HD3 in dBc of the whole periods after the first settle, once the tone has its level and has settled

    The last two windows of WINDOW_PERIODS periods each must agree on the fundamental and on HD3.
    """
    periods = shape.periods - shape.settle
    kept = wave[shape.settle * shape.points:shape.periods * shape.points]
    first, third = harmonics(kept, periods)
    level = 20 * math.log10(first / shape.amplitude_v) if first > 0 else -math.inf
    if abs(level) > LEVEL_DB:
        raise HarmonicError(f"{name}: the fundamental lies {level:+.2f} dB from the input's "
                            f"{shape.amplitude_v:g} V, more than {LEVEL_DB:g} dB, so the tone is missing or wrong")

    # Settledness
    size = WINDOW_PERIODS * shape.points
    early = harmonics(kept[-2 * size:-size], WINDOW_PERIODS)
    late = harmonics(kept[-size:], WINDOW_PERIODS)
    drift = late[0] / early[0] - 1
    if abs(drift) > FUNDAMENTAL_SHARE:
        raise HarmonicError(f"{name}: the fundamental moves by {drift * 100:+.3f}% between the last two windows "
                            f"of {WINDOW_PERIODS} periods, more than {FUNDAMENTAL_SHARE * 100:g}%, so the tone "
                            "has not settled")
    change = max(dbc(*late), FLOOR_DBC) - max(dbc(*early), FLOOR_DBC)
    if abs(change) > HD3_DB:
        raise HarmonicError(f"{name}: HD3 moves by {change:+.2f} dB between the last two windows of "
                            f"{WINDOW_PERIODS} periods, more than {HD3_DB:g} dB, so the tone has not settled")
    return dbc(first, third)


def measure_run(folder, shape):
    """hd3_dbc and node1_hd3_dbc from the wave file of one run"""
    _, *waves = read_wave(Path(folder) / WAVE_FILE, shape)
    return {figure: hd3(wave, shape, name) for wave, (name, figure) in zip(waves, SIGNALS)}


def post(argv=None):
    """signoff's post step: the two figures from the wave file that one run of benches/hd3.sp wrote"""
    def lines_of(folder, deck_text):
        found = measure_run(folder, bench_shape(deck_text))
        return [f"{figure} = {value:.3f}" for figure, value in found.items()]

    return runs.post_step("hd3", sys.argv[1:] if argv is None else argv, lines_of, HarmonicError)


if __name__ == "__main__":
    sys.exit(post())
