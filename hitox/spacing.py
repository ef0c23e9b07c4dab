import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

from hitox.layers import layer
from hitox.ties import LayoutError, nearest, read_top

SUPPLIES = {"VDD", "VSS"}
CONDUCTORS = ["Cont", "Metal1", "Via1", "Metal2"]


@dataclass(frozen=True)
class Spacing:
    """Least drain spacing in um; distance, nets and location are None when no pair remains."""

    distance: float | None
    nets: tuple[str, str] | None
    location: tuple[float, float] | None
    across_channel: float | None


def open_cell(path, top=None):
    layout, cell = read_top(path, top)
    # flatten, so that every net is one of the top circuit
    layout.flatten(cell.cell_index(), -1, True)
    return layout, cell


def diffusions(layout, cell, path):
    """Merged diffusion polygons with their net names, and the merged channel polygons."""
    def index(name):
        return layout.layer(*layer(name))

    if db.Region(cell.begin_shapes_rec(index("Activ"))).is_empty():
        raise LayoutError(f"{path} holds no Activ")
    if db.Texts(cell.begin_shapes_rec(index("Metal1.text"))).is_empty():
        raise LayoutError(f"{path} holds no labels on Metal1.text")

    # extraction
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    activ = extractor.make_layer(index("Activ"), "activ")
    poly = extractor.make_layer(index("GatPoly"), "poly")
    diffusion = activ - poly
    extractor.register(diffusion, "diffusion")
    conductors = [extractor.make_layer(index(name), name.lower()) for name in CONDUCTORS]
    labels = extractor.make_text_layer(index("Metal1.text"), "labels")

    stack = [diffusion, *conductors]
    for conductor in stack:
        extractor.connect(conductor)
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(lower, upper)
    extractor.connect(conductors[1], labels)
    extractor.extract_netlist()

    # polygons by net
    polygons = []
    for net in extractor.netlist().top_circuit().each_net():
        name = net.name or net.expanded_name()
        for polygon in extractor.shapes_of_net(net, diffusion, True).merged().each():
            polygons.append((name, polygon))
    expected = (activ - poly).merged().count()
    if len(polygons) != expected:
        raise LayoutError(f"{path}: {len(polygons)} diffusion polygons found on nets, {expected} drawn")

    channels = list((activ & poly).merged().each())
    return polygons, channels


def supply(name):
    # a net with several labels is named by all of them, joined with commas
    return not SUPPLIES.isdisjoint(name.split(","))


def shared_channels(polygon, channels):
    """Indices of the channels that share a stretch of boundary with polygon; a corner alone does not count."""
    edges = db.Edges(polygon)
    return {index for index, channel in enumerate(channels) if not (edges & db.Edges(channel)).is_empty()}


def segments(polygon):
    return [(edge.x1, edge.y1, edge.x2, edge.y2) for edge in polygon.each_edge()]


def gap(first, second):
    """Least edge distance between two disjoint polygons and the midpoint of the nearest points."""
    best, where = math.inf, None
    for one in segments(first):
        for other in segments(second):
            for point, segment in [(one[:2], other), (one[2:], other), (other[:2], one), (other[2:], one)]:
                x, y = nearest(point, segment)
                value = math.hypot(point[0] - x, point[1] - y)
                if value < best:
                    best, where = value, ((point[0] + x) / 2, (point[1] + y) / 2)
    return best, where


def box_gap(first, second):
    """Lower bound of the gap from the bounding boxes."""
    a, b = first.bbox(), second.bbox()
    dx = max(0, a.left - b.right, b.left - a.right)
    dy = max(0, a.bottom - b.top, b.bottom - a.top)
    return math.hypot(dx, dy)


def least(path, top=None):
    layout, cell = open_cell(path, top)
    dbu = layout.dbu
    polygons, channels = diffusions(layout, cell, path)
    drains = [(name, polygon, shared_channels(polygon, channels)) for name, polygon in polygons if not supply(name)]

    # pairs of different nets
    best, nets, where = math.inf, None, None
    across = math.inf
    for index, (name, polygon, touched) in enumerate(drains):
        for other_name, other, other_touched in drains[index + 1:]:
            if other_name == name:
                continue
            facing = bool(touched & other_touched)
            bound = across if facing else best
            if box_gap(polygon, other) >= bound:
                continue
            value, point = gap(polygon, other)
            if facing:
                across = min(across, value)
            elif value < best:
                best, nets, where = value, tuple(sorted((name, other_name))), point

    across_channel = None if math.isinf(across) else across * dbu
    if math.isinf(best):
        return Spacing(None, None, None, across_channel)
    return Spacing(best * dbu, nets, (where[0] * dbu, where[1] * dbu), across_channel)


def report(spacing):
    if spacing.distance is None:
        text = "no pair of different nets outside one channel"
    else:
        x, y = spacing.location
        first, second = spacing.nets
        text = f"least {spacing.distance:.3f} um between {first} and {second} at ({x:.3f}, {y:.3f})"
    if spacing.across_channel is None:
        return f"{text}; no pair across one channel"
    return f"{text}; across one channel {spacing.across_channel:.3f} um"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hitox.spacing")
    parser.add_argument("gds")
    parser.add_argument("--top")
    args = parser.parse_args(argv)
    try:
        spacing = least(args.gds, args.top)
    except (LayoutError, OSError, KeyError, ValueError) as error:
        print(f"hitox.spacing: {error}", file=sys.stderr)
        return 1
    print(report(spacing))
    return 0


if __name__ == "__main__":
    sys.exit(main())
