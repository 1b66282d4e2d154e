"""Passive spread over the corners"""

from pathlib import Path

from . import kit
from .render import render
from .runner import OUTPUT_FILE, Job
from .sim import SimError, parse_figures

DONE = "PASSIVES DONE"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
RES_HIGH = "sky130_fd_pr__res_high_po_0p69"
RES_XHIGH = "sky130_fd_pr__res_xhigh_po_1p41"

# Side limits of the kit's MIM generator (sky130A.tcl, cap_mim_m3_1 defaults)
MIM_MIN_UM = 2.0
MIM_MAX_UM = 30.0

TEMPS = (-40, 27, 85)


class SpreadError(ValueError):
    pass


def tag(temp):
    return f"tm{-temp:g}" if temp < 0 else f"t{temp:g}"


# The pair lengths put R_high/R_xhigh at 2.47/0.51 at tt, 24.99 kOhm in all, from the
# measured 471.0 ohm/um + 525.7 ohm (high_po) and 1477.1 ohm/um + 48.4 ohm (xhigh_po)
DEFAULTS = {
    "probe_v": 0.1,
    "high_short_l": 10.0,
    "high_long_l": 20.0,
    "xhigh_short_l": 10.0,
    "xhigh_long_l": 20.0,
    "xhigh_bar_l": 20.0,
    "pair_high_l": 42.88,
    "pair_xhigh_l": 2.86,
    "mim_unit_um": 10.5,
    "mim_plate_um": 30.0,
    "switch_w": 2.0,
    "switch_l": 0.15,
    "switch_step_v": 0.01,
}

FIGURES = (
    "r_high_short", "r_high_long", "r_xhigh_short", "r_xhigh_long", "high_per_um", "high_ends",
    "xhigh_per_um", "xhigh_ends", "r_xhigh_bar", "r_pair", "switch_gds",
    "c_unit", "c_plate", "switch_coff", "switch_ron_ac", "c_per_um2", "c_per_um", "switch_ron",
) + tuple(f"r_{bar}_{tag(temp)}" for temp in TEMPS for bar in ("high_long", "xhigh_bar"))


def settings(params=None):
    """Defaults with the given values over them, checked against the kit"""
    p = dict(DEFAULTS)
    unknown = sorted(set(params or {}) - set(DEFAULTS))
    if unknown:
        raise SpreadError(f"unknown passive parameter {', '.join(unknown)}")
    p.update({key: float(value) for key, value in (params or {}).items()})
    for short, long in (("high_short_l", "high_long_l"), ("xhigh_short_l", "xhigh_long_l")):
        if p[long] <= p[short]:
            raise SpreadError(f"{long} ({p[long]:g} um) must be longer than {short} ({p[short]:g} um)")
    for key in ("high_short_l", "high_long_l", "pair_high_l"):
        kit.check_device(RES_HIGH, 0.69, p[key])
    for key in ("xhigh_short_l", "xhigh_long_l", "xhigh_bar_l", "pair_xhigh_l"):
        kit.check_device(RES_XHIGH, 1.41, p[key])
    kit.check_device(NFET_LVT, p["switch_w"], p["switch_l"])
    if p["mim_plate_um"] <= p["mim_unit_um"]:
        raise SpreadError("the MIM plate must be larger than the unit")
    for key in ("mim_unit_um", "mim_plate_um"):
        if not MIM_MIN_UM <= p[key] <= MIM_MAX_UM:
            raise SpreadError(f"{key} {p[key]:g} um is outside the kit's {MIM_MIN_UM:g} to {MIM_MAX_UM:g} um")
    for key in ("probe_v", "switch_step_v"):
        if not 0 < p[key] <= 0.2:
            raise SpreadError(f"{key} must be above 0 and at most 0.2 V")
    return p


def deck(corner, params=None):
    models = corner.models()
    text = render("passives.sp.j2", corner=corner, models=models, p=settings(params), temps=TEMPS, tag=tag,
                  done=DONE)
    return text, models


def jobs(corners, params=None):
    """One ngspice job a corner, named by the corner"""
    found = []
    for corner in corners:
        text, models = deck(corner, params)
        found.append(Job(corner.name, f"passives_{corner.name}", text, parse,
                         tuple(kit.model_files(models)), timeout=300))
    return found


def parse(folder):
    path = Path(folder) / OUTPUT_FILE
    try:
        text = path.read_text()
    except OSError as error:
        raise SimError(f"cannot read {path}: {error}") from error
    figures = parse_figures(text, FIGURES, DONE)
    negative = [name for name, value in figures.items() if value <= 0]
    if negative:
        raise SimError(f"{path}: not positive: {', '.join(negative)}")
    return figures


def spread(results, reference="tt"):
    """Ratios of each corner to the reference corner, and the untrimmed cutoff factor"""
    if reference not in results:
        raise SpreadError(f"no results for the reference corner '{reference}'")
    base = results[reference]
    ratios = {}
    for name, figures in results.items():
        pair = figures["r_pair"] / base["r_pair"]
        unit = figures["c_unit"] / base["c_unit"]
        plate = figures["c_plate"] / base["c_plate"]
        ratios[name] = {
            "pair": pair,
            "unit": unit,
            "plate": plate,
            "cutoff_unit": 1 / (pair * unit),
            "cutoff_plate": 1 / (pair * plate),
        }
    return ratios


def describe(results, reference="tt", order=None):
    """Plain text table of the spread for a report, the reference corner first unless ordered"""
    ratios = spread(results, reference)
    order = order or [reference] + sorted(name for name in results if name != reference)
    lines = [
        f"{'corner':10} {'R pair':>9} {'ratio':>6} {'unit':>7} {'ratio':>6} {'plate':>8} {'ratio':>6} "
        f"{'fc unit':>8} {'fc plate':>8} {'Ron':>7} {'Coff':>6}",
        f"{'':10} {'kOhm':>9} {'':>6} {'fF':>7} {'':>6} {'fF':>8} {'':>6} {'':>8} {'':>8} {'ohm':>7} {'fF':>6}",
    ]
    for name in order:
        f, r = results[name], ratios[name]
        lines.append(
            f"{name:10} {f['r_pair'] / 1e3:9.3f} {r['pair']:6.3f} {f['c_unit'] * 1e15:7.1f} {r['unit']:6.3f} "
            f"{f['c_plate'] * 1e15:8.1f} {r['plate']:6.3f} {r['cutoff_unit']:8.3f} {r['cutoff_plate']:8.3f} "
            f"{f['switch_ron']:7.1f} {f['switch_coff'] * 1e15:6.2f}")
    cutoff = [ratios[name]["cutoff_unit"] for name in order]
    lines.append(f"untrimmed cutoff with units {min(cutoff):.3f} to {max(cutoff):.3f} of {reference}")
    return "\n".join(lines)
