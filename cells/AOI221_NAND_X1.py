import math
from dataclasses import dataclass, replace
from functools import lru_cache

from hitox import euler, network
from hitox.layout import (Box, Drawing, contact_centres, diffusion_contacts, drain_limit, gate_column,
                          metal2_column, placed_columns, raised_n_low, under_strap, via1, wiring)
from hitox.schematic import network_devices
from hitox.template import snap

NAME = "AOI221_NAND_X1"
FUNCTION = "!(A&B|C&D|E)"
PINS = {
    "A": "INPUT", "B": "INPUT", "C": "INPUT", "D": "INPUT", "E": "INPUT",
    "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT",
}
CLASS = "CORE"
SITES = 41
# the cell whose pin capacitance this one matches
MATCHES = "AOI221_X1"
# Metal2 of the two nets that climb from the band, declared whole as obstructions
OBSTRUCTIONS = ("Via1", "Metal2")
# For the characteriser: the output inverter's scale, which sets the step limit, and ab_y, cd_y and
# e_y, which go on charging after a rising Y has arrived, so rising windows are never cut short.
DRIVE = 2.6
INNER_STAGES = True

MODE = "chapter"


@dataclass(frozen=True)
class Stage:
    name: str
    expression: str
    inputs: dict
    fold: int
    order: str

    @property
    def output(self):
        return "Y" if self.name == "out" else f"{self.name}_y"


# Each stage is a gate of its own, Y = !F of its expression, whose letters stand for the nets of
# inputs. The first factor of a product drives the device on the stage's output, and order is the
# stage's column order, one of those that hitox.euler ranks first.
STAGES = (
    Stage("ab", "A*B", {"A": "A", "B": "B"}, 2, "BAAB"),
    Stage("cd", "C*D", {"C": "C", "D": "D"}, 2, "CCDD"),
    Stage("e", "E", {"E": "E"}, 2, "EE"),
    Stage("sum", "A*B*C", {"A": "ab_y", "B": "cd_y", "C": "e_y"}, 3, "AAABBBCCC"),
    Stage("out", "A", {"A": "sum_y"}, 2, "AA"),
)

# scales of the first stages, which set pins A to E at AOI221_X1's pin capacitance
FIRST = {"ab": 1.58, "cd": 1.74, "e": 2.0}
# load of the path, in INV_X1 inputs
LOAD = 4


def effort(mu):
    """Logical effort of the path from A to Y into LOAD unit inverters, the NAND2 at its scale of FIRST.

    Each stage's g is (n + mu) / (1 + mu) for n devices in series, and the NAND3 and the output
    inverter are sized for equal stage efforts. h of the side stages cd and e is that of their branch
    into the NAND3.
    """
    nand2, nand3 = (2 + mu) / (1 + mu), (3 + mu) / (1 + mu)
    g = {"ab": nand2, "cd": nand2, "e": 1.0, "sum": nand3, "out": 1.0}
    path = g["sum"] * g["out"] * LOAD / FIRST["ab"]
    stage = path ** (1 / 3)
    out = LOAD * g["out"] / stage
    scales = {**FIRST, "sum": out / stage, "out": out}
    inputs = {name: g[name] * scales[name] for name in g}
    loads = {"ab": inputs["sum"], "cd": inputs["sum"], "e": inputs["sum"], "sum": inputs["out"], "out": LOAD}
    parasitic = {"ab": 2, "cd": 2, "e": 1, "sum": 3, "out": 1}
    return {"g": g, "scales": scales, "h": {name: loads[name] / inputs[name] for name in g},
            "path": path, "stage": stage, "parasitic": parasitic,
            "delay": 3 * stage + parasitic["ab"] + parasitic["sum"] + parasitic["out"]}


def nets(stage):
    """The stage's own nets (Y, n1, n2 and its letters) to the cell's."""
    names = {"Y": stage.output, "VDD": "VDD", "VSS": "VSS", **stage.inputs}
    for index in range(1, 3):
        names[f"n{index}"] = f"{stage.name}_n{index}"
    return names


def device_name(stage, transistor):
    gate = stage.inputs[transistor.gate]
    tag = gate if gate in PINS else gate.removesuffix("_y").upper()
    return f"{transistor.name[:2]}{stage.name.upper()}_{tag}"


def stage_networks(stage, frame):
    """Sized and folded pull-down and pull-up networks of one stage, on the cell's nets.

    Each device's width is rounded to whole fingers on the 5 nm grid.
    """
    scale = effort(frame.mu)["scales"][stage.name]
    pull_down, pull_up = network.networks(stage.expression, MODE)[0]
    found = []
    for pull in (pull_down, pull_up):
        sized = network.fold(network.size(pull, frame.unit * scale, frame.mu), stage.fold)
        sized = network.Network(pull.kind, [
            replace(transistor, width=snap(stage.fold * snap(transistor.width / stage.fold)))
            for transistor in sized])
        names = {transistor.name: device_name(stage, transistor) for transistor in sized}
        found.append(network.rename(sized, nets(stage), names))
    return found


def networks(frame):
    return [pull for stage in STAGES for pull in stage_networks(stage, frame)]


def devices(frame):
    # one device a transistor at its full width, whose drawn fingers LVS merges
    return network_devices(networks(frame), frame)


@lru_cache(maxsize=None)
def arrangement(name):
    """Columns of a stage in its order, which must be one that hitox.euler ranks first."""
    stage = next(stage for stage in STAGES if stage.name == name)
    result = euler.search(stage.expression, MODE, fold=stage.fold)
    ranks = {ranked.order: (ranked.breaks, ranked.output_contacts, ranked.late) for ranked in result.orders}
    first = result.best
    order = tuple(stage.order)
    if ranks.get(order) != (first.breaks, first.output_contacts, first.late):
        raise ValueError(f"{NAME}: hitox.euler does not rank {stage.name}'s order {stage.order} first "
                         f"(its first is {''.join(first.order)})")
    return euler.search(stage.expression, MODE, fold=stage.fold, order=order).best.columns


# stages from left to right
PLACEMENT = ("ab", "sum", "out", "e", "cd")


def columns(frame):
    """Columns of the whole cell on its own nets, each finger (device, left net, right net)."""
    placed = []
    for name in PLACEMENT:
        stage = next(stage for stage in STAGES if stage.name == name)
        names = nets(stage)
        devices = {transistor.name: device_name(stage, transistor)
                   for pull in network.networks(stage.expression, MODE)[0] for transistor in pull}
        for column in arrangement(name):
            fingers = {}
            for kind in ("n", "p"):
                device, left, right = getattr(column, kind)
                fingers[kind] = (devices[device], names[left], names[right])
            placed.append(euler.Column(names[column.gate], p=fingers["p"], n=fingers["n"]))
    return placed


PLANNED = {
    "n": "VSS ab_n1 ab_y ab_n1 VSS | sum_y sum_n1 sum_y sum_n1 sum_n2 sum_n1 sum_n2 VSS sum_n2 VSS Y VSS "
         "e_y VSS | cd_n1 cd_y cd_n1 VSS cd_n1",
    "p": "VDD ab_y VDD ab_y VDD sum_y VDD sum_y VDD sum_y VDD sum_y VDD sum_y | VDD Y VDD e_y VDD cd_y VDD cd_y "
         "VDD",
}

# Metal1 between the strips, one point at each contact column and gate column, left to right. Each
# stage's output joins its n and p drains across the band, so a net on Metal1 reaches only the
# stages beside its own. ab_y and sum_y reach theirs in the band, and cd_y and e_y climb over the
# VDD rail on Metal2. A gate column's point on its own net is a gate contact.
BAND = """
PROW    V.a.V.a.VV.s.V.s.V.s.V.s.V.sV.Y.V.e.VV.c.V.c.V
L4      ..a...a....s...s...s...s...s..Y...e....ccccc..
L3      ..aaaaaaaaas...s...s...s...s..Y...e....c......
L2      ....a....sssssssssssssssssssssY...e....c......
L1      ....a....s...s...kkkkkkkkk....Y...e....c.jjjjj
NROW    S.i.a.i.Ss.m.s.m.k.m.k.S.k.SS.Y.S.e.Sj.c.j.S.j
UNDER   S.iiiii.S..mmmmmmmmm...S...SS...S...Sjjjjj.S..
"""
# Metal1 above the p strip: gate contacts and input pins on T1, and the tracks above
UPPER = """
T4      ..................ccccccccccccccccccccccccc...
T3      ..................c.....eeeeeeeeeeee..........
T2      .BBBBBBB..........c.....e.....................
T1      .B.AAA.B..aaaaa.ccccc.eeeee..sssEEEEE.CCC.DDD.
"""
NETS = {"a": "ab_y", "i": "ab_n1", "c": "cd_y", "j": "cd_n1", "e": "e_y", "s": "sum_y", "m": "sum_n1",
        "k": "sum_n2", "Y": "Y", "A": "A", "B": "B", "C": "C", "D": "D", "E": "E", "S": None, "V": None}
# nets that leave the band on Metal2, at the band level and track where they land
CLIMBS = {"cd_y": ("L4", "T4", 41), "e_y": ("L3", "T3", 34)}


def band_levels(frame, n_top):
    """Heights of the band's wiring levels, from the VSS rail up, and of its contact rows."""
    rule = frame.rule
    spans = {"UNDER": under_strap(frame)}
    half = rule("cnt_a") / 2
    floor = n_top + half + rule("m1_c1") + rule("m1_b")
    for name in ("L1", "L2", "L3", "L4"):
        spans[name] = (snap(floor), snap(floor + rule("m1_a")))
        floor += rule("m1_a") + rule("m1_b")
    p_row = contact_centres(frame.p_activ.low, drain_limit(frame), frame)[0]
    if p_row - half - rule("m1_c1") < spans["L4"][1] + rule("m1_b") - 1e-9:
        raise ValueError(f"{NAME}: the lowest pull-up contacts crowd the wiring level under them")
    return spans, p_row


def upper_levels(frame, gate_y):
    """Tracks above the p strip, the lowest holding the gate contacts with M1.c1 below them."""
    rule = frame.rule
    pitch = frame.tracks["metal1_pitch"]
    via_half = rule("v1_a") / 2 + rule("v1_c")
    first = round(gate_y / pitch) * pitch
    spans = {}
    for index in range(4):
        track = snap(first + index * pitch)
        spans[f"T{index + 1}"] = (snap(track - via_half), snap(track + via_half))
    low = snap(gate_y - rule("cnt_a") / 2 - rule("m1_c1"))
    spans["T1"] = (min(spans["T1"][0], low), spans["T1"][1])
    return spans


def draw(frame):
    cell = Drawing(frame, NAME, SITES)
    cell.standard_frame()
    rule = frame.rule
    placed = columns(frame)
    half = rule("cnt_a") / 2

    # columns, centred in the cell
    offset, end, steps, centres = placed_columns(cell, placed, PLANNED)
    widened = [step > 2 * offset + 1e-9 for step in steps]
    grid, owners = [snap(centres[0] - offset)], [(None, 0)]
    for index, x in enumerate(centres):
        grid.append(x)
        owners.append(("gate", index))
        grid.append(snap(x + offset))
        if index == len(centres) - 1 or widened[index]:
            owners.append((index, None))
            if index < len(centres) - 1:
                grid.append(snap(centres[index + 1] - offset))
                owners.append((None, index + 1))
        else:
            owners.append((index, index + 1))
    if len(grid) != len(BAND.strip().splitlines()[0].split()[1]):
        raise ValueError(f"{NAME}: the wiring pictures are drawn for another number of points")

    # diffusion
    widths = {}
    for pull in networks(frame):
        widths.update(network.finger_widths(pull))
    n_low = raised_n_low(frame)
    lows = {"n": n_low, "p": frame.p_activ.low}
    # Where a shared node joins a taller finger to a shorter one, the taller Activ above the shorter
    # keeps Gat.d from the neighbour's poly, so it stops short of the node's contacts there.
    heights = [{kind: widths[getattr(column, kind)[0]] for kind in ("n", "p")} for column in placed]
    lengths = {"n": frame.devices["length_n"], "p": frame.devices["length_p"]}
    channels = []
    for index, (column, x) in enumerate(zip(placed, centres)):
        boxes = {}
        for kind in ("n", "p"):
            height = heights[index][kind]
            x0, x1 = x - offset - end, x + offset + end
            shared = [other for other in (index - 1, index + 1) if 0 <= other < len(placed)
                      and not widened[min(index, other)]]
            lower = min([height] + [heights[other][kind] for other in shared])
            boxes[kind] = cell.rect("Activ", x0, lows[kind], x1, lows[kind] + lower)
            if height > lower + 1e-9:
                reach = offset - lengths[kind] / 2 - rule("gat_d")
                left = x - offset - reach if index - 1 in shared and heights[index - 1][kind] < height else x0
                right = x + offset + reach if index + 1 in shared and heights[index + 1][kind] < height else x1
                cell.rect("Activ", left, lows[kind] + lower, right, lows[kind] + height)
                boxes[kind] = Box(x0, lows[kind], x1, snap(lows[kind] + height))
        channels.append(boxes)
    n_top = max(contact_centres(boxes["n"].y0, boxes["n"].y1, frame)[-1] for boxes in channels)
    spans, p_row = band_levels(frame, n_top)

    # Gates are contacted on the first track whose wiring keeps M1.e above the VDD rail, over the
    # part of the p zone that no finger of this cell reaches.
    pitch = frame.tracks["metal1_pitch"]
    lowest = frame.vdd_rail.high + rule("m1_e") + half + rule("m1_c1")
    gate_y = snap(math.ceil(lowest / pitch - 1e-9) * pitch)
    p_top = max(boxes["p"].y1 for boxes in channels)
    if gate_y - half - rule("cnt_e") < p_top - 1e-9:
        raise ValueError(f"{NAME}: the gate contacts at {gate_y} lie within Cnt.e of a pull-up finger")
    for x, boxes in zip(centres, channels):
        gate_column(cell, x, boxes["n"], boxes["p"], gate_y)

    # Metal1 of both pictures
    rows = {"NROW": n_top, "PROW": p_row}
    points, runs = wiring(cell, BAND, NETS, grid, spans, rows)
    upper = upper_levels(frame, gate_y)
    upper_points, upper_runs = wiring(cell, UPPER, NETS, grid, upper, {})
    band_names = [line.split()[0] for line in reversed(BAND.strip().splitlines())]
    level = {name: index for index, name in enumerate(band_names)}
    upper_names = [line.split()[0] for line in reversed(UPPER.strip().splitlines())]

    # diffusion contacts, each strip's nets checked against the picture
    vss_top = frame.rail_span(frame.rails["vss"][0]).high
    for kind, row in (("n", "NROW"), ("p", "PROW")):
        for position, (left, right) in enumerate(owners):
            if left == "gate":
                continue
            sides = [index for index in (left, right) if index is not None]
            net = {getattr(placed[index], kind)[2 if index == left else 1] for index in sides}
            if len(net) != 1:
                raise ValueError(f"{NAME}: the {kind} node at point {position} joins {sorted(net)}")
            net = net.pop()
            drawn = points.get((position, level[row]))
            if drawn != (None if net in ("VDD", "VSS") else net):
                raise ValueError(f"{NAME}: the {kind} node at point {position} is {net}, the wiring has {drawn}")
            low = lows[kind]
            high = snap(low + min(heights[index][kind] for index in sides))
            x = grid[position]
            if net == "VSS":
                diffusion_contacts(cell, x, low, high, reach=vss_top)
            elif net == "VDD":
                diffusion_contacts(cell, x, low, high, reach=frame.vdd_rail.low)
            elif kind == "n":
                diffusion_contacts(cell, x, low, high, reach=n_top)
            else:
                diffusion_contacts(cell, x, low, min(high, drain_limit(frame)), reach=p_row)

    # gate contacts between the strips and above the p strip, with M1.c1 to each side
    landing = half + rule("m1_c1")
    for position, (kind, index) in enumerate(owners):
        if kind != "gate":
            continue
        gate = placed[index].gate
        x = grid[position]
        for name in ("L1", "L2", "L3", "L4"):
            if points.get((position, level[name])) == gate:
                y = snap(sum(spans[name]) / 2)
                cell.contact(x, y)
                cell.rect("Metal1", x - landing, spans[name][0], x + landing, spans[name][1])
        if upper_points.get((position, upper_names.index("T1"))) != gate:
            raise ValueError(f"{NAME}: gate column {index} ({gate}) has no contact above the p strip")
        cell.rect("Metal1", x - landing, upper["T1"][0], x + landing, upper["T1"][1])

    # Metal2 from the band to the upper zone, on the track nearest the given point
    for net, (low_level, high_level, near) in CLIMBS.items():
        if points.get((near, level[low_level])) != net:
            raise ValueError(f"{NAME}: {net} has no wiring on {low_level} at point {near}")
        track = nearest_metal2(frame, grid[near], cell.width)
        climb(cell, track, spans[low_level], upper[high_level])

    # input pins on their highest run, and Y as its drain column with a bar on the track nearest L4,
    # which keeps M1.b from the supply straps of the columns beside it
    for pin in ("A", "B", "C", "D", "E"):
        boxes = [box for name, box in upper_runs.get(pin, [])]
        if not boxes:
            raise ValueError(f"{NAME}: pin {pin} has no run above the p strip")
        top = max(boxes, key=lambda box: box.y0)
        cell.pin(pin, Box(top.x0, top.y0, top.x1, top.y1))
    y_position = next(position for position, (left, right) in enumerate(owners)
                      if left != "gate" and points.get((position, level["NROW"])) == "Y")
    x = grid[y_position]
    pitch = frame.tracks["metal1_pitch"]
    track = snap(round(spans["L4"][0] / pitch) * pitch)
    reach = 2 * offset - half - rule("m1_b")
    via_half = rule("v1_a") / 2 + rule("v1_c")
    cell.pin("Y", Box(snap(x - reach), snap(track - via_half), snap(x + reach), snap(track + via_half)))
    return cell


def nearest_metal2(frame, x, width):
    pitch, start = frame.tracks["metal2_pitch"], frame.tracks["metal2_offset"]
    track = snap(start + round((x - start) / pitch) * pitch)
    if not 0 < track < width:
        raise ValueError(f"{NAME}: no Metal2 track near x = {x}")
    return track


def climb(cell, x, band, upper):
    """Via1 on a band level, Metal2 up to a track above the p strip, and Via1 there."""
    bottom = snap((band[0] + band[1]) / 2)
    top = snap((upper[0] + upper[1]) / 2)
    for y in (bottom, top):
        via1(cell, x, y)
    metal2_column(cell, x, bottom, top)
