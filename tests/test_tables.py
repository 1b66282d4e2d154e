"""gm/ID tables: parsing, lookup, cache and a check against ngspice and hand calculations"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from hodgmcsizer import corners, kit, runner, tables
from hodgmcsizer.sim import SimError, parse_figures, run_deck
from hodgmcsizer.tables import TableError

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "rxlpf" / "tables"
THERMAL_VOLTAGE = 0.025865  # kT/q at 27 C
TT = corners.Corner("tt", "tt", 1.2, 27.0)


@pytest.fixture
def tiny(tiny_tables):
    return tiny_tables


@pytest.fixture
def copy_case(tiny, tmp_path):
    def copy(name):
        target = tmp_path / name
        shutil.copytree(tiny / name, target)
        return target
    return copy


def built_table(kind="nfet"):
    path = BUILT / f"{kind}_tt" / tables.TABLE_FILE
    assert path.is_file(), "run 'make rxlpf' first"
    return tables.Table.load(path)


# Parsing the stored ngspice output

def test_tiny_case_parses(tiny, tiny_grid):
    grid = tiny_grid
    data = tables.parse_run(tiny / "nfet", "nfet", grid)
    assert data["id"].shape == (1, 1, 2, 3, 3)
    assert np.all(np.diff(data["id"][0, 0, 0, 0]) > 0), "ID must rise with VGS"
    noise = tables.parse_noise(tiny / "nfet_noise", "nfet", grid)
    assert noise["thermal"].shape == (1, 1, 2, 2)
    assert np.all(noise["thermal"] > 0)


def test_truncated_raw_fails(copy_case, tiny_grid):
    folder = copy_case("nfet")
    raw = folder / "vsb1.raw"
    raw.write_bytes(raw.read_bytes()[:-8])
    with pytest.raises(SimError, match="cut short"):
        tables.parse_run(folder, "nfet", tiny_grid)


def test_garbled_header_fails(copy_case, tiny_grid):
    folder = copy_case("nfet")
    raw = folder / "vsb0.raw"
    raw.write_bytes(raw.read_bytes().replace(b"No. Points: 9", b"No. Points: x"))
    with pytest.raises(SimError, match="count"):
        tables.parse_run(folder, "nfet", tiny_grid)


def test_value_not_finite_fails(copy_case, tiny_grid):
    folder = copy_case("nfet")
    raw = folder / "vsb0.raw"
    data = bytearray(raw.read_bytes())
    data[-8:] = np.array([np.nan]).tobytes()
    raw.write_bytes(bytes(data))
    with pytest.raises(SimError, match="not finite"):
        tables.parse_run(folder, "nfet", tiny_grid)


def test_missing_done_marker_fails(copy_case, tiny_grid):
    folder = copy_case("nfet")
    output = folder / runner.OUTPUT_FILE
    output.write_text(output.read_text().replace(tables.DONE, ""))
    with pytest.raises(SimError, match="did not reach"):
        tables.parse_run(folder, "nfet", tiny_grid)


def test_missing_raw_fails(copy_case, tiny_grid):
    folder = copy_case("nfet_noise")
    (folder / "noise1.raw").unlink()
    with pytest.raises(SimError, match="cannot read"):
        tables.parse_noise(folder, "nfet", tiny_grid)


def test_other_grid_fails(tiny, tiny_grid):
    grid = tiny_grid
    wider = tables.Grid(grid.vgs, grid.vgs_step, (0.05, 0.1, 0.15, 0.2), grid.vds_step, grid.vsb, grid.widths,
                        grid.lengths, grid.noise_vgs, grid.noise_vds)
    with pytest.raises(SimError, match="points"):
        tables.parse_run(tiny / "nfet", "nfet", wider)


# Grid of the specification

def test_grid_of_the_spec(spec_path):
    grid = tables.load_grid(spec_path)
    assert grid.vgs[0] == 0 and grid.vgs[-1] >= 1.26
    assert min(grid.lengths["pfet"]) >= 0.35


@pytest.mark.parametrize("old, new", [
    ("vgs = [0.0, 1.3, 0.01]", "vgs = [0.0, 1.3, 0.03]"),
    ("pfet_l = [0.35,", "pfet_l = [0.15,"),
    ("vsb = [0.0, 0.1,", "vsb = [0.1, 0.0,"),
    ("noise_vds = [0.15,", "noise_vds = [0.16,"),
], ids=["step", "pfet_short", "falling", "noise_off_grid"])
def test_bad_grid_fails(tmp_path, spec_path, old, new):
    text = spec_path.read_text()
    assert old in text
    bad = tmp_path / "bad.toml"
    bad.write_text(text.replace(old, new))
    with pytest.raises(TableError):
        tables.load_grid(bad)


def test_missing_grid_fails(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text('name = "x"\n')
    with pytest.raises(TableError, match="no \\[tables\\]"):
        tables.load_grid(bad)


# Lookup

def synthetic_table():
    """ID = W (VGS + VDS + VSB + L), so that a linear lookup is exact"""
    l, vsb, vds, vgs = np.array([1.0, 2.0]), np.array([0.0, 0.2]), np.array([0.1, 0.3]), np.array([0.0, 0.5, 1.0])
    grid = np.meshgrid(l, vsb, vds, vgs, indexing="ij")
    base = grid[0] + grid[1] + grid[2] + grid[3]
    data = {q: np.stack([base, 2 * base]) for q in tables.QUANTITIES}
    return tables.Table("nfet", "tt", [1.0, 2.0], l, vsb, vds, vgs, data)


def test_lookup_interpolates():
    table = synthetic_table()
    assert table.at("id", 1.0, 1.5, 0.25, 0.2, 0.1) == pytest.approx(1.5 + 0.25 + 0.2 + 0.1)
    assert table.at("id_w", 2.0, 1.0, 0.5, 0.1, 0.0) == pytest.approx(1.6 * 2 / 2)


@pytest.mark.parametrize("point, axis", [
    (dict(vgs=1.01, vds=0.2, vsb=0.1), "vgs"),
    (dict(vgs=-0.01, vds=0.2, vsb=0.1), "vgs"),
    (dict(vgs=0.5, vds=0.35, vsb=0.1), "vds"),
    (dict(vgs=0.5, vds=0.2, vsb=0.25), "vsb"),
], ids=["vgs_high", "vgs_low", "vds_high", "vsb_high"])
def test_lookup_outside_grid_fails(point, axis):
    with pytest.raises(TableError, match=f"{axis} = .* is outside the table's"):
        synthetic_table().at("id", 1.0, 1.0, **point)


def test_length_outside_grid_fails():
    with pytest.raises(TableError, match="l = .* is outside"):
        synthetic_table().at("id", 1.0, 2.5, 0.5, 0.2, 0.1)


def test_width_off_the_list_fails():
    with pytest.raises(TableError, match="w = 1.5 um is not a table width"):
        synthetic_table().at("id", 1.5, 1.0, 0.5, 0.2, 0.1)


def test_unknown_quantity_fails():
    with pytest.raises(TableError, match="unknown quantity"):
        synthetic_table().at("gmx", 1.0, 1.0, 0.5, 0.2, 0.1)


def test_gm_id_beyond_peak_fails():
    table = built_table()
    with pytest.raises(TableError, match="gm/ID 60 is outside"):
        table.vgs_for(60, 1.5, 1.0, 0.6, 0.1)


def test_vgs_for_round_trip():
    table = built_table()
    vgs = table.vgs_for(14.0, 1.5, 1.0, 0.6, 0.1)
    assert table.at("gm_id", 1.5, 1.0, vgs, 0.6, 0.1) == pytest.approx(14.0, rel=0.01)


def test_target_beyond_range_fails():
    table = built_table()
    with pytest.raises(TableError, match="id = 1 is outside"):
        table.vgs_where("id", 1.0, 1.5, 1.0, vds=0.6)


def test_load_garbled_table_fails(tmp_path):
    bad = tmp_path / "table.npz"
    bad.write_bytes(b"not a table")
    with pytest.raises(TableError, match="cannot read table"):
        tables.Table.load(bad)


# Cache

@pytest.mark.tool
def test_second_run_does_no_simulation(tmp_path, counted, say, tiny_grid):
    grid, calls = tiny_grid, counted
    say("first run of the tiny grid at tt")
    first = tables.build([TT], grid, tmp_path, workers=2, say=say)
    assert len(calls) == 4
    say("second run of the same grid and models")
    second = tables.build([TT], grid, tmp_path, workers=2, say=say)
    assert len(calls) == 4, "the second run simulated again"
    assert np.array_equal(first[("nfet", "tt")].data["gm"], second[("nfet", "tt")].data["gm"])

    # A changed deck is simulated again
    changed = tables.Grid(grid.vgs, grid.vgs_step, grid.vds, grid.vds_step, (0.0, 0.3), grid.widths,
                          grid.lengths, grid.noise_vgs, grid.noise_vds)
    tables.build([TT], changed, tmp_path, workers=2, say=say)
    assert len(calls) == 6


# Against ngspice and the hand calculation

POINT_DECK = """* one operating point of {model}
{models}
.temp 27
vg g 0 {vg}
vd d 0 {vd}
vb b 0 {vb}
x1 d g 0 b {model} w={w} l={l} nf=1
.control
op
echo "id = $&@m.x1.m{model}[id]"
echo "gm = $&@m.x1.m{model}[gm]"
echo "gds = $&@m.x1.m{model}[gds]"
echo "cgg = $&@m.x1.m{model}[cgg]"
echo "POINT DONE"
.endc
.end
"""


def operating_point(tmp_path, kind, w, l, vgs, vds, vsb):
    sign = tables.SIGNS[kind]
    model = tables.MODELS[kind]
    work = tmp_path / kind
    work.mkdir()
    (work / ".spiceinit").write_text(kit.SPICEINIT)
    deck = work / "point.sp"
    deck.write_text(POINT_DECK.format(model=model, models="\n".join(kit.model_lines("tt")), vg=sign * vgs,
                                      vd=sign * vds, vb=-sign * vsb, w=w, l=l))
    figures = parse_figures(run_deck(deck, work), ("id", "gm", "gds", "cgg"), "POINT DONE")
    return {name: abs(value) for name, value in figures.items()}


@pytest.mark.tool
@pytest.mark.parametrize("kind, w, l, vgs, vds, vsb", [
    ("nfet", 1.5, 1.0, 0.6, 0.6, 0.1),
    ("pfet", 2.0, 2.0, 0.7, 0.3, 0.0),
], ids=["nfet", "pfet"])
def test_table_point_matches_operating_point(tmp_path, say, kind, w, l, vgs, vds, vsb):
    table = built_table(kind)
    point = operating_point(tmp_path, kind, w, l, vgs, vds, vsb)
    for name in ("id", "gm", "gds", "cgg"):
        value = table.at(name, w, l, vgs, vds, vsb)
        say(f"{kind} {name}: table {value:.5g}, operating point {point[name]:.5g}")
        assert value == pytest.approx(point[name], rel=1e-3)
    say(f"{kind} gm/ID: table {table.at('gm_id', w, l, vgs, vds, vsb):.3f} /V")
    assert table.at("gm_id", w, l, vgs, vds, vsb) == pytest.approx(point["gm"] / point["id"], rel=1e-3)


@pytest.mark.tool
def test_off_grid_point_within_interpolation_error(tmp_path, say):
    table = built_table()
    point = operating_point(tmp_path, "nfet", 1.5, 1.0, 0.605, 0.6125, 0.15)
    value = table.at("gm_id", 1.5, 1.0, 0.605, 0.6125, 0.15)
    say(f"gm/ID between grid points: table {value:.3f}, operating point {point['gm'] / point['id']:.3f}")
    assert value == pytest.approx(point["gm"] / point["id"], rel=0.01)


@pytest.mark.parametrize("l", [1.0, 8.0])
def test_gm_id_against_hand_calculation(l):
    # Weak inversion: the peak is 1/(n UT) with a slope factor n of 1.1 to 1.6
    table = built_table()
    vgs = table.axes["vgs"][1:]
    peak = float(np.max(table.at("gm_id", 2.0, l, vgs, 0.6, 0.0)))
    print(f"L {l}: peak gm/ID {peak:.2f} /V, slope factor {1 / (peak * THERMAL_VOLTAGE):.3f}")
    assert 1 / (1.6 * THERMAL_VOLTAGE) < peak < 1 / (1.1 * THERMAL_VOLTAGE)

    # Strong inversion: the square law gives 2/Vov; velocity saturation lowers it a little
    vth = table.at("vth", 2.0, l, 0.8, 0.6, 0.0)
    value = table.at("gm_id", 2.0, l, vth + 0.3, 0.6, 0.0)
    print(f"L {l}: gm/ID {value:.3f} /V at Vov 0.3 V, square law {2 / 0.3:.3f} /V")
    assert 0.85 * 2 / 0.3 < value < 1.0 * 2 / 0.3
