from hitox import euler, network
from hitox.layout import (Box, Drawing, contact_centres, diffusion_contacts, drain_limit, gate_column,
                          nearest_track, nodes, placed_columns, raised_n_low, strap, track_above,
                          under_strap)
from hitox.schematic import network_devices
from hitox.template import snap

NAME = "AOI221_X1"
FUNCTION = "!(A&B|C&D|E)"
PINS = {
    "A": "INPUT", "B": "INPUT", "C": "INPUT", "D": "INPUT", "E": "INPUT",
    "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT",
}
CLASS = "CORE"
SITES = 20

EXPRESSION = "A*B + C*D + E"
MODE = "chapter"
FOLD = 2
FINGERS = {("n", "E"): 1}

# The Metal1 wiring below is planned for these strips. A new best order from hitox.euler
# needs new wiring, so draw stops rather than route an order it was not planned for.
PLANNED = {
    "n": "n1 Y n1 VSS n1 | Y n2 VSS n2 Y VSS",
    "p": "VDD p1 VDD p1 VDD | p2 p1 p2 p1 p2 Y p2",
}


def networks(frame):
    """Sized and folded pull-down and pull-up networks."""
    pull_down, pull_up = network.networks(EXPRESSION, MODE)[0]
    folded = []
    for kind, pull in (("n", pull_down), ("p", pull_up)):
        sized = network.size(pull, frame.unit, frame.mu)
        counts = {transistor.gate: FINGERS.get((kind, transistor.gate), FOLD) for transistor in sized}
        folded.append(network.fold(sized, counts))
    return folded


def devices(frame):
    # one device a transistor at its full width, whose drawn fingers LVS merges
    return network_devices(networks(frame), frame)


def arrangement():
    return euler.search(EXPRESSION, MODE, fold=FOLD, fingers=FINGERS).best


def draw(frame):
    cell = Drawing(frame, NAME, SITES)
    cell.standard_frame()
    rule = frame.rule
    best = arrangement()
    columns = best.columns

    # columns, centred in the cell
    offset, end, steps, centres = placed_columns(cell, columns, PLANNED)

    # heights, from the VSS rail up
    widths = {kind: network.finger_widths(pull) for kind, pull in zip("np", networks(frame))}
    vss_top = frame.rail_span(frame.rails["vss"][0]).high
    vdd_low = frame.vdd_rail.low
    # the n strip is raised above the zone's floor to make room for the n1 strap beneath it
    under = under_strap(frame)
    n_low = raised_n_low(frame)
    n_high = snap(n_low + max(widths["n"].values()))
    n_contact_top = contact_centres(n_low, n_high, frame)[-1] + rule("cnt_a") / 2
    joints = (snap(n_contact_top + rule("m1_c1") + rule("m1_b")),)
    joints += (snap(joints[0] + rule("m1_a")),)
    via_half = rule("v1_a") / 2 + rule("v1_c")
    output_track = track_above(frame, joints[1] + rule("m1_b"))
    output = (snap(output_track - via_half), snap(output_track + via_half))
    p_joint = (snap(output[1] + rule("m1_b")), snap(output[1] + rule("m1_b") + rule("m1_a")))
    p_low = frame.p_activ.low
    p_high = snap(p_low + max(widths["p"].values()))
    p_wire = (snap(vdd_low - rule("m1_e") - rule("m1_a")), snap(vdd_low - rule("m1_e")))
    below_wire = snap(p_wire[0] - rule("m1_b") - rule("m1_c1") + rule("cnt_c"))
    up_to_wire = snap(p_wire[1] - rule("m1_c1") + rule("cnt_c"))

    # diffusion
    lows = {"n": n_low, "p": p_low}
    channels = []
    for column, x in zip(columns, centres):
        boxes = {}
        for kind in ("n", "p"):
            finger = getattr(column, kind)
            if finger is None:
                boxes[kind] = None
                continue
            width = widths[kind][finger[0]]
            boxes[kind] = cell.rect("Activ", x - offset - end, lows[kind], x + offset + end, lows[kind] + width)
        channels.append(boxes)

    # gates
    gate_y = snap(frame.p_activ.high + rule("cnt_e") + rule("cnt_a") / 2)
    for x, boxes in zip(centres, channels):
        gate_column(cell, x, boxes["n"], boxes["p"], gate_y)

    n_nodes = nodes(columns, centres, "n", offset)
    p_nodes = nodes(columns, centres, "p", offset)

    # supplies
    for x in n_nodes["VSS"]:
        diffusion_contacts(cell, x, n_low, n_high, reach=vss_top)
    for x in p_nodes["VDD"]:
        diffusion_contacts(cell, x, p_low, p_high, reach=vdd_low)

    # n1, its first two nodes joined under the strip and the rest above it
    n1 = n_nodes["n1"]
    for x in n1:
        reaches = ([under[0]] if x in n1[:2] else []) + ([joints[1]] if x in n1[1:] else [])
        metal = diffusion_contacts(cell, x, n_low, n_high, reach=reaches[0])
        for reach in reaches[1:]:
            cell.rect("Metal1", metal.x0, min(metal.y0, reach), metal.x1, max(metal.y1, reach))
    strap(cell, n1[:2], *under)
    strap(cell, n1[1:], *joints)

    # inner node of the C·D stack
    n2 = n_nodes["n2"]
    for x in n2:
        diffusion_contacts(cell, x, n_low, n_high, reach=joints[1])
    strap(cell, n2, *joints)

    # p2 above its contacts, M1.e below the VDD rail
    p2 = p_nodes["p2"]
    for x in p2:
        diffusion_contacts(cell, x, p_low, up_to_wire, reach=p_wire[0])
    strap(cell, p2, *p_wire)

    # Drains under the p2 wire keep one contact, because their Metal1 has to stop M1.b below it.
    def p_drain_top(x):
        return below_wire if min(p2) < x < max(p2) else drain_limit(frame)

    # p1
    p1 = p_nodes["p1"]
    for x in p1:
        diffusion_contacts(cell, x, p_low, p_drain_top(x), reach=p_joint[0])
    strap(cell, p1, *p_joint)

    # output
    for x in n_nodes["Y"]:
        diffusion_contacts(cell, x, n_low, n_high, reach=output[1])
    for x in p_nodes["Y"]:
        diffusion_contacts(cell, x, p_low, p_drain_top(x), reach=output[0])
    ends = n_nodes["Y"] + p_nodes["Y"]
    half = rule("cnt_a") / 2
    cell.pin("Y", Box(snap(min(ends) - half), output[0], snap(max(ends) + half), output[1]))

    # inputs, joined on the track at the gate contacts, or on the next one up
    # where another input's columns stand between
    low_track = nearest_track(frame, gate_y)
    high_track = track_above(frame, low_track + via_half + rule("m1_b"))
    landing = half + rule("m1_c1")
    order = list(best.order)
    for gate in dict.fromkeys(order):
        places = [index for index, name in enumerate(order) if name == gate]
        xs = [centres[index] for index in places]
        nested = places[-1] - places[0] + 1 > len(places)
        track = high_track if nested else low_track
        bar = Box(snap(min(xs) - landing), snap(track - via_half), snap(max(xs) + landing), snap(track + via_half))
        if nested:
            for x in xs:
                cell.rect("Metal1", x - half, gate_y - half - rule("m1_c1"), x + half, bar.y1)
            bar = Box(snap(min(xs) - half), bar.y0, snap(max(xs) + half), bar.y1)
        elif bar.y0 > gate_y - half + 1e-9 or bar.y1 < gate_y + half - 1e-9:
            raise ValueError(f"{NAME}: the pin of {gate} does not cover its gate contacts")
        cell.pin(gate, bar)
    return cell
