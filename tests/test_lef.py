import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from hitox import access
from hitox.layers import layer
from hitox.views import lef

ROOT = Path(__file__).resolve().parents[1]
GOLDEN = ROOT / "tests" / "cases" / "lef_inv_x1.lef"
PINS = {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
RAIL_PINS = {"VDD": "INOUT", "VSS": "INOUT"}


def rails(width):
    return [
        ("Metal1", db.Box(0, -220, width, 220)),
        ("Metal1", db.Box(0, 3560, width, 4000)),
        ("Metal1", db.Box(0, 7340, width, 7780)),
    ]


def inverter_shapes(width=1440):
    return rails(width) + [
        ("Metal1", db.Box(180, 220, 440, 1200)),
        ("Metal1", db.Box(180, 2900, 440, 3560)),
        ("Metal1", db.Box(180, 1500, 440, 2500)),
        ("Metal1", db.Box(900, 700, 1160, 3200)),
        ("Metal1", db.Box(660, 2940, 1160, 3200)),
        ("Metal1", db.Box(600, 5000, 1000, 5600)),
        ("Metal1.pin", db.Box(180, 1500, 440, 2500)),
        ("Metal1.pin", db.Box(900, 700, 1160, 3200)),
        ("Metal1.pin", db.Box(0, -220, width, 220)),
        ("Metal1.pin", db.Box(0, 3560, width, 4000)),
        ("Metal1.text", db.Text("A", 310, 2000)),
        ("Metal1.text", db.Text("Y", 1030, 1500)),
        ("Metal1.text", db.Text("VDD", 720, 3780)),
        ("Metal1.text", db.Text("VSS", 720, 0)),
    ]


def write_gds(path, shapes, name="INV_X1", width=1440, height=7560, outline=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    if outline:
        shapes = [("prBoundary.boundary", db.Box(0, 0, width, height))] + list(shapes)
    for layer_name, shape in shapes:
        top.shapes(layout.layer(*layer(layer_name))).insert(shape)
    layout.write(str(path))
    return path


@pytest.fixture
def inverter(tmp_path):
    return write_gds(tmp_path / "INV_X1.gds", inverter_shapes())


def parse_macro(text):
    ports = {}
    obstructions = []
    current = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            current = ports.setdefault(words[1], [])
        elif words[:1] == ["PORT"]:
            current.append([])
        elif words[:1] == ["OBS"]:
            current = None
        elif words[:1] == ["RECT"]:
            box = db.DBox(*(float(word) for word in words[1:5]))
            if current is None:
                obstructions.append(box)
            else:
                current[-1].append(box)
    return ports, obstructions


def to_region(boxes):
    region = db.Region()
    region.merged_semantics = False
    for box in boxes:
        region.insert(db.Box.from_dbox(box * 1000.0))
    return region


def test_inverter_macro(inverter):
    text = lef.cell_lef(inverter, "INV_X1", PINS)
    lines = text.splitlines()
    assert lines[0] == "MACRO INV_X1"
    assert lines[-1] == "END INV_X1"
    for line in ("CLASS CORE ;", "ORIGIN 0 0 ;", "FOREIGN INV_X1 0 0 ;",
                 "SIZE 1.44 BY 7.56 ;", "SYMMETRY X Y ;", "SITE hitox33_site ;"):
        assert f"  {line}" in lines

    ports, obstructions = parse_macro(text)
    assert list(ports) == ["A", "Y", "VDD", "VSS"]
    assert ports["A"] == [[db.DBox(0.18, 1.5, 0.44, 2.5)]]
    assert len(ports["Y"]) == 1 and len(ports["Y"][0]) == 2
    assert len(ports["VDD"]) == 1
    assert len(ports["VSS"]) == 2
    assert db.DBox(0, -0.22, 1.44, 0.22) in ports["VSS"][0]
    assert ports["VSS"][1] == [db.DBox(0, 7.34, 1.44, 7.78)]
    assert obstructions == [db.DBox(0.6, 5, 1, 5.6)]

    blocks = text.split("  PIN ")
    assert "USE SIGNAL ;" in blocks[1] and "DIRECTION INPUT ;" in blocks[1]
    assert "DIRECTION OUTPUT ;" in blocks[2]
    assert "USE POWER ;" in blocks[3] and "SHAPE ABUTMENT ;" in blocks[3]
    assert "USE GROUND ;" in blocks[4] and "SHAPE ABUTMENT ;" in blocks[4]


def test_rectangles_cover_metal_exactly(inverter):
    ports, obstructions = parse_macro(lef.cell_lef(inverter, "INV_X1", PINS))
    boxes = obstructions + [box for port in ports.values() for piece in port for box in piece]
    covered = to_region(boxes)

    metal = db.Region()
    for layer_name, shape in inverter_shapes():
        if layer_name == "Metal1":
            metal.insert(shape)
    metal.merge()

    assert (covered ^ metal).is_empty()
    assert covered.area() == metal.area()


def test_ring_decomposes_exactly(tmp_path):
    ring = db.Region(db.Box(100, 4500, 900, 6500)) - db.Region(db.Box(400, 5000, 600, 6000))
    shapes = rails(960) + [("Metal1", polygon) for polygon in ring.each()] + [
        ("Metal1", db.Box(400, 5400, 500, 5500)),
        ("Metal1.text", db.Text("VDD", 240, 3780)),
        ("Metal1.text", db.Text("VSS", 240, 0)),
    ]
    gds = write_gds(tmp_path / "RING.gds", shapes, name="RING", width=960)
    ports, obstructions = parse_macro(lef.cell_lef(gds, "RING", RAIL_PINS))
    assert len(obstructions) == 5
    covered = to_region(obstructions)
    expected = ring + db.Region(db.Box(400, 5400, 500, 5500))
    assert (covered ^ expected).is_empty()
    assert covered.area() == expected.area()


@pytest.mark.parametrize("units, text", [
    (0, "0"), (7560, "7.56"), (-220, "-0.22"), (-5, "-0.005"), (1005, "1.005"), (3000, "3"),
])
def test_coordinates(units, text):
    assert lef.um(units) == text


def test_labels_on_both_vss_rails(tmp_path, inverter):
    both = write_gds(tmp_path / "both.gds", inverter_shapes() + extra_label("VSS", 720, 7560))
    text = lef.cell_lef(both, "INV_X1", PINS)
    assert text == lef.cell_lef(inverter, "INV_X1", PINS)
    assert parse_macro(text)[0]["VSS"][1] == [db.DBox(0, 7.34, 1.44, 7.78)]


def test_deterministic(tmp_path, inverter):
    reversed_gds = write_gds(tmp_path / "reversed.gds", inverter_shapes()[::-1])
    first = lef.cell_lef(inverter, "INV_X1", PINS)
    assert lef.cell_lef(inverter, "INV_X1", PINS) == first
    assert lef.cell_lef(reversed_gds, "INV_X1", PINS) == first

    lef.write_lef(tmp_path / "one.lef", first, "tests/test_lef.py")
    lef.write_lef(tmp_path / "two.lef", first, "tests/test_lef.py")
    assert (tmp_path / "one.lef").read_bytes() == (tmp_path / "two.lef").read_bytes()


def test_golden_file(tmp_path, inverter):
    out = tmp_path / "INV_X1.lef"
    lef.write_lef(out, lef.cell_lef(inverter, "INV_X1", PINS), "tests/test_lef.py")
    assert out.read_bytes() == GOLDEN.read_bytes()


def test_file_frame(tmp_path, inverter):
    out = tmp_path / "lef" / "INV_X1.lef"
    lef.write_lef(out, lef.cell_lef(inverter, "INV_X1", PINS), "python -m hitox.views.lef --x")
    lines = out.read_text().splitlines()
    assert lines[:4] == ["# generated by python -m hitox.views.lef --x", "VERSION 5.8 ;",
                         'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
    assert lines[-1] == "END LIBRARY"


def test_classes(tmp_path):
    gds = write_gds(tmp_path / "TAP.gds", rails(480) + [
        ("Metal1.text", db.Text("VDD", 240, 3780)),
        ("Metal1.text", db.Text("VSS", 240, 0)),
    ], name="TAP", width=480)
    text = lef.cell_lef(gds, "TAP", RAIL_PINS, cell_class="CORE WELLTAP", site="other_site")
    assert "  CLASS CORE WELLTAP ;" in text
    assert "  SITE other_site ;" in text
    assert "  SIZE 0.48 BY 7.56 ;" in text
    assert "OBS" not in text
    with pytest.raises(ValueError, match="TAP: class 'CORE FILLER'"):
        lef.cell_lef(gds, "TAP", RAIL_PINS, cell_class="CORE FILLER")
    with pytest.raises(ValueError, match="TAP: port VDD has direction 'POWER'"):
        lef.cell_lef(gds, "TAP", {"VDD": "POWER", "VSS": "INOUT"})


def test_site():
    assert lef.site_lef() == (
        "SITE hitox33_site\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE 0.48 BY 7.56 ;\nEND hitox33_site\n")
    assert "SIZE 0.96 BY 3.78 ;" in lef.site_lef("half", 0.96, 3.78)
    with pytest.raises(ValueError):
        lef.site_lef(width=0.4805)


def test_frame_matches_template():
    template = tomllib.loads((ROOT / "tech" / "template.toml").read_text())
    assert template["site"] == {"name": lef.SITE_NAME, "width": lef.SITE_WIDTH,
                                "height": lef.SITE_HEIGHT}
    assert template["rails"]["width"] == lef.RAIL_WIDTH
    assert tuple(template["rails"]["vss"]) == lef.RAILS["VSS"]
    assert (template["rails"]["vdd"],) == lef.RAILS["VDD"]


# faults

def extra_label(name, x, y):
    return [("Metal1.text", db.Text(name, x, y))]


FAULTS = {
    "unlabelled port": ([], dict(PINS, B="INPUT"), "port B has no label"),
    "unknown label": (extra_label("C", 800, 5300), PINS, "label 'C' at 0.8, 5.3 names no port"),
    "label on two metals": (extra_label("A", 800, 5300), PINS, "separate pieces"),
    "label off metal": (extra_label("B", 1300, 6000), dict(PINS, B="INPUT"), "lies on no Metal1"),
    "shared metal": (extra_label("B", 310, 1600), dict(PINS, B="INPUT"), "same piece"),
    "port on a rail": (extra_label("B", 720, 7560), dict(PINS, B="INPUT"),
                       "port B is labelled on the VSS rail"),
    "supply off its rail": (extra_label("VSS", 800, 5300), PINS, "labels of port VSS lie on separate"),
    "supply on another rail": (extra_label("VSS", 720, 3780), PINS, "labels of port VSS lie on separate"),
    "rails joined": ([("Metal1", db.Box(1200, 4000, 1440, 7340))], PINS, "VSS and VDD rails are joined"),
    "via1": ([("Via1", db.Box(200, 1600, 390, 1790))], PINS, "19/0"),
    "metal2": ([("Metal2", db.Box(0, 1600, 1440, 1800))], PINS, "10/0"),
    "metal2 label": ([("Metal2.text", db.Text("A", 310, 2000))], PINS, "10/25"),
    "top metal2": ([("TopMetal2", db.Box(0, 0, 1440, 7560))], PINS, "134/0"),
    "second outline": ([("prBoundary.boundary", db.Box(0, 0, 480, 7560))], PINS, "2 shapes"),
    "diagonal metal": ([("Metal1", db.Polygon([db.Point(600, 6000), db.Point(1000, 6000),
                                               db.Point(1000, 6400)]))], PINS, "not rectilinear"),
}


@pytest.mark.parametrize("case", FAULTS)
def test_fault(tmp_path, case):
    extra, pins, message = FAULTS[case]
    gds = write_gds(tmp_path / "INV_X1.gds", inverter_shapes() + extra)
    with pytest.raises(ValueError, match=f"^INV_X1: .*{message}") as error:
        lef.cell_lef(gds, "INV_X1", pins)
    assert "\n" not in str(error.value)


def test_missing_outline(tmp_path):
    gds = write_gds(tmp_path / "INV_X1.gds", inverter_shapes(), outline=False)
    with pytest.raises(ValueError, match="INV_X1: no outline"):
        lef.cell_lef(gds, "INV_X1", PINS)


def test_outline_not_rectangle(tmp_path):
    notch = db.Polygon([db.Point(0, 0), db.Point(1440, 0), db.Point(1440, 7000),
                        db.Point(960, 7000), db.Point(960, 7560), db.Point(0, 7560)])
    gds = write_gds(tmp_path / "INV_X1.gds", [("prBoundary.boundary", notch)] + inverter_shapes(),
                    outline=False)
    with pytest.raises(ValueError, match="INV_X1: outline .* not a rectangle"):
        lef.cell_lef(gds, "INV_X1", PINS)


def test_outline_off_origin(tmp_path):
    gds = write_gds(tmp_path / "INV_X1.gds",
                    [("prBoundary.boundary", db.Box(480, 0, 1920, 7560))] + inverter_shapes(),
                    outline=False)
    with pytest.raises(ValueError, match="INV_X1: outline starts at 0.48, 0"):
        lef.cell_lef(gds, "INV_X1", PINS)


@pytest.mark.parametrize("width, height, fits", [
    (480, 7560, True),
    (481, 7560, False),
    (960, 7560, True),
    (479, 7560, False),
    (480, 3780, False),
    (480, 7561, False),
])
def test_site_grid(tmp_path, width, height, fits):
    labels = extra_label("VDD", 240, 3780) + extra_label("VSS", 240, 0)
    gds = write_gds(tmp_path / "TAP.gds", rails(width) + labels, name="TAP",
                    width=width, height=height)
    if fits:
        assert f"  SIZE {width / 1000:g} BY 7.56 ;" in lef.cell_lef(gds, "TAP", RAIL_PINS)
    else:
        with pytest.raises(ValueError, match="TAP: size .* not on the 0.48 by 7.56 site grid"):
            lef.cell_lef(gds, "TAP", RAIL_PINS)


def test_wrong_top_cell(inverter):
    with pytest.raises(ValueError, match="NAND2_X1: .* no top cell named NAND2_X1"):
        lef.cell_lef(inverter, "NAND2_X1", PINS)


def test_two_top_cells(tmp_path):
    layout = db.Layout()
    layout.read(str(write_gds(tmp_path / "one.gds", inverter_shapes())))
    layout.create_cell("EXTRA")
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(ValueError, match="INV_X1: .* more than one top cell"):
        lef.cell_lef(tmp_path / "two.gds", "INV_X1", PINS)


def test_garbled_gds(tmp_path, inverter):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(inverter.read_bytes()[:300])
    with pytest.raises(ValueError, match="INV_X1: cannot read"):
        lef.cell_lef(garbled, "INV_X1", PINS)
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    with pytest.raises(ValueError, match="INV_X1: cannot read"):
        lef.cell_lef(text, "INV_X1", PINS)


def test_missing_gds(tmp_path):
    with pytest.raises(ValueError, match="INV_X1: GDS file .* not found"):
        lef.cell_lef(tmp_path / "absent.gds", "INV_X1", PINS)


# obstructions on Via1 and Metal2

STRAPS = [
    ("Metal2", db.Box(100, 6000, 1340, 6200)),
    ("Metal2", db.Box(1100, 5000, 1340, 6100)),
    ("Via1", db.Box(1125, 5100, 1315, 5290)),
    ("Via1", db.Box(1125, 6005, 1315, 6195)),
]
DECLARED = ("Via1", "Metal2")


@pytest.fixture
def strapped(tmp_path):
    return write_gds(tmp_path / "strapped.gds", inverter_shapes() + STRAPS)


@pytest.mark.parametrize("declared, name", [((), "Metal2"), (("Via1",), "Metal2"), (("Metal2",), "Via1")])
def test_undeclared_upper_layer_fails(strapped, declared, name):
    with pytest.raises(ValueError, match=f"^INV_X1: shapes on {name}.drawing"):
        lef.cell_lef(strapped, "INV_X1", PINS, obstruction_layers=declared)


def test_declared_upper_layers_are_obstructions(inverter, strapped):
    text = lef.cell_lef(strapped, "INV_X1", PINS, obstruction_layers=DECLARED)
    pins, obstructions = text.split("  OBS\n")
    assert pins == lef.cell_lef(inverter, "INV_X1", PINS).split("  OBS\n")[0]
    assert obstructions.splitlines() == [
        "    LAYER Metal1 ;",
        "      RECT 0.6 5 1 5.6 ;",
        "    LAYER Via1 ;",
        "      RECT 1.125 5.1 1.315 5.29 ;",
        "      RECT 1.125 6.005 1.315 6.195 ;",
        "    LAYER Metal2 ;",
        "      RECT 1.1 5 1.34 6 ;",
        "      RECT 0.1 6 1.34 6.2 ;",
        "  END",
        "END INV_X1",
    ]
    assert lef.cell_lef(strapped, "INV_X1", PINS, obstruction_layers=DECLARED[::-1]) == text
    assert access.obstructions(text) == {"INV_X1": [(1.1, 5.0, 1.34, 6.0), (0.1, 6.0, 1.34, 6.2)]}


def test_upper_obstructions_without_metal1(tmp_path):
    labels = extra_label("VDD", 240, 3780) + extra_label("VSS", 240, 0)
    bare = write_gds(tmp_path / "TAP.gds", rails(480) + labels, name="TAP", width=480)
    assert "OBS" not in lef.cell_lef(bare, "TAP", RAIL_PINS, obstruction_layers=DECLARED)

    strap = [("Metal2", db.Box(0, 5000, 480, 5200))]
    gds = write_gds(tmp_path / "STRAP.gds", rails(480) + labels + strap, name="TAP", width=480)
    text = lef.cell_lef(gds, "TAP", RAIL_PINS, obstruction_layers=DECLARED)
    assert text.endswith("  OBS\n    LAYER Metal2 ;\n      RECT 0 5 0.48 5.2 ;\n  END\nEND TAP\n")


def test_metal3_cannot_be_declared(inverter):
    with pytest.raises(ValueError, match="^INV_X1: Metal3 cannot be an obstruction layer"):
        lef.cell_lef(inverter, "INV_X1", PINS, obstruction_layers=("Metal3",))
    with pytest.raises(ValueError, match="^INV_X1: Metal3 cannot be an obstruction layer"):
        lef.cell_lef(inverter, "INV_X1", PINS, obstruction_layers=DECLARED + ("Metal3",))


# Only the drawing purpose is declared, so a Metal2 pin or label is still refused.
@pytest.mark.parametrize("extra, message", [
    ([("Metal3", db.Box(0, 6000, 1440, 6200))],
     r"shapes on Metal3.drawing \(30/0\), only Metal1, Via1, Metal2 allowed$"),
    ([("Via2", db.Box(1125, 6005, 1315, 6195))], r"shapes on Via2.drawing \(29/0\)"),
    ([("Metal2.pin", db.Box(100, 6000, 1340, 6200))], r"shapes on Metal2.pin \(10/2\)"),
    ([("Metal2.text", db.Text("A", 310, 2000))], r"shapes on Metal2.text \(10/25\)"),
], ids=["metal3", "via2", "metal2 pin", "metal2 label"])
def test_other_upper_shapes_fail_with_declaration(tmp_path, extra, message):
    gds = write_gds(tmp_path / "INV_X1.gds", inverter_shapes() + STRAPS + extra)
    with pytest.raises(ValueError, match=f"^INV_X1: {message}"):
        lef.cell_lef(gds, "INV_X1", PINS, obstruction_layers=DECLARED)


# command line

def test_command_line(tmp_path, inverter):
    out = tmp_path / "INV_X1.lef"
    arguments = ["--gds", str(inverter), "--cell", "INV_X1",
                 "--pins", "A:INPUT Y:OUTPUT VDD:INOUT VSS:INOUT", "--out", str(out)]
    assert lef.main(arguments) == 0
    first = out.read_text().splitlines()[0]
    assert first.startswith("# generated by python -m hitox.views.lef --gds ")
    assert "'A:INPUT Y:OUTPUT VDD:INOUT VSS:INOUT'" in first

    site = tmp_path / "site.lef"
    result = subprocess.run([sys.executable, "-m", "hitox.views.lef", "--site", "--out", str(site)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "SITE hitox33_site" in site.read_text()


@pytest.mark.parametrize("arguments", [
    [],
    ["--site"],
    ["--site", "--cell", "INV_X1", "--out", "x.lef"],
    ["--cell", "INV_X1", "--pins", "A:INPUT", "--out", "x.lef"],
    ["--gds", "x.gds", "--cell", "INV_X1", "--pins", "A:IN", "--out", "x.lef"],
    ["--gds", "x.gds", "--cell", "INV_X1", "--pins", "A:INPUT A:OUTPUT", "--out", "x.lef"],
    ["--gds", "x.gds", "--cell", "INV_X1", "--pins", "A", "--out", "x.lef"],
    ["--site", "--class", "CORE FILLER", "--out", "x.lef"],
    ["--site", "--out", "x.lef", "--extra"],
])
def test_bad_arguments(capsys, arguments):
    with pytest.raises(SystemExit) as stop:
        lef.main(arguments)
    assert stop.value.code == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


def test_command_line_fault(capsys, tmp_path, inverter):
    out = tmp_path / "INV_X1.lef"
    code = lef.main(["--gds", str(inverter), "--cell", "INV_X1",
                     "--pins", "A:INPUT VDD:INOUT VSS:INOUT", "--out", str(out)])
    assert code == 1
    assert not out.exists()
    assert capsys.readouterr().err.strip().splitlines() == [
        "python -m hitox.views.lef: INV_X1: label 'Y' at 1.03, 1.5 names no port of the cell"]


def test_command_line_declares_obstruction_layers(capsys, tmp_path, strapped):
    out = tmp_path / "INV_X1.lef"
    base = ["--gds", str(strapped), "--cell", "INV_X1", "--pins", "A:INPUT Y:OUTPUT VDD:INOUT VSS:INOUT",
            "--out", str(out)]
    assert lef.main(base) == 1
    assert "Metal2" in capsys.readouterr().err
    assert lef.main(base + ["--obstructions", "Via1 Metal2"]) == 0
    assert lef.cell_lef(strapped, "INV_X1", PINS, obstruction_layers=DECLARED) in out.read_text()
    assert lef.main(base + ["--obstructions", "Metal3"]) == 1
