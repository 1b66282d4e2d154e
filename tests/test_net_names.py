"""Nets that the benches name inside the block, in the extracted netlists of its cells"""

import subprocess
from pathlib import Path

import pytest

from hodgmcsizer.benches import netnames
from hodgmcsizer import sim
from hodgmcsizer.sim import SimError

ROOT = Path(__file__).resolve().parents[1]
STANDIN = """* stand-in, extracted
.subckt rxlpf_core inp inn vcm vbn avdd avss
X0 vbp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2
X1 cm1 vcm xload1_t avss sky130_fd_pr__nfet_01v8_lvt w=8 l=2
Cw0 avss cm2 1e-15
R0 cm3 cm3__1 12.5
.ends
"""


def test_paths_of_a_deck():
    deck = ".nodeset v(xdut.xcore.vbp)=0.7\n.ic v(xdut.xbias.pg)=1.2\nlet a = v(xdut.n1p) - v(XDUT.n1n)\n"
    assert netnames.bench_paths([deck]) == {("xcore", "vbp"), ("xbias", "pg"), ("", "n1p"), ("", "n1n")}
    with pytest.raises(SimError, match="more than one level"):
        netnames.bench_paths(["v(xdut.xcore.xload1.na)"])


def test_nets_of_a_standin():
    nets = netnames.subckt_nets(STANDIN, "rxlpf_core")
    assert {"vbp", "cm1", "cm2", "cm3", "xload1_t", "vcm"} <= nets
    assert "sky130_fd_pr__pfet_01v8_lvt" not in nets
    with pytest.raises(SimError, match="no subcircuit"):
        netnames.subckt_nets(STANDIN, "rxlpf_bias")
    with pytest.raises(SimError, match="cannot read"):
        netnames.subckt_nets(STANDIN.replace("Cw0", "Q0"), "rxlpf_core")


def test_missing_net_use_and_netlist_fail():
    found = netnames.missing({("xcore", "vbp"), ("xcore", "cm4"), ("xbias", "rs"), ("xnone", "a"), ("", "n1p")},
                             {"rxlpf_core": STANDIN})
    print("\n".join(found))
    assert len(found) == 3
    assert any("cm4 is not a net" in line for line in found)
    assert any("no extracted netlist of rxlpf_bias" in line for line in found)
    assert any("no cell is known for the use xnone" in line for line in found)


def test_bench_nets_in_the_extracted_cells():
    texts = [path.read_text() for path in sorted((ROOT / "benches").glob("*.sp"))]
    paths = netnames.bench_paths(texts)
    cells = sorted({netnames.USES[use] for use, _ in paths if use})
    print(f"nets named by the benches: {', '.join(f'{use}.{net}' if use else net for use, net in sorted(paths))}")
    print(f"running signoff extract on {', '.join(cells)}", flush=True)
    netlists = {}
    for cell in cells:
        result = subprocess.run(["signoff", "extract", "signoff/rxlpf.toml", cell], cwd=ROOT, capture_output=True,
                                text=True, timeout=900)
        assert result.returncode == 0, result.stdout + result.stderr
        netlists[cell] = (ROOT / "build" / "extracted" / f"{cell}.spice").read_text()
    problems = netnames.missing(paths, netlists)
    assert not problems, "\n".join(problems)
    top = sorted(net for use, net in paths if not use)
    print(f"nets of the top cell, which waits for its layout: {', '.join(top)}")


def test_ports_of_a_subcircuit_read_once():
    text = ".subckt rxlpf_core inp inn\n+ vcm avss\n.ends\n"
    assert sim.subckt_ports(text, "rxlpf_core") == ["inp", "inn", "vcm", "avss"]
    with pytest.raises(SimError, match="2 times"):
        sim.subckt_ports(text + text, "rxlpf_core")
    with pytest.raises(SimError, match="no subcircuit rxlpf_bias"):
        sim.subckt_ports(text, "rxlpf_bias")
