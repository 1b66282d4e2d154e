"""Unit bench: ngspice runs of rxlpf_gm and their comparison with the sizing stage"""

from pathlib import Path

from .. import kit
from ..cells.gm import GmSizes
from ..render import render
from ..sim import SimError, extract, parse_figures, read_columns, run_deck
from ..sizing import SizingError, hd3_from_transfer
from ..tables import NOISE_HZ

BENCH_DONE = "GM_BENCH DONE"
OP_FIGURES = ("gm_pair", "gmb_pair", "id_pair", "vgs_pair", "vds_tail", "gm_cell", "iout_high", "iout_low")
TERMINAL_FIGURES = ("vds_tail", "gm_cell", "iout_high", "iout_low")


def gm_op(sizes: GmSizes, netlist, work, iref, vcm=0.8, corner="tt", temp=27, probes=True):
    """Operating point of rxlpf_gm with a 1:1 tail reference

    Device probes need the schematic's instance names, so an extracted netlist runs with
    probes off and gives only the terminal figures.
    """
    names = OP_FIGURES if probes else TERMINAL_FIGURES
    text = gm_bench("op", sizes, netlist, work, iref, vcm, corner, temp, probes=probes)
    return parse_figures(text, names, BENCH_DONE)


def gm_bench(analysis, sizes, netlist, work, iref, vcm, corner="tt", temp=27, **options):
    """Write and run one analysis of the unit's bench; the output of ngspice"""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SimError(f"no netlist at {netlist}")
    deck = work / f"gm_{analysis}.sp"
    deck.write_text(render(
        "gm_bench.sp.j2", analysis=analysis, s=sizes, lib=kit.spice_lib(), corner=corner, temp=temp,
        netlist=netlist.resolve(), vcm=vcm, iref=iref, **options))
    return run_deck(deck, work)


def gm_transfer(sizes, netlist, work, iref, vcm, span=0.2, step=0.005):
    """Rows of differential input, both outputs' currents and both source voltages, by a DC sweep"""
    text = gm_bench("transfer", sizes, netlist, work, iref, vcm, span=span, step=step)
    if BENCH_DONE not in text:
        raise SimError(f"the transfer run did not reach '{BENCH_DONE}'")
    points = round(2 * span / step) + 1
    rows = read_columns(Path(work) / "transfer.txt", points, 8)
    if any(abs(row[0] - row[k]) > 1e-9 for row in rows for k in (2, 4, 6)):
        raise SimError(f"{work}/transfer.txt: the sweep columns disagree")
    return [[row[0], row[1], row[3], row[5], row[7]] for row in rows]


def gm_noise(sizes, netlist, work, iref, vcm, white_hz=1e7, low_hz=1e4):
    """Input-referred differential noise density at a white-noise frequency and a low one"""
    text = gm_bench("noise", sizes, netlist, work, iref, vcm, white_hz=white_hz, low_hz=low_hz)
    return parse_figures(text, ("noise_white", "noise_low"), BENCH_DONE)


def gm_op_both(sizes: GmSizes, schematic, config, work, **bias):
    """The operating-point bench on the schematic and on the netlist extracted from the layout"""
    work = Path(work)
    print("running ngspice: rxlpf_gm operating point at tt, schematic", flush=True)
    figures = gm_op(sizes, schematic, work / "gm_op", **bias)
    print("running signoff extract on rxlpf_gm", flush=True)
    netlist = extract(config, "rxlpf_gm")
    print("running ngspice: rxlpf_gm operating point at tt, extracted", flush=True)
    extracted = gm_op(sizes, netlist, work / "gm_op_extracted", probes=False, **bias)
    return figures, extracted


def describe_op(figures, extracted):
    f = figures
    lines = [
        "rxlpf_gm operating point at tt, schematic (ngspice, 1:1 tail reference)",
        f"pair gm              {f['gm_pair'] * 1e6:.2f} uS",
        f"pair gmb             {f['gmb_pair'] * 1e6:.2f} uS",
        f"pair ID              {f['id_pair'] * 1e6:.3f} uA",
        f"pair gm/ID           {f['gm_pair'] / f['id_pair']:.2f} /V",
        f"pair Vgs             {f['vgs_pair']:.4f} V",
        f"tail VDS             {f['vds_tail']:.4f} V",
        f"unit Gm              {f['gm_cell'] * 1e6:.2f} uS",
        "",
        "extracted by signoff extract, same bench",
        f"tail VDS             {extracted['vds_tail']:.4f} V",
        f"unit Gm              {extracted['gm_cell'] * 1e6:.2f} uS",
    ]
    return "\n".join(lines)


def output_conductance(figures, step=0.004):
    """Conductance of one output from the bench's two runs with the outputs moved apart"""
    return abs(figures["iout_high"] - figures["iout_low"]) / step


def gm_checks(sizes: GmSizes, netlist, work, iref, vcm, op_figures, amplitude=0.1):
    """Transistor-level figures of the unit to hold against the sizing stage's predictions"""
    rows = gm_transfer(sizes, netlist, work, iref, vcm)
    vd = [row[0] for row in rows]
    side = [(row[2] - row[1]) / 2 for row in rows]
    noise = gm_noise(sizes, netlist, work, iref, vcm)
    return {
        "transconductance": op_figures["gm_cell"],
        "drain_current": op_figures["id_pair"],
        "pair_loss": output_conductance(op_figures) / (2 * abs(op_figures["gm_cell"])),
        "noise_density": noise["noise_white"],
        "noise_density_10k": noise["noise_low"],
        "hd3_dbc": hd3_from_transfer(vd, side, amplitude)[0],
    }


CHECKS = (
    ("transconductance", "Gm", 1e6, "uS"),
    ("drain_current", "drain current", 1e6, "uA"),
    ("pair_loss", "loss of one unit", 100, "%"),
    ("noise_density", "noise, white", 1e9, "nV/sqrt(Hz)"),
    ("noise_density_10k", f"noise at {NOISE_HZ / 1e3:g} kHz", 1e9, "nV/sqrt(Hz)"),
    ("hd3_dbc", "HD3", 1, "dBc"),
)


def compare(prediction, measured):
    """Rows of figure, predicted, simulated and the difference (dB for HD3, percent otherwise)"""
    rows = []
    for key, label, scale, unit in CHECKS:
        if key not in prediction or key not in measured:
            raise SizingError(f"no {key} to compare")
        predicted, simulated = prediction[key], measured[key]
        if key == "hd3_dbc":
            difference = predicted - simulated
        else:
            if simulated == 0:
                raise SizingError(f"the simulated {key} is zero")
            difference = 100 * (predicted / simulated - 1)
        rows.append((key, label, predicted * scale, simulated * scale, difference, unit))
    return rows


def describe_check(prediction, measured):
    lines = ["sizing prediction against ngspice on the schematic at tt",
             f"{'figure':20} {'predicted':>10} {'ngspice':>10} {'difference':>11}"]
    for key, label, predicted, simulated, difference, unit in compare(prediction, measured):
        mark = "dB" if key == "hd3_dbc" else "%"
        lines.append(f"{label:20} {predicted:10.3f} {simulated:10.3f} {difference:+10.2f} {mark}  {unit}")
    return "\n".join(lines)
