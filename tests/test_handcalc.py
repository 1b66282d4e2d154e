"""Hand-calculation decks against the constants of the first cut"""

import os
import shutil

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


def committed(spec_path, deck, folder):
    """Copy the deck unchanged into the run folder, where ngspice writes its log"""
    source = spec_path.parents[1] / "doc" / "handcalc" / deck
    shutil.copyfile(source, folder / deck)
    return folder / deck


@pytest.mark.tool
@pytest.mark.parametrize("deck", sorted(DECKS))
def test_deck_gives_the_constants(deck, spec_path, tmp_path, say):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set; the decks load the models from $PDK_ROOT/sky130A"
    path = committed(spec_path, deck, tmp_path)

    say(f"running ngspice on doc/handcalc/{deck} with PDK_ROOT {root}")
    figures = sim.parse_figures(sim.run_deck(path, tmp_path), tuple(DECKS[deck]), "HANDCALC DONE")
    for name, constant in DECKS[deck].items():
        say(f"{name} = {figures[name]:.4g}, first cut uses {constant:.4g}")
        assert figures[name] == pytest.approx(constant, rel=0.01), name


@pytest.mark.tool
@pytest.mark.parametrize("deck", sorted(DECKS))
def test_deck_needs_pdk_root(deck, spec_path, tmp_path, monkeypatch, say):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    path = committed(spec_path, deck, tmp_path)

    say(f"running ngspice on doc/handcalc/{deck} without PDK_ROOT")
    with pytest.raises(sim.SimError, match="ngspice exited"):
        sim.run_deck(path, tmp_path)
    log = (tmp_path / path.with_suffix(".log").name).read_text()
    assert "Cannot read environmental variable PDK_ROOT" in log
    say("ngspice refused the deck: it cannot read PDK_ROOT")
