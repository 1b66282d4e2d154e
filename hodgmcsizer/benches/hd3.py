"""hd3: trim search, the tone's transient and the post step's FFT"""

from pathlib import Path

from .. import measure
from ..cells.caps import codes as code_list
from ..render import render
from . import ac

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
NODE1 = ("xdut.n1p", "xdut.n1n")


def deck(bits, aim_hz, load_f, command, generator, tone_hz=TONE_HZ, periods=PERIODS, settle=SETTLE):
    step = 1 / tone_hz / POINTS
    return render("hd3.sp.j2", command=command, generator=generator, aim_hz=aim_hz,
                  reference_hz=measure.PASSBAND_HZ, stopband_hz=measure.STOPBAND_HZ, none_hz=ac.NONE_HZ,
                  codes=code_list(bits), bits=bits, load_f=f"{load_f:.6e}", points_per_decade=ac.POINTS_PER_DECADE,
                  search_start=f"{ac.START_HZ:g}", search_stop=f"{ac.STOP_HZ:g}", tone_hz=tone_hz,
                  amplitude=AMPLITUDE_V, points=POINTS, periods=periods, settle=settle, step=f"{step:.9e}",
                  stop=f"{periods / tone_hz:.9e}", wave_file=WAVE_FILE, node1=NODE1, done=DONE)
