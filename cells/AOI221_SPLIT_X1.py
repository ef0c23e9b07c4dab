import functools

from hitox import euler, network
from hitox.layout import (Box, Drawing, above_rail, contact_centres, diffusion_contacts, drain_limit, gate_column,
                          input_pin, lengthened, nearest_track, placed_columns, raised_n_low, source_limit, strap,
                          strip, track_above, under_strap, wiring)
from hitox.schematic import network_devices
from hitox.template import snap

NAME = "AOI221_SPLIT_X1"
FUNCTION = "!(A&B|C&D|E)"
PINS = {
    "A": "INPUT", "B": "INPUT", "C": "INPUT", "D": "INPUT", "E": "INPUT",
    "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT",
}
CLASS = "CORE"
SITES = 12
# the cell whose pull-up order the datasheet sets this one against
REFERENCE = "AOI221_X1"

EXPRESSION = "A*B + C*D + E"
MODE = "free"
SPLIT = ("E",)
# every device one finger, each E half a column of its own
FOLD = 1
ORDER = ("A", "E1", "D", "C", "E2", "B")

PLANNED = {
    "n": "n1 Y VSS n2 Y VSS n1",
    "p": "VDD p1 p2 Y p2 p1 VDD",
}

# Metal1 between the strips, one point at each contact column and gate column, left to right. n1 joins
# the row's two ends under the n strip, and climbs over the VSS drains on L1 across the E gates and D.
# p1 and p2 are contacted above the VDD rail, where the E halves' fingers stand at the top of the p zone.
WIRING = """
PROW    ......Y......
L2      ..YYYYYYY....
L1      ..Ynnn..Ynnnn
NROW    n.YnSnm.YnS.n
UNDER   nnnn.nnnnn...
"""
NETS = {"Y": "Y", "n": "n1", "m": "n2", "S": None}


def networks(frame):
    """Sized pull-down and pull-up networks of the arrangement, E in two halves, one finger a device."""
    best = arrangement()
    return [network.size(pull, frame.unit, frame.mu) for pull in (best.pull_down, best.pull_up)]


def devices(frame):
    # both halves of E take their gate from pin E
    return network_devices(networks(frame), frame)


@functools.lru_cache(maxsize=None)
def arrangement():
    best = euler.search(EXPRESSION, MODE, fold=FOLD, split=SPLIT).best
    if best.order != ORDER:
        raise ValueError(f"{NAME}: hitox.euler ranks {' '.join(best.order)} first, "
                         f"but the cell is drawn for {' '.join(ORDER)}")
    return best


def draw(frame):
    cell = Drawing(frame, NAME, SITES)
    cell.standard_frame()
    rule = frame.rule
    half = rule("cnt_a") / 2
    best = arrangement()
    columns = best.columns

    # columns, centred in the cell
    offset, end, steps, centres = placed_columns(cell, columns, PLANNED)
    if len(set(steps)) != 1:
        raise ValueError(f"{NAME}: the wiring grid needs evenly spaced columns")
    grid = []
    for x in centres:
        grid += [snap(x - offset), x]
    grid.append(snap(centres[-1] + offset))

    # Strips: the n strip raised over the n1 strap, the E halves' pull-ups at the top of the p zone so
    # that p1 and p2 can be contacted above the rail.
    widths = {kind: network.finger_widths(pull) for kind, pull in zip("np", networks(frame))}
    n_low = raised_n_low(frame)
    p_low = frame.p_activ.low
    p_high = snap(p_low + max(widths["p"].values()))
    spans = {"n": [], "p": []}
    for column in columns:
        spans["n"].append((n_low, snap(n_low + widths["n"][column.n[0]])))
        width = widths["p"][column.p[0]]
        spans["p"].append((snap(p_high - width), p_high) if column.gate.startswith("E") else (p_low, snap(p_low + width)))
    n_nodes = strip(cell, columns, centres, steps, "n", spans["n"])
    p_nodes = strip(cell, columns, centres, steps, "p", spans["p"])
    for kind, found in (("n", n_nodes), ("p", p_nodes)):
        if [net for _, net, _, _ in found] != PLANNED[kind].split():
            raise ValueError(f"{NAME}: the {kind} nodes are not those the wiring is drawn for")

    # gates, contacted above the p zone
    gate_y = snap(frame.p_activ.high + rule("cnt_e") + half)
    for x, n_span, p_span in zip(centres, spans["n"], spans["p"]):
        gate_column(cell, x, Box(x - offset, n_span[0], x + offset, n_span[1]),
                    Box(x - offset, p_span[0], x + offset, p_span[1]), gate_y)

    # levels between the strips
    n_row = max(contact_centres(low, high, frame)[-1] for _, _, low, high in n_nodes)
    level_spans = {"UNDER": under_strap(frame)}
    floor = n_row + half + rule("m1_c1") + rule("m1_b")
    level_spans["L1"] = (snap(floor), snap(floor + rule("m1_a")))
    output = track_above(frame, level_spans["L1"][1] + rule("m1_b"))
    via_half = rule("v1_a") / 2 + rule("v1_c")
    level_spans["L2"] = (snap(output - via_half), snap(output + via_half))
    p_row = contact_centres(p_low, drain_limit(frame), frame)[0]
    if p_row - half - rule("m1_c1") < level_spans["L2"][1] + rule("m1_b") - 1e-9:
        raise ValueError(f"{NAME}: the lowest pull-up contacts crowd the wiring level under them")
    points, runs = wiring(cell, WIRING, NETS, grid, level_spans, {"NROW": n_row, "PROW": p_row})
    names = [line.split()[0] for line in reversed(WIRING.strip().splitlines())]
    row = names.index("NROW")
    for index, (_, net, _, _) in enumerate(p_nodes):
        drawn = points.get((2 * index, names.index("PROW")))
        if drawn != (net if net == "Y" else None):
            raise ValueError(f"{NAME}: node {index} of the p strip is {net}, the wiring has {drawn}")

    # n contacts, each node as the picture has it
    vss_top = frame.rail_span(frame.rails["vss"][0]).high
    for index, (x, net, low, high) in enumerate(n_nodes):
        drawn = points.get((2 * index, row))
        if drawn != (None if net == "VSS" else net):
            raise ValueError(f"{NAME}: node {index} of the n strip is {net}, the wiring has {drawn}")
        metal = diffusion_contacts(cell, x, low, high, reach=vss_top if net == "VSS" else None)
        if net == "n2":
            cell.box("Metal1", lengthened(frame, metal))

    # p contacts: sources under the rail, Y below it, p2 and p1 above it on two tracks, p2's
    # contacts kept M1.b below the p1 wire that crosses them
    p2_track = track_above(frame, above_rail(frame) + rule("cnt_c") + rule("cnt_a") - half)
    p2_wire = (snap(p2_track - rule("m1_a") / 2), snap(p2_track + rule("m1_a") / 2))
    p1_track = track_above(frame, p2_wire[1] + 2 * rule("m1_b") + rule("cnt_a"))
    p1_wire = (snap(p1_track - rule("m1_a") / 2), snap(p1_track + rule("m1_a") / 2))
    p2_top = snap(p1_wire[0] - rule("m1_b") - rule("m1_c1") + rule("cnt_c"))
    xs = {}
    for x, net, low, high in p_nodes:
        if net == "VDD":
            diffusion_contacts(cell, x, low, min(high, source_limit(frame)), reach=frame.vdd_rail.low)
        elif net == "Y":
            diffusion_contacts(cell, x, low, min(high, drain_limit(frame)))
        elif net == "p1":
            diffusion_contacts(cell, x, max(low, above_rail(frame)), high, reach=p1_wire[0])
        else:
            diffusion_contacts(cell, x, max(low, above_rail(frame)), min(high, p2_top), reach=p2_wire[1])
        xs.setdefault(net, []).append(x)
    strap(cell, xs["p1"], *p1_wire)
    strap(cell, xs["p2"], *p2_wire)

    # output pin on the Y run of L2
    pins = [box for name, box in runs["Y"] if name == "L2"]
    widest = max(pins, key=lambda box: box.x1 - box.x0)
    cell.pin("Y", Box(widest.x0, snap(output - via_half), widest.x1, snap(output + via_half)))

    # inputs: a pin of one gate column on both tracks above its contact, E's two columns joined on the
    # upper track over the pins between them, which keep the lower one
    pin_of = {transistor.gate: transistor.pin for pull in (best.pull_down, best.pull_up) for transistor in pull}
    places = {}
    for index, gate in enumerate(best.order):
        places.setdefault(pin_of[gate], []).append(centres[index])
    low_track = nearest_track(frame, gate_y)
    high_track = snap(low_track + frame.tracks["metal1_pitch"])
    landing = rule("v1_a") / 2 + rule("v1_c1")
    spanned = [x for xs_of in places.values() if len(xs_of) > 1 for x in xs_of]
    for pin, found in places.items():
        if pin not in PINS:
            raise ValueError(f"{NAME}: gate {pin} is not a pin")
        if len(found) > 1:
            for x in found:
                cell.rect("Metal1", x - half, gate_y - half - rule("m1_c1"), x + half, high_track + via_half)
            cell.pin(pin, Box(snap(min(found) - half), snap(high_track - via_half), snap(max(found) + half),
                              snap(high_track + via_half)))
        elif min(spanned) < found[0] < max(spanned):
            # lengthened downward, over the p zone, to M1.d
            x = found[0]
            box = lengthened(frame, Box(snap(x - landing), snap(gate_y - half - rule("m1_c1")), snap(x + landing),
                                        snap(low_track + via_half)), "down")
            cell.pin(pin, box)
            cell.reach_track(box, low_track)
        else:
            box = input_pin(frame, found[0], gate_y)
            cell.pin(pin, box)
            cell.reach_track(box, high_track)
    return cell
