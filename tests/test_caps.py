"""rxlpf_caps: the trim's steps at every node, against the count of units and against ngspice"""

import json
import math
from pathlib import Path

import pytest

from hodgmcsizer import passives, sim
from hodgmcsizer.cells import caps
from hodgmcsizer.cells.caps import CapsError

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "rxlpf"
BITS, SPAN = 3, (0.75, 1.30)


@pytest.fixture(scope="module")
def figures():
    return {name: passives.parse(BUILT / "tables" / f"passives_{name}") for name in ("tt", "ss")}


@pytest.fixture(scope="module")
def arrays(figures):
    record = json.loads((BUILT / "ladder.json").read_text())
    return caps.from_record(record, BITS, SPAN, figures["tt"])


def test_every_node_spans_the_trim_and_keeps_its_ratio(arrays, figures):
    for a in arrays:
        ratios = [caps.side_capacitance(a, code, BITS, figures["tt"]) / a.nominal for code in caps.codes(BITS)]
        expected = [caps.factor(code, BITS, SPAN) for code in caps.codes(BITS)]
        assert ratios == pytest.approx(expected, abs=1e-3), f"node {a.node}"


def test_node_three_carries_the_load_in_its_parasitic(arrays):
    # The 0.5 pF load comes out of node 3's fixed part only
    assert arrays[2].parasitic - arrays[0].parasitic == pytest.approx(0.5e-12, rel=0.2)
    assert arrays[2].unit_side == pytest.approx(arrays[0].unit_side, rel=0.05)


def test_every_zero_lies_above_50_mhz_at_ss(arrays, figures):
    for a in arrays:
        assert caps.zero_hz(a, figures["ss"]) > 50e6, f"node {a.node}"


def test_zero_of_a_unit_by_hand(figures):
    a = caps.NodeArray(1, 1e-12, 0.0, 1, 10.0, 10.5)
    unit = figures["ss"]["c_unit"]
    assert caps.zero_hz(a, figures["ss"]) == pytest.approx(1 / (2 * math.pi * figures["ss"]["switch_ron"] * unit),
                                                           rel=0.01)


def test_parasitics_past_the_bottom_of_the_span_are_refused(figures):
    with pytest.raises(CapsError, match="parasitics alone"):
        caps.design([1e-12], [0.2e-12], BITS, SPAN, figures["tt"])


def test_a_step_past_the_largest_unit_is_refused(figures):
    with pytest.raises(CapsError, match="needs a unit outside"):
        caps.design([40e-12], [39e-12], BITS, SPAN, figures["tt"])


def test_every_node_needs_its_plates(figures):
    with pytest.raises(CapsError):
        caps.design([4e-12, 8e-12], [3.5e-12], BITS, SPAN, figures["tt"])


CAPS_DECK = """* rxlpf_caps at two codes, capacitance of every node side at 1 MHz
{models}
.include {cell}
{sources}
vt0 trim0 0 dc 0
vt1 trim1 0 dc 0
vt2 trim2 0 dc 0
xcaps {pins} trim0 trim1 trim2 0 rxlpf_caps
.control
set num_threads=1
{runs}
.endc
.end
"""


@pytest.mark.tool
def test_capacitance_in_ngspice_against_the_count_of_units(arrays, figures, tmp_path, say):
    from hodgmcsizer import kit

    nets = [f"n{a.node}{side}" for a in arrays for side in "pn"]
    sources = "\n".join(f"v{net} {net} 0 dc 0 ac 1" for net in nets)
    runs = []
    for code in (0, 7):
        levels = [1.2 if code >> b & 1 else 0 for b in range(BITS)]
        runs += [f"alter vt{b} dc = {level}" for b, level in enumerate(levels)]
        runs.append("ac lin 1 1e6 1e6")
        for net in nets:
            runs.append(f"let c_{net}_{code} = -imag(i(v{net})) / (2 * pi * 1e6)")
            runs.append(f'echo "c_{net}_{code} = $&c_{net}_{code}"')
    deck = CAPS_DECK.format(models="\n".join(kit.model_lines("tt")), cell=BUILT / "rxlpf_caps.spice",
                            sources=sources, pins=" ".join(nets), runs="\n".join(runs))
    (tmp_path / "caps.sp").write_text(deck)
    text = sim.run_deck(tmp_path / "caps.sp", tmp_path)
    names = [f"c_{net}_{code}" for code in (0, 7) for net in nets]
    found = sim.parse_figures(text + "\nDONE", names, "DONE")
    for a in arrays:
        for code in (0, 7):
            counted = caps.side_capacitance(a, code, BITS, figures["tt"]) - a.parasitic
            for side in "pn":
                measured = found[f"c_n{a.node}{side}_{code}"]
                say(f"node {a.node}{side} code {code}: {measured * 1e15:.1f} fF in ngspice, {counted * 1e15:.1f} fF "
                    "counted")
                assert measured == pytest.approx(counted, rel=0.01)
