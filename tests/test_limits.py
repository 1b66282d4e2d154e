"""Device limits of the kit"""

from dataclasses import replace

import pytest

from hodgmcsizer import firstcut, kit
from hodgmcsizer.kit import KitError
from hodgmcsizer.cells.gm import NFET

PFET = "sky130_fd_pr__pfet_01v8_lvt"


def test_nfet_width():
    with pytest.raises(KitError, match="0.415"):
        kit.check_device(NFET, 0.415, 1.0)
    kit.check_device(NFET, 0.42, 1.0)


def test_pair_width_in_sizes():
    sizes = firstcut.first_cut().sizes
    with pytest.raises(KitError, match="0.415"):
        replace(sizes, pair_w=0.415).check()
    replace(sizes, pair_w=0.42).check()


def test_pfet_length():
    with pytest.raises(KitError, match="0.345"):
        kit.check_device(PFET, 1.0, 0.345)
    kit.check_device(PFET, 1.0, 0.35)
