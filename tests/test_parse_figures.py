"""Reading figures from ngspice output"""

from pathlib import Path

import pytest

from hodgmcsizer import sim
from hodgmcsizer.benches import gm as unit_bench
from hodgmcsizer.sim import SimError

# Output of the op analysis of gm_bench.sp.j2 on the sizing stage's sizes at tt
TEXT = (Path(__file__).parent / "cases" / "gm_op_tt.txt").read_text()
DONE = unit_bench.BENCH_DONE


def test_complete_text():
    figures = sim.parse_figures(TEXT, unit_bench.OP_FIGURES, DONE)
    assert set(figures) == set(unit_bench.OP_FIGURES)
    assert figures["gm_cell"] == pytest.approx(1.8847290853e-05)


@pytest.mark.parametrize("text", [
    TEXT.replace("gm_cell = 1.8847290853e-05\n", ""),
    TEXT.replace("vds_tail = 1.9667336719e-01\n", "vds_tail = 1.9667336719e-01\nvds_tail = 1.9667336719e-01\n"),
    TEXT.replace("id_pair = 5.8496217066e-06", "id_pair = abc"),
    TEXT.replace("id_pair = 5.8496217066e-06", "id_pair = nan"),
    TEXT.replace(DONE, ""),
    TEXT[:len(TEXT) // 2],
], ids=["missing", "duplicated", "not_a_number", "nan", "no_end_marker", "truncated"])
def test_broken_text(text):
    assert text != TEXT
    with pytest.raises(SimError):
        sim.parse_figures(text, unit_bench.OP_FIGURES, DONE)
