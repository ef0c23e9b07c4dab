from hitox import euler, network
from hitox.layout import (Box, Drawing, above_rail, contact_centres, diffusion_contacts, drain_limit,
                          gate_column, input_pin, lengthened, placed_columns, source_limit, strap, strip,
                          track_above)
from hitox.schematic import network_devices
from hitox.template import snap

NAME = "AOI221_X1"
FUNCTION = "!(A&B|C&D|E)"
PINS = {
    "A": "INPUT", "B": "INPUT", "C": "INPUT", "D": "INPUT", "E": "INPUT",
    "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT",
}
CLASS = "CORE"
SITES = 11

EXPRESSION = "A*B + C*D + E"
MODE = "chapter"
# every device one finger, each pull-down in its pull-up's column
FOLD = 1

# The Metal1 wiring below is planned for these strips. A new best order from hitox.euler
# needs new wiring, so draw stops rather than route an order it was not planned for.
PLANNED = {
    "n": "Y n1 VSS n2 Y VSS",
    "p": "VDD p1 VDD | p2 p1 p2 Y",
}


def networks(frame):
    """Sized pull-down and pull-up networks, one finger a device."""
    pull_down, pull_up = network.networks(EXPRESSION, MODE)[0]
    return [network.fold(network.size(pull, frame.unit, frame.mu), FOLD) for pull in (pull_down, pull_up)]


def devices(frame):
    return network_devices(networks(frame), frame)


def arrangement():
    return euler.search(EXPRESSION, MODE, fold=FOLD).best


def draw(frame):
    cell = Drawing(frame, NAME, SITES)
    cell.standard_frame()
    rule = frame.rule
    best = arrangement()
    columns = best.columns
    half = rule("cnt_a") / 2

    # columns, centred in the cell, and both strips from the zones' floors
    offset, end, steps, centres = placed_columns(cell, columns, PLANNED)
    widths = {kind: network.finger_widths(pull) for kind, pull in zip("np", networks(frame))}
    lows = {"n": frame.n_gates.low, "p": frame.p_activ.low}
    spans = {kind: [(lows[kind], snap(lows[kind] + widths[kind][getattr(column, kind)[0]])) for column in columns]
             for kind in ("n", "p")}
    n_nodes = strip(cell, columns, centres, steps, "n", spans["n"])
    p_nodes = strip(cell, columns, centres, steps, "p", spans["p"])

    # gates, contacted above the p zone, each with its input pin
    gate_y = snap(frame.p_activ.high + rule("cnt_e") + half)
    for column, x, n_span, p_span in zip(columns, centres, spans["n"], spans["p"]):
        if sum(other.gate == column.gate for other in columns) != 1:
            raise ValueError(f"{NAME}: input {column.gate} has more than one gate column")
        gate_column(cell, x, Box(x - offset, n_span[0], x + offset, n_span[1]),
                    Box(x - offset, p_span[0], x + offset, p_span[1]), gate_y)
        pin = input_pin(frame, x, gate_y)
        cell.pin(column.gate, pin)
        cell.reach_track(pin, snap(pin.y1 - rule("v1_a") / 2 - rule("v1_c1")))

    # levels between the strips: Y on a track with room for a Via1, p2 M1.b above it
    n_top = max(contact_centres(low, high, frame)[-1] for _, _, low, high in n_nodes)
    via_half = rule("v1_a") / 2 + rule("v1_c")
    output_track = track_above(frame, n_top + half + rule("m1_c1") + rule("m1_b"))
    output = (snap(output_track - via_half), snap(output_track + via_half))
    p2_wire = (snap(output[1] + rule("m1_b")), snap(output[1] + rule("m1_b") + rule("m1_a")))
    p_row = contact_centres(lows["p"], drain_limit(frame), frame)[0]
    if p_row - half - rule("m1_c1") < p2_wire[1] + rule("m1_b") - 1e-9:
        raise ValueError(f"{NAME}: the lowest pull-up contacts crowd the p2 wire under them")

    # p1 is contacted above the VDD rail, where Metal1 over the fingers is free
    p1_track = track_above(frame, above_rail(frame) + rule("cnt_c") + rule("cnt_a") - half)
    p1_wire = (snap(p1_track - rule("m1_a") / 2), snap(p1_track + rule("m1_a") / 2))

    # diffusion contacts
    vss_top = frame.rail_span(frame.rails["vss"][0]).high
    xs = {}
    for x, net, low, high in n_nodes:
        if net == "VSS":
            diffusion_contacts(cell, x, low, high, reach=vss_top)
        elif net == "Y":
            diffusion_contacts(cell, x, low, high, reach=output[1])
        else:
            # a node that no wire joins is lengthened to M1.d
            cell.box("Metal1", lengthened(frame, diffusion_contacts(cell, x, low, high)))
        xs.setdefault(("n", net), []).append(x)
    for x, net, low, high in p_nodes:
        if net == "VDD":
            diffusion_contacts(cell, x, low, min(high, source_limit(frame)), reach=frame.vdd_rail.low)
        elif net == "p1":
            diffusion_contacts(cell, x, max(low, above_rail(frame)), high, reach=p1_wire[0])
        elif net == "p2":
            diffusion_contacts(cell, x, low, min(high, drain_limit(frame)), reach=p2_wire[0])
        else:
            diffusion_contacts(cell, x, low, min(high, drain_limit(frame)), reach=output[0])
        xs.setdefault(("p", net), []).append(x)

    # joins: p1 over the fingers, p2 and Y between the strips
    strap(cell, xs[("p", "p1")], *p1_wire)
    strap(cell, xs[("p", "p2")], *p2_wire)
    ends = xs[("n", "Y")] + xs[("p", "Y")]
    cell.pin("Y", Box(snap(min(ends) - half), output[0], snap(max(ends) + half), output[1]))
    for net in ("n1", "n2"):
        if len(xs[("n", net)]) != 1:
            raise ValueError(f"{NAME}: {net} has {len(xs[('n', net)])} nodes and no wire joins them")
    return cell
