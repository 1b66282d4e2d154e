"""Process kit and device limits"""

import os
import re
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


PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "low", "high")

# Same start-up lines as the sign-off runs: hsa compatibility for the kit's cards, one thread
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\nset numdgt=10\n"


def _section(path, name):
    """Cards of one section of a model library, with whole paths and called sections written out"""
    text = path.read_text()
    start = re.search(rf"^\.lib {name}[ \t]*$", text, re.M)
    if not start:
        raise KitError(f"{path} has no section '{name}'")
    end = re.search(rf"^\.endl", text[start.end():], re.M)
    if not end:
        raise KitError(f"{path}: section '{name}' has no .endl")
    for line in text[start.end():start.end() + end.start()].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(process, res="typ", cap="typ"):
    """Model cards for a corner, in the section of sky130.lib.spice that the sign-off runs load

    The kit pairs its passive corners with typical transistors only, so a passive corner is
    swapped into the process section, as the sign-off runs do.
    """
    if process not in PROCESSES:
        raise KitError(f"unknown process corner '{process}'")
    for part, value in (("res", res), ("cap", cap)):
        if value not in PASSIVE_CORNERS:
            raise KitError(f"{part} corner must be one of {', '.join(PASSIVE_CORNERS)}, not '{value}'")
    if (res == "typ") != (cap == "typ"):
        raise KitError("the kit moves resistors and capacitors together, so give both as typ or both as low or high")
    text = "\n".join(_section(spice_lib(), process))
    if res != "typ":
        if "res_nom" not in text:
            raise KitError(f"section {process} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return text.splitlines()


def model_files(lines):
    """Files that a set of model lines includes, for keys of cached results"""
    return [Path(line.split(None, 1)[1]) for line in lines if line.startswith(".include ")]
