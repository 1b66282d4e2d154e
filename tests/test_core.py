"""rxlpf_core: its schematic, the core testbench and the ladder model against it"""


import pytest

from hodgmcsizer import corners, ladder, nodes, sim, sizes
from hodgmcsizer.benches import core_ac, core_nodes
from hodgmcsizer.cells import core as core_cells

from conftest import ROOT

BUILT = ROOT / "build" / "rxlpf"
LIMITS = ROOT / "signoff" / "rxlpf.limits.toml"


def built():
    path = BUILT / "ladder.json"
    assert path.is_file(), "run 'make rxlpf' first"
    return nodes.read(path), sizes.load(BUILT / "sizing.json")


def corner(name, spec_path):
    return next(c for c in corners.load(LIMITS, spec_path) if c.name == name)


def test_core_schematic_wires_the_mapping():
    text = core_cells.core_schematic(ladder.mapping(3), 3)
    assert ".subckt rxlpf_core inp inn n1p n1n n2p n2n n3p n3n vcm vbn avdd avss" in text
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}
    assert lines["xin1"][1:] == ["inp", "inn", "n1p", "n1n", "vbn", "avss", "rxlpf_gm"]
    assert lines["xb21"][1:5] == ["n2p", "n2n", "n1n", "n1p"]
    assert lines["xt3"][1:] == ["n3p", "n3n", "n3n", "n3p", "vbn", "avss", "rxlpf_gmt"]
    assert lines["xload2"][1:] == ["n2p", "n2n", "vcm", "cm2", "cm2", "vbp", "vbn", "avdd", "avss", "rxlpf_load2"]
    assert lines["xreplica"][1:] == ["vcm", "vbp", "vbn", "avdd", "avss", "rxlpf_replica"]
    assert sum(line[-1] == "rxlpf_gm" for line in lines.values()) == 7
    assert " m=" not in text


def test_built_schematics_carry_no_multiplier():
    for cell in ("rxlpf_gm", "rxlpf_gmt", "rxlpf_load1", "rxlpf_load2", "rxlpf_load3", "rxlpf_core"):
        path = BUILT / f"{cell}.spice"
        assert path.is_file(), "run 'make rxlpf' first"
        text = path.read_text()
        assert f".subckt {cell} " in text
        assert " m=" not in text, cell


@pytest.fixture(scope="module")
def tt_bench(tmp_path_factory):
    record, gm = built()
    spec_path = ROOT / "specs" / "rxlpf.toml"
    print("\n  running ngspice: rxlpf_core AC at tt", end="", flush=True)
    return core_ac.core_bench(corner("tt", spec_path), record, gm, BUILT, tmp_path_factory.mktemp("core_tt"))


@pytest.mark.tool
def test_predicted_cutoff_within_10_percent_at_tt(tt_bench, say):
    record, _ = built()
    predicted = record["corners"]["tt"]["figures"]["f3db_hz"]
    say(f"f3db {tt_bench['f3db_hz'] / 1e6:.4f} MHz in ngspice, {predicted / 1e6:.4f} MHz by the ladder stage")
    assert tt_bench["f3db_hz"] == pytest.approx(predicted, rel=0.10)


@pytest.mark.tool
def test_lcapy_against_the_core_at_tt(tt_bench, say):
    record, _ = built()
    result = core_ac.compare_core([1.0, 2.0, 1.0], record, tt_bench)
    say(f"cutoff {result['cutoff_error'] * 100:+.2f}%, attenuation {result['att_error']:+.2f} dB")
    assert abs(result["cutoff_error"]) <= core_ac.CORE_CUTOFF
    assert abs(result["att_error"]) <= core_ac.CORE_DB


def tail_fingers(cell):
    """nfet fingers with their gate on vbn in one built cell and the cells it places"""
    count = 0
    for line in (BUILT / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        if "=" not in line:
            count += tail_fingers(words[-1])
        elif words[2] == "vbn" and words[5] == "sky130_fd_pr__nfet_01v8_lvt":
            count += 1
    return count


@pytest.mark.tool
def test_supply_current_by_count(tt_bench, say):
    # Nine units (eight and the replica's), three amplifiers at their sense tails a side, and the
    # replica's amplifier and stand-in at one finger each
    record, gm = built()
    fingers = tail_fingers("rxlpf_core")
    amplifiers = sum(2 * load["sense_tail_fingers"] for load in record["loads"].values())
    assert fingers == 9 * 2 * gm.tail_nf + amplifiers + 2
    count = fingers * record["corners"]["tt"]["drain_current"] / gm.tail_nf
    say(f"idd {tt_bench['idd'] * 1e6:.2f} uA in ngspice, {count * 1e6:.2f} uA by count of {fingers} tail fingers")
    assert tt_bench["idd"] == pytest.approx(count, rel=0.03)


@pytest.mark.tool
@pytest.mark.parametrize("name", ["ss", "ff"])
def test_untrimmed_corner_cutoff_against_the_ladder_model(name, spec_path, tmp_path, say):
    record, gm = built()
    say(f"running ngspice: rxlpf_core AC at {name}")
    figures = core_ac.core_bench(corner(name, spec_path), record, gm, BUILT, tmp_path)
    predicted = record["corners"][name]["figures"]["f3db_hz"]
    say(f"f3db {figures['f3db_hz'] / 1e6:.4f} MHz in ngspice, {predicted / 1e6:.4f} MHz by the model")
    assert figures["f3db_hz"] == pytest.approx(predicted, rel=0.03)


@pytest.mark.tool
def test_node_conductance_within_10_percent_at_tt(tmp_path, spec_path, say):
    record, gm = built()
    say("running ngspice: node conductances at tt, 1 uA differential at 1 kHz into one node at a time")
    measured = core_nodes.node_conductances(corner("tt", spec_path), record, gm, BUILT, tmp_path)
    result = core_nodes.compare_nodes(measured, record, "tt")
    for k, (m, p) in enumerate(zip(result["measured"], result["predicted"]), 1):
        say(f"node {k}: {m * 1e6:.3f} uS a side in ngspice, {p * 1e6:.3f} uS by the ladder stage")
    assert result["passed"], f"{core_nodes.nodes_past(result)} past {core_nodes.NODE_LIMIT * 100:g}%"


@pytest.mark.parametrize("ratio, passed", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_node_comparison_just_inside_and_past_10_percent(ratio, passed):
    record, _ = built()
    predicted = record["corners"]["tt"]["g_side"]
    measured = [g * ratio if k == 1 else g for k, g in enumerate(predicted)]
    result = core_nodes.compare_nodes(measured, record, "tt")
    assert result["passed"] is passed
    assert result["past"] == ([] if passed else [2])


NODE_OUTPUT = "g_n1 = 2.31e-06\ng_n2 = {second}\ng_n3 = 1.12e-06\n{done}\n"


@pytest.mark.parametrize("second, done", [("1.16e-06x", core_nodes.NODES_DONE), ("nan", core_nodes.NODES_DONE),
                                          ("", core_nodes.NODES_DONE), ("1.16e-06", "")])
def test_garbled_or_missing_node_output_fails(second, done):
    text = NODE_OUTPUT.format(second=second, done=done)
    with pytest.raises(sim.SimError):
        core_nodes.read_nodes(text, 3)


def test_node_output_reads_in_node_order():
    text = NODE_OUTPUT.format(second="1.16e-06", done=core_nodes.NODES_DONE)
    assert core_nodes.read_nodes(text, 3) == [2.31e-06, 1.16e-06, 1.12e-06]


@pytest.mark.parametrize("cutoff, att, passed", [(1.029, 0.49, True), (1.031, 0.0, False), (0.969, 0.0, False),
                                                 (1.0, 0.51, False), (1.0, -0.51, False)])
def test_core_comparison_just_inside_and_past_its_limits(cutoff, att, passed):
    record, _ = built()
    model = core_ac.compare_core([1.0, 2.0, 1.0], record, {"f3db_hz": 1.5e6, "att_db": 28.0})["lcapy"]
    figures = {"f3db_hz": model["f3db_hz"] * cutoff, "att_db": model["att_db"] + att}
    assert core_ac.compare_core([1.0, 2.0, 1.0], record, figures)["passed"] is passed


def test_missing_netlist_fails(tmp_path, spec_path):
    record, gm = built()
    with pytest.raises(core_cells.CoreError, match="run the netlist stage"):
        core_ac.core_bench(corner("tt", spec_path), record, gm, tmp_path, tmp_path / "run")
