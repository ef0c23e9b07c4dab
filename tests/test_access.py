from pathlib import Path

import pytest

from hitox import access, build, template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def frame():
    return template.load()


def box(x, y, width, height):
    return (round(x - width / 2, 6), round(y - height / 2, 6), round(x + width / 2, 6), round(y + height / 2, 6))


def test_least_pin_around_a_crossing_is_reached(frame):
    assert access.access_points([box(0.72, 5.04, 0.21, 0.29)], frame) == [(0.72, 5.04)]


def test_least_pin_turned_is_reached(frame):
    assert access.access_points([box(0.72, 5.04, 0.29, 0.21)], frame) == [(0.72, 5.04)]


def test_pin_just_too_narrow_is_not_reached(frame):
    assert access.access_points([box(0.72, 5.04, 0.20, 0.29)], frame) == []


def test_pin_without_end_cap_is_not_reached(frame):
    assert access.access_points([box(0.72, 5.04, 0.21, 0.28)], frame) == []


def test_pin_between_metal2_tracks_is_not_reached(frame):
    assert access.access_points([box(0.48, 5.04, 0.29, 0.29)], frame) == []


def test_pin_between_metal1_tracks_is_not_reached(frame):
    assert access.access_points([box(0.72, 5.25, 0.29, 0.29)], frame) == []


def landing(frame, left, right, bottom, top):
    """Metal1 around the Via1 on the crossing (0.72, 5.04), given its enclosure on each side."""
    half = frame.rule("v1_a") / 2
    return (round(0.72 - half - left, 6), round(5.04 - half - bottom, 6), round(0.72 + half + right, 6), round(5.04 + half + top, 6))


# enclosure of 0.01 on every side and 0.05 on two opposite sides, one 5 nm step either way
@pytest.mark.parametrize("left, right, bottom, top, reached", [
    (0.01, 0.015, 0.05, 0.05, True),
    (0.015, 0.01, 0.05, 0.05, True),
    (0.005, 0.015, 0.05, 0.05, False),
    (0.015, 0.005, 0.05, 0.05, False),
    (0.05, 0.05, 0.01, 0.015, True),
    (0.05, 0.05, 0.015, 0.01, True),
    (0.05, 0.05, 0.005, 0.015, False),
    (0.05, 0.05, 0.015, 0.005, False),
    (0.01, 0.01, 0.05, 0.055, True),
    (0.01, 0.01, 0.055, 0.05, True),
    (0.01, 0.01, 0.045, 0.055, False),
    (0.01, 0.01, 0.055, 0.045, False),
    (0.05, 0.055, 0.01, 0.01, True),
    (0.055, 0.05, 0.01, 0.01, True),
    (0.045, 0.055, 0.01, 0.01, False),
    (0.055, 0.045, 0.01, 0.01, False),
], ids=["left side at limit", "right side at limit", "left side short", "right side short",
        "bottom side at limit", "top side at limit", "bottom side short", "top side short",
        "bottom cap at limit", "top cap at limit", "bottom cap short", "top cap short",
        "left cap at limit", "right cap at limit", "left cap short", "right cap short"])
def test_enclosure_one_grid_step_either_side_of_the_limit(frame, left, right, bottom, top, reached):
    rect = landing(frame, left, right, bottom, top)
    assert access.access_points([rect], frame) == ([(0.72, 5.04)] if reached else [])


def test_every_signal_pin_of_the_library_is_reached(frame):
    for name in build.LIBRARY:
        text = (ROOT / "lef" / f"{name}.lef").read_text()
        assert list(access.pin_rectangles(text)) == [name]
        assert access.unreachable(text, frame) == [], name


def inverter(pin_a):
    """INV_X1 of the committed LEF with pin A's PORT replaced."""
    text = (ROOT / "lef" / "INV_X1.lef").read_text()
    port = "      LAYER Metal1 ;\n        RECT 0.575 4.895 0.865 5.605 ;\n"
    assert text.count(port) == 1
    return text.replace(port, pin_a)


def test_unreached_pin_is_named(frame):
    text = inverter("      LAYER Metal1 ;\n        RECT 0.62 4.9 0.82 5.2 ;\n")
    assert access.unreachable(text, frame) == ["INV_X1 A: no Metal1 and Metal2 track crossing holds a Via1"]


# pins against the recipe
def test_pin_missing_from_the_lef_fails(frame):
    text = (CASES / "access_inv_x1_no_a.lef").read_text()
    assert access.unreachable(text, frame) == ["INV_X1 A: in the recipe, missing from the LEF"]


def test_pin_on_metal2_only_fails(frame):
    text = (CASES / "access_inv_x1_a_metal2.lef").read_text()
    assert access.pin_rectangles(text)["INV_X1"]["A"] == []
    assert access.unreachable(text, frame) == ["INV_X1 A: no Metal1 rectangle"]


@pytest.mark.parametrize("case", ["access_inv_x1_a_metal1_first.lef", "access_inv_x1_a_metal2_first.lef"])
def test_reachable_metal2_rectangle_does_not_count(frame, case):
    narrow, wide = (0.62, 4.9, 0.82, 5.2), (0.575, 4.895, 0.865, 5.605)
    assert access.access_points([narrow], frame) == [] and access.access_points([wide], frame)
    text = (CASES / case).read_text()
    assert access.pin_rectangles(text)["INV_X1"]["A"] == [narrow]
    assert access.unreachable(text, frame) == ["INV_X1 A: no Metal1 and Metal2 track crossing holds a Via1"]


def test_pin_missing_from_the_recipe_fails(frame):
    text = (CASES / "access_inv_x1_extra_pin.lef").read_text()
    assert access.access_points(access.pin_rectangles(text)["INV_X1"]["B"], frame)
    assert access.unreachable(text, frame) == ["INV_X1 B: in the LEF, not a pin of the recipe"]


def test_macro_without_a_recipe_fails(frame):
    text = "MACRO PROBE\n  PIN A\n    PORT\n      LAYER Metal1 ;\n        RECT 0.575 4.895 0.865 5.605 ;\n    END\n  END A\nEND PROBE\n"
    faults = access.unreachable(text, frame)
    assert len(faults) == 1 and faults[0].startswith("PROBE: no recipe for cell PROBE")


def test_physical_cell_with_a_signal_pin_fails(frame):
    text = (ROOT / "lef" / "TAP.lef").read_text().replace("  PIN VDD\n", "  PIN Y\n    PORT\n      LAYER Metal1 ;\n"
                                                           "        RECT 0.575 4.895 0.865 5.605 ;\n    END\n  END Y\n  PIN VDD\n")
    assert access.unreachable(text, frame) == ["TAP Y: in the LEF, not a pin of the recipe"]


def test_obstruction_is_not_a_pin(frame):
    text = "MACRO PROBE\n  OBS\n    LAYER Metal1 ;\n      RECT 0 0 1 1 ;\n  END\nEND PROBE\n"
    assert access.pin_rectangles(text) == {"PROBE": {}}


@pytest.mark.parametrize("text", [
    "",
    "PIN A\n  RECT 0 0 1 1 ;\n",
    "MACRO PROBE\n  PIN A\n    LAYER Metal1 ;\n    RECT 0 0 one 1 ;\n  END A\nEND PROBE\n",
    "MACRO PROBE\n  PIN A\n    LAYER Metal1 ;\n    RECT 1 0 0 1 ;\n  END A\nEND PROBE\n",
    "MACRO PROBE\n  PIN A\n    LAYER Metal2 ;\n    RECT 1 0 0 1 ;\n  END A\nEND PROBE\n",
    "MACRO PROBE\n  PIN A\n    PORT\n      RECT 0 0 1 1 ;\n    END\n  END A\nEND PROBE\n",
    "MACRO PROBE\n  PIN A\n    PORT\n      LAYER Metal1 ;\n      RECT 0 0 1 1 ;\n    END\n    PORT\n      RECT 0 0 1 1 ;\n    END\n  END A\nEND PROBE\n",
    "MACRO PROBE\n  PIN A\n    PORT\n      LAYER Metal1\n      RECT 0 0 1 1 ;\n    END\n  END A\nEND PROBE\n",
    "MACRO PROBE\n  PIN A\n    PORT\n      LAYER Metal1 ;\n      POLYGON 0 0 1 0 1 1 ;\n    END\n  END A\nEND PROBE\n",
    "MACRO PROBE\n  PIN A\n    PORT\n      LAYER Metal1 ;\n      RECT 0 0 1 1 ;\n    END\nEND PROBE\n",
    "MACRO PROBE\n  PIN A\n  END A\n  PIN A\n  END A\nEND PROBE\n",
], ids=["empty", "no macro", "unread number", "empty rectangle", "empty rectangle on Metal2",
        "rectangle before its layer", "second port without a layer", "layer without semicolon", "polygon", "pin not closed", "pin twice"])
def test_garbled_lef_fails(text):
    with pytest.raises(ValueError):
        access.pin_rectangles(text)
