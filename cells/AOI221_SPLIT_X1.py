import functools

from hitox import euler, network
from hitox.layout import (Box, Drawing, contact_centres, diffusion_contacts, drain_limit, gate_column,
                          nearest_track, placed_columns, raised_n_low, track_above, under_strap, wiring)
from hitox.schematic import network_devices
from hitox.template import snap

NAME = "AOI221_SPLIT_X1"
FUNCTION = "!(A&B|C&D|E)"
PINS = {
    "A": "INPUT", "B": "INPUT", "C": "INPUT", "D": "INPUT", "E": "INPUT",
    "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT",
}
CLASS = "CORE"
SITES = 19
# the cell whose pull-up order the datasheet sets this one against
REFERENCE = "AOI221_X1"

EXPRESSION = "A*B + C*D + E"
MODE = "free"
SPLIT = ("E",)
FOLD = 2
FINGERS = {("n", "E1"): 1, ("n", "E2"): 1, ("p", "E1"): 1, ("p", "E2"): 1}
ORDER = ("A", "A", "B", "E1", "C", "D", "D", "C", "E2", "B")

PLANNED = {
    "n": "n1 Y n1 VSS Y n2 VSS n2 Y VSS n1",
    "p": "VDD p1 VDD p1 p2 Y p2 Y p2 p1 VDD",
}

# Metal1 of the diffusion nets, one point at each contact column and gate column, left to right.
# Y joins both strips in the middle of the cell, which n1 and p1 both span, so n1 dips under the n
# strip and Y runs under the VDD rail over the p drains of other nets. A drain under another net's
# wire keeps one contact.
WIRING = """
POCKET  VYYYVYYYYYYYYYYYYYYYV
PROW    VYpYVYp.q.Y.q.Y.q.pYV
L4      .YpYYYp.qqqqqqqqqppY.
L3      .Ypppppppppppppppp.Y.
L2      .YYYYYYYY.mmmmm.YYYY.
L1      ..Y.nnnnY.mnnnm.Ynnnn
NROW    n.Y.n.SnY.mnSnm.YnS.n
UNDER   nnnnn.SnnnnnSnnnnnS..
"""
NETS = {"Y": "Y", "n": "n1", "m": "n2", "p": "p1", "q": "p2", "S": None, "V": None}


def networks(frame):
    """Sized and folded pull-down and pull-up networks of the arrangement, E in two halves."""
    best = arrangement()
    return [network.size(pull, frame.unit, frame.mu) for pull in (best.pull_down, best.pull_up)]


def devices(frame):
    # one device a transistor at its full width; both halves of E take their gate from pin E
    return network_devices(networks(frame), frame)


@functools.lru_cache(maxsize=None)
def arrangement():
    best = euler.search(EXPRESSION, MODE, fold=FOLD, fingers=FINGERS, split=SPLIT).best
    if best.order != ORDER:
        raise ValueError(f"{NAME}: hitox.euler ranks {' '.join(best.order)} first, "
                         f"but the cell is drawn for {' '.join(ORDER)}")
    return best


def levels(frame, n_low, n_high):
    """Heights of the wiring levels and of the contact rows of both strips."""
    rule = frame.rule
    vdd_low = frame.vdd_rail.low
    half = rule("cnt_a") / 2
    spans = {"UNDER": under_strap(frame)}
    n_row = contact_centres(n_low, n_high, frame)[-1]
    floor = n_row + half + rule("m1_c1") + rule("m1_b")
    spans["L1"] = (snap(floor), snap(floor + rule("m1_a")))
    output = track_above(frame, spans["L1"][1] + rule("m1_b"))
    spans["L2"] = (snap(output - rule("m1_a") / 2), snap(output + rule("m1_a") / 2))
    via_half = rule("v1_a") / 2 + rule("v1_c")
    floor = output + via_half + rule("m1_b")
    spans["L3"] = (snap(floor), snap(floor + rule("m1_a")))
    floor = spans["L3"][1] + rule("m1_b")
    spans["L4"] = (snap(floor), snap(floor + rule("m1_a")))
    spans["POCKET"] = (snap(vdd_low - rule("m1_e") - rule("m1_a")), snap(vdd_low - rule("m1_e")))
    short_top = snap(spans["POCKET"][0] - rule("m1_b") - rule("m1_c1") + rule("cnt_c"))
    p_row = contact_centres(frame.p_activ.low, short_top, frame)[0]
    if p_row - half - rule("m1_c1") < spans["L4"][1] + rule("m1_b") - 1e-9:
        raise ValueError(f"{NAME}: the lowest pull-up contacts crowd the wiring level under them")
    rows = {"NROW": n_row, "PROW": p_row}
    return spans, rows, short_top, output, via_half


def draw(frame):
    cell = Drawing(frame, NAME, SITES)
    cell.standard_frame()
    rule = frame.rule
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

    # heights
    widths = {kind: network.finger_widths(pull) for kind, pull in zip("np", networks(frame))}
    vss_top = frame.rail_span(frame.rails["vss"][0]).high
    vdd_low = frame.vdd_rail.low
    n_low = raised_n_low(frame)
    n_high = snap(n_low + max(widths["n"].values()))
    spans, rows, short_top, output, via_half = levels(frame, n_low, n_high)
    p_low = frame.p_activ.low
    p_high = snap(p_low + max(widths["p"].values()))

    # diffusion
    lows = {"n": n_low, "p": p_low}
    channels = []
    for column, x in zip(columns, centres):
        boxes = {}
        for kind in ("n", "p"):
            finger = getattr(column, kind)
            width = widths[kind][finger[0]]
            boxes[kind] = cell.rect("Activ", x - offset - end, lows[kind], x + offset + end, lows[kind] + width)
        channels.append(boxes)

    # gates
    gate_y = snap(frame.p_activ.high + rule("cnt_e") + rule("cnt_a") / 2)
    for x, boxes in zip(centres, channels):
        gate_column(cell, x, boxes["n"], boxes["p"], gate_y)

    # wiring, then the contacts it reaches
    points, runs = wiring(cell, WIRING, NETS, grid, spans, rows)
    names = [line.split()[0] for line in reversed(WIRING.strip().splitlines())]
    level = {name: index for index, name in enumerate(names)}
    for kind, row in (("n", "NROW"), ("p", "PROW")):
        nets = PLANNED[kind].split()
        for index, net in enumerate(nets):
            drawn = points.get((2 * index, level[row]))
            if drawn != (None if net in ("VDD", "VSS") else net):
                raise ValueError(f"{NAME}: node {index} of the {kind} strip is {net}, the wiring has {drawn}")
    for x, net in zip(grid[::2], PLANNED["n"].split()):
        diffusion_contacts(cell, x, n_low, n_high, reach=vss_top if net == "VSS" else None)
    for index, (x, net) in enumerate(zip(grid[::2], PLANNED["p"].split())):
        if net == "VDD":
            diffusion_contacts(cell, x, p_low, p_high, reach=vdd_low)
        elif points.get((2 * index, level["POCKET"]), net) == net:
            diffusion_contacts(cell, x, p_low, drain_limit(frame))
        else:
            diffusion_contacts(cell, x, p_low, short_top)

    # output pin on the Y run of L2
    pins = [box for name, box in runs["Y"] if name == "L2"]
    widest = max(pins, key=lambda box: box.x1 - box.x0)
    cell.pin("Y", Box(widest.x0, snap(output - via_half), widest.x1, snap(output + via_half)))

    # inputs, each on a track above every input whose columns it spans
    half = rule("cnt_a") / 2
    landing = half + rule("m1_c1")
    pin_of = {transistor.gate: transistor.pin for pull in (best.pull_down, best.pull_up) for transistor in pull}
    places = {}
    for index, gate in enumerate(best.order):
        places.setdefault(pin_of[gate], []).append(index)
    low_track = nearest_track(frame, gate_y)
    pitch = frame.tracks["metal1_pitch"]

    def depth(pin):
        inside = [other for other in places if other != pin
                  and min(places[pin]) < min(places[other]) and max(places[other]) < max(places[pin])]
        return 1 + max(map(depth, inside)) if inside else 0

    for pin, indices in places.items():
        xs = [centres[index] for index in indices]
        track = snap(low_track + depth(pin) * pitch)
        if depth(pin):
            for x in xs:
                cell.rect("Metal1", x - half, gate_y - half - rule("m1_c1"), x + half, track + via_half)
            bar = Box(snap(min(xs) - half), snap(track - via_half), snap(max(xs) + half), snap(track + via_half))
        else:
            bar = Box(snap(min(xs) - landing), snap(track - via_half), snap(max(xs) + landing),
                      snap(track + via_half))
            if bar.y0 > gate_y - half + 1e-9 or bar.y1 < gate_y + half - 1e-9:
                raise ValueError(f"{NAME}: the pin of {pin} does not cover its gate contacts")
        if pin not in PINS:
            raise ValueError(f"{NAME}: gate {pin} is not a pin")
        cell.pin(pin, bar)
    return cell
