"""noise: trim search and input-referred noise of rxlpf"""

from pathlib import Path

from .. import measure, sim
from ..cells.caps import codes as code_list
from ..render import render
from . import ac

BENCH = Path("benches/noise.sp")
DENSITY_FILE = "noise_density.txt"
START_HZ = 10e3
STOP_HZ = 1.5e6
POINTS_PER_DECADE = 50
FIGURES = ("vnoise_uvrms",)


def deck(bits, aim_hz, load_f, command, generator):
    return render("noise.sp.j2", command=command, generator=generator, aim_hz=aim_hz,
                  reference_hz=measure.PASSBAND_HZ, stopband_hz=measure.STOPBAND_HZ, none_hz=ac.NONE_HZ,
                  codes=code_list(bits), bits=bits, load_f=f"{load_f:.6e}", points=ac.POINTS_PER_DECADE,
                  search_start=f"{ac.START_HZ:g}", search_stop=f"{ac.STOP_HZ:g}", start_hz=START_HZ,
                  stop_hz=STOP_HZ, noise_points=POINTS_PER_DECADE, density_file=DENSITY_FILE)


def describe_runs(found, limit, command):
    """The noise bench at every corner and crossing"""
    lines = ["noise bench",
             f"benches/noise.sp on the schematic, written by '{command}'; input-referred from 10 kHz to 1.5 MHz.",
             "",
             f"{'corner':10} {'code':>4} {'noise uVrms':>11} {'to limit':>9}"]
    for name, figures in found.items():
        lines.append(f"{name:10} {figures['code']:4d} {figures['vnoise_uvrms']:11.2f} "
                     f"{limit - figures['vnoise_uvrms']:+9.2f}")
    return "\n".join(lines)
