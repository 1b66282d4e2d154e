"""Layout primitives and wiring checks"""

from dataclasses import dataclass, field

GRID = 0.005


class LayoutError(RuntimeError):
    pass


def snap(value):
    return round(value / GRID) * GRID


@dataclass
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str = ""

    def __post_init__(self):
        self.x0, self.x1 = sorted((snap(self.x0), snap(self.x1)))
        self.y0, self.y1 = sorted((snap(self.y0), snap(self.y1)))

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def near(self, other, gap):
        return (self.x0 - gap < other.x1 and other.x0 - gap < self.x1
                and self.y0 - gap < other.y1 and other.y0 - gap < self.y1)


@dataclass
class Instance:
    name: str
    device: str
    x: float
    y: float
    params: dict


@dataclass
class Use:
    """A placed sub-cell: its origin at (x, y), flipped left to right with flip"""

    name: str
    cell: str
    x: float
    y: float
    flip: bool = False


@dataclass
class Label:
    """A net's name on a rect; a port label is also made a port of the cell, in the order given"""

    name: str
    layer: str
    rect: Rect
    port: bool = True


@dataclass
class Drawing:
    cell: str
    instances: list = field(default_factory=list)
    uses: list = field(default_factory=list)
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1, net):
        rect = Rect(layer, x0, y0, x1, y1, net)
        self.rects.append(rect)
        return rect

    def label(self, name, rect, port=True):
        self.labels.append(Label(name, rect.layer, rect, port))


# Drawn geometry of the kit's Magic generators, measured from their output with guard 0
MOS_CONTACT_PITCH = 0.29
MOS_EDGE = 0.145
MOS_POLY_END = 0.13
MOS_GATE_CONTACT = 0.44
MOS_COLUMN_HALF = 0.115
RES_END = 2.08
RES_PAD_TOP = 0.03
RES_PAD_LENGTH = 2.105

# Wiring rules used by the writer (met1.1, met1.2, met2.1, met2.2, via.1a with via.4a)
WIRE = 0.32
VIA1 = 0.26
MCON = 0.17
SPACE = 0.14


# The pfet generator adds its n-well's enclosure of the diffusion (0.18 um) and moves the gate
# pad 0.045 um further out: offsets of the diffusion from the box origin, with the gate on top
# and at the bottom, and of the pad's edges from the diffusion
MOS_KINDS = {
    "nfet": {"dx": 0.0, "dy_top": 0.13, "dy_bottom": 0.44, "pad": (0.16, 0.39), "margin_y": 0.57},
    "pfet": {"dx": 0.18, "dy_top": 0.31, "dy_bottom": 0.5, "pad": (0.205, 0.435), "margin_y": 0.81},
}


@dataclass
class Mos:
    """One generator transistor: bounding box origin and fingers"""

    x: float
    y: float
    w: float
    l: float
    nf: int
    gate_top: bool
    kind: str = "nfet"

    @property
    def shape(self):
        return MOS_KINDS[self.kind]

    @property
    def pitch(self):
        return self.l + MOS_CONTACT_PITCH

    @property
    def diff_x(self):
        return self.x + self.shape["dx"], self.x + self.shape["dx"] + self.nf * self.pitch + 2 * MOS_EDGE

    @property
    def width(self):
        return self.nf * self.pitch + 2 * MOS_EDGE + 2 * self.shape["dx"]

    @property
    def height(self):
        return self.w + self.shape["margin_y"]

    @property
    def diff_y(self):
        bottom = self.y + (self.shape["dy_top"] if self.gate_top else self.shape["dy_bottom"])
        return bottom, bottom + self.w

    def column_x(self, k):
        return self.diff_x[0] + MOS_EDGE + k * self.pitch

    def gate_pad(self, i):
        x0 = self.diff_x[0] + 2 * MOS_EDGE + i * self.pitch + 0.02
        x1 = x0 + self.l - 0.04
        d0, d1 = self.diff_y
        near, far = self.shape["pad"]
        if self.gate_top:
            return x0, d1 + near, x1, d1 + far
        return x0, d0 - far, x1, d0 - near


@dataclass
class Res:
    x: float
    y: float
    w: float
    l: float

    @property
    def height(self):
        return self.l + 2 * RES_END

    def pad(self, top):
        x0 = self.x + 0.05
        x1 = self.x + self.w - 0.05
        if top:
            y1 = self.y + self.height - RES_PAD_TOP
        else:
            y1 = self.y + RES_PAD_LENGTH + RES_PAD_TOP
        return x0, y1 - RES_PAD_LENGTH, x1, y1


def via1(drawing, x, y, net):
    h = VIA1 / 2
    drawing.add("via1", x - h, y - h, x + h, y + h, net)
    drawing.add("metal1", x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2, net)
    drawing.add("metal2", x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2, net)


def check_wires(drawing):
    """Refuse two nets whose drawn metal overlaps or comes closer than the spacing rule"""
    by_layer = {}
    for rect in drawing.rects:
        if rect.layer in ("metal1", "metal2"):
            by_layer.setdefault(rect.layer, []).append(rect)
    for layer, rects in by_layer.items():
        for i, a in enumerate(rects):
            for b in rects[i + 1:]:
                if a.net != b.net and a.near(b, SPACE - 1e-6):
                    raise LayoutError(f"{drawing.cell}: {layer} of {a.net} and {b.net} closer than "
                                      f"{SPACE} um near ({a.x0:.3f}, {a.y0:.3f})")
