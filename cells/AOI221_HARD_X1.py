import math
from functools import lru_cache

from hitox import euler, network
from hitox.layout import Box, Drawing, contact_centres, islands, lengthened, metal2_column, strip_nets, via1
from hitox.schematic import network_devices
from hitox.template import snap

NAME = "AOI221_HARD_X1"
FUNCTION = "!(A&B|C&D|E)"
PINS = {
    "A": "INPUT", "B": "INPUT", "C": "INPUT", "D": "INPUT", "E": "INPUT",
    "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT",
}
CLASS = "CORE"
SITES = 41
# the cell whose circuit this one draws inside guard rings
CIRCUIT = "AOI221_X1"
# Metal2 of the gate joins and of the nets that cross them, declared whole as obstructions
OBSTRUCTIONS = ("Via1", "Metal2")

# For the characteriser: after Y falls, p1 and p2 go on sharing their charge with it through the
# pull-ups that are on, and their diffusion and wiring hold more than AOI221_X1's, so at ss the tail
# stays above 2% of VDD for longer than the 1 ns least window (0.064 V at two loads).
SETTLE = 2e-9

EXPRESSION = "A*B + C*D + E"
MODE = "chapter"
# one 0.30 um finger a column inside the p+ ring, and 0.77 um fingers inside the n+ ring
FINGERS = {("n", "A"): 2, ("n", "B"): 2, ("n", "C"): 2, ("n", "D"): 2, ("n", "E"): 1,
           ("p", "A"): 4, ("p", "B"): 4, ("p", "C"): 4, ("p", "D"): 4, ("p", "E"): 4}
ORDER = tuple("AAAABBBBCCCDDCEEDDEE")

# The wiring below is drawn for these strips, so draw stops on any other.
PLANNED = {
    "n": "n1 Y n1 VSS n1 | Y n2 VSS n2 Y VSS",
    "p": "VDD p1 VDD p1 VDD p1 VDD p1 VDD | p2 p1 p2 p1 p2 p1 p2 Y p2 p1 p2 Y p2",
}

# pull-up drains contacted above the channel, which reach the upper zone, and below it, which reach the band
ABOVE = ("p1", "p2")
BELOW = ("Y",)

# Metal1 levels other than the contact rows, in um: band levels between the rings, levels inside the
# n+ ring above the pull-up drains and levels above the ring. Levels that hold a pin are on a Metal1
# track. U1 holds no Via1, so it is a line of M1.a, M1.b above the landings of the drains beneath.
LEVELS = {"L1": 1.68, "L2": 2.10, "L3": 2.52, "U1": 4.675, "U2": 5.04, "U3": 5.46, "U4": 6.30, "U5": 6.72}
THIN = ("U1",)

# Metal1 from each drain node, by net, to the level it rises or drops to; a node with a Metal2 column
# on its own contact has a landing there instead
RISE = {"n1": "L1", "n2": "L1", "Y": "L2", "p1": "U2", "p2": "U1"}

# Metal2 columns: net, place, and the rows and levels where a Via1 joins it to Metal1. A place is
# ("gate", column) or ("node", boundary), the boundary before column k being k.
CLIMBS = (
    ("A", ("gate", 3), ("NG", "L3", "PG")),
    ("Y", ("node", 3), ("NC", "U3")),
    ("B", ("node", 5), ("NG", "L3", "PG")),
    ("C", ("gate", 10), ("NG", "PG", "U4")),
    ("Y", ("node", 10), ("L2", "U3")),
    ("p1", ("node", 9), ("PA", "U2")),
    ("p1", ("node", 11), ("PA", "U2")),
    ("D", ("node", 12), ("NG", "PG", "U5")),
    ("p1", ("node", 13), ("PA", "U2")),
    ("C", ("gate", 13), ("NG", "PG", "U4")),
    ("E", ("gate", 14), ("NG", "L2", "PG")),
    ("Y", ("node", 15), ("PB", "U3")),
    ("D", ("gate", 16), ("PG", "U5")),
    ("p1", ("node", 17), ("PA", "U2")),
    ("Y", ("node", 19), ("PB", "U3")),
)
# contacts in the n+ ring's upper segment, above nodes without a drain above the channel, so that no
# part of the ring lies more than 6 um from a contact (LU.d)
TIES = (("node", 6), ("node", 15))
# pull-up gate groups that drop in Metal1 from their contacts to a band level
DROPS = {("E", 15): "L2", ("E", 18): "L2", ("E", 19): "L2"}
# pins on their Metal1 level, each spanning its attachments or the gate columns given
PIN_LEVELS = {"A": ("L3", (0, 3)), "B": ("L3", (4, 7)), "E": ("L2", None), "C": ("U4", None),
              "D": ("U5", None), "Y": ("U3", None)}


def networks(frame):
    """Sized and folded pull-down and pull-up networks, AOI221_X1's circuit."""
    pull_down, pull_up = network.networks(EXPRESSION, MODE)[0]
    folded = []
    for kind, pull in (("n", pull_down), ("p", pull_up)):
        sized = network.size(pull, frame.unit, frame.mu)
        folded.append(network.fold(sized, {gate: count for (side, gate), count in FINGERS.items() if side == kind}))
    return folded


def devices(frame):
    # one device a transistor at its full width, whose drawn fingers LVS merges
    return network_devices(networks(frame), frame)


@lru_cache(maxsize=None)
def arrangement():
    """Columns of the order that hitox.euler ranks first for the folding."""
    first = euler.first(EXPRESSION, MODE, fingers=FINGERS)
    if first.order != ORDER:
        raise ValueError(f"{NAME}: hitox.euler ranks {''.join(first.order)} first, "
                         f"but the layout is drawn for {''.join(ORDER)}")
    return first.columns


class Geometry:
    """Heights and column places of the guarded cell."""

    def __init__(self, frame, columns):
        rule = frame.rule
        self.frame, self.columns = frame, columns
        half = rule("cnt_a") / 2
        self.half = half
        self.length = {"n": frame.devices["length_n"], "p": frame.devices["length_p"]}

        # rows: contacts of the n strip, gates above it, gates below the p strip, drains below and above it
        n_gates = frame.ring_n_gates
        self.n_low = n_gates.low
        self.n_high = snap(n_gates.low + frame.unit)
        self.rows = {"NC": snap((self.n_low + self.n_high) / 2)}
        self.rows["NG"] = snap(self.n_high + rule("cnt_e") + half)
        p_gates = frame.ring_p_gates
        self.p_low = p_gates.low
        self.rows["PG"] = snap(self.p_low - rule("cnt_e") - half)
        drain = frame.ring_p_drain_contact
        self.rows["PB"] = snap((drain.low + drain.high) / 2)
        self.tongue_low = snap(drain.low - rule("cnt_c"))
        self.rows.update(LEVELS)

        # contact offsets from a gate's centre: a shared n node, a source under the rail, a drain beside the poly
        self.n_offset = snap(self.length["n"] / 2 + rule("cnt_f") + half)
        self.source_offset = snap(self.length["p"] / 2 + rule("cnt_f") + half)
        self.drain_offset = snap(self.length["p"] / 2 + rule("gat_d") + rule("cnt_c") + half)
        self.end = snap(half + rule("cnt_c"))

    def place(self, p_width):
        """Steps between neighbouring columns, once the pull-up finger's width sets the rows above it."""
        frame, rule = self.frame, self.frame.rule
        self.p_high = snap(self.p_low + p_width)
        self.rows["PA"] = snap(frame.vdd_rail.high + rule("m1_b") + rule("m1_c1") + self.half)
        steps = []
        for index in range(1, len(self.columns)):
            left, right = self.columns[index - 1], self.columns[index]
            if left.p[2] == right.p[1]:
                need = 2 * (self.source_offset if left.p[2] == "VDD" else self.drain_offset)
            else:
                need = self.p_end(left.p[2]) + rule("act_b") + self.p_end(right.p[1])
            if left.n is not None and right.n is not None:
                if left.n[2] == right.n[1]:
                    need = max(need, 2 * self.n_offset)
                else:
                    need = max(need, 2 * (self.n_offset + self.end) + rule("act_b"))
            steps.append(snap(need))
        return steps

    def p_end(self, net):
        return snap((self.source_offset if net == "VDD" else self.drain_offset) + self.end)


def ring_margin(frame):
    """Cell edge to a ring's outer edge, and the ring's width: an ntap side keeps NW.e1 inside the well."""
    return frame.rule("nw_e1"), frame.ring["contact_width"]


def placement(frame):
    """Columns, heights, finger widths, column centres from the cell's left edge, and the width that the
    rings and columns need."""
    rule = frame.rule
    columns = arrangement()
    for kind in ("n", "p"):
        if strip_nets(columns, kind) != PLANNED[kind]:
            raise ValueError(f"{NAME}: hitox.euler gives the {kind} strip {strip_nets(columns, kind)}, "
                             f"but the wiring is drawn for {PLANNED[kind]}")
    widths = {kind: network.finger_widths(pull) for kind, pull in zip("np", networks(frame))}
    p_width = max(widths["p"].values())
    n_width = max(widths["n"].values())
    if n_width > frame.ring_n_gates.size + 1e-9 or p_width > frame.ring_p_gates.size + 1e-9:
        raise ValueError(f"{NAME}: a finger does not fit inside its ring")
    shape = Geometry(frame, columns)
    steps = shape.place(p_width)

    # columns from the ntap ring's inner edge, which keeps the P+ Activ inside pSD.c of the cut
    margin, side = ring_margin(frame)
    clearance = snap(rule("psd_c") + rule("psd_d1"))
    centres = [snap(margin + side + clearance + shape.p_end(columns[0].p[1]))]
    for step in steps:
        centres.append(snap(centres[-1] + step))
    needed = snap(centres[-1] + shape.p_end(columns[-1].p[2]) + clearance + side + margin)
    return columns, shape, (n_width, p_width), centres, needed


def needed_width(frame):
    return placement(frame)[4]


def draw(frame):
    columns, shape, (n_width, p_width), centres, needed = placement(frame)
    margin, side = ring_margin(frame)
    cell = Drawing(frame, NAME, SITES)
    if needed > cell.width + 1e-9:
        raise ValueError(f"{NAME}: the rings and columns need {needed} um and {SITES} sites hold {cell.width}")
    shift = snap((cell.width - needed) / 2)
    centres = [snap(x + shift) for x in centres]
    left, right = snap(margin + shift), snap(cell.width - margin - shift)

    cell.outline()
    cell.rails()
    cell.wells()
    nodes = node_places(columns, centres, shape)
    ties = []
    for kind, index in TIES:
        x, net = nodes["p"][index]
        if net in ABOVE:
            raise ValueError(f"{NAME}: a ring contact above the {net} drain at x = {x}")
        ties.append(x)
    rings(cell, left, right, side, ties)

    draw_diffusion(cell, columns, centres, nodes, shape, n_width, p_width)
    draw_gates(cell, columns, centres, shape)
    wire(cell, columns, centres, nodes, shape)
    return cell


def node_places(columns, centres, shape):
    """x and net of every diffusion node of each strip, by boundary, and by ("left", column) and
    ("right", column) at an island's ends.

    An n island ends at the pull-up drain offset, so a node at its end lies under the p node beside it.
    """
    found = {"n": {}, "p": {}}
    for kind in ("n", "p"):
        for run in islands(columns, kind):
            fingers = [getattr(columns[index], kind) for index in run]

            def outer(index, sign, net):
                offset = shape.source_offset if kind == "p" and net == "VDD" else shape.drain_offset
                return snap(centres[index] + sign * offset)

            found[kind][("left", run[0])] = (outer(run[0], -1, fingers[0][1]), fingers[0][1])
            for index in run[1:]:
                net = getattr(columns[index], kind)[1]
                found[kind][index] = (snap((centres[index - 1] + centres[index]) / 2), net)
            found[kind][("right", run[-1])] = (outer(run[-1], 1, fingers[-1][2]), fingers[-1][2])
    return found


def rings(cell, left, right, side, ties):
    """A ptap ring round the nMOS, its lower side the ptap under the VSS rail, and an ntap ring round the
    pMOS, each contacted along its sides, the ntap ring also at ties on its upper segment."""
    frame, rule = cell.frame, cell.frame.rule
    well = frame.nwell_span
    segment = frame.ring["activ_width"]
    half = rule("cnt_a") / 2
    enclosure = rule("psd_c1")

    # ptap under the VSS rail, contacts on site centres for the flipped row
    size = rule("cnt_a") + 2 * rule("cnt_c")
    cell.rect("Activ", 0, -size / 2, cell.width, size / 2)
    cell.rect("pSD", -enclosure, -size / 2 - enclosure, cell.width + enclosure, size / 2 + enclosure)
    for site in range(cell.sites):
        cell.contact(snap(frame.pitch / 2 + site * frame.pitch), 0)

    # p+ ring: sides from the rail ptap to the upper segment, NW.f1 below the well
    top = snap(well.low - rule("nw_f1"))
    rail = frame.rail_span(frame.rails["vss"][0])
    for x0 in (left, snap(right - side)):
        cell.rect("Activ", x0, 0, x0 + side, top)
        cell.rect("pSD", x0 - enclosure, 0, x0 + side + enclosure, top + enclosure)
        x = snap(x0 + side / 2)
        centres = contact_centres(rail.high, snap(top - segment), frame)
        for y in centres:
            cell.contact(x, y)
        cell.rect("Metal1", x - half, 0, x + half, centres[-1] + half + rule("m1_c1"))
    cell.rect("Activ", left, top - segment, right, top)
    # the upper segment's pSD widened upward, away from the nMOS, to pSD.a
    cell.rect("pSD", left - enclosure, snap(top - segment - enclosure), right + enclosure,
              snap(top - segment - enclosure + rule("psd_a")))

    # n+ ring inside the well, NW.e1 from its edges, pSD cut 0.03 round it
    low, high = snap(well.low + rule("nw_e1")), snap(well.high - rule("nw_e1"))
    cell.rect("Activ", left, low, left + side, high)
    cell.rect("Activ", right - side, low, right, high)
    cell.rect("Activ", left + side, low, right - side, low + segment)
    cell.rect("Activ", left + side, high - segment, right - side, high)
    for x in (snap(left + side / 2), snap(right - side / 2)):
        centres = contact_centres(snap(low + segment), snap(high - segment), frame)
        for y in centres:
            cell.contact(x, y)
        cell.rect("Metal1", x - half, centres[0] - half - rule("m1_c1"), x + half, centres[-1] + half + rule("m1_c1"))
    cut = rule("psd_d1")
    cell.rect("pSD", 0, well.low, left - cut, well.high)
    cell.rect("pSD", right + cut, well.low, cell.width, well.high)

    # Ties widen the upper segment downward to a contact. The ring's diffusion joins each one to the
    # sides, so its Metal1 is a pad capped sideways and lengthened to M1.d, clear of the levels above
    # and below it.
    wide = rule("cnt_a") + 2 * rule("cnt_c")
    y = snap(high - wide / 2)
    edges = [snap(left + side + cut)]
    for x in ties:
        cell.rect("Activ", x - wide / 2, high - wide, x + wide / 2, high)
        cell.contact(x, y)
        pad = Box(snap(x - half - rule("m1_c1")), snap(y - half), snap(x + half + rule("m1_c1")), snap(y + half))
        cell.box("Metal1", lengthened(frame, pad, "sides"))
        edges += [snap(x - wide / 2 - cut), snap(x + wide / 2 + cut)]
    edges.append(snap(right - side - cut))
    bottom, top = snap(low + segment + cut), snap(high - segment - cut)
    for index in range(0, len(edges), 2):
        cell.rect("pSD", edges[index], bottom, edges[index + 1], top)
    for index in range(1, len(edges) - 1, 2):
        cell.rect("pSD", edges[index], bottom, edges[index + 1], snap(high - wide - cut))


def draw_diffusion(cell, columns, centres, nodes, shape, n_width, p_width):
    for kind, low, width in (("n", shape.n_low, n_width), ("p", shape.p_low, p_width)):
        for run in islands(columns, kind):
            x0 = nodes[kind][("left", run[0])][0] - shape.end
            x1 = nodes[kind][("right", run[-1])][0] + shape.end
            cell.rect("Activ", x0, low, x1, low + width)

    # drain tongues of the pull-up: below the channel beside the poly, or above it past the poly's end
    for x, net in nodes["p"].values():
        if net in BELOW:
            cell.rect("Activ", x - shape.end, shape.tongue_low, x + shape.end, shape.p_low)
        elif net in ABOVE:
            cell.rect("Activ", x - shape.end, shape.p_high, x + shape.end, shape.rows["PA"] + shape.end)


def draw_gates(cell, columns, centres, shape):
    """One straight poly bar a strip for each column, contacted between its channel and its ring."""
    rule = cell.frame.rule
    cap, pad = rule("gat_c"), shape.half + rule("cnt_d")
    for column, x in zip(columns, centres):
        if column.n is not None:
            half = shape.length["n"] / 2
            cell.rect("GatPoly", x - half, shape.n_low - cap, x + half, shape.rows["NG"] + pad)
            cell.contact(x, shape.rows["NG"])
        half = shape.length["p"] / 2
        cell.rect("GatPoly", x - half, shape.rows["PG"] - pad, x + half, shape.p_high + cap)
        cell.contact(x, shape.rows["PG"])


def wire(cell, columns, centres, nodes, shape):
    frame, rule = cell.frame, cell.frame.rule
    half = shape.half
    cap = rule("m1_c1")
    via = rule("v1_a") / 2
    across, along = via + rule("v1_c"), via + rule("v1_c1")
    rows = shape.rows
    vss_top = frame.rail_span(frame.rails["vss"][0]).high

    def place(spec):
        kind, index = spec
        if kind == "gate":
            return centres[index]
        for strip in ("p", "n"):
            if index in nodes[strip]:
                return nodes[strip][index][0]
        raise ValueError(f"{NAME}: no node at boundary {index}")

    climbs = {}
    for net, spec, levels in CLIMBS:
        climbs.setdefault(net, []).append((place(spec), levels))
    climbed = {(round(x, 3), level) for net in climbs for x, levels in climbs[net] for level in levels}
    attach = {}

    # A landing alone on its row is lengthened, away from its neighbours, to M1.d's least area.
    def lengthen(width, height):
        return snap(math.ceil((rule("m1_d") / width - height) / 0.005 - 1e-9) * 0.005)

    pad = lengthen(2 * along, 2 * across)
    tall = lengthen(2 * across, 2 * along)

    # pull-down diffusion
    for x, net in nodes["n"].values():
        y = rows["NC"]
        cell.contact(x, y)
        if net == "VSS":
            cell.rect("Metal1", x - half - cap, vss_top - half, x + half + cap, y + half)
        elif (round(x, 3), "NC") in climbed:
            cell.rect("Metal1", x - along, y - across - pad, x + along, y + across)
        else:
            level = RISE[net]
            cell.rect("Metal1", x - half, y - half - cap, x + half, rows[level])
            attach.setdefault((net, level), []).append((x, half))

    # pull-up diffusion: sources under the rail, drains below or above the channel
    for x, net in nodes["p"].values():
        if net == "VDD":
            low = snap(rows["PG"] + along + rule("m1_b") + cap - rule("cnt_c"))
            for y in contact_centres(low, shape.p_high, frame):
                cell.contact(x, y)
            first = contact_centres(low, shape.p_high, frame)[0]
            cell.rect("Metal1", x - half, first - half - cap, x + half, frame.rails["vdd"])
        elif net in BELOW:
            y = rows["PB"]
            cell.contact(x, y)
            if (round(x, 3), "PB") not in climbed:
                raise ValueError(f"{NAME}: the {net} drain at x = {x} has no Metal2")
            cell.rect("Metal1", x - across, y - along - tall, x + across, y + along)
        else:
            y = rows["PA"]
            cell.contact(x, y)
            if (round(x, 3), "PA") in climbed:
                # lengthened sideways, because U1 runs M1.b above the row
                cell.rect("Metal1", x - along - tall / 2, y - across, x + along + tall / 2, y + across)
            else:
                level = RISE[net]
                cell.rect("Metal1", x - half, y - half - cap, x + half, rows[level])
                attach.setdefault((net, level), []).append((x, half))

    # gate rows: neighbouring bars of one gate joined at their contacts where no drain passes between
    alone = set()
    for kind, row in (("n", "NG"), ("p", "PG")):
        groups = []
        for index, column in enumerate(columns):
            if getattr(column, kind) is None:
                continue
            between = nodes[kind].get(index)
            joined = (groups and groups[-1][-1] == index - 1 and columns[index - 1].gate == column.gate
                      and not (kind == "p" and between[1] in BELOW))
            if joined and kind == "n" and between[1] != "VSS" and (round(between[0], 3), "NC") not in climbed:
                raise ValueError(f"{NAME}: the {between[1]} drain between two {column.gate} gates rises through their row")
            if joined:
                groups[-1].append(index)
            else:
                groups.append([index])
        for group in groups:
            xs = [centres[index] for index in group]
            y = rows[row]
            if len(group) == 1:
                alone.add((round(xs[0], 3), row))
            cell.rect("Metal1", min(xs) - half - cap, y - half, max(xs) + half + cap, y + half)
            gate = columns[group[0]].gate
            level = next((DROPS[gate, index] for index in group if (gate, index) in DROPS), None)
            if level is not None:
                x = xs[0]
                cell.rect("Metal1", x - half, rows[level], x + half, y + half + cap)
                attach.setdefault((gate, level), []).append((x, half))

    # Metal2 columns with their Via1 and landings, upright beside the pull-up's gate contacts and drains
    for net, places in climbs.items():
        for x, levels in places:
            heights = [rows[level] for level in levels]
            for level, y in zip(levels, heights):
                landing = via1(cell, x, y, along_x=level not in ("PG", "PB"))
                if (round(x, 3), level) in alone:
                    if level == "PG":
                        cell.rect("Metal1", landing.x0, landing.y0 - tall, landing.x1, landing.y1)
                    else:
                        cell.rect("Metal1", landing.x0, landing.y0, landing.x1, landing.y1 + pad)
                if level in LEVELS:
                    attach.setdefault((net, level), []).append((x, along))
            metal2_column(cell, x, min(heights), max(heights))

    # level lines joining each net's attachments, and the pins on theirs
    for (net, level), points in attach.items():
        pin = PIN_LEVELS.get(net)
        low = min(x - reach for x, reach in points)
        high = max(x + reach for x, reach in points)
        if pin and pin[0] == level and pin[1] is not None:
            low = min(low, centres[pin[1][0]] - along)
            high = max(high, centres[pin[1][1]] + along)
        y = rows[level]
        thickness = rule("m1_a") / 2 if level in THIN else across
        box = Box(snap(low), snap(y - thickness), snap(high), snap(y + thickness))
        if pin and pin[0] == level:
            cell.pin(net, box)
        elif len(points) > 1:
            cell.box("Metal1", box)
    for net, (level, _) in PIN_LEVELS.items():
        if (net, level) not in attach:
            raise ValueError(f"{NAME}: pin {net} has nothing on {level}")
