"""Hand-calculation decks against the constants of the first cut"""

import os

import pytest

from hodgmcsizer import firstcut, sim

DECKS = {
    "pair_density.sp": {
        "pair_ua_per_um": firstcut.PAIR_ID_PER_W * 1e6,
        "pair_gmb_over_gm": firstcut.PAIR_GMB_OVER_GM,
        "tail_ua_per_um": firstcut.TAIL_ID_PER_W * 1e6,
    },
    "resistors.sp": {
        "high_per_um": firstcut.RHIGH_PER_UM,
        "high_ends": firstcut.RHIGH_ENDS,
        "xhigh_per_um": firstcut.RXHIGH_PER_UM,
    },
}


@pytest.mark.tool
@pytest.mark.parametrize("deck", sorted(DECKS))
def test_deck_gives_the_constants(deck, spec_path, tmp_path, say):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    source = spec_path.parents[1] / "doc" / "handcalc" / deck
    (tmp_path / deck).write_text(source.read_text().replace("/opt/pdk", root))

    say(f"running ngspice on doc/handcalc/{deck}")
    figures = sim.parse_figures(sim.run_deck(tmp_path / deck, tmp_path), tuple(DECKS[deck]), "HANDCALC DONE")
    for name, constant in DECKS[deck].items():
        say(f"{name} = {figures[name]:.4g}, first cut uses {constant:.4g}")
        assert figures[name] == pytest.approx(constant, rel=0.01), name
