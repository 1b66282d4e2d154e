"""Shared set-up of the tests"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def pytest_configure(config):
    config.addinivalue_line("markers", "tool: runs ngspice or Magic from PATH and prints each step")


def assert_committed(built_name, committed_name, stage):
    """A generated report in doc/reports/ must equal the one its stage wrote last"""
    built = ROOT / "build" / "rxlpf" / built_name
    assert built.is_file(), "run 'make rxlpf' first"
    committed = ROOT / "doc" / "reports" / committed_name
    assert committed.read_text() == built.read_text(), (
        f"doc/reports/{committed_name} differs from the one the {stage} stage wrote; copy it over")


def corner_named(name):
    """One corner or crossing of the design, from the limits copy and the specification"""
    from hodgmcsizer import corners

    found = corners.load(ROOT / "signoff" / "rxlpf.limits.toml", ROOT / "specs" / "rxlpf.toml")
    return next(c for c in found if c.name == name)


# What ngspice-45 prints for a nodeset on a net that does not exist
MISSING_NODESET = ("Warning : Nodeset on non-existent node - xdut.n2n, ignored\n"
                   "   Please check line .nodeset v(xdut.n2n)=0.787\n")


def passing_log(deck_text):
    """The output of a run of a deck in which every check of the block's state passed"""
    from hodgmcsizer.benches import state

    return f"{state.OK}\n" * state.expected_checks(deck_text)


def fourier_dbc(text, vector):
    """HD3 in dBc from ngspice's fourier table of one vector: the third harmonic over the first"""
    import math

    _, found, block = text.partition(f"Fourier analysis for {vector}:")
    assert found, f"the run printed no fourier table of {vector}"
    table = {}
    for line in block.splitlines()[1:]:
        words = line.split()
        if words and words[0].isdigit():
            table[int(words[0])] = float(words[2])
        elif table:
            break
    return 20 * math.log10(abs(table[3]) / abs(table[1]))


@pytest.fixture
def spec_path():
    return ROOT / "specs" / "rxlpf.toml"


@pytest.fixture
def say(capsys):
    """Print past pytest's capture, so that a tool run shows its steps as it goes"""
    def say(text):
        with capsys.disabled():
            print(f"\n  {text}", end="", flush=True)
    return say


@pytest.fixture(scope="session")
def tiny_grid():
    """Three VGS, three VDS and two VSB points of one finger, and a two-by-two noise grid"""
    from hodgmcsizer import tables

    return tables.Grid(vgs=(0.0, 0.1, 0.2), vgs_step=0.1, vds=(0.05, 0.1, 0.15), vds_step=0.05, vsb=(0.0, 0.2),
                       widths={"nfet": (1.0,), "pfet": (1.0,)}, lengths={"nfet": (1.0,), "pfet": (1.0,)},
                       noise_vgs=(0.1, 0.2), noise_vds=(0.05, 0.15))


@pytest.fixture(scope="session")
def tiny_tables(tiny_grid, tmp_path_factory):
    """Both tables decks of nfet_01v8_lvt on the tiny grid at tt, run by ngspice with their raw files kept"""
    from hodgmcsizer import corners, kit, runner, sim, tables

    assert shutil.which("ngspice"), "ngspice is not on PATH"
    out = tmp_path_factory.mktemp("tables_tiny")
    tt = corners.Corner("tt", "tt", 1.2, 27.0)
    for job in (tables.job("nfet", tt, tiny_grid, "nfet"), tables.noise_job("nfet", tt, tiny_grid, "nfet_noise")):
        folder = out / job.folder
        folder.mkdir()
        (folder / ".spiceinit").write_text(kit.SPICEINIT)
        (folder / "run.sp").write_text(job.deck)
        print(f"\n  running ngspice in {folder}", end="", flush=True)
        sim.run_deck(folder / "run.sp", folder)
        (folder / runner.OUTPUT_FILE).write_text((folder / "run.log").read_text())
    return out


@pytest.fixture
def counted(monkeypatch):
    """Names of the jobs that the runner sends to ngspice"""
    from hodgmcsizer import runner

    assert shutil.which("ngspice"), "ngspice is not on PATH"
    calls = []
    original = runner.simulate

    def counting(job, folder):
        calls.append(job.name)
        return original(job, folder)

    monkeypatch.setattr(runner, "simulate", counting)
    return calls
