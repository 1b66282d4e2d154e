"""Runs on extracted cells: the substitution, the refusals and the printed figures"""

import shutil

import numpy as np
import pytest

from hodgmcsizer import nodes, sim, sizes
from hodgmcsizer.benches import extracted, runs
from hodgmcsizer.benches.extracted import ExtractError

from conftest import MISSING_NODESET, ROOT, corner_named

BUILT = ROOT / "build" / "rxlpf"
CONFIG = ROOT / "signoff" / "rxlpf.toml"


def built():
    path = BUILT / "ladder.json"
    assert path.is_file(), "run 'make rxlpf' first"
    return nodes.read(path)


def resistor_cell(path, ohms, ports="a b"):
    path.write_text(f"* a stand-in of rxlpf_gm\n.subckt rxlpf_gm {ports}\nr1 a b {ohms:g}\n.ends\n")
    return path


# Substitution

def test_substitution_replaces_the_named_cell_alone(tmp_path):
    schematic = resistor_cell(tmp_path / "rxlpf_gm.spice", 1e3)
    other = resistor_cell(tmp_path / "rxlpf_load1.spice", 1e3)
    (tmp_path / "laid").mkdir()
    laid = resistor_cell(tmp_path / "laid" / "rxlpf_gm.spice", 2e3)
    found = runs.substitute([schematic, other], {"rxlpf_gm": laid})
    assert found == [laid.resolve(), other.resolve()]


def test_substitution_of_a_cell_with_no_schematic_fails(tmp_path):
    with pytest.raises(runs.RunError, match="rxlpf_load9"):
        runs.substitute([tmp_path / "rxlpf_gm.spice"], {"rxlpf_load9": tmp_path / "x.spice"})


def test_core_includes_put_the_extracted_core_in_place(tmp_path):
    record = built()
    laid = tmp_path / "rxlpf_core.spice"
    laid.write_text("* extracted\n")
    includes = extracted.core_includes(record, BUILT, {"rxlpf_core": laid})
    assert laid.resolve() in includes
    assert (BUILT / "rxlpf_core.spice").resolve() not in includes
    assert len(includes) == len(extracted.core_includes(record, BUILT, {}))


@pytest.mark.tool
@pytest.mark.parametrize("first, second", [(1e3, 3e3), (3e3, 1e3)])
def test_ngspice_simulates_the_substituted_netlist(tmp_path, first, second, say):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / "laid").mkdir()
    schematic = resistor_cell(tmp_path / "rxlpf_gm.spice", first)
    laid = resistor_cell(tmp_path / "laid" / "rxlpf_gm.spice", second)
    includes = runs.substitute([schematic], {"rxlpf_gm": laid})
    deck = tmp_path / "sub.sp"
    deck.write_text("* substitution\n" + "".join(f".include {path}\n" for path in includes) +
                    "x1 a 0 rxlpf_gm\ni1 0 a 1m\n.control\nop\nlet ohms = v(a) / 1m\nprint ohms\necho SUB DONE\n"
                    ".endc\n.end\n")
    say(f"running ngspice: schematic {first:g} ohm, extracted {second:g} ohm")
    ohms = sim.parse_figures(sim.run_deck(deck, tmp_path), ("ohms",), "SUB DONE")["ohms"]
    assert ohms == pytest.approx(second, rel=1e-9)


# Cells and their netlists

def config_with(tmp_path, layouts):
    text = "".join(f'[[cell]]\nname = "{name}"\nlayout = "{layout}"\n\n' for name, layout in layouts.items())
    path = tmp_path / "signoff.toml"
    path.write_text(text)
    return path


def every_cell_drawn(order=3):
    return {cell: f"build/{cell}.gds" for cell in extracted.needed(order)}


def test_every_drawn_cell_is_chosen(tmp_path):
    assert extracted.choose(config_with(tmp_path, every_cell_drawn()), 3) == extracted.needed(3)


def test_the_capacitor_array_is_extracted_once_drawn(tmp_path):
    undrawn = config_with(tmp_path, {**every_cell_drawn(), "rxlpf_caps": ""})
    assert "rxlpf_caps" not in extracted.choose(undrawn, 3)
    with pytest.raises(ExtractError, match="rxlpf_caps has no layout"):
        extracted.choose(undrawn, 3, ["rxlpf_gm", "rxlpf_caps"])
    drawn = config_with(tmp_path, {**every_cell_drawn(), "rxlpf_caps": "build/rxlpf_caps.gds"})
    assert extracted.choose(drawn, 3) == (*extracted.needed(3), "rxlpf_caps")


@pytest.mark.parametrize("bare", ["rxlpf_core", "rxlpf_load3", "rxlpf_bias"])
def test_a_cell_without_layout_fails(tmp_path, bare):
    config = config_with(tmp_path, {**every_cell_drawn(), bare: ""})
    with pytest.raises(ExtractError, match=f"{bare} has no layout"):
        extracted.choose(config, 3)


def test_a_named_cell_without_layout_fails(tmp_path):
    config = config_with(tmp_path, {**every_cell_drawn(), "rxlpf_replica": ""})
    assert extracted.choose(config, 3, ["rxlpf_gm"]) == ("rxlpf_gm",)
    with pytest.raises(ExtractError, match="rxlpf_replica has no layout"):
        extracted.choose(config, 3, ["rxlpf_gm", "rxlpf_replica"])


def test_a_cell_the_runs_do_not_hold_fails(tmp_path):
    with pytest.raises(ExtractError, match="the runs hold no cell rxlpf;"):
        extracted.choose(config_with(tmp_path, every_cell_drawn()), 3, ["rxlpf"])


def test_the_committed_configuration_lists_the_held_cells():
    drawn = extracted.layouts(CONFIG)
    assert set(extracted.held(3)) <= set(drawn)


def test_a_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(ExtractError, match="wrote no"):
        extracted.extract(CONFIG, ["rxlpf_gm"], BUILT, run=lambda config, cell: tmp_path / f"{cell}.spice",
                          say=lambda text: None)


def test_a_failed_extraction_fails(tmp_path):
    def failing(config, cell):
        raise sim.SimError(f"signoff extract failed on {cell}")

    with pytest.raises(sim.SimError, match="rxlpf_gm"):
        extracted.extract(CONFIG, ["rxlpf_gm"], BUILT, run=failing, say=lambda text: None)


def test_an_extracted_netlist_with_other_ports_fails(tmp_path):
    schematic = resistor_cell(tmp_path / "schematic.spice", 1e3, "inp inn outp outn vbn avss")
    for ports in ("inn inp outp outn vbn avss", "inp inn outp outn vbn"):
        laid = resistor_cell(tmp_path / "laid.spice", 1e3, ports)
        with pytest.raises(ExtractError, match="ports"):
            extracted.check_ports(laid, schematic, "rxlpf_gm")
    laid = tmp_path / "laid.spice"
    laid.write_text(".subckt rxlpf_gm inp inn outp\n+ outn vbn avss\n.ends\n")
    extracted.check_ports(laid, schematic, "rxlpf_gm")


def test_a_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(ExtractError, match="0 times"):
        extracted.subckt_ports(path, "rxlpf_gm")


# Readers and refusals

def matrix_text(z, errors=(0.001, -0.002, 0.0), done=True, skip=None):
    lines = [f"cm_error_n{k} = {value:.10e}" for k, value in enumerate(errors, 1)]
    for j, row in enumerate(z, 1):
        for k, value in enumerate(row, 1):
            for part, number in (("re", value.real), ("im", value.imag)):
                name = f"z_{j}_{k}_{part}"
                if name != skip:
                    lines.append(f"{name} = {number:.10e}")
    if done:
        lines.append(extracted.MATRIX_DONE)
    return "\n".join(lines) + "\n"


def ladder_admittance(g=(2.5e-6, 1.2e-6, 1.2e-6), gm=18.8e-6, b=(2.4e-8, 5e-8, 2.5e-8)):
    """A third-order ladder's admittance per side: losses, susceptances and the gyrators' Gm"""
    y = np.diag([complex(gk, bk) for gk, bk in zip(g, b)])
    y[0, 1], y[1, 0], y[1, 2], y[2, 1] = -gm, gm, -gm, gm
    return y


def test_self_conductance_is_the_real_diagonal_of_the_admittance():
    y = ladder_admittance()
    found = extracted.self_conductance(np.linalg.inv(y))
    assert found == pytest.approx([2.5e-6, 1.2e-6, 1.2e-6], rel=1e-9)


def test_self_conductance_of_one_node_by_hand():
    # One node of 2 uS and 50 nS of susceptance: Z = 1 / (g + jb), whose inverse's real part is g
    z = 1 / complex(2e-6, 5e-8)
    assert extracted.self_conductance([[z]]) == pytest.approx([2e-6], rel=1e-12)


def test_a_singular_or_garbled_matrix_fails():
    with pytest.raises(ExtractError, match="no inverse"):
        extracted.self_conductance([[1, 2], [2, 4]])
    with pytest.raises(ExtractError, match="square"):
        extracted.self_conductance([[1, 2, 3], [4, 5, 6]])
    with pytest.raises(ExtractError, match="square"):
        extracted.self_conductance([[np.nan]])


def test_the_matrix_reader_round_trips():
    z = np.linalg.inv(ladder_admittance())
    found, errors = extracted.read_matrix(matrix_text(z), 3)
    assert np.allclose(found, z, rtol=1e-9)
    assert errors == {"n1": 0.001, "n2": -0.002, "n3": 0.0}


def test_a_missing_figure_fails():
    z = np.linalg.inv(ladder_admittance())
    with pytest.raises(sim.SimError, match="z_2_3_im"):
        extracted.read_matrix(matrix_text(z, skip="z_2_3_im"), 3)
    with pytest.raises(sim.SimError, match="did not reach"):
        extracted.read_matrix(matrix_text(z, done=False), 3)


def test_a_missing_node_in_the_log_fails(tmp_path):
    log = tmp_path / "matrix.log"
    log.write_text("Circuit: * core\n" + MISSING_NODESET)
    with pytest.raises(ExtractError, match="does not exist"):
        extracted.refuse_log(log)
    log.write_text("Circuit: * core\n")
    extracted.refuse_log(log)
    with pytest.raises(ExtractError, match="absent.log"):
        extracted.refuse_log(tmp_path / "absent.log")


def test_a_node_just_past_the_state_limit_is_refused():
    limit = extracted.state.COMMON_MODE_V
    extracted.check_rest({"n1": limit * 0.999, "n2": -limit * 0.999}, "here")
    for value in (limit * 1.001, -limit * 1.001):
        with pytest.raises(ExtractError, match="normal state"):
            extracted.check_rest({"n1": 0.0, "n2": value}, "here")


# Printed figures

def test_shift_by_hand():
    # 1.45 MHz over 1.5 MHz is 0.96667, a shift of -3.33%; the other way +3.45%
    assert extracted.shift(1.5e6, 1.45e6) == pytest.approx(-3.3333, abs=1e-4)
    assert extracted.shift(1.45e6, 1.5e6) == pytest.approx(+3.4483, abs=1e-4)
    with pytest.raises(ExtractError):
        extracted.shift(0.0, 1.0)


def fake_found(record, cutoff=(1.5e6, 1.45e6), pm=(80.0, 78.5), ugf=(2.0e6, 1.9e6), node2=(1.2e-6, 1.2e-6)):
    found = {}
    for name in extracted.CORNERS:
        values = record["corners"][name]
        loss = [2.4e-6, node2[1], 1.2e-6]
        self_g = [2.4e-6 + 2 * values["gm"], node2[0], 1.2e-6 + 2 * values["gmt"]]
        for view, k in (("schematic", 0), ("extracted", 1)):
            found[("core", view, name)] = {"f3db_hz": cutoff[k], "att_db": 28.5 + k, "idd": 165e-6}
            found[("matrix", view, name)] = self_g
            found[("loss", view, name)] = loss
            found[("loop", view, name)] = {f"{node}_{code}": {"pm_deg": pm[k], "ugf_hz": ugf[k]}
                                           for code in (0, 7) for node in (1, 2, 3)}
    return found


def report_of(found, record):
    return extracted.describe(found, record, extracted.CORNERS, ["rxlpf_gm", "rxlpf_gmt"], extracted.held(3),
                              "python -m hodgmcsizer extracted specs/rxlpf.toml --cells rxlpf_gm,rxlpf_gmt")


def test_report_prints_the_cutoff_shift_by_hand():
    record = built()
    text = report_of(fake_found(record), record)
    line = next(line for line in text.splitlines() if line.startswith("tt ") and "1.5000" in line)
    assert line.split()[:4] == ["tt", "1.5000", "1.4500", "-3.33"]
    assert text.splitlines()[0].startswith("Generated by 'python -m hodgmcsizer extracted")
    assert "Extracted by signoff extract: rxlpf_gm, rxlpf_gmt." in text
    assert "Schematic: rxlpf_load1, rxlpf_load2, rxlpf_load3, rxlpf_replica, rxlpf_bias, rxlpf_core, rxlpf_caps." in text
    assert "benches/cmloop.sp with rxlpf_caps schematic" in text


def test_report_prints_the_loop_figures_in_both_orders():
    record = built()
    for pm, ugf, diff, moved in (((80.0, 78.5), (2.0e6, 1.9e6), "-1.50", "-5.00"),
                                 ((78.5, 80.0), (1.9e6, 2.0e6), "+1.50", "+5.26")):
        text = report_of(fake_found(record, pm=pm, ugf=ugf), record)
        line = next(line for line in text.splitlines() if line.split()[:3] == ["ss", "2", "7"])
        assert line.split()[3:] == [f"{pm[0]:.2f}", f"{pm[1]:.2f}", diff, f"{ugf[0] / 1e3:.1f}",
                                    f"{ugf[1] / 1e3:.1f}", moved]


def test_unequal_loop_probes_fail():
    record = built()
    found = fake_found(record)
    del found[("loop", "extracted", "ff")]["3_7"]
    with pytest.raises(ExtractError, match="probes"):
        report_of(found, record)


def test_the_matrix_just_past_the_node_bench_fails():
    record = built()
    for node2 in ((1.2e-6 * 1.0099, 1.2e-6), (1.2e-6 * 0.9901, 1.2e-6)):
        report_of(fake_found(record, node2=node2), record)
    for node2 in ((1.2e-6 * 1.0101, 1.2e-6), (1.2e-6 * 0.9899, 1.2e-6)):
        with pytest.raises(ExtractError, match="node 2"):
            report_of(fake_found(record, node2=node2), record)


def test_terminated_nodes_are_the_ends():
    assert extracted.terminated(built()) == {1: "rxlpf_gm", 3: "rxlpf_gmt"}


# The matrix against the node bench in ngspice

@pytest.mark.tool
def test_matrix_agrees_with_the_node_bench_at_tt(tmp_path, say):
    record = built()
    gm = sizes.load(BUILT / "sizing.json")
    tt = corner_named("tt")
    includes = extracted.core_includes(record, BUILT, {})
    say("running ngspice: the core's matrix and the node bench at tt on the schematic")
    self_g = extracted.matrix_run(tt, record, gm, includes, tmp_path / "matrix")
    loss = extracted.loss_run(tt, record, gm, includes, tmp_path / "nodes")
    say(f"node 2: {self_g[1] * 1e6:.4f} uS by the matrix, {loss[1] * 1e6:.4f} uS by the node bench")
    assert self_g[1] == pytest.approx(loss[1], rel=extracted.MATRIX_LIMIT)
    values = record["corners"]["tt"]
    assert (self_g[0] - loss[0]) / 2 == pytest.approx(values["gm"], rel=0.01)
    assert (self_g[2] - loss[2]) / 2 == pytest.approx(values["gmt"], rel=0.01)


def test_a_signed_figure_never_reads_minus_zero():
    assert extracted.signed(-0.0001, 6, 2) == " +0.00"
    assert extracted.signed(-0.006, 6, 2) == " -0.01"
    assert extracted.signed(3.14159, 7, 3) == " +3.142"


# The command

def test_the_stage_refuses_a_cell_it_does_not_hold(monkeypatch, capsys):
    from hodgmcsizer import cli

    monkeypatch.chdir(ROOT)
    assert cli.main(["extracted", "specs/rxlpf.toml", "--cells", "rxlpf"]) == 1
    assert "the runs hold no cell rxlpf;" in capsys.readouterr().err


def test_cells_belong_to_the_extracted_stage_alone(monkeypatch):
    from hodgmcsizer import cli

    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit):
        cli.main(["core", "specs/rxlpf.toml", "--cells", "rxlpf_gm"])


def test_least_loop_figures_in_both_orders():
    record = built()
    for first, second in ((70.0, 65.0), (65.0, 70.0)):
        found = fake_found(record)
        found[("loop", "extracted", "tt")]["2_0"] = {"pm_deg": first, "ugf_hz": 900e3}
        found[("loop", "extracted", "ff")]["3_7"] = {"pm_deg": second, "ugf_hz": 800e3}
        least = extracted.least_loops(found, extracted.CORNERS, "extracted")
        where = "node 3 code 7 at ff" if second < first else "node 2 code 0 at tt"
        assert least["pm"] == (where, min(first, second))
        assert least["ugf"] == ("node 3 code 7 at ff", 800e3)
        text = extracted.describe(found, record, extracted.CORNERS, ["rxlpf_gm"], extracted.held(3), "cmd", (60, 750))
        assert f"Least on the extracted: phase margin {min(first, second):.2f} deg ({where})" in text
        assert "at least 60 deg and 750 kHz" in text
