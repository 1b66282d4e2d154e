"""supply_path: shares of the supply path of rxlpf carried by vbn and by vcm"""

import math
from types import SimpleNamespace

from .. import ladder, measure, sim
from ..cells.caps import codes as code_list
from ..render import render
from ..cells import top
from . import ac, psrr, runs, state

DONE = "SUPPLY PATH DONE"
DECK = "supply_path.sp"
# Operating point that a held line may move the other line by before the shares mean nothing
MOVED_MAX_V = 1e-4
CASES = (SimpleNamespace(name="full", about="as the block has it", vbn=False, vcm=False),
         SimpleNamespace(name="vbn", about="vbn held", vbn=True, vcm=False),
         SimpleNamespace(name="both", about="vbn and vcm held", vbn=True, vcm=True),
         SimpleNamespace(name="vcm", about="vcm held", vbn=False, vcm=True))
# A closed link or hold, and an open one, in ohms
CLOSED_OHM = 1e-3
OPEN_OHM = 1e12
POINTS = (("f10hz", psrr.START_HZ), ("f1mhz", psrr.STOP_HZ))


class PathError(ValueError):
    pass


def study_state(bench_state):
    """The benches' guesses and checked nets, with the core's vbn on the study's own net"""
    inner = f"{state.INSTANCE}.{top.BIAS_LINE}"
    rename = {inner: top.BIAS_LINE}
    if inner not in bench_state.nets:
        raise PathError(f"the benches' state names no {inner}")
    return SimpleNamespace(**{**vars(bench_state),
                              "guesses": [(rename.get(net, net), value) for net, value in bench_state.guesses],
                              "nets": [rename.get(net, net) for net in bench_state.nets]})


def deck(bench_state, order, bits, aim_hz, load_f, command, generator):
    nodes = [ladder.nets(k) for k in range(1, order)] + [("outp", "outn")]
    decades = math.log10(psrr.STOP_HZ / psrr.START_HZ)
    if abs(decades - round(decades)) > 1e-9:
        raise PathError("the sweep must span whole decades so that its last point falls on its stop")
    points_out = [SimpleNamespace(name=name, index=round(math.log10(hz / psrr.START_HZ) * psrr.POINTS_PER_DECADE))
                  for name, hz in POINTS]
    return render("supply_path.sp.j2", state=study_state(bench_state), command=command, generator=generator, nodes=nodes, bits=bits,
                  codes=code_list(bits), aim_hz=aim_hz, reference_hz=measure.PASSBAND_HZ,
                  stopband_hz=measure.STOPBAND_HZ, none_hz=ac.NONE_HZ, load_f=f"{load_f:.6e}",
                  points=ac.POINTS_PER_DECADE, search_start=f"{ac.START_HZ:g}", search_stop=f"{ac.STOP_HZ:g}",
                  start_hz=psrr.START_HZ, stop_hz=psrr.STOP_HZ, psrr_points=psrr.POINTS_PER_DECADE,
                  cases=[vars(case) for case in CASES], points_out=points_out, done=DONE,
                  closed=f"{CLOSED_OHM:g}", open=f"{OPEN_OHM:g}")


def read(text):
    """The chosen code, the differential gain and every case's complex supply gain at each point"""
    names = ["code"]
    for case in CASES:
        names.append(f"{case.name}_moved_v")
        names += [f"{case.name}_{point}_{part}" for point, _ in POINTS for part in ("re", "im")]
    names += [f"diff_{point}" for point, _ in POINTS]
    try:
        found = sim.parse_figures(text, names, DONE)
    except sim.SimError as error:
        raise PathError(str(error)) from error
    moved = {case.name: found[f"{case.name}_moved_v"] for case in CASES}
    far = {name: value for name, value in moved.items() if value > MOVED_MAX_V}
    if far:
        raise PathError("holding a line moved the operating point: " +
                        ", ".join(f"{name} {value * 1e3:.3f} mV" for name, value in far.items()))
    gains = {case.name: {point: complex(found[f"{case.name}_{point}_re"], found[f"{case.name}_{point}_im"])
                         for point, _ in POINTS} for case in CASES}
    return {"code": int(found["code"]), "gains": gains, "diff": {point: found[f"diff_{point}"] for point, _ in POINTS}}


def shares(gains):
    """The parts of the supply gain through vbn, through vcm and past both, and their shares

    The part through a line is the gain less the gain with that line held. Each share is the
    part's projection on the whole gain, so the three add up to one when the parts close; the
    closure is the sum of the parts less the whole, over the whole.
    """
    whole = gains["full"]
    if whole == 0:
        raise PathError("the supply gain is an exact zero, so it has no shares (a run without mismatch)")
    parts = {"vbn": whole - gains["vbn"], "vcm": whole - gains["vcm"], "direct": gains["both"]}
    projection = {name: (part * whole.conjugate()).real / abs(whole) ** 2 for name, part in parts.items()}
    magnitude = {name: abs(part) / abs(whole) for name, part in parts.items()}
    closure = abs(sum(parts.values()) - whole) / abs(whole)
    return {"whole": whole, "parts": parts, "projection": projection, "magnitude": magnitude, "closure": closure}


def run(deck_text, corner, build, work, order, seed):
    return read(runs.run(deck_text, corner, build, work, "supply_path", order, seed=seed))


def worst_seed(found):
    """The seed of the least PSRR, the lower seed on a tie, from {seed: psrr_db}"""
    if not found:
        raise PathError("no psrr sample to pick the worst from")
    return min(sorted(found), key=lambda seed: found[seed])


def describe(studies, refused, command):
    """Each study's supply gain and the shares of vbn, vcm and the direct path at both points"""
    lines = ["rxlpf supply path",
             f"Generated by '{command}' (hodgmcsizer/benches/supply_path.py): the study deck on the",
             "schematic, at the least PSRR of the psrr bench over ngspice's mismatch seeds 1 to 30 at each corner",
             "named. The part through a line is the supply gain less the gain with that line held at its",
             "operating value; direct is the gain with both held. A share is the part's projection on the whole",
             "gain (they add up to one), and |part| its magnitude over the whole gain's.",
             "",
             f"{'corner':9} {'seed':>4} {'code':>4} {'point':>6} {'gain':>9} {'PSRR':>6} {'vbn':>7} {'vcm':>7} "
             f"{'direct':>7} {'|vbn|':>6} {'|vcm|':>6} {'|dir|':>6} {'closure':>7}",
             f"{'':9} {'':>4} {'':>4} {'':>6} {'V/V':>9} {'dB':>6} {'share':>7} {'share':>7} {'share':>7} "
             f"{'':>6} {'':>6} {'':>6} {'':>7}"]
    for (corner, seed), study in studies.items():
        for point, _ in POINTS:
            s = shares({name: gains[point] for name, gains in study["gains"].items()})
            rejection = 20 * math.log10(study["diff"][point] / abs(s["whole"]))
            label = "10 Hz" if point == "f10hz" else "1 MHz"
            lines.append(f"{corner:9} {seed:4d} {study['code']:4d} {label:>6} {abs(s['whole']):9.3e} {rejection:6.2f} "
                         f"{s['projection']['vbn']:+7.3f} {s['projection']['vcm']:+7.3f} "
                         f"{s['projection']['direct']:+7.3f} {s['magnitude']['vbn']:6.3f} "
                         f"{s['magnitude']['vcm']:6.3f} {s['magnitude']['direct']:6.3f} {s['closure']:7.4f}")
    lines.append("")
    if refused:
        lines.append("The psrr bench printed no figure, so these samples were not ranked: " +
                     ", ".join(f"{corner} seed {seed}" for corner, seed in refused) + ".")
    else:
        lines.append("Every sample of the psrr bench printed a figure.")
    return "\n".join(lines)
