"""rxlpf_replica: the replica that sets the fixed loads' gate line"""

from dataclasses import dataclass

from ..render import render
from .load import LoadError, LoadSizes, check_counts, check_sizes, sizes_from_dict


@dataclass(frozen=True)
class ReplicaSizes:
    """rxlpf_replica: the fixed load of one unit's two sides and the steered share at balance"""

    fixed_w: float
    fixed_l: float
    fixed_fingers: int
    steered_w: float
    steered_l: float
    standin_fingers: int
    standin_diode: int
    sense_w: float
    sense_l: float
    tail_w: float
    tail_l: float
    mirror_fingers: int
    r_bars: int
    r_l: float

    def check(self):
        check_counts(self, "rxlpf_replica", ("fixed_fingers", "standin_fingers", "standin_diode", "mirror_fingers",
                                             "r_bars"))
        check_sizes(self, "rxlpf_replica", ("fixed_w", "fixed_l", "steered_w", "steered_l", "sense_w", "sense_l",
                                            "tail_w", "tail_l", "r_l"))
        if self.fixed_l < 0.35 or self.steered_l < 0.35:
            raise LoadError("rxlpf_replica: pfet_01v8_lvt needs l of at least 0.35 um")
        return self


REPLICA_BARS = 2
REPLICA_MIRROR = 2


def replica(load: LoadSizes, per_unit, steered_share, tail_nf, diode, r_target, xhigh_per_um, xhigh_ends):
    """The replica from a load cell's sizes: one unit's two sides, and its steered share at balance

    The stand-in fingers sit on a diode of the load cells' diode count fed by one tail finger, so
    each carries a load cell's steered finger current; two sides of one unit need
    2 x steered_share x tail_nf x diode of them.
    """
    standin = 2 * steered_share * tail_nf * diode
    if abs(standin - round(standin)) > 0.01 * standin or round(standin) < 1:
        raise LoadError(f"rxlpf_replica: the steered share of one unit is {standin:.3f} fingers, not whole")
    r_l = (r_target / REPLICA_BARS - xhigh_ends) / xhigh_per_um
    if not r_l > 0:
        raise LoadError(f"rxlpf_replica: {r_target:g} ohm is shorter than the contacts of {REPLICA_BARS} bars")
    return ReplicaSizes(fixed_w=load.fixed_w, fixed_l=load.fixed_l, fixed_fingers=2 * per_unit,
                        steered_w=load.steered_w, steered_l=load.steered_l, standin_fingers=round(standin),
                        standin_diode=diode, sense_w=load.sense_w, sense_l=load.sense_l, tail_w=load.tail_w,
                        tail_l=load.tail_l, mirror_fingers=REPLICA_MIRROR, r_bars=REPLICA_BARS,
                        r_l=round(r_l, 2)).check()


def replica_from_dict(data, where="replica"):
    return sizes_from_dict(ReplicaSizes, data, where, "the replica")


def replica_schematic(sizes: ReplicaSizes):
    return render("rxlpf_replica.spice.j2", s=sizes.check())
