"""Process kit and device limits"""

import os
from dataclasses import dataclass
from pathlib import Path


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class DeviceLimits:
    wmin: float
    lmin: float


# pfet_01v8_lvt has no model below L = 0.35 um
DEVICES = {
    "sky130_fd_pr__nfet_01v8_lvt": DeviceLimits(wmin=0.42, lmin=0.15),
    "sky130_fd_pr__pfet_01v8_lvt": DeviceLimits(wmin=0.42, lmin=0.35),
    "sky130_fd_pr__res_high_po_0p69": DeviceLimits(wmin=0.69, lmin=0.50),
    "sky130_fd_pr__res_high_po_1p41": DeviceLimits(wmin=1.41, lmin=0.50),
    "sky130_fd_pr__res_xhigh_po_0p69": DeviceLimits(wmin=0.69, lmin=0.50),
    "sky130_fd_pr__res_xhigh_po_1p41": DeviceLimits(wmin=1.41, lmin=0.50),
}

KITS = ("sky130",)


def check_kit(name):
    if name not in KITS:
        raise KitError(f"unknown kit '{name}': hodgmcsizer draws only on {', '.join(KITS)}")
    return name


def check_device(model, w, l):
    if model not in DEVICES:
        raise KitError(f"device '{model}' is not one that hodgmcsizer uses")
    limits = DEVICES[model]
    if w < limits.wmin - 1e-9:
        raise KitError(f"{model}: w = {w:g} um is under the minimum {limits.wmin:g} um")
    if l < limits.lmin - 1e-9:
        raise KitError(f"{model}: l = {l:g} um is under the minimum {limits.lmin:g} um")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / "sky130A"
    if not path.is_dir():
        raise KitError(f"no sky130A under PDK_ROOT ({root})")
    return path


def magicrc():
    path = pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise KitError(f"missing Magic start-up file {path}")
    return path


def spice_lib():
    path = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"missing model library {path}")
    return path
