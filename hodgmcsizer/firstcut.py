"""First-cut sizes of rxlpf_gm from a hand calculation"""

from dataclasses import dataclass

from .cells.gm import GmSizes
from .sizes import snap_size

# Read off single ngspice runs of the kit's tt models (doc/handcalc/*.sp)
PAIR_ID_PER_W = 2.10e-6     # A/um, nfet_01v8_lvt, L 1 um, gm/ID 14, VDS 0.6 V, VSB 0.15 V
PAIR_GMB_OVER_GM = 0.162    # same point; the split-tail sources move with the signal
TAIL_ID_PER_W = 0.393e-6    # A/um, nfet_01v8_lvt, L 2 um, gm/ID 18, VDS 0.15 V
RHIGH_PER_UM = 471.0        # ohm/um, res_high_po_0p69
RHIGH_ENDS = 526.0          # ohm, both contacts of one res_high_po_0p69 bar
RXHIGH_PER_UM = 1482.0      # ohm/um, res_xhigh_po_1p41, contacts included
TC1_XHIGH = -2.47e-3        # model card tc1 of res_xhigh_po
TC1_HIGH = 0.51e-3          # model card tc1 of res_high_po


@dataclass(frozen=True)
class HandCalc:
    gm_target: float
    gm_over_id: float
    gm_r: float
    gm: float
    id: float
    r_total: float
    r_xhigh: float
    r_high: float
    pair_w_total: float
    tail_w_total: float
    sizes: GmSizes

    @property
    def transconductance(self):
        return self.gm / (2 + (1 + PAIR_GMB_OVER_GM) * self.gm * self.r_total)


def first_cut(gm_target=19e-6, gm_over_id=14.0, gm_r=2.0, pair_units=2, tail_nf=2):
    """Size the unit for Gm = gm/(2 + n gm R) at the chosen gm/ID and gm R, with n = 1 + gmb/gm"""
    if gm_target <= 0 or gm_over_id <= 0 or gm_r <= 0:
        raise ValueError("the target Gm, gm/ID and gm R must be positive")
    if pair_units < 1 or tail_nf < 1:
        raise ValueError("pair_units and tail_nf must be at least 1")
    gm = gm_target * (2 + (1 + PAIR_GMB_OVER_GM) * gm_r)
    drain_current = gm / gm_over_id
    r_total = gm_r / gm

    # Series pair with near-zero tc1: R_high tc_high + R_xhigh tc_xhigh = 0
    ratio = -TC1_XHIGH / TC1_HIGH
    r_xhigh = r_total / (1 + ratio)
    r_high = r_total - r_xhigh
    rhigh_l = (r_high / 4 - RHIGH_ENDS) / RHIGH_PER_UM
    rxhigh_l = (r_xhigh / 2) / RXHIGH_PER_UM

    pair_w_total = drain_current / PAIR_ID_PER_W
    tail_w_total = drain_current / TAIL_ID_PER_W
    sizes = GmSizes(
        pair_w=snap_size(pair_w_total / pair_units, 0.05),
        pair_l=1.0,
        pair_units=pair_units,
        tail_w=snap_size(tail_w_total / tail_nf, 0.05),
        tail_l=2.0,
        tail_nf=tail_nf,
        rhigh_l=snap_size(rhigh_l, 0.01),
        rxhigh_l=snap_size(rxhigh_l, 0.01),
    ).check()
    return HandCalc(gm_target, gm_over_id, gm_r, gm, drain_current, r_total, r_xhigh, r_high,
                    pair_w_total, tail_w_total, sizes)


def from_spec(design):
    return first_cut(design.unit_gm, design.gm_over_id, design.gm_r, design.pair_units, design.tail_nf)


def resistance(sizes: GmSizes):
    """Degeneration resistance predicted by the same fits"""
    return 4 * (RHIGH_ENDS + RHIGH_PER_UM * sizes.rhigh_l) + 2 * RXHIGH_PER_UM * sizes.rxhigh_l


def describe(calc: HandCalc):
    s = calc.sizes
    lines = [
        f"target Gm            {calc.gm_target * 1e6:.2f} uS",
        f"gm R                 {calc.gm_r:.2f}",
        f"gm/ID                {calc.gm_over_id:.1f} /V",
        f"pair gm              {calc.gm * 1e6:.2f} uS",
        f"pair ID              {calc.id * 1e6:.3f} uA",
        f"R                    {calc.r_total / 1e3:.2f} kOhm ({calc.r_high / 1e3:.2f} high_po, {calc.r_xhigh / 1e3:.2f} xhigh_po)",
        f"pair W               {calc.pair_w_total:.2f} um, drawn {s.pair_units} x {s.pair_w} um, L {s.pair_l} um",
        f"tail W               {calc.tail_w_total:.2f} um, drawn {s.tail_nf} x {s.tail_w} um, L {s.tail_l} um",
        f"high_po bars         4 x l {s.rhigh_l} um",
        f"xhigh_po bars        2 x l {s.rxhigh_l} um",
        f"drawn R              {resistance(s) / 1e3:.2f} kOhm",
    ]
    return "\n".join(lines)
