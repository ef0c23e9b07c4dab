import math
from dataclasses import dataclass

import gdsfactory as gf
from gdsfactory.technology import LayerMap
from gdsfactory.typings import Layer

from hitox.layers import layer
from hitox.template import snap

DRAWN = [
    "Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.text",
    "NWell", "pSD", "ThickGateOx", "prBoundary.boundary",
]


def _activate():
    names = {name.replace(".", "_"): layer(name) for name in DRAWN}
    layers = type("HitoxLayers", (LayerMap,), {"__annotations__": {key: Layer for key in names}, **names})
    gf.Pdk(name="hitox33", layers=layers, cells={}, cross_sections={}).activate()


_activate()


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty box {self}")

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)


class Drawing:
    """A flat cell on the kit's layers, in um on the 5 nm grid."""

    def __init__(self, frame, name, sites):
        self.frame = frame
        self.name = name
        self.sites = sites
        self.width = snap(sites * frame.pitch)
        self.height = frame.height
        self.component = gf.Component(name=name)

    def rect(self, name, x0, y0, x1, y1):
        box = Box(snap(x0), snap(y0), snap(x1), snap(y1))
        points = [(box.x0, box.y0), (box.x1, box.y0), (box.x1, box.y1), (box.x0, box.y1)]
        self.component.add_polygon(points, layer=layer(name))
        return box

    def box(self, name, box):
        return self.rect(name, box.x0, box.y0, box.x1, box.y1)

    def pin(self, net, box):
        """Metal1 with its pin shape and label."""
        self.box("Metal1", box)
        self.box("Metal1.pin", box)
        self.component.add_label(net, position=(snap(box.cx), snap(box.cy)), layer=layer("Metal1.text"))

    def contact(self, x, y):
        half = self.frame.rule("cnt_a") / 2
        return self.rect("Cont", x - half, y - half, x + half, y + half)

    def write(self, path):
        self.component.write_gds(str(path))

    # frame
    def outline(self):
        self.rect("prBoundary.boundary", 0, 0, self.width, self.height)

    def rails(self):
        frame = self.frame
        for net, centre in [("VSS", frame.rails["vss"][0]), ("VDD", frame.rails["vdd"]), ("VSS", frame.rails["vss"][1])]:
            span = frame.rail_span(centre)
            self.pin(net, Box(0, span.low, self.width, span.high))

    def wells(self):
        """NWell band and thick oxide over the whole cell."""
        well = self.frame.nwell_span
        self.rect("NWell", 0, well.low, self.width, well.high)
        grow = self.frame.tgo
        self.rect("ThickGateOx", -grow, -grow, self.width + grow, self.height + grow)

    def standard_frame(self):
        """Outline, rails, wells and the full pSD band of a cell without ties."""
        self.outline()
        self.rails()
        self.wells()
        well = self.frame.nwell_span
        self.rect("pSD", 0, well.low, self.width, well.high)


def contact_centres(low, high, frame):
    """Centres of a column of contacts inside [low, high] with the Activ enclosure kept."""
    size, space, enclosure = frame.rule("cnt_a"), frame.rule("cnt_b"), frame.rule("cnt_c")
    room = high - low - 2 * enclosure
    if room < size - 1e-9:
        raise ValueError(f"no room for a contact between {low} and {high}")
    count = 1 + int(math.floor((room - size) / (size + space) + 1e-9))
    used = count * size + (count - 1) * space
    first = low + enclosure + (room - used) / 2 + size / 2
    return [snap(first + index * (size + space)) for index in range(count)]


def gate_column(drawing, x, n_channel, p_channel, contact_y):
    """Poly of one gate column, nMOS length over the n channel and pMOS length above, contacted at contact_y."""
    frame = drawing.frame
    cap = frame.rule("gat_c")
    half_n = frame.devices["length_n"] / 2
    half_p = frame.devices["length_p"] / 2
    pad = frame.rule("cnt_a") / 2 + frame.rule("cnt_d")
    top = contact_y + pad
    if n_channel is not None:
        joint = n_channel.y1 + cap
        drawing.rect("GatPoly", x - half_n, n_channel.y0 - cap, x + half_n, joint)
        bottom = joint
    else:
        bottom = p_channel.y0 - cap
    drawing.rect("GatPoly", x - half_p, bottom, x + half_p, top)
    drawing.contact(x, contact_y)
    return Box(snap(x - half_p), snap(bottom), snap(x + half_p), snap(top))


def diffusion_contacts(drawing, x, low, high, reach=None):
    """Contacts at x in the Activ span [low, high] and a Metal1 strap over them, stretched to y = reach."""
    frame = drawing.frame
    centres = contact_centres(low, high, frame)
    for y in centres:
        drawing.contact(x, y)
    half = frame.rule("cnt_a") / 2
    cap = frame.rule("m1_c1")
    y0, y1 = centres[0] - half - cap, centres[-1] + half + cap
    if reach is not None:
        y0, y1 = min(y0, reach), max(y1, reach)
    return drawing.rect("Metal1", x - half, y0, x + half, y1)


def drain_limit(frame):
    """Highest Activ edge that a pull-up drain contact column may use below the VDD rail."""
    return snap(frame.vdd_rail.low - frame.rule("m1_b") - frame.rule("m1_c1") + frame.rule("cnt_c"))


def single_column(drawing, n_width, p_width):
    """The n and p strips of one contacted gate at the cell's centre, with the contact columns' x."""
    frame, rule = drawing.frame, drawing.frame.rule
    x = snap(drawing.width / 2)
    half = frame.devices["length_n"] / 2
    offset = snap(half + rule("cnt_f") + rule("cnt_a") / 2)
    edge = offset + rule("cnt_a") / 2 + rule("cnt_c")
    n_low = frame.n_zone["gate_bottom"]
    n_strip = drawing.rect("Activ", x - edge, n_low, x + edge, n_low + n_width)
    p_low = frame.p_activ.low
    p_strip = drawing.rect("Activ", x - edge, p_low, x + edge, p_low + p_width)
    return x, x - offset, x + offset, n_strip, p_strip
