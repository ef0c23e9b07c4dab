import argparse
import heapq
import itertools
import math
import sys
from pathlib import Path

import klayout.db as db

from hitox.layers import layer

# LU.b of the SG13G2 layout rules, in um
LIMIT = 20.0

# the search stops once no point can lie more than 1 nm beyond the figure, a fifth of the drawing grid
RESOLUTION = 0.001
MOST_STEPS = 200_000


class LayoutError(RuntimeError):
    pass


def read_top(path, top=None):
    """The layout of a GDS file and its top cell, named or the only one."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} cannot be read: {error}") from None

    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells, name one with --top")
        return layout, tops[0]
    cell = layout.cell(top)
    if cell is None:
        raise LayoutError(f"{path} has no cell {top}")
    return layout, cell


def load(path, top=None):
    """Activ, pSD and NWell of the flattened top cell as regions in database units, and the unit in um."""
    layout, cell = read_top(path, top)

    # copy the shapes, because a region made straight from the iterator reads nothing once the layout is freed;
    # layout.layer adds a missing layer empty, whereas find_layer gives None and the iterator then reads every layer
    regions = {}
    for name in ("Activ", "pSD", "NWell"):
        regions[name] = db.Region()
        regions[name].insert(cell.begin_shapes_rec(layout.layer(*layer(name))))
    return regions, layout.dbu


def nearest(point, edge):
    """Point of the edge (x1, y1, x2, y2) nearest to point."""
    x, y = point
    x1, y1, x2, y2 = edge
    dx, dy = x2 - x1, y2 - y1
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else min(1.0, max(0.0, ((x - x1) * dx + (y - y1) * dy) / length))
    return x1 + t * dx, y1 + t * dy


def distance(point, edge):
    x, y = nearest(point, edge)
    return math.hypot(point[0] - x, point[1] - y)


def corners(box):
    return [(box.left, box.bottom), (box.right, box.bottom), (box.right, box.top), (box.left, box.top)]


def nearby(edges, box):
    """Tie edges that can be the nearest ones to some point of box."""
    grow = max(box.width(), box.height(), 1)
    while True:
        found = edges.interacting(db.Region(box.enlarged(grow, grow)))
        if not found.is_empty():
            break
        grow *= 2

    # every point of the box lies within reach of one found edge, so a nearer edge lies inside the box grown by reach
    reach = min(max(distance(corner, (e.x1, e.y1, e.x2, e.y2)) for corner in corners(box)) for e in found.each())
    grow = math.ceil(reach) + 1
    return [(e.x1, e.y1, e.x2, e.y2) for e in edges.interacting(db.Region(box.enlarged(grow, grow))).each()]


def triangles(polygon):
    for trapezoid in polygon.decompose_trapezoids():
        points = [(point.x, point.y) for point in trapezoid.each_point()]
        for index in range(1, len(points) - 1):
            yield points[0], points[index], points[index + 1]


def quarters(triangle):
    a, b, c = triangle
    ab, bc, ca = [((p[0] + q[0]) / 2, (p[1] + q[1]) / 2) for p, q in ((a, b), (b, c), (c, a))]
    return [(a, ab, ca), (ab, b, bc), (ca, bc, c), (ab, bc, ca)]


def bounds(triangle, edges):
    """Upper bound of the distance to the nearest edge over a triangle, and its farthest corner with that distance."""
    upper = math.inf
    nearest = [math.inf] * 3
    for edge in edges:
        values = [distance(point, edge) for point in triangle]
        upper = min(upper, max(values))
        nearest = [min(old, new) for old, new in zip(nearest, values)]
    corner = max(range(3), key=nearest.__getitem__)
    return upper, nearest[corner], triangle[corner]


def farthest(diffusion, ties, tolerance):
    """Greatest distance from any point of diffusion to the nearest tie, and that point, in database units.

    Distances are Euclidean, so a diffusion offset diagonally from its tie counts the full hypotenuse.
    They are straight lines, also across a notch of the well, where the kit's LU.a grows the ties
    inside the NWell only.
    The diffusion is cut into triangles and the triangles that may hold a farther point are split until
    the bound is within tolerance. Over a triangle the distance to one tie edge is convex and peaks at a
    corner, which gives the bound, so no portion of the diffusion is missed.
    """
    edges = ties.edges()
    queue, order, best, where, steps = [], itertools.count(), -1.0, None, 0

    def visit(triangle, near):
        nonlocal best, where
        upper, value, point = bounds(triangle, near)
        if value > best:
            best, where = value, point
        heapq.heappush(queue, (-upper, next(order), triangle, near))

    for polygon in diffusion.each_merged():
        near = nearby(edges, polygon.bbox())
        for triangle in triangles(polygon):
            visit(triangle, near)

    while queue:
        upper, _, triangle, near = heapq.heappop(queue)
        if -upper <= best + tolerance:
            break
        steps += 1
        if steps > MOST_STEPS:
            raise LayoutError(f"the distance search did not settle within {MOST_STEPS} steps")
        for part in quarters(triangle):
            visit(part, near)
    return best, where


def measure(diffusion, ties, dbu):
    """(distance in um, x, y) of the worst point; the distance is infinite where no tie exists."""
    if ties.is_empty():
        centre = diffusion.bbox().center()
        return math.inf, centre.x * dbu, centre.y * dbu
    value, (x, y) = farthest(diffusion, ties, RESOLUTION / dbu)
    return value * dbu, x * dbu, y * dbu


def check(path, top=None):
    """Worst finding of N+ Activ outside NWell against the ptaps.

    The kit's LU.b flags only an N+ shape that no grown ptap touches, so a long strip with one end in
    reach passes there; this measures every portion. P+ Activ in NWell is left to the kit's LU.a,
    which sign-off runs on the block and which grows the ntaps inside the well.
    """
    regions, dbu = load(path, top)
    activ, implant, well = regions["Activ"], regions["pSD"], regions["NWell"]
    if activ.is_empty():
        raise LayoutError(f"{path} holds no Activ")
    p_plus, n_plus = activ & implant, activ - implant
    devices = n_plus - well
    if devices.is_empty():
        raise LayoutError(f"{path} holds no N+ Activ outside NWell, so no distance can be measured")
    return {"nmos": measure(devices, p_plus - well, dbu)}


KINDS = {
    "nmos": ("N+ Activ outside NWell", "ptap", "the layout"),
}


def report(kind, finding, limit):
    diffusion, tie, scope = KINDS[kind]
    value, x, y = finding
    if math.isinf(value):
        return f"{diffusion} to {tie}: no {tie} in {scope} for the Activ at ({x:.3f}, {y:.3f})"
    return f"{diffusion} to {tie}: {value:.3f} um at ({x:.3f}, {y:.3f}), limit {limit:g} um"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hitox.ties")
    parser.add_argument("gds")
    parser.add_argument("--top")
    parser.add_argument("--limit", type=float, default=LIMIT)
    args = parser.parse_args(argv)
    if not args.limit > 0:
        parser.error("--limit must be positive")
    try:
        findings = check(args.gds, args.top)
    except (LayoutError, OSError, KeyError, ValueError) as error:
        print(f"hitox.ties: {error}", file=sys.stderr)
        return 2

    failed = False
    for kind, finding in findings.items():
        print(report(kind, finding, args.limit))
        # compare in nm, so a figure that lands on the limit is not failed by float rounding
        if round(finding[0] / RESOLUTION, 3) > round(args.limit / RESOLUTION, 3):
            failed = True
    print("ties: FAIL" if failed else "ties: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
