"""Probes of the tables, runner, corners and sizing stages"""

import re
from pathlib import Path

import numpy as np
import pytest

from hodgmcsizer import corners, kit, passives, runner, sim, sizes, sizing, spec, tables
from hodgmcsizer.cells import gm as unit_cell
from hodgmcsizer.corners import CornerError
from hodgmcsizer.kit import KitError
from hodgmcsizer.sim import SimError
from hodgmcsizer.sizing import SizingError
from hodgmcsizer.tables import TableError

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "rxlpf"
TT = corners.Corner("tt", "tt", 1.2, 27.0)


@pytest.fixture
def tiny(tiny_tables):
    return tiny_tables


def built_table(kind="nfet", corner="tt"):
    path = BUILT / "tables" / f"{kind}_{corner}" / tables.TABLE_FILE
    assert path.is_file(), "run 'make rxlpf' first"
    return tables.Table.load(path)


def built_noise_table():
    table = built_table()
    noise = BUILT / "tables" / "nfet_tt_noise" / tables.NOISE_FILE
    assert noise.is_file(), "run 'make rxlpf' first"
    grid = tables.load_grid(ROOT / "specs" / "rxlpf.toml")
    with np.load(noise) as stored:
        table.attach_noise(grid.noise_vgs, grid.noise_vds, {"thermal": stored["thermal"], "flicker": stored["flicker"]})
    return table


# Raw files

VECTORS = len(tables.QUANTITIES) + 3

@pytest.fixture
def raw_parts(tiny):
    """Header and values of the tiny grid's first sweep: the sweep, v(g), v(d) and each quantity, 9 points"""
    data = (tiny / "nfet" / "vsb0.raw").read_bytes()
    marker = data.index(b"Binary:\n") + len(b"Binary:\n")
    head = data[:marker]
    assert f"No. Variables: {VECTORS}\n".encode() in head and b"No. Points: 9\n" in head
    values = np.frombuffer(data[marker:], "<f8").reshape(9, VECTORS)
    return head, values


def write_raw(tmp_path, head, body):
    path = tmp_path / "probe.raw"
    path.write_bytes(head + body)
    return path


def test_raw_complex_fails(tmp_path, raw_parts):
    head, values = raw_parts
    path = write_raw(tmp_path, head.replace(b"Flags: real", b"Flags: complex"), values.tobytes())
    with pytest.raises(SimError, match="expected real data"):
        tables.read_raw(path, ["v(g)"], 9)


def test_raw_padded_fails(tmp_path, raw_parts):
    head, values = raw_parts
    path = write_raw(tmp_path, head, values.tobytes() + bytes(8))
    with pytest.raises(SimError, match="padded"):
        tables.read_raw(path, ["v(g)"], 9)


def test_raw_without_points_where_points_are_expected_fails(tmp_path, raw_parts):
    head, _ = raw_parts
    path = write_raw(tmp_path, head.replace(b"No. Points: 9", b"No. Points: 0"), b"")
    with pytest.raises(SimError, match="0 points, expected 9"):
        tables.read_raw(path, ["v(g)"], 9)


def test_raw_without_points_fails(tmp_path, raw_parts):
    head, _ = raw_parts
    path = write_raw(tmp_path, head.replace(b"No. Points: 9", b"No. Points: 0"), b"")
    with pytest.raises(SimError):
        tables.read_raw(path, ["v(g)"], 0)


def test_raw_count_under_the_list_fails(tmp_path, raw_parts):
    # Every name listed, one column fewer stored, without v(v-sweep)
    head, values = raw_parts
    last = VECTORS - 1
    assert f"\t{last - 1}\tv(d)\t".encode() in head and f"\t{last}\tv(g)\t".encode() in head
    path = write_raw(tmp_path, head.replace(f"No. Variables: {VECTORS}".encode(),
                                            f"No. Variables: {VECTORS - 1}".encode()), values[:, 1:].tobytes())
    with pytest.raises(SimError):
        columns = tables.read_raw(path, ["v(d)"], 9)
        print(f"v(d) read as {columns['v(d)']}, stored {values[:, last - 1]}")


def test_raw_count_over_the_list_fails(tmp_path, raw_parts):
    head, values = raw_parts
    body = np.hstack([values, values[:, :1]]).tobytes()
    path = write_raw(tmp_path, head.replace(f"No. Variables: {VECTORS}".encode(), f"No. Variables: {VECTORS + 1}".encode()), body)
    with pytest.raises(SimError):
        tables.read_raw(path, ["v(g)", "v(d)"], 9)


def test_raw_name_twice_fails(tmp_path, raw_parts):
    head, values = raw_parts
    vth = b"v(@m.xw0l0.msky130_fd_pr__nfet_01v8_lvt[vth])"
    assert vth in head
    path = write_raw(tmp_path, head.replace(vth, b"v(g)"), values.tobytes())
    with pytest.raises(SimError):
        columns = tables.read_raw(path, ["v(g)"], 9)
        print(f"v(g) read as {columns['v(g)']}")


# Lookup at the grid's edges

def synthetic_table():
    """ID = W (VGS + VDS + VSB + L), with drain noise of the same form, so that a linear lookup is exact"""
    l, vsb, vds, vgs = np.array([1.0, 2.0]), np.array([0.0, 0.2]), np.array([0.1, 0.3]), np.array([0.0, 0.5, 1.0])
    grid = np.meshgrid(l, vsb, vds, vgs, indexing="ij")
    base = grid[0] + grid[1] + grid[2] + grid[3]
    data = {q: np.stack([base, 2 * base]) for q in tables.QUANTITIES}
    table = tables.Table("nfet", "tt", [1.0, 2.0], l, vsb, vds, vgs, data)
    noise_vds, noise_vgs = np.meshgrid([0.1, 0.3], [0.5, 1.0], indexing="ij")
    thermal = np.empty((2, 2, 2, 2))
    for i, w in enumerate((1.0, 2.0)):
        for j, length in enumerate(l):
            thermal[i, j] = w * (noise_vds + noise_vgs + length) * 1e-24
    table.attach_noise([0.5, 1.0], [0.1, 0.3], {"thermal": thermal, "flicker": 10 * thermal})
    return table


def exact(w, l, vgs, vds, vsb):
    return w * (vgs + vds + vsb + l)


@pytest.mark.parametrize("point", [
    (1.0, 0.0, 0.1, 0.0),
    (2.0, 1.0, 0.3, 0.2),
    (1.0, 1.0, 0.1, 0.2),
    (2.0, 0.0, 0.3, 0.0),
], ids=["low_ends", "high_ends", "mixed", "mixed_other"])
def test_lookup_on_the_grid_ends(point):
    table = synthetic_table()
    for w in (1.0, 2.0):
        assert table.at("id", w, *point) == pytest.approx(exact(w, *point))


def test_lookup_of_arrays_matches_scalars():
    table = synthetic_table()
    vgs = np.array([0.0, 0.25, 0.75, 1.0])
    vds = np.array([0.1, 0.15, 0.2, 0.3])
    values = table.at("gm_id", 2.0, 1.5, vgs, vds, 0.1)
    assert isinstance(values, np.ndarray) and values.shape == (4,)
    for k in range(4):
        single = table.at("gm_id", 2.0, 1.5, float(vgs[k]), float(vds[k]), 0.1)
        assert isinstance(single, float)
        assert values[k] == pytest.approx(single)


def test_lookup_of_arrays_outside_fails():
    with pytest.raises(TableError, match="vgs = .* is outside"):
        synthetic_table().at("id", 1.0, 1.0, np.array([0.5, 1.2]), 0.2, 0.1)


@pytest.mark.parametrize("lookup", ["at", "smooth_id", "drain_noise"])
def test_lookup_a_rounding_past_the_end(lookup):
    # 0.1 + 0.2 is 0.30000000000000004, within the check's slack of the grid end 0.3
    table = synthetic_table()
    vds = 0.1 + 0.2
    if lookup == "at":
        value, expected = table.at("id", 1.0, 1.0, 0.5, vds, 0.1), exact(1.0, 1.0, 0.5, 0.3, 0.1)
    elif lookup == "smooth_id":
        # The cubic fit of log ID follows this linear ID only within a fraction of a percent
        value, expected = table.smooth_id(1.0, 1.0)(0.5, vds, 0.1), exact(1.0, 1.0, 0.5, 0.3, 0.1)
        assert value == pytest.approx(expected, rel=0.005)
        return
    else:
        value, expected = table.drain_noise(1.0, 1.0, 0.5, vds), 1.0 * (0.3 + 0.5 + 1.0) * 1e-24
    assert value == pytest.approx(expected)


def test_noise_on_its_grid():
    table = synthetic_table()
    assert table.drain_noise(2.0, 2.0, 1.0, 0.3) == pytest.approx(2.0 * 3.3e-24)
    assert table.drain_noise(1.0, 1.0, 0.75, 0.2) == pytest.approx(1.95e-24)
    with_flicker = table.drain_noise(1.0, 1.0, 0.5, 0.1, frequency=tables.NOISE_HZ / 2)
    assert with_flicker == pytest.approx(1.6e-24 * (1 + 10 * 2))


@pytest.mark.parametrize("vgs, vds, axis", [
    (0.6, 1.0, "vds"),
    (0.6, 0.1, "vds"),
    (0.15, 0.6, "vgs"),
    (1.25, 0.6, "vgs"),
], ids=["vds_above", "vds_below", "vgs_below", "vgs_above"])
def test_noise_outside_its_grid_fails(vgs, vds, axis):
    # Inside the table's own vds and vgs, outside the narrower noise grid
    table = built_noise_table()
    assert table.axes["vds"][0] <= vds <= table.axes["vds"][-1]
    with pytest.raises(TableError, match=f"{axis} = .* is outside the noise table's"):
        table.drain_noise(1.5, 1.0, vgs, vds)


def test_noise_length_off_the_grid_fails():
    with pytest.raises(TableError, match="l = 1.2 um is not a table length"):
        built_noise_table().drain_noise(1.5, 1.2, 0.6, 0.6)


def test_noise_without_table_fails():
    table = built_table()
    with pytest.raises(TableError, match="no noise table"):
        table.drain_noise(1.5, 1.0, 0.6, 0.6)


@pytest.mark.parametrize("w, l, message", [
    (1.5, 1.2, "l = 1.2 um is not a table length"),
    (1.7, 1.0, "w = 1.7 um is not a table width"),
], ids=["length", "width"])
def test_smooth_id_off_the_grid_fails(w, l, message):
    with pytest.raises(TableError, match=message):
        built_table().smooth_id(w, l)


def test_smooth_id_through_the_grid_points():
    # scipy solves the cubic fit iteratively, so it misses the nodes by up to 6e-4; 0.1% is far inside
    # the 10% that the predictions are held to
    table = built_table()
    for w, l in ((1.5, 1.0), (8.0, 2.0)):
        current = table.smooth_id(w, l)
        for vgs, vds, vsb in ((0.6, 0.6, 0.1), (1.3, 1.3, 0.4), (0.0, 0.025, 0.0), (0.05, 0.175, 0.2)):
            value, stored = current(vgs, vds, vsb), table.at("id", w, l, vgs, vds, vsb)
            print(f"w {w} l {l} at {vgs}, {vds}, {vsb} V: smooth {value:.6g} A, table {stored:.6g} A")
            assert value == pytest.approx(stored, rel=1e-3)


def test_smooth_id_outside_fails():
    with pytest.raises(TableError, match="vsb = 0.5 is outside"):
        built_table().smooth_id(1.5, 1.0)(0.6, 0.6, 0.5)


def test_vgs_for_at_the_branch_ends():
    table = built_table()
    vgs = table.axes["vgs"][1:]
    curve = np.asarray(table.at("gm_id", 1.5, 1.0, vgs, 0.6, 0.1))
    peak = int(np.argmax(curve))
    assert table.vgs_for(float(curve[peak]), 1.5, 1.0, 0.6, 0.1) == pytest.approx(vgs[peak])
    assert table.vgs_for(float(curve[-1]), 1.5, 1.0, 0.6, 0.1) == pytest.approx(vgs[-1])
    with pytest.raises(TableError, match="outside"):
        table.vgs_for(float(curve[-1]) * 0.99, 1.5, 1.0, 0.6, 0.1)


def test_vgs_where_at_the_branch_ends():
    table = built_table()
    vgs = table.axes["vgs"]
    curve = np.asarray(table.at("id", 1.5, 1.0, vgs, 0.6, 0.1))
    top = int(np.argmax(curve))
    assert table.vgs_where("id", float(curve[0]), 1.5, 1.0, 0.6, 0.1) == pytest.approx(vgs[0])
    assert table.vgs_where("id", float(curve[top]), 1.5, 1.0, 0.6, 0.1) == pytest.approx(vgs[top])
    with pytest.raises(TableError, match="outside"):
        table.vgs_where("id", float(curve[0]) * 0.5, 1.5, 1.0, 0.6, 0.1)


def test_vgs_where_through_a_dip_fails():
    # ID of 1, 0.5 and 2 over the three VGS points: its peak is at the end, with a dip before it
    table = synthetic_table()
    dip = np.broadcast_to(np.array([1.0, 0.5, 2.0]), table.data["id"].shape).copy()
    table = tables.Table("nfet", "tt", table.widths, table.axes["l"], table.axes["vsb"], table.axes["vds"],
                         table.axes["vgs"], {**table.data, "id": dip})
    with pytest.raises(TableError, match="id does not rise with VGS"):
        table.vgs_where("id", 1.5, 1.0, 1.0, 0.2, 0.1)


# Run cache of the tables stage, with ngspice stubbed out

def stored_folder(tiny, grid, work, which):
    """A run folder of the tiny grid at tt with its stored result and a matching key"""
    folder = work / which
    folder.mkdir(parents=True)
    if which == "nfet":
        job = tables.job("nfet", TT, grid, which)
        job.store(tables.parse_run(tiny / "nfet", "nfet", grid), folder)
    else:
        job = tables.noise_job("nfet", TT, grid, which)
        job.store(tables.parse_noise(tiny / "nfet_noise", "nfet", grid), folder)
    (folder / runner.KEY_FILE).write_text(job.key() + "\n")
    return job, folder


def cut_short(path):
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])


def garble(path):
    path.write_bytes(b"not a table")


def drop_points(path):
    with np.load(path) as stored:
        values = {name: stored[name] for name in stored.files}
    values["gm"] = values["gm"][..., :2]
    np.savez(path, **values)


def not_finite(path):
    with np.load(path) as stored:
        values = {name: stored[name] for name in stored.files}
    values["gm"] = np.full_like(values["gm"], np.nan)
    np.savez(path, **values)


def drop_flicker(path):
    with np.load(path) as stored:
        thermal = stored["thermal"]
    np.savez(path, thermal=thermal)


@pytest.mark.parametrize("which, corrupt", [
    ("nfet", garble),
    ("nfet", Path.unlink),
    ("nfet", cut_short),
    ("nfet", drop_points),
    ("nfet", not_finite),
    ("nfet_noise", cut_short),
    ("nfet_noise", drop_flicker),
], ids=["table_garbled", "table_missing", "table_cut_short", "table_short_of_points", "table_not_finite",
        "noise_cut_short", "noise_lacks_flicker"])
def test_corrupt_stored_result_simulates_again(tiny, tiny_grid, tmp_path, monkeypatch, which, corrupt):
    job, folder = stored_folder(tiny, tiny_grid, tmp_path, which)
    stored = folder / (tables.TABLE_FILE if which == "nfet" else tables.NOISE_FILE)
    simulated = []
    monkeypatch.setattr(runner, "simulate", lambda job, folder: simulated.append(job.name) or "simulated")

    # Check the intact folder is found first
    assert set(runner.run_all([job], tmp_path, workers=1)) == {job.name}
    assert simulated == []

    corrupt(stored)
    results = runner.run_all([job], tmp_path, workers=1)
    assert simulated == [job.name], "a corrupt stored result was trusted"
    assert results == {job.name: "simulated"}


# Runs of ngspice in the run cache

DIVIDER = """* resistor divider {tag}
v1 a 0 1
r1 a b {r1}
r2 b 0 1k
.control
op
echo "vb = $&v(b)"
{done}
.endc
.end
"""
DIVIDER_DONE = "DIVIDER DONE"


def read_divider(folder):
    return sim.parse_figures((folder / runner.OUTPUT_FILE).read_text(errors="replace"), ("vb",), DIVIDER_DONE)["vb"]


def store_divider(value, folder):
    (folder / "vb.txt").write_text(f"{value!r}\n")


def load_divider(folder):
    return float((folder / "vb.txt").read_text())


def divider(r1="1k", name="divider", folder="divider", done=True, inputs=(), store=True):
    deck = DIVIDER.format(tag=name, r1=r1, done=f'echo "{DIVIDER_DONE}"' if done else "")
    extra = dict(store=store_divider, load=load_divider) if store else {}
    return runner.Job(name, folder, deck, read_divider, tuple(inputs), timeout=60, **extra)




@pytest.mark.tool
def test_divider_runs_once_on_one_thread(tmp_path, counted, say):
    say("running ngspice: resistor divider, then the same deck again")
    assert runner.run_all([divider()], tmp_path, workers=1, say=say) == {"divider": pytest.approx(0.5)}
    assert "num_threads=1" in (tmp_path / "divider" / ".spiceinit").read_text()
    assert runner.run_all([divider()], tmp_path, workers=1, say=say) == {"divider": pytest.approx(0.5)}
    assert counted == ["divider"]


@pytest.mark.tool
def test_key_of_another_deck_simulates_again(tmp_path, counted, say):
    say("running ngspice: divider of 1k, then of 3k in the same folder")
    runner.run_all([divider()], tmp_path, workers=1, say=say)
    results = runner.run_all([divider(r1="3k")], tmp_path, workers=1, say=say)
    assert counted == ["divider", "divider"]
    assert results["divider"] == pytest.approx(0.25)
    assert runner.cached(divider(), tmp_path / "divider") is None


@pytest.mark.tool
def test_changed_input_simulates_again(tmp_path, counted, say):
    model = tmp_path / "probe_model.spice"
    model.write_text("* first\n")
    say("running ngspice: divider with an input file, then with the file changed")
    runner.run_all([divider(inputs=[model])], tmp_path / "work", workers=1, say=say)
    runner.run_all([divider(inputs=[model])], tmp_path / "work", workers=1, say=say)
    model.write_text("* second\n")
    runner.run_all([divider(inputs=[model])], tmp_path / "work", workers=1, say=say)
    assert counted == ["divider", "divider"]


@pytest.mark.tool
@pytest.mark.parametrize("store", [True, False], ids=["stored", "parsed"])
def test_garbled_cached_result_simulates_again(tmp_path, counted, say, store):
    say("running ngspice: divider, then again after its stored result is garbled")
    runner.run_all([divider(store=store)], tmp_path, workers=1, say=say)
    folder = tmp_path / "divider"
    if store:
        (folder / "vb.txt").write_text("half a volt\n")
    else:
        output = folder / runner.OUTPUT_FILE
        output.write_text(output.read_text().replace(DIVIDER_DONE, ""))
    results = runner.run_all([divider(store=store)], tmp_path, workers=1, say=say)
    assert counted == ["divider", "divider"]
    assert results["divider"] == pytest.approx(0.5)


@pytest.mark.tool
def test_failing_job_raises_and_leaves_no_key(tmp_path, counted, say):
    say("running ngspice: a good divider, then a deck that never prints its done marker in the same folder")
    runner.run_all([divider()], tmp_path, workers=1, say=say)
    assert (tmp_path / "divider" / runner.KEY_FILE).is_file()
    jobs = [divider(done=False), divider(name="other", folder="other")]
    with pytest.raises(SimError, match="divider: .*did not reach 'DIVIDER DONE'"):
        runner.run_all(jobs, tmp_path, workers=2, say=say)
    assert not (tmp_path / "divider" / runner.KEY_FILE).exists()
    assert (tmp_path / "other" / runner.KEY_FILE).is_file()

    # A later run finds the good job and tries the failing one again
    with pytest.raises(SimError):
        runner.run_all(jobs, tmp_path, workers=2, say=say)
    assert counted == ["divider", "divider", "other", "divider"]


@pytest.mark.tool
def test_job_that_cannot_store_raises_sim_error(tmp_path, counted, say):
    (tmp_path / "divider" / "vb.txt").mkdir(parents=True)
    say("running ngspice: divider whose result file is a folder")
    with pytest.raises(SimError, match="divider"):
        runner.run_all([divider()], tmp_path, workers=1, say=say)
    assert not (tmp_path / "divider" / runner.KEY_FILE).exists()


def test_two_jobs_in_one_folder_fail(tmp_path, counted):
    with pytest.raises(SimError, match="share a name or a run folder"):
        runner.run_all([divider(), divider(name="other")], tmp_path, workers=1)
    with pytest.raises(SimError, match="share a name or a run folder"):
        runner.run_all([divider(), divider(folder="other")], tmp_path, workers=1)
    assert counted == []


def test_two_spellings_of_one_folder_fail(tmp_path, counted):
    with pytest.raises(SimError, match="share a name or a run folder"):
        runner.run_all([divider(), divider(name="other", folder="./divider")], tmp_path, workers=1)
    assert counted == []


# Corners and crossings

LIMITS_TT = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'
LIMITS_SS = '[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.14\ntemp = 85\nres = "high"\ncap = "high"\n'


def crossing(name="ss_cold", process="ss", temp=-40, res="high", cap="high"):
    return (f'[[crossing]]\nname = "{name}"\nprocess = "{process}"\nvdd = 1.14\ntemp = {temp}\n'
            f'res = "{res}"\ncap = "{cap}"\n')


def write_corners(tmp_path, limits, crossings):
    paths = tmp_path / "probe.limits.toml", tmp_path / "probe_spec.toml"
    paths[0].write_text(limits)
    paths[1].write_text(crossings)
    return paths


def test_corners_read(tmp_path):
    found = corners.load(*write_corners(tmp_path, LIMITS_TT + LIMITS_SS, crossing()))
    assert [(c.name, c.crossing) for c in found] == [("tt", False), ("ss", False), ("ss_cold", True)]
    assert found[2].res == found[2].cap == "high"


@pytest.mark.parametrize("limits, crossings, where, message", [
    (LIMITS_TT, crossing(cap="typ"), "spec", "moves resistors and capacitors together"),
    (LIMITS_TT, crossing(res="typ"), "spec", "moves resistors and capacitors together"),
    (LIMITS_TT, crossing(process="zz"), "spec", "unknown process corner 'zz'"),
    (LIMITS_TT, crossing(res="zz", cap="zz"), "spec", "res must be one of"),
    (LIMITS_TT + "[[corner]\n", crossing(), "limits", "not valid TOML"),
    (LIMITS_TT, crossing() + "name =\n", "spec", "not valid TOML"),
    (LIMITS_TT, 'crossing = "ss"\n', "spec", "no \\[\\[crossing\\]\\] entries"),
    (LIMITS_TT.replace("vdd = 1.2", "vdd = 3.3"), crossing(), "limits", "vdd 3.3 V is outside"),
], ids=["cap_typ", "res_typ", "unknown_process", "unknown_passive", "limits_garbled", "spec_garbled",
        "crossing_not_a_list", "vdd"])
def test_bad_corner_fails_naming_the_file(tmp_path, limits, crossings, where, message):
    paths = write_corners(tmp_path, limits, crossings)
    path = paths[0] if where == "limits" else paths[1]
    with pytest.raises(CornerError, match=message) as error:
        corners.load(*paths)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("limits, crossings", [
    (LIMITS_TT + LIMITS_SS, crossing(name="ss")),
    (LIMITS_TT + LIMITS_SS + LIMITS_SS, crossing()),
], ids=["across_files", "in_one_file"])
def test_name_twice_fails_naming_the_file(tmp_path, limits, crossings):
    paths = write_corners(tmp_path, limits, crossings)
    with pytest.raises(CornerError, match="given twice") as error:
        corners.load(*paths)
    assert any(str(path) in str(error.value) for path in paths)


def test_missing_tt_fails_naming_the_file(tmp_path):
    paths = write_corners(tmp_path, LIMITS_SS, crossing())
    with pytest.raises(CornerError, match="tt") as error:
        corners.load(*paths)
    assert str(paths[0]) in str(error.value)


def test_temperature_below_absolute_zero_fails(tmp_path):
    paths = write_corners(tmp_path, LIMITS_TT, crossing(temp=-300))
    with pytest.raises(CornerError, match=re.escape(str(paths[1]))):
        corners.load(*paths)


def test_empty_name_fails(tmp_path):
    paths = write_corners(tmp_path, LIMITS_TT, crossing(name=""))
    with pytest.raises(CornerError, match=re.escape(str(paths[1]))):
        corners.load(*paths)


def test_tt_that_is_not_typical_fails(tmp_path):
    limits = LIMITS_SS.replace('name = "ss"', 'name = "tt"')
    paths = write_corners(tmp_path, limits, crossing())
    with pytest.raises(CornerError, match=re.escape(str(paths[0]))):
        corners.load(*paths)


# Model cards of the kit

@pytest.mark.parametrize("process, res, cap, message", [
    ("zz", "typ", "typ", "unknown process corner 'zz'"),
    ("TT", "typ", "typ", "unknown process corner 'TT'"),
    ("ss", "high", "typ", "together"),
    ("ff", "typ", "low", "together"),
    ("tt", "zz", "zz", "res corner must be one of"),
], ids=["unknown", "upper_case", "res_only", "cap_only", "unknown_passive"])
def test_bad_model_corner_fails(process, res, cap, message):
    with pytest.raises(KitError, match=message) as error:
        kit.model_lines(process, res, cap)
    print(f"{process} res {res} cap {cap}: {error.value}")


@pytest.mark.parametrize("process", kit.PROCESSES)
@pytest.mark.parametrize("res, cap", [("typ", "typ"), ("low", "low"), ("high", "high"), ("high", "low"),
                                      ("low", "high")])
def test_model_lines_name_real_files(process, res, cap):
    lines = kit.model_lines(process, res, cap)
    files = kit.model_files(lines)
    print(f"{process} with res {res}, cap {cap}: {len(files)} includes")
    assert files and all(path.is_file() for path in files), [str(p) for p in files if not p.is_file()]
    text = "\n".join(lines)
    assert f"parameters_fet_{process}.spice" in text
    assert f"parameters_res_{'nom' if res == 'typ' else res}.spice" in text
    assert f"parameters_cap_{'nom' if cap == 'typ' else cap}.spice" in text
    passive = "res_typical__cap_typical" if res == "typ" else f"res_{res}__cap_{cap}"
    assert f"rescap/{passive}.spice" in text and text.count("rescap/") == 2


# Choices of the sizing stage

def test_closest_breaks_a_tie_by_the_narrower_width():
    a, b = {"w": 2.0, "gm_id": 13.0}, {"w": 1.0, "gm_id": 15.0}
    assert sizing.closest([a, b], "gm_id", 14.0) is b
    assert sizing.closest([b, a], "gm_id", 14.0) is b
    c = {"w": 4.0, "gm_id": 14.0}
    for options in ([a, b, c], [c, b, a], [b, c, a]):
        assert sizing.closest(options, "gm_id", 14.0) is c


def sizing_inputs():
    design = spec.load(ROOT / "specs" / "rxlpf.toml")
    targets = sizing.load_targets(ROOT / "specs" / "rxlpf.toml")
    folder = BUILT / "tables" / "passives_tt"
    assert (folder / runner.OUTPUT_FILE).is_file(), "run 'make rxlpf' first"
    return design, targets, sizing.resistors_from({"tt": passives.parse(folder)})


def test_size_ignores_the_order_of_widths():
    design, targets, resistors = sizing_inputs()
    table = built_table()
    reverse = tables.Table(table.kind, table.corner, table.widths[::-1], table.axes["l"], table.axes["vsb"],
                           table.axes["vds"], table.axes["vgs"], {q: v[::-1] for q, v in table.data.items()})
    forward = sizing.size(design, targets, table, resistors, 27.0)
    backward = sizing.size(design, targets, reverse, resistors, 27.0)
    print(f"widths rising: {forward[0]}; falling: {backward[0]}")
    assert forward[0] == backward[0]
    assert forward[1]["gm_id"] == pytest.approx(backward[1]["gm_id"])
    assert forward[2]["gm_id"] == pytest.approx(backward[2]["gm_id"])


@pytest.mark.parametrize("span, vcm", [(1.0, 0.8), (0.2, 1.35), (0.2, 0.2)],
                         ids=["wide_span", "high_common_mode", "low_common_mode"])
def test_transfer_off_the_table_fails(span, vcm):
    gm = sizes.load(BUILT / "sizing.json")
    prediction = sizes.load_prediction(BUILT / "sizing.json")
    with pytest.raises(SizingError, match="leaves the tables: .*vsb = .* is outside") as error:
        sizing.transfer(built_table(), gm, prediction["tail_vgs"], prediction["r"], vcm, span=span)
    print(error.value)


class OscillatingTable:
    """A table whose tail floor is 0.4 V less the source voltage, so that the window's loop swings for ever"""

    def __init__(self):
        self.axes = {"vds": np.linspace(0.01, 0.6, 591)}
        self.vsb = 0.0

    def vgs_where(self, quantity, target, w, l, vds, vsb=0.0):
        if quantity == "gm":
            self.vsb = vsb
            return 0.6
        return 0.5

    def at(self, quantity, w, l, vgs, vds, vsb=0.0):
        if quantity == "gds_id":
            return (0.4 - self.vsb) / np.asarray(vds)
        return {"id": 6e-6, "gm": 1e-4, "gmbs": 1e-5, "gds": 1e-6}[quantity]


def test_corner_window_that_does_not_settle_fails():
    targets = sizing.Targets(gm_over_id=14.0, gm_r=2.0, pair_units=2, pair_loss_max=0.008, tail_nf=2, tail_l=2.0,
                             tail_gm_over_id=18.0, tail_gds_id_max=1.0, input_cm_v=0.8, load_vsd_min=0.22,
                             signal_peak_v=0.05, units_in_block=8)
    gm = unit_cell.GmSizes(1.5, 1.0, 2, 8.0, 2.0, 2, 9.91, 1.42)
    with pytest.raises(SizingError, match="converge|settle"):
        window = sizing.corner_window(OscillatingTable(), gm, targets, 8e-5, 1.2, 27.0, 25e3)
        print(f"window returned: tail floor {window['tail_floor']:.3f} V, lowest {window['low']:.3f} V")
