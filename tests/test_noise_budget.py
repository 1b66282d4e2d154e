"""Noise budget: grouping of ngspice's per-device noise, its checks and the run at tt"""

import math
from pathlib import Path

import pytest

from hodgmcsizer import nodes
from hodgmcsizer.benches import noise_budget
from hodgmcsizer.benches.noise_budget import BudgetError, Noise, Part

from conftest import corner_named

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "rxlpf"
BENCH = ROOT / "benches" / "noise.sp"
MOS_SOURCES = ("id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs")

UNIT = "xcore.xin1.xm1a.msky130_fd_pr__nfet_01v8_lvt"
LOAD = "xcore.xload1.xfp0.msky130_fd_pr__pfet_01v8_lvt"
UNITS = Part("units", "xin1", r"xcore\.xin1\..+")
LOADS = Part("loads", "xload1 fixed", r"xcore\.xload1\.xf[pn]\d+\..+")


def pair(output, flicker=0.0, gain=1.0):
    return Noise(output, flicker), Noise(output * gain, flicker * gain)


# Grouping

def test_two_groups_in_both_orders_give_the_same_shares():
    # 3 and 4 uV at the output make up 5 uV, so the shares are 36% and 64%
    devices = {UNIT: pair(3e-6), LOAD: pair(4e-6)}
    totals = {"output": 5e-6, "input": 5e-6}
    first = noise_budget.budget(totals, devices, [UNITS, LOADS])
    second = noise_budget.budget(totals, devices, [LOADS, UNITS])
    assert first["shares"] == second["shares"]
    assert first["shares"]["units"] == pytest.approx(0.36)
    assert first["shares"]["loads"] == pytest.approx(0.64)


def test_a_device_that_falls_in_no_group_fails():
    devices = {UNIT: pair(3e-6), "xcore.xnew.xq0.msky130_fd_pr__nfet_01v8_lvt": pair(1e-6)}
    with pytest.raises(BudgetError, match="xcore.xnew.xq0.* falls in no group"):
        noise_budget.budget({"output": 3.2e-6, "input": 3.2e-6}, devices, [UNITS, LOADS])


def test_a_device_that_falls_in_two_parts_fails():
    wide = Part("loads", "xcore", r"xcore\..+")
    with pytest.raises(BudgetError, match="falls in xin1 and xcore"):
        noise_budget.budget({"output": 3e-6, "input": 3e-6}, {UNIT: pair(3e-6)}, [UNITS, wide])


def test_an_unknown_group_fails():
    with pytest.raises(BudgetError, match="unknown group"):
        noise_budget.budget({"output": 3e-6, "input": 3e-6}, {UNIT: pair(3e-6)},
                            [Part("switches", "xin1", UNITS.pattern)])


def test_the_built_design_has_every_part(say):
    parts = noise_budget.design_parts(BUILT)
    names = [part.name for part in parts]
    units = [part.name for part in parts if part.group == "units"]
    say(f"{len(parts)} parts, units {', '.join(units)}")
    assert units == ["xin1", "xin2", "xt1", "xf12", "xb21", "xf23", "xb32", "xt3"]
    assert {part.group for part in parts} == set(noise_budget.GROUPS)
    assert "xreplica amplifier" in names and "xload3 steered" in names


def test_a_core_cell_of_no_group_fails(tmp_path):
    (tmp_path / "rxlpf.spice").write_text((BUILT / "rxlpf.spice").read_text())
    core = (BUILT / "rxlpf_core.spice").read_text()
    (tmp_path / "rxlpf_core.spice").write_text(core.replace(".ends", "xextra vcm vbn avss rxlpf_extra\n.ends"))
    with pytest.raises(BudgetError, match="xextra is a rxlpf_extra"):
        noise_budget.design_parts(tmp_path)


def test_a_missing_schematic_fails(tmp_path):
    (tmp_path / "rxlpf.spice").write_text((BUILT / "rxlpf.spice").read_text())
    with pytest.raises(BudgetError, match="cannot read"):
        noise_budget.design_parts(tmp_path)


# Sum and agreement checks

@pytest.mark.parametrize("ratio", [1.0101, 0.9899])
def test_a_sum_just_past_its_limit_fails(ratio):
    with pytest.raises(BudgetError, match="outside 1% of it"):
        noise_budget.check_sum(ratio * 2e-8, 2e-8, "output")


@pytest.mark.parametrize("ratio", [1.0099, 0.9901])
def test_a_sum_just_inside_its_limit_passes(ratio):
    assert noise_budget.check_sum(ratio * 2e-8, 2e-8, "output") == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [1.0101, 0.9899])
def test_a_budget_whose_groups_miss_the_total_fails(ratio):
    # The groups' power is 25 uV^2; the total's power is set past 1% from it on either side
    devices = {UNIT: pair(3e-6), LOAD: pair(4e-6)}
    total = 5e-6 / math.sqrt(ratio)
    with pytest.raises(BudgetError, match="total output noise power"):
        noise_budget.budget({"output": total, "input": 5e-6}, devices, [UNITS, LOADS])


def test_a_zero_total_fails():
    with pytest.raises(BudgetError, match="total output noise is 0"):
        noise_budget.check_sum(1e-12, 0.0, "output")


@pytest.mark.parametrize("ratio, passes", [(1.0101, False), (0.9899, False), (1.0099, True), (0.9901, True)])
def test_agreement_with_the_bench_at_its_limit(ratio, passes):
    if passes:
        assert noise_budget.agree(ratio * 116.0, 116.0) == pytest.approx(ratio)
    else:
        with pytest.raises(BudgetError, match="past 1%"):
            noise_budget.agree(ratio * 116.0, 116.0)


# Reader of the printed vectors

def mos_lines(prefix, path, total, flicker):
    """ngspice 45's lines of one BSIM4 device: the rest of the power in id, the other sources at 0"""
    name = f"{prefix}.m.xdut.{path}"
    rest = math.sqrt(total ** 2 - flicker ** 2)
    lines = [f"{name} = {total:.10e}", f"{name}.1overf = {flicker:.10e}"]
    lines += [f"{name}.{source} = {rest if source == 'id' else 0.0:.10e}" for source in MOS_SOURCES]
    return lines


def resistor_lines(prefix, path, total):
    name = f"{prefix}_r.xdut.{path}"
    return [f"{name} = {total:.10e}", f"{name}_1overf = {0.0:.10e}", f"{name}_thermal = {total:.10e}"]


RESISTOR = "xcore.xin1.xr1.x0.rbody"


def printed(gain=1.05):
    """A print of the plot noise2 with two MOS devices and one resistor, in ngspice's order"""
    output = {UNIT: (3e-6, 0.3e-6), LOAD: (4e-6, 0.1e-6)}
    lines = []
    for prefix, scale in (("inoise_total", gain), ("onoise_total", 1.0)):
        total = math.sqrt(sum(value ** 2 for value, _ in output.values()) + 1e-6 ** 2) * scale
        lines.append(f"{prefix} = {total:.10e}")
        for path, (value, flicker) in output.items():
            lines += mos_lines(prefix, path, value * scale, flicker * scale)
        lines += resistor_lines(prefix, RESISTOR, 1e-6 * scale)
    return "\n".join(lines) + "\n"


def test_read_takes_both_kinds_of_name():
    totals, devices = noise_budget.read_devices(printed(), "case")
    assert set(devices) == {UNIT, LOAD, RESISTOR}
    assert totals["output"] == pytest.approx(math.sqrt(26e-12))
    output, input_ = devices[UNIT]
    assert output == Noise(pytest.approx(3e-6), pytest.approx(0.3e-6))
    assert input_.total == pytest.approx(3.15e-6)
    assert devices[RESISTOR][0].flicker == 0.0


def test_read_then_budget_adds_up():
    totals, devices = noise_budget.read_devices(printed(), "case")
    parts = [UNITS, LOADS]
    result = noise_budget.budget(totals, devices, parts)
    assert result["shares"]["units"] == pytest.approx(10 / 26)
    assert result["groups"]["units"]["elements"] == 2
    assert noise_budget.through_groups_uvrms(result) == pytest.approx(math.sqrt(26) * 1.05)


def drop(text, name):
    kept = [line for line in text.splitlines() if line.split(" = ")[0] != name]
    assert len(kept) == len(text.splitlines()) - 1
    return "\n".join(kept)


@pytest.mark.parametrize("change, message", [
    (lambda t: drop(t, f"onoise_total.m.xdut.{UNIT}"), "has no 1overf line"),
    (lambda t: drop(t, f"onoise_total.m.xdut.{UNIT}.1overf"), "has no 1overf line"),
    (lambda t: drop(t, f"onoise_total.m.xdut.{UNIT}.id"), "sources of .* come to"),
    (lambda t: drop(t, f"inoise_total_r.xdut.{RESISTOR}_thermal"), "sources of .* come to"),
    (lambda t: "\n".join(line for line in t.splitlines() if f".xdut.{LOAD}" not in line or
                         line.startswith("onoise")), "has no input noise line"),
    (lambda t: drop(t, "onoise_total"), "no onoise_total line"),
    (lambda t: t.replace(f"onoise_total.m.xdut.{LOAD} = 4.0000000000e-06",
                         f"onoise_total.m.xdut.{LOAD} = 4.0000000000e-06V"), "is not a number"),
    (lambda t: t.replace(f"onoise_total.m.xdut.{LOAD} = ", f"onoise_total.m.xdut.{LOAD}  "),
     "not 'name = value'"),
    (lambda t: t.replace(f"onoise_total.m.xdut.{LOAD} = 4.0000000000e-06",
                         f"onoise_total.m.xdut.{LOAD} = nan"), "not a finite rms"),
    (lambda t: t + f"onoise_total.m.xdut.{LOAD} = 4.0000000000e-06\n", "printed twice"),
    (lambda t: t + "vnoise_total = 1.0e-06\n", "unknown vector"),
    (lambda t: t.replace(".m.xdut.", ".m.xother."), "not a device inside xdut"),
])
def test_read_refuses_a_garbled_or_missing_line(change, message):
    with pytest.raises(BudgetError, match=message):
        noise_budget.read_devices(change(printed()), "case")


def test_an_empty_print_fails():
    with pytest.raises(BudgetError, match="no onoise_total line"):
        noise_budget.read_devices("", "case")


# The per-device deck

def test_deck_pins_the_code_on_the_committed_circuit():
    text = noise_budget.deck(BENCH.read_text(), 5, 3, "test")
    assert text.startswith("* noise_budget")
    assert "xdut inp inn outp outn vcm trim0 trim1 trim2 avdd avss vsub rxlpf" in text
    assert "alter vtrim0 dc = $vdd_level\nalter vtrim1 dc = 0\nalter vtrim2 dc = $vdd_level" in text
    assert "noise v(outp, outn) vin dec 50 9910.401720 1.5e+06 1\n" in text
    assert "meas ac" not in text and "trim search is the ac bench's" not in text


@pytest.mark.parametrize("code", [-1, 8])
def test_deck_refuses_a_code_out_of_range(code):
    with pytest.raises(BudgetError, match="not one of the 8 codes"):
        noise_budget.deck(BENCH.read_text(), code, 3, "test")


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("vtrim2 trim2 0 dc 0\n", ""), "no source vtrim2"),
    (lambda t: t.replace(".control\n", ""), "no .control section"),
    (lambda t: t.replace("  noise v(outp, outn)", "  * v(outp, outn)"), "0 different noise analyses"),
    (lambda t: t.replace("else\n  noise v(outp, outn) vin dec 50 9910.401720 1.5e+06",
                         "else\n  noise v(outp, outn) vin dec 50 9910.401720 1.5e+06\n"
                         "  noise v(outp, outn) vin dec 25 9910.401720 1.5e+06"), "2 different noise analyses"),
    (lambda t: t.replace("vin dec 50 9910.401720 1.5e+06", "vin dec 50 10000"), "unread noise analysis"),
])
def test_deck_refuses_a_changed_bench(change, message):
    text = BENCH.read_text()
    changed = change(text)
    assert changed != text
    with pytest.raises(BudgetError, match=message):
        noise_budget.deck(changed, 3, 3, "test")


# Report

def found_of(vnoise):
    devices = {UNIT: pair(3e-6), LOAD: pair(4e-6)}
    result = noise_budget.budget({"output": 5e-6, "input": 5e-6}, devices, [UNITS, LOADS])
    return {"corner": "tt", "bench": {"code": 3, "vnoise_uvrms": vnoise, "work": "run/noise_tt"},
            "work": "run/devices_tt", "result": result, "through_groups_uvrms": vnoise, "agreement": 1.0}


def test_report_names_its_generator_and_run_first():
    lines = noise_budget.describe(found_of(120.0), 200.0, "python -m hodgmcsizer budget specs/rxlpf.toml")
    first = lines.splitlines()[:4]
    assert first[1].startswith("Generated by 'python -m hodgmcsizer budget specs/rxlpf.toml'")
    assert "run/noise_tt" in " ".join(first)
    left = [line for line in lines.splitlines() if line.startswith("left")]
    assert len(left) == 1 and left[0].split()[-1] == "160.000"


def test_report_of_a_total_past_the_row_says_over():
    text = noise_budget.describe(found_of(250.0), 200.0, "test")
    over = [line for line in text.splitlines() if line.startswith("over")]
    assert len(over) == 1 and over[0].split()[-1] == "150.000"


# The run at tt

@pytest.mark.tool
def test_groups_at_tt_meet_the_noise_bench(tmp_path, monkeypatch, say):
    monkeypatch.chdir(ROOT)
    tt = corner_named("tt")
    order = nodes.read(BUILT / "ladder.json")["order"]
    say(f"running ngspice: benches/noise.sp at tt, then the per-device deck, in {tmp_path}")
    found = noise_budget.study(tt, BUILT, tmp_path, order, 3, "test")
    bench = found["bench"]
    result = found["result"]
    say(f"code {bench['code']}, vnoise_uvrms {bench['vnoise_uvrms']:.3f}, groups "
        + ", ".join(f"{g} {share * 100:.2f}%" for g, share in result["shares"].items()))
    say(f"through the groups {found['through_groups_uvrms']:.3f} uVrms")
    assert found["through_groups_uvrms"] == pytest.approx(bench["vnoise_uvrms"], rel=0.01)
    assert sum(result["shares"].values()) == pytest.approx(1.0, abs=0.01)
    assert result["groups"]["units"]["elements"] > 0 and result["groups"]["loads"]["elements"] > 0


def test_committed_report_matches_the_build():
    from conftest import assert_committed

    assert_committed("noise_budget.txt", "rxlpf_noise.txt", "budget")


def test_group_from_report_reads_the_one_row():
    text = "units                160    86.714   62.137          91.701\nloads 310 67.687 37.860 71.580\n"
    assert noise_budget.group_from_report(text, "units") == pytest.approx(91.701)


@pytest.mark.parametrize("text", [
    "loads 310 67.687 37.860 71.580\n",
    "units 160 86.714 62.137 91.701\nunits 160 86.714 62.137 91.701\n",
    "units 160 86.714 62.137\n",
    "units 160 86.714 62.137 91.7O1\n",
], ids=["missing", "twice", "short", "garbled"])
def test_group_from_report_refuses_a_missing_repeated_or_garbled_row(text):
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.group_from_report(text, "units")
