"""Hand calculation of the first-cut sizes"""

import pytest

from hodgmcsizer import firstcut

CASES = [
    dict(gm_target=19e-6, gm_over_id=14.0, gm_r=2.0, pair_units=2, tail_nf=2),
    dict(gm_target=30e-6, gm_over_id=12.0, gm_r=1.5, pair_units=4, tail_nf=4),
]


@pytest.mark.parametrize("args", CASES, ids=["default", "wider"])
def test_formula(args):
    calc = firstcut.first_cut(**args)
    print(firstcut.describe(calc))
    n = 1 + firstcut.PAIR_GMB_OVER_GM

    # Pair and resistor
    assert calc.gm == pytest.approx(args["gm_target"] * (2 + n * args["gm_r"]))
    assert calc.id == pytest.approx(calc.gm / args["gm_over_id"])
    assert calc.r_total == pytest.approx(args["gm_r"] / calc.gm)
    assert calc.r_high / calc.r_xhigh == pytest.approx(2.47 / 0.51)
    assert calc.r_high + calc.r_xhigh == pytest.approx(calc.r_total)
    assert calc.transconductance == pytest.approx(args["gm_target"])

    # Drawn sizes, snapped to 0.05 um widths and 0.01 um lengths
    s = calc.sizes
    assert s.check() is s
    assert (s.pair_units, s.tail_nf) == (args["pair_units"], args["tail_nf"])
    assert s.pair_w == pytest.approx(calc.pair_w_total / s.pair_units, abs=0.025)
    assert s.tail_w == pytest.approx(calc.tail_w_total / s.tail_nf, abs=0.025)
    assert firstcut.resistance(s) == pytest.approx(calc.r_total, rel=0.01)


@pytest.mark.parametrize("args", [
    dict(gm_target=0.0), dict(gm_target=-19e-6), dict(gm_over_id=0.0), dict(gm_r=-2.0),
], ids=["zero_gm", "negative_gm", "zero_gm_over_id", "negative_gm_r"])
def test_non_positive_input(args):
    with pytest.raises(ValueError):
        firstcut.first_cut(**args)


@pytest.mark.parametrize("args", [dict(pair_units=0), dict(tail_nf=0)], ids=["pair_units", "tail_nf"])
def test_zero_count(args):
    with pytest.raises(ValueError):
        firstcut.first_cut(**args)
