"""Drawn area of the cells against the area budget"""

import json
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..sim import subckt_instances
from ..spec import SpecError, read_toml
from .drawing import LayoutError

BOXES = Path(__file__).with_name("gds_boxes.py")
PICTURE = Path(__file__).with_name("gds_picture.py")
TITLE = "Drawn area of the cells"
TRANSISTORS = ("nfet", "pfet")


@dataclass
class CellArea:
    """One cell's drawn extent, its own devices and the sub-cells it places"""

    name: str
    width: float
    height: float
    devices: dict
    gate_um2: float
    drawn_transistor_um2: float
    uses: dict

    @property
    def area(self):
        return self.width * self.height

    @property
    def transistors(self):
        return sum(self.devices.get(kind, 0) for kind in TRANSISTORS)


def gds_boxes(gds, timeout=120):
    """The top cell's box and every generator device's box, read by KLayout"""
    gds = Path(gds)
    if not gds.is_file():
        raise LayoutError(f"no GDS at {gds}")
    if shutil.which("klayout") is None:
        raise LayoutError("klayout is not on PATH")
    try:
        result = subprocess.run(["klayout", "-b", "-r", str(BOXES), "-rd", f"gds={gds.resolve()}"],
                                capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise LayoutError(f"klayout did not read {gds} in {timeout} s") from error
    lines = [line for line in result.stdout.splitlines() if line.startswith("{")]
    if result.returncode != 0 or len(lines) != 1:
        raise LayoutError(f"klayout gave no box of {gds}: {(result.stdout + result.stderr).strip()[-300:]}")
    try:
        found = json.loads(lines[0])
    except json.JSONDecodeError as error:
        raise LayoutError(f"klayout's answer on {gds} is not JSON: {lines[0][:200]}") from error
    if "error" in found:
        raise LayoutError(found["error"])
    return found


def picture(gds, png, width=900, timeout=120):
    """A PNG of the cell drawn by KLayout with the kit's layer colours"""
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise LayoutError(f"no GDS at {gds}")
    if shutil.which("klayout") is None:
        raise LayoutError("klayout is not on PATH")
    lyp = kit.pdk_root() / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not lyp.is_file():
        raise LayoutError(f"missing layer colours {lyp}")
    png.parent.mkdir(parents=True, exist_ok=True)
    png.unlink(missing_ok=True)
    try:
        result = subprocess.run(["klayout", "-b", "-r", str(PICTURE), "-rd", f"gds={gds.resolve()}",
                                 "-rd", f"png={png.resolve()}", "-rd", f"lyp={lyp}", "-rd", f"width={width}"],
                                capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise LayoutError(f"klayout did not draw {gds} in {timeout} s") from error
    if result.returncode != 0 or "saved" not in result.stdout or not png.is_file():
        raise LayoutError(f"klayout drew no picture of {gds}: {(result.stdout + result.stderr).strip()[-300:]}")
    return png


def device_kind(model):
    for kind in ("nfet", "pfet", "res", "cap"):
        if model.startswith(f"sky130_fd_pr__{kind}"):
            return kind
    return None


def schematic_devices(text, cell):
    """Own devices by kind, their gate area in um2 and the sub-cells placed, from a subcircuit"""
    devices, uses, gate = {}, {}, 0.0
    for words in subckt_instances(text, cell):
        line = " ".join(words)
        params = {key: value for key, _, value in (word.partition("=") for word in words if "=" in word)}
        nodes = [word for word in words[1:] if "=" not in word]
        if not nodes:
            raise LayoutError(f"{cell}: cannot read the instance line {line.strip()!r}")
        model = nodes[-1]
        kind = device_kind(model)
        if kind is None:
            uses[model] = uses.get(model, 0) + 1
            continue
        devices[kind] = devices.get(kind, 0) + 1
        if kind in TRANSISTORS:
            try:
                gate += float(params["w"]) * float(params["l"]) * float(params.get("nf", 1))
            except (KeyError, ValueError) as error:
                raise LayoutError(f"{cell}: no w and l on {line.strip()!r}") from error
    if not devices and not uses:
        raise LayoutError(f"no subcircuit {cell} with instances in the schematic")
    return devices, gate, uses


def cell_area(name, gds, schematic_text):
    found = gds_boxes(gds)
    if found["cell"] != name:
        raise LayoutError(f"{gds}: top cell {found['cell']}, not {name}")
    x0, y0, x1, y1 = found["box"]
    devices, gate, uses = schematic_devices(schematic_text, name)
    drawn = 0.0
    for device in found["devices"]:
        if device_kind(device["cell"]) in TRANSISTORS:
            bx0, by0, bx1, by1 = device["box"]
            drawn += (bx1 - bx0) * (by1 - by0)
    return CellArea(name, x1 - x0, y1 - y0, devices, gate, drawn, uses)


def array_budget(spec_path):
    """The capacitor array's area in um2 that the [area] section of a specification budgets"""
    try:
        value = read_toml(spec_path).get("area", {}).get("array_um2")
    except (SpecError, AttributeError) as error:
        raise LayoutError(f"{spec_path}: no readable [area] section ({error})") from error
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not 0 < value < 1e7:
        raise LayoutError(f"{spec_path} [area]: 'array_um2' must be a positive area in um2, not {value!r}")
    return float(value)


def describe(cells, block_cells, array_um2, block_max_um2, command):
    """The table of drawn areas and the comparison with the budget"""
    by_name = {cell.name: cell for cell in cells}
    missing = [name for name in block_cells if name not in by_name]
    if missing:
        raise LayoutError(f"no drawn area of {', '.join(missing)}")
    lines = [TITLE, f"Generated by '{command}' from the GDS of each cell (KLayout) and its schematic.",
             "Area is the cell's bounding box. Transistors count the schematic's fingers, and the drawn",
             "transistor area adds up the boxes of the kit generator's devices, sub-cells included.", "",
             f"{'cell':<15} {'width':>7} {'height':>7} {'area':>8} {'nfet':>5} {'pfet':>5} {'res':>4} {'cap':>4} "
             f"{'gate':>8} {'drawn fets':>10}  sub-cells",
             f"{'':<15} {'um':>7} {'um':>7} {'um2':>8} {'':>5} {'':>5} {'':>4} {'':>4} {'um2':>8} {'um2':>10}"]
    for cell in cells:
        uses = ", ".join(f"{count} {use}" for use, count in sorted(cell.uses.items())) or "-"
        lines.append(f"{cell.name:<15} {cell.width:7.2f} {cell.height:7.2f} {cell.area:8.0f} "
                     f"{cell.devices.get('nfet', 0):5d} {cell.devices.get('pfet', 0):5d} "
                     f"{cell.devices.get('res', 0):4d} {cell.devices.get('cap', 0):4d} {cell.gate_um2:8.0f} "
                     f"{cell.drawn_transistor_um2:10.0f}  {uses}")
    transistors = sum(by_name[name].area for name in block_cells)
    drawn = sum(by_name[name].drawn_transistor_um2 for name in block_cells)
    gate = total_gate(by_name, block_cells)
    lines += ["", f"The block's transistor cells ({', '.join(block_cells)}) take {transistors:.0f} um2 of drawn area,",
              f"of which the generators' device boxes are {drawn:.0f} um2 and the gate area is {gate:.0f} um2."]
    fits = transistors <= array_um2
    lines.append(f"The capacitor array of the budget takes about {array_um2:.0f} um2 over the transistors: they "
                 + ("fit under it." if fits else f"exceed it by {transistors - array_um2:.0f} um2 "
                    f"({transistors / array_um2 * 100 - 100:.0f}%)."))
    least = max(transistors, array_um2)
    lines.append(f"The block then takes at least {least:.0f} um2 before its rings, against {block_max_um2:.0f} um2 of "
                 "the stretch row area: " + ("inside it." if least <= block_max_um2 else
                                              f"{least - block_max_um2:.0f} um2 over it."))
    return "\n".join(lines)


def total_gate(by_name, names):
    """Gate area with sub-cells counted a use, down the hierarchy"""
    total = 0.0
    for name in names:
        cell = by_name[name]
        total += cell.gate_um2
        for use, count in cell.uses.items():
            if use not in by_name:
                raise LayoutError(f"{name} places {use}, whose area is not read")
            total += count * total_gate(by_name, [use])
    return total


def insert(report_text, section, anchor):
    """The sizing report with this section before the anchor's section, in place of an earlier one"""
    before, found, after = report_text.partition("\n\n" + anchor)
    before = re.split(r"\n\n" + re.escape(TITLE), before)[0].rstrip("\n")
    if not found:
        return before + "\n\n" + section + "\n"
    return before + "\n\n" + section + found + after
