"""Reading figures from ngspice output"""

from pathlib import Path

import pytest

from hodgmcsizer import sim
from hodgmcsizer.sim import SimError

# Output of one gm_op run of the first-cut sizes at tt
TEXT = (Path(__file__).parent / "cases" / "gm_op_tt.txt").read_text()
DONE = "GM_OP DONE"


def test_complete_text():
    figures = sim.parse_figures(TEXT, sim.OP_FIGURES, DONE)
    assert set(figures) == set(sim.OP_FIGURES)
    assert figures["gm_cell"] == pytest.approx(1.82613e-05)


@pytest.mark.parametrize("text", [
    TEXT.replace("gm_cell = 1.82613E-05\n", ""),
    TEXT.replace("vds_tail = 0.172918\n", "vds_tail = 0.172918\nvds_tail = 0.172918\n"),
    TEXT.replace("id_pair = 5.44908E-06", "id_pair = abc"),
    TEXT.replace("id_pair = 5.44908E-06", "id_pair = nan"),
    TEXT.replace(DONE, ""),
    TEXT[:len(TEXT) // 2],
], ids=["missing", "duplicated", "not_a_number", "nan", "no_end_marker", "truncated"])
def test_broken_text(text):
    assert text != TEXT
    with pytest.raises(SimError):
        sim.parse_figures(text, sim.OP_FIGURES, DONE)
