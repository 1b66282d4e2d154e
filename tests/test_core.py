"""rxlpf_core: its schematic, the core testbench and the ladder model against it"""


import pytest

from hodgmcsizer import core, corners, kit, ladder, netlist, nodes, sim, sizes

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
    text = netlist.core_schematic(ladder.mapping(3), 3)
    assert ".subckt rxlpf_core inp inn n1p n1n n2p n2n n3p n3n vcm vbn vbp avdd avss" in text
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}
    assert lines["xin1"][1:] == ["inp", "inn", "n1p", "n1n", "vbn", "avss", "rxlpf_gm"]
    assert lines["xb21"][1:5] == ["n2p", "n2n", "n1n", "n1p"]
    assert lines["xt3"][1:] == ["n3p", "n3n", "n3n", "n3p", "vbn", "avss", "rxlpf_gmt"]
    assert lines["xload2"][1:] == ["n2p", "n2n", "vcm", "cm2", "cm2", "vbp", "vbn", "avdd", "avss", "rxlpf_load2"]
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
    return core.core_bench(corner("tt", spec_path), record, gm, BUILT, tmp_path_factory.mktemp("core_tt"))


@pytest.mark.tool
def test_predicted_cutoff_within_10_percent_at_tt(tt_bench, say):
    record, _ = built()
    predicted = record["corners"]["tt"]["figures"]["f3db_hz"]
    say(f"f3db {tt_bench['f3db_hz'] / 1e6:.4f} MHz in ngspice, {predicted / 1e6:.4f} MHz by the ladder stage")
    assert tt_bench["f3db_hz"] == pytest.approx(predicted, rel=0.10)


@pytest.mark.tool
def test_lcapy_against_the_core_at_tt(tt_bench, say):
    record, _ = built()
    result = core.compare_core([1.0, 2.0, 1.0], record, tt_bench)
    say(f"cutoff {result['cutoff_error'] * 100:+.2f}%, attenuation {result['att_error']:+.2f} dB")
    assert abs(result["cutoff_error"]) <= core.CORE_CUTOFF
    assert abs(result["att_error"]) <= core.CORE_DB


@pytest.mark.tool
def test_supply_current_by_count(tt_bench, say):
    # Eight units at two drain currents, three amplifiers at two tail fingers, and the bench's pfet diode
    record, gm = built()
    values = record["corners"]["tt"]
    count = (8 * 2 * values["drain_current"] + 3 * 2 * values["drain_current"] / gm.tail_nf
             + values["fixed_current"])
    say(f"idd {tt_bench['idd'] * 1e6:.2f} uA in ngspice, {count * 1e6:.2f} uA by count")
    assert tt_bench["idd"] == pytest.approx(count, rel=0.03)


@pytest.mark.tool
@pytest.mark.parametrize("name", ["ss", "ff"])
def test_untrimmed_corner_cutoff_against_the_ladder_model(name, spec_path, tmp_path, say):
    record, gm = built()
    say(f"running ngspice: rxlpf_core AC at {name}")
    figures = core.core_bench(corner(name, spec_path), record, gm, BUILT, tmp_path)
    predicted = record["corners"][name]["figures"]["f3db_hz"]
    say(f"f3db {figures['f3db_hz'] / 1e6:.4f} MHz in ngspice, {predicted / 1e6:.4f} MHz by the model")
    assert figures["f3db_hz"] == pytest.approx(predicted, rel=0.03)


NODE_BENCH = """* node 1 of rxlpf_core at tt: load cell and four units with their inputs at rest
{models}
.include {build}/rxlpf_gm.spice
.include {build}/rxlpf_load1.spice
.temp 27
vdd avdd 0 1.2
vcm vcm 0 {vcm}
iref 0 vbn {reference:.6e}
{diodes}
ifix vbp 0 {fixed:.6e}
xrefp vbp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w={fixed_w} l={fixed_l} nf=1
xload n1p n1n vcm cm cm vbp vbn avdd 0 rxlpf_load1
{units}
iinj n1n n1p dc 0 ac 1e-6
.control
set num_threads=1
ac lin 1 1k 1k
let g_side = 2e-6 / real(v(n1p) - v(n1n))
print g_side
echo NODE DONE
.endc
.end
"""


@pytest.mark.tool
def test_node_conductance_against_a_second_simulation(tmp_path, say):
    record, gm = built()
    values = record["corners"]["tt"]
    load = core.load_sizes(record)[1]
    diodes = "\n".join(f"xrefn{i} vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w={gm.tail_w} l={gm.tail_l} nf=1"
                       for i in range(gm.tail_nf))
    units = "\n".join(f"xu{i} vcm vcm n1p n1n vbn 0 rxlpf_gm" for i in range(4))
    deck = NODE_BENCH.format(models="\n".join(kit.model_lines("tt")), build=BUILT.resolve(),
                             vcm=record["input_cm_v"], reference=values["tail_reference"], diodes=diodes,
                             fixed=values["fixed_current"], fixed_w=load.fixed_w, fixed_l=load.fixed_l, units=units)
    (tmp_path / "node.sp").write_text(deck)
    say("running ngspice: conductance of node 1 at 1 kHz")
    measured = sim.parse_figures(sim.run_deck(tmp_path / "node.sp", tmp_path), ("g_side",), "NODE DONE")["g_side"]
    say(f"{measured * 1e6:.3f} uS a side in ngspice, {values['g_side'][0] * 1e6:.3f} uS by the ladder stage")
    assert measured == pytest.approx(values["g_side"][0], rel=0.10)


@pytest.mark.parametrize("cutoff, att, passed", [(1.029, 0.49, True), (1.031, 0.0, False), (0.969, 0.0, False),
                                                 (1.0, 0.51, False), (1.0, -0.51, False)])
def test_core_comparison_just_inside_and_past_its_limits(cutoff, att, passed):
    record, _ = built()
    model = core.compare_core([1.0, 2.0, 1.0], record, {"f3db_hz": 1.5e6, "att_db": 28.0})["lcapy"]
    figures = {"f3db_hz": model["f3db_hz"] * cutoff, "att_db": model["att_db"] + att}
    assert core.compare_core([1.0, 2.0, 1.0], record, figures)["passed"] is passed


def test_missing_netlist_fails(tmp_path, spec_path):
    record, gm = built()
    with pytest.raises(core.CoreError, match="run the netlist stage"):
        core.core_bench(corner("tt", spec_path), record, gm, tmp_path, tmp_path / "run")
