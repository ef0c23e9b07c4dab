import argparse
import shlex
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from hitox.layers import layer, layer_map
from hitox.template import TEMPLATE

FRAME = tomllib.loads(TEMPLATE.read_text())
SITE_NAME = FRAME["site"]["name"]
SITE_WIDTH = FRAME["site"]["width"]
SITE_HEIGHT = FRAME["site"]["height"]
DBU = 0.001

CLASSES = ("CORE", "CORE WELLTAP", "CORE SPACER")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
RAILS = {"VSS": tuple(FRAME["rails"]["vss"]), "VDD": (FRAME["rails"]["vdd"],)}
RAIL_WIDTH = FRAME["rails"]["width"]

# every purpose of these layers counts, texts included
UPPER_LAYERS = ("Via1", "Metal2", "Via2", "Metal3", "MIM", "Vmim", "Via3", "Metal4",
                "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
# layers above Metal1 that a cell may draw, whole, as obstructions
OBSTRUCTION_LAYERS = ("Via1", "Metal2")


def to_dbu(value, what):
    units = round(value / DBU)
    if abs(units * DBU - value) > DBU * 1e-6:
        raise ValueError(f"{what} {value} is not on the {DBU} um grid")
    return units


def um(units):
    sign = "-" if units < 0 else ""
    whole, fraction = divmod(abs(units), 1000)
    if fraction == 0:
        return f"{sign}{whole}"
    return f"{sign}{whole}." + f"{fraction:03d}".rstrip("0")


def rect_line(box, indent):
    return f"{indent}RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"


def rectangles(polygon, cell, name="Metal1"):
    if not polygon.is_rectilinear():
        raise ValueError(f"{cell}: {name} at {polygon.bbox()} nm is not rectilinear")
    boxes = []
    for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
        if not piece.is_box():
            raise ValueError(f"{cell}: {name} at {polygon.bbox()} nm does not split into rectangles")
        boxes.append(piece.bbox())
    return boxes


def box_key(box):
    return (box.bottom, box.left, box.top, box.right)


def layer_index(layout, name):
    number, datatype = layer(name)
    return layout.find_layer(number, datatype)


def shapes_on(layout, top, name):
    index = layer_index(layout, name)
    if index is None:
        return []
    shapes = []
    iterator = top.begin_shapes_rec(index)
    while not iterator.at_end():
        shapes.append((iterator.shape(), iterator.trans()))
        iterator.next()
    return shapes


def region_on(layout, top, name):
    index = layer_index(layout, name)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def read_top(gds_path, cell):
    layout = db.Layout()
    path = Path(gds_path)
    if not path.is_file():
        raise ValueError(f"{cell}: GDS file {path} not found")
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unreadable"
        raise ValueError(f"{cell}: cannot read {path}: {reason}") from None

    tops = layout.top_cells()
    if len(tops) > 1:
        names = " ".join(sorted(top.name for top in tops))
        raise ValueError(f"{cell}: {path} has more than one top cell ({names})")
    if not tops or tops[0].name != cell:
        raise ValueError(f"{cell}: {path} has no top cell named {cell}")
    if abs(layout.dbu - DBU) > 1e-12:
        raise ValueError(f"{cell}: database unit is {layout.dbu} um, not {DBU} um")
    return layout, tops[0]


def check_upper_layers(layout, top, cell, allowed=()):
    unknown = sorted(set(allowed) - set(OBSTRUCTION_LAYERS))
    if unknown:
        raise ValueError(f"{cell}: {unknown[0]} cannot be an obstruction layer; only "
                         f"{', '.join(OBSTRUCTION_LAYERS)} can")
    drawn = {layer(name) for name in allowed}
    upper = {layer(name)[0] for name in UPPER_LAYERS}
    names = {source: name for name, source in layer_map().items()}
    sources = sorted((layout.get_info(index).layer, layout.get_info(index).datatype, index)
                     for index in layout.layer_indexes())
    for number, datatype, index in sources:
        if (number, datatype) in drawn:
            continue
        if number in upper and not top.begin_shapes_rec(index).at_end():
            name = names.get((number, datatype), "upper metal")
            allowed_names = ", ".join(("Metal1",) + tuple(allowed))
            raise ValueError(f"{cell}: shapes on {name} ({number}/{datatype}), "
                             f"only {allowed_names} allowed")


def outline(layout, top, cell):
    shapes = shapes_on(layout, top, "prBoundary.boundary")
    if not shapes:
        raise ValueError(f"{cell}: no outline on prBoundary.boundary")
    if len(shapes) > 1:
        raise ValueError(f"{cell}: {len(shapes)} shapes on prBoundary.boundary, expected one rectangle")
    shape, trans = shapes[0]
    if not (shape.is_box() or shape.is_polygon() or shape.is_path()):
        raise ValueError(f"{cell}: outline on prBoundary.boundary is not a rectangle")
    polygon = shape.polygon.transformed(trans)
    if not polygon.is_box():
        raise ValueError(f"{cell}: outline on prBoundary.boundary is not a rectangle")
    box = polygon.bbox()
    if box.left != 0 or box.bottom != 0:
        raise ValueError(f"{cell}: outline starts at {um(box.left)}, {um(box.bottom)}, not at 0, 0")

    site_width = to_dbu(SITE_WIDTH, "site width")
    site_height = to_dbu(SITE_HEIGHT, "site height")
    if box.width() % site_width or box.height() != site_height:
        raise ValueError(f"{cell}: size {um(box.width())} by {um(box.height())} is not on the "
                         f"{SITE_WIDTH} by {SITE_HEIGHT} site grid")
    return box


def rail_pieces(polygons, cell, pins, outline_box):
    half = to_dbu(RAIL_WIDTH, "rail width") // 2
    supply_of = {}
    for name, centres in RAILS.items():
        if name not in pins:
            continue
        for centre in centres:
            y = to_dbu(centre, "rail centre")
            rail = db.Region(db.Box(0, y - half, outline_box.right, y + half))
            for number, polygon in enumerate(polygons):
                if not (rail - db.Region(polygon)).is_empty():
                    continue
                if supply_of.setdefault(number, name) != name:
                    raise ValueError(f"{cell}: the {supply_of[number]} and {name} rails "
                                     "are joined in Metal1")
    return supply_of


def port_metal(layout, top, cell, pins, outline_box):
    metal = region_on(layout, top, "Metal1").merged()
    polygons = sorted(metal.each(), key=lambda polygon: (box_key(polygon.bbox()), str(polygon)))

    # labels
    labelled = {}
    for shape, trans in shapes_on(layout, top, "Metal1.text"):
        if not shape.is_text():
            continue
        name = shape.text_string
        point = trans * shape.text_pos
        if name not in pins:
            raise ValueError(f"{cell}: label {name!r} at {um(point.x)}, {um(point.y)} "
                             "names no port of the cell")
        hits = [number for number, polygon in enumerate(polygons) if polygon.inside(point)]
        if not hits:
            raise ValueError(f"{cell}: label {name} at {um(point.x)}, {um(point.y)} lies on no Metal1")
        labelled.setdefault(name, set()).add(hits[0])

    # Rails are found by position and belong to their supply pin. The top VSS rail of a
    # double-height cell has no Metal1 path to the bottom one, so it can carry a label or none.
    supply_of = rail_pieces(polygons, cell, pins, outline_box)

    owner = {}
    for name in pins:
        if name not in labelled:
            raise ValueError(f"{cell}: port {name} has no label on Metal1.text")
        pieces = labelled[name]
        if len(pieces) > 1 and any(supply_of.get(number) != name for number in pieces):
            raise ValueError(f"{cell}: labels of port {name} lie on separate pieces of Metal1")
        for number in sorted(pieces):
            if number in owner:
                raise ValueError(f"{cell}: ports {owner[number]} and {name} are labelled "
                                 "on the same piece of Metal1")
            if supply_of.get(number, name) != name:
                raise ValueError(f"{cell}: port {name} is labelled on the {supply_of[number]} rail")
            owner[number] = name
    owner.update(supply_of)

    # one PORT per piece of metal
    ports = {name: [] for name in pins}
    obstructions = []
    for number, polygon in enumerate(polygons):
        boxes = sorted(rectangles(polygon, cell), key=box_key)
        if number in owner:
            ports[owner[number]].append(boxes)
        else:
            obstructions.extend(boxes)
    return ports, sorted(obstructions, key=box_key)


def cell_lef(gds_path, cell, pins, cell_class="CORE", site=SITE_NAME, obstruction_layers=()):
    pins = dict(pins)
    if cell_class not in CLASSES:
        raise ValueError(f"{cell}: class {cell_class!r} is not one of {', '.join(CLASSES)}")
    for name, direction in pins.items():
        if direction not in DIRECTIONS:
            raise ValueError(f"{cell}: port {name} has direction {direction!r}, "
                             f"not one of {', '.join(DIRECTIONS)}")

    layout, top = read_top(gds_path, cell)
    check_upper_layers(layout, top, cell, obstruction_layers)
    box = outline(layout, top, cell)
    ports, obstructions = port_metal(layout, top, cell, pins, box)

    lines = [
        f"MACRO {cell}",
        f"  CLASS {cell_class} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {um(box.width())} BY {um(box.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site} ;",
    ]
    for name, direction in pins.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;"]
        if name in SUPPLIES:
            lines += [f"    USE {SUPPLIES[name]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines.append("    USE SIGNAL ;")
        for boxes in ports[name]:
            lines += ["    PORT", "      LAYER Metal1 ;"]
            lines += [rect_line(rect, "        ") for rect in boxes]
            lines.append("    END")
        lines.append(f"  END {name}")
    upper = {name: sorted((box for polygon in region_on(layout, top, name).merged().each()
                           for box in rectangles(polygon, cell, name)), key=box_key)
             for name in OBSTRUCTION_LAYERS if name in obstruction_layers}
    if obstructions or any(upper.values()):
        lines.append("  OBS")
        for name, boxes in (("Metal1", obstructions), *upper.items()):
            if boxes:
                lines.append(f"    LAYER {name} ;")
                lines += [rect_line(rect, "      ") for rect in boxes]
        lines.append("  END")
    lines.append(f"END {cell}")
    return "\n".join(lines) + "\n"


def site_lef(name=SITE_NAME, width=SITE_WIDTH, height=SITE_HEIGHT):
    width_units = to_dbu(width, f"site {name} width")
    height_units = to_dbu(height, f"site {name} height")
    if width_units <= 0 or height_units <= 0:
        raise ValueError(f"site {name} has an empty size")
    return "\n".join([
        f"SITE {name}",
        "  CLASS CORE ;",
        "  SYMMETRY X Y ;",
        f"  SIZE {um(width_units)} BY {um(height_units)} ;",
        f"END {name}",
    ]) + "\n"


def write_lef(path, text, generator):
    if "\n" in generator or "\r" in generator:
        raise ValueError("generator command must be a single line")
    header = [
        f"# generated by {generator}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
    ]
    content = "\n".join(header) + "\n\n" + text.strip("\n") + "\n\nEND LIBRARY\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", encoding="ascii", newline="\n") as stream:
        stream.write(content)


def parse_pins(spec):
    pins = {}
    for item in spec.split():
        name, separator, direction = item.partition(":")
        if not separator or not name or direction not in DIRECTIONS:
            raise ValueError(f"bad pin {item!r}, expected NAME:INPUT, NAME:OUTPUT or NAME:INOUT")
        if name in pins:
            raise ValueError(f"pin {name} is given twice")
        pins[name] = direction
    if not pins:
        raise ValueError("no pins given")
    return pins


class Parser(argparse.ArgumentParser):
    # keep usage errors on one line for the build log
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = Parser(prog="python -m hitox.views.lef",
                    description="Write the LEF abstract of one cell, or the site LEF.")
    parser.add_argument("--site", action="store_true", help="write the site definition")
    parser.add_argument("--gds", help="cell layout")
    parser.add_argument("--cell", help="top cell name")
    parser.add_argument("--pins", help='ports and directions, such as "A:INPUT Y:OUTPUT"')
    parser.add_argument("--class", dest="cell_class", default="CORE", choices=CLASSES)
    parser.add_argument("--obstructions", default="",
                        help=f"layers above Metal1 written whole as OBS, from {' '.join(OBSTRUCTION_LAYERS)}")
    parser.add_argument("--out", required=True, help="LEF file to write")
    arguments = parser.parse_args(argv)

    generator = f"{parser.prog} {shlex.join(argv)}"

    if arguments.site:
        if arguments.gds or arguments.cell or arguments.pins:
            parser.error("--site takes no --gds, --cell or --pins")
        write_lef(arguments.out, site_lef(), generator)
        return 0

    if not (arguments.gds and arguments.cell and arguments.pins):
        parser.error("--gds, --cell and --pins are required without --site")
    try:
        pins = parse_pins(arguments.pins)
    except ValueError as error:
        parser.error(str(error))

    try:
        text = cell_lef(arguments.gds, arguments.cell, pins, arguments.cell_class,
                        obstruction_layers=tuple(arguments.obstructions.split()))
    except ValueError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    write_lef(arguments.out, text, generator)
    return 0


if __name__ == "__main__":
    sys.exit(main())
