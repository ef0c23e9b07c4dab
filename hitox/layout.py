import math
from dataclasses import dataclass

import gdsfactory as gf
from gdsfactory.technology import LayerMap
from gdsfactory.typings import Layer

from hitox.layers import layer
from hitox.template import snap

DRAWN = [
    "Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.text", "Via1", "Metal2",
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

    def reach_track(self, box, track_y):
        """Widen a pin's Metal1 to the nearest Metal2 track, where a Via1 on the Metal1 track at track_y
        then lands; nothing is drawn where the box holds a landing already."""
        tab = track_tab(self.frame, box, track_y)
        if tab is not None:
            if tab.x0 < -1e-9 or tab.x1 > self.width + 1e-9:
                raise ValueError(f"{self.name}: the Metal2 track nearest the pin at x = {box.cx:.3f} lies outside the cell")
            self.box("Metal1", tab)
            self.box("Metal1.pin", tab)
        return tab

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
    # The first centre is snapped before stepping, because snapping each centre on its own can round
    # two neighbours apart by a grid step and leave them 5 nm short of Cnt.b.
    first = snap(low + enclosure + (room - used) / 2 + size / 2)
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


def via1(cell, x, y, along_x=True):
    """Via1 at (x, y) with its Metal1 landing, whose V1.c1 end caps lie along x or along y."""
    rule = cell.frame.rule
    half = rule("v1_a") / 2
    cell.rect("Via1", x - half, y - half, x + half, y + half)
    across, along = half + rule("v1_c"), half + rule("v1_c1")
    if along_x:
        return cell.rect("Metal1", x - along, y - across, x + along, y + across)
    return cell.rect("Metal1", x - across, y - along, x + across, y + along)


def metal2_column(cell, x, low, high):
    """Metal2 at x over the Via1 centred at y = low and y = high, with M2.c on its sides and M2.c1 at its ends."""
    rule = cell.frame.rule
    half = rule("v1_a") / 2
    width = half + rule("m2_c")
    return cell.rect("Metal2", x - width, low - half - rule("m2_c1"), x + width, high + half + rule("m2_c1"))


def under_strap(frame):
    """Span of the Metal1 strap beneath the n strip, M1.e above the VSS rail, which runs beside the
    0.44 um rail for more than 1 um."""
    vss_top = frame.rail_span(frame.rails["vss"][0]).high
    return snap(vss_top + frame.rule("m1_e")), snap(vss_top + frame.rule("m1_e") + frame.rule("m1_a"))


def raised_n_low(frame):
    """Lower edge of an n strip raised to make room for the strap beneath it."""
    return snap(under_strap(frame)[1] + frame.rule("m1_b") + frame.rule("m1_c1") - frame.rule("cnt_c"))


def drain_limit(frame):
    """Highest Activ edge that a pull-up drain contact column may use below the VDD rail."""
    return snap(frame.vdd_rail.low - frame.rule("m1_b") - frame.rule("m1_c1") + frame.rule("cnt_c"))


def source_limit(frame):
    """Highest Activ edge that a pull-up source contact column may use, its contacts inside the VDD rail."""
    return snap(frame.vdd_rail.high - frame.rule("m1_c1") + frame.rule("cnt_c"))


def above_rail(frame):
    """Lowest Activ edge that a pull-up drain contact column may use above the VDD rail."""
    return snap(frame.vdd_rail.high + frame.rule("m1_b") + frame.rule("m1_c1") - frame.rule("cnt_c"))


def input_pin(frame, x, contact_y):
    """Metal1 over a gate contact that holds a Via1 on the first two Metal1 tracks from the contact's bottom up."""
    rule, pitch = frame.rule, frame.tracks["metal1_pitch"]
    half_via = rule("v1_a") / 2
    low_track = math.ceil((contact_y - rule("cnt_a") / 2) / pitch - 1e-9) * pitch
    half_width = half_via + rule("v1_c1")
    return Box(snap(x - half_width), snap(low_track - half_via - rule("v1_c1")),
               snap(x + half_width), snap(low_track + pitch + half_via + rule("v1_c1")))


def track_tab(frame, box, track_y):
    """The pin box widened to the nearest Metal2 track, so that a Via1 on the Metal1 track at track_y lands
    inside it with V1.c and V1.c1, or None where box holds a Via1 on a crossing already."""
    rule = frame.rule
    pitch, start = frame.tracks["metal2_pitch"], frame.tracks["metal2_offset"]
    half = rule("v1_a") / 2
    across, along = half + rule("v1_c"), half + rule("v1_c1")

    def holds(track, dx, dy):
        return (box.x0 <= track - dx + 1e-9 and track + dx <= box.x1 + 1e-9
                and box.y0 <= track_y - dy + 1e-9 and track_y + dy <= box.y1 + 1e-9)

    first = math.ceil((box.x0 - start) / pitch - 1e-9)
    last = math.floor((box.x1 - start) / pitch + 1e-9)
    for index in range(first, last + 1):
        track = start + index * pitch
        if holds(track, across, along) or holds(track, along, across):
            return None
    # The pin widens over its whole height, because the LEF splits a notched pin into rectangles that
    # need not hold the landing.
    track = snap(start + round((box.cx - start) / pitch) * pitch)
    reach = across if box.y0 <= track_y - along + 1e-9 and track_y + along <= box.y1 + 1e-9 else along
    if box.y0 > track_y - across + 1e-9 or track_y + across > box.y1 + 1e-9:
        raise ValueError(f"the pin at x = {box.cx:.3f} does not span the Metal1 track at {track_y}")
    return Box(snap(min(box.x0, track - reach)), box.y0, snap(max(box.x1, track + reach)), box.y1)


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


# strips of gate columns

def islands(columns, kind):
    """Runs of neighbouring columns whose fingers in one strip share their diffusion node."""
    runs, last = [], None
    for index, column in enumerate(columns):
        finger = getattr(column, kind)
        if finger is None:
            last = None
            continue
        if last is not None and last == finger[1]:
            runs[-1].append(index)
        else:
            runs.append([index])
        last = finger[2]
    return runs


def strip_nets(columns, kind):
    words = []
    for run in islands(columns, kind):
        fingers = [getattr(columns[index], kind) for index in run]
        words.append(" ".join([fingers[0][1]] + [finger[2] for finger in fingers]))
    return " | ".join(words)


def nodes(columns, centres, kind, offset):
    """x of every diffusion node of a strip, by net, left to right."""
    found = {}
    for column, x in zip(columns, centres):
        finger = getattr(column, kind)
        if finger is None:
            continue
        for net, node in ((finger[1], x - offset), (finger[2], x + offset)):
            node = snap(node)
            if node not in found.setdefault(net, []):
                found[net].append(node)
    return found


def spacing(frame, columns):
    """Contact offset from a gate's centre, Activ end past a contact's centre, and the step to each next
    column, widened where a strip is broken."""
    rule = frame.rule
    offset = snap(frame.devices["length_n"] / 2 + rule("cnt_f") + rule("cnt_a") / 2)
    end = snap(rule("cnt_a") / 2 + rule("cnt_c"))
    starts = {run[0] for kind in ("n", "p") for run in islands(columns, kind)[1:]}
    widened = snap(2 * (offset + end) + rule("act_b"))
    return offset, end, [widened if index in starts else 2 * offset for index in range(1, len(columns))]


def needed_width(frame, columns):
    """Width of the columns and their Activ, with half of Act.b to each side of the cell."""
    offset, end, steps = spacing(frame, columns)
    return snap(2 * (offset + end) + sum(steps) + frame.rule("act_b"))


def placed_columns(cell, columns, planned):
    """Contact offset, Activ end, steps and centres of the gate columns, centred in the cell, once both
    strips hold the nets that the cell's wiring is drawn for."""
    frame, rule = cell.frame, cell.frame.rule
    for kind in ("n", "p"):
        if strip_nets(columns, kind) != planned[kind]:
            raise ValueError(f"{cell.name}: hitox.euler gives the {kind} strip {strip_nets(columns, kind)}, "
                             f"but the wiring is drawn for {planned[kind]}")
    offset, end, steps = spacing(frame, columns)
    needed = needed_width(frame, columns)
    if needed > cell.width + 1e-9:
        raise ValueError(f"{cell.name}: the columns need {needed} um and {cell.sites} sites hold {cell.width}")
    centres = [snap((cell.width - needed + rule("act_b")) / 2 + offset + end)]
    for step in steps:
        centres.append(snap(centres[-1] + step))
    return offset, end, steps, centres


def strip(cell, columns, centres, steps, kind, spans):
    """Activ of one strip, each column's finger over spans[index] = (low, high), and every diffusion node
    as (x, net, low, high), left to right, where low to high is the span its contacts may use.

    Two fingers that share a node share the span that both cover. Outside it the taller finger's
    Activ stops Gat.d short of the other's poly.
    """
    frame, rule = cell.frame, cell.frame.rule
    offset, end, _ = spacing(frame, columns)
    length = frame.devices["length_n" if kind == "n" else "length_p"]
    reach = offset - length / 2 - rule("gat_d")

    def shared(index, other):
        return (0 <= other < len(columns) and getattr(columns[other], kind) is not None
                and steps[min(index, other)] <= 2 * offset + 1e-9)

    def covers(other, y0, y1):
        return spans[other][0] <= y0 + 1e-9 and y1 <= spans[other][1] + 1e-9

    for index, x in enumerate(centres):
        if getattr(columns[index], kind) is None:
            continue
        low, high = spans[index]
        cuts = {low, high}
        for other in (index - 1, index + 1):
            if shared(index, other):
                cuts.update(y for y in spans[other] if low < y < high)
        cuts = sorted(cuts)
        for y0, y1 in zip(cuts, cuts[1:]):
            x0 = x - offset - (end if not shared(index, index - 1) or covers(index - 1, y0, y1) else reach)
            x1 = x + offset + (end if not shared(index, index + 1) or covers(index + 1, y0, y1) else reach)
            cell.rect("Activ", x0, y0, x1, y1)

    # a step widened for the other strip's break is bridged where this strip shares the node
    for index in range(len(columns) - 1):
        left, right = getattr(columns[index], kind), getattr(columns[index + 1], kind)
        if left is None or right is None or left[2] != right[1] or steps[index] <= 2 * offset + 1e-9:
            continue
        low = max(spans[index][0], spans[index + 1][0])
        high = min(spans[index][1], spans[index + 1][1])
        cell.rect("Activ", centres[index] + offset + end, low, centres[index + 1] - offset - end, high)

    found = []
    for index, x in enumerate(centres):
        finger = getattr(columns[index], kind)
        if finger is None:
            continue
        low, high = spans[index]
        for net, node in ((finger[1], snap(x - offset)), (finger[2], snap(x + offset))):
            if found and abs(found[-1][0] - node) < 1e-9:
                found[-1] = (node, net, max(low, found[-1][2]), min(high, found[-1][3]))
            else:
                found.append((node, net, low, high))
    return found


def lengthened(frame, metal, toward="up"):
    """Metal1 lengthened to M1.d's least area, upward, downward, or equally to both sides."""
    grid = 0.005
    if toward == "sides":
        height = metal.y1 - metal.y0
        half = snap(math.ceil(frame.rule("m1_d") / height / 2 / grid - 1e-9) * grid)
        return Box(min(metal.x0, snap(metal.cx - half)), metal.y0, max(metal.x1, snap(metal.cx + half)), metal.y1)
    width = metal.x1 - metal.x0
    length = snap(math.ceil(frame.rule("m1_d") / width / grid - 1e-9) * grid)
    if toward == "up":
        return Box(metal.x0, metal.y0, metal.x1, max(metal.y1, snap(metal.y0 + length)))
    if toward == "down":
        return Box(metal.x0, min(metal.y0, snap(metal.y1 - length)), metal.x1, metal.y1)
    raise ValueError(f"cannot lengthen Metal1 toward {toward!r}")


def strap(cell, xs, y0, y1):
    half = cell.frame.rule("cnt_a") / 2
    return cell.rect("Metal1", min(xs) - half, y0, max(xs) + half, y1)


def nearest_track(frame, y):
    pitch, offset = frame.tracks["metal1_pitch"], frame.tracks["metal1_offset"]
    return snap(offset + round((y - offset) / pitch) * pitch)


def track_above(frame, low):
    """Lowest Metal1 track whose Via1 landing starts at or above low."""
    pitch, offset = frame.tracks["metal1_pitch"], frame.tracks["metal1_offset"]
    half = frame.rule("v1_a") / 2 + frame.rule("v1_c")
    return snap(offset + math.ceil((low + half - offset) / pitch - 1e-9) * pitch)


# wiring pictures

def wiring(cell, picture, nets, xs, spans, rows):
    """Metal1 of a wiring picture, one character a grid point, and the points it holds.

    Each line of the picture is a level, top first, led by its name. Its characters stand at xs, and
    nets maps each character to its net, or to None for a point that the recipe draws itself.
    Points of one net side by side on a level of spans (name to y0, y1) are joined there, and points of
    one net above each other are joined at their x. A level of rows (name to y) is a strip, which
    wiring only crosses. Every net must form one piece.
    """
    half = cell.frame.rule("m1_a") / 2
    lines = [line.split() for line in picture.strip().splitlines()]
    if not lines:
        raise ValueError("a wiring picture holds no level")
    if any(len(words) != 2 for words in lines):
        raise ValueError("a wiring line must hold a level name and its points")
    names = [words[0] for words in reversed(lines)]
    unknown = [name for name in names if name not in spans and name not in rows]
    if unknown:
        raise ValueError(f"wiring level {unknown[0]} has no height")
    points = {}
    for level, (_, text) in enumerate(reversed(lines)):
        if len(text) != len(xs):
            raise ValueError(f"wiring level {names[level]} holds {len(text)} points, not {len(xs)}")
        for index, char in enumerate(text):
            if char == ".":
                continue
            if char not in nets:
                raise ValueError(f"wiring level {names[level]}: unknown point {char!r}")
            if nets[char] is not None:
                points[index, level] = nets[char]

    def low(level):
        return spans[names[level]][0] if names[level] in spans else rows[names[level]] - half

    def high(level):
        return spans[names[level]][1] if names[level] in spans else rows[names[level]] + half

    def neighbours(point):
        index, level = point
        found = [(index, level - 1), (index, level + 1)]
        if names[level] in spans:
            found += [(index - 1, level), (index + 1, level)]
        return [other for other in found if points.get(other) == points[point]]

    # one piece a net
    for net in sorted(set(points.values())):
        members = [point for point, owner in points.items() if owner == net]
        reached, stack = {members[0]}, [members[0]]
        while stack:
            for other in neighbours(stack.pop()):
                if other not in reached:
                    reached.add(other)
                    stack.append(other)
        if len(reached) != len(members):
            raise ValueError(f"wiring of {net} is in more than one piece")

    # runs along levels
    runs = {}
    for level, name in enumerate(names):
        if name not in spans:
            continue
        index = 0
        while index < len(xs):
            net = points.get((index, level))
            end = index
            while net is not None and points.get((end + 1, level)) == net:
                end += 1
            if net is not None and end > index:
                box = cell.rect("Metal1", xs[index] - half, spans[name][0], xs[end] + half, spans[name][1])
                runs.setdefault(net, []).append((name, box))
            index = end + 1

    # runs across levels
    for index in range(len(xs)):
        level = 0
        while level < len(names):
            net = points.get((index, level))
            top = level
            while net is not None and points.get((index, top + 1)) == net:
                top += 1
            if net is not None and top > level:
                cell.rect("Metal1", xs[index] - half, low(level), xs[index] + half, high(top))
            level = top + 1
    return points, runs
