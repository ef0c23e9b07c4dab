import math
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
    port = "      LAYER Metal1 ;\n        RECT 0.575 6.155 0.865 6.865 ;\n"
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


# Metal2 obstructions
def clearance(frame):
    """Half size of the Via1 landing on Metal2 across and along the track, and the Metal2 spacing."""
    half = frame.rule("v1_a") / 2
    return half + frame.rule("m2_c"), half + frame.rule("m2_c1"), frame.rule("m2_b")


def beside(frame, side, gap, x=0.72, y=5.04):
    """Metal2 rectangle 0.2 deep on one side of the landing of the Via1 at x, y, gap away from it."""
    across, along, _ = clearance(frame)
    near = {"left": x - across - gap, "right": x + across + gap,
            "below": y - along - gap, "above": y + along + gap}[side]
    far = near + (0.2 if side in ("right", "above") else -0.2)
    low, high = sorted((round(near, 6), round(far, 6)))
    if side in ("left", "right"):
        return (low, round(y - 0.1, 6), high, round(y + 0.1, 6))
    return (round(x - 0.1, 6), low, round(x + 0.1, 6), high)


@pytest.mark.parametrize("side", ["left", "right", "below", "above"])
@pytest.mark.parametrize("step, reached", [(-0.005, False), (0, True), (0.005, True)],
                         ids=["inside", "at limit", "outside"])
def test_obstruction_one_grid_step_either_side_of_the_spacing(frame, side, step, reached):
    obstacle = beside(frame, side, clearance(frame)[2] + step)
    assert access.blocked(0.72, 5.04, [obstacle], frame) is not reached
    pin = box(0.72, 5.04, 0.29, 0.29)
    assert access.access_points([pin], frame, [obstacle]) == ([(0.72, 5.04)] if reached else [])


def test_obstruction_at_a_corner_is_measured_diagonally(frame):
    across, along, space = clearance(frame)
    step = math.ceil(space / math.sqrt(2) / 0.005 - 1e-9) * 0.005
    for offset, reached in ((step, True), (step - 0.005, False)):
        x0, y0 = round(0.72 + across + offset, 6), round(5.04 + along + offset, 6)
        obstacle = (x0, y0, x0 + 0.2, y0 + 0.2)
        assert access.blocked(0.72, 5.04, [obstacle], frame) is not reached


def test_obstruction_removes_one_of_two_points(frame):
    pin = (0.575, 4.895, 0.865, 5.605)
    assert access.access_points([pin], frame) == [(0.72, 5.04), (0.72, 5.46)]
    obstacle = beside(frame, "above", clearance(frame)[2] - 0.005, y=5.46)
    assert access.access_points([pin], frame, [obstacle]) == [(0.72, 5.04)]


def with_obstruction(text, macro, layer, rect):
    block = f"  OBS\n    LAYER {layer} ;\n      RECT {' '.join(f'{value:g}' for value in rect)} ;\n  END\n"
    assert text.count(f"END {macro}\n") == 1
    return text.replace(f"END {macro}\n", block + f"END {macro}\n")


# strap between the two crossings of pin A, within spacing of both landings
def test_unreachable_reads_metal2_obstructions(frame):
    text = (ROOT / "lef" / "INV_X1.lef").read_text()
    strap = (0, 6.46, 1.44, 6.56)
    assert access.obstructions(text) == {"INV_X1": []}
    assert access.unreachable(with_obstruction(text, "INV_X1", "Metal1", strap), frame) == []
    blocked = with_obstruction(text, "INV_X1", "Metal2", strap)
    assert access.obstructions(blocked) == {"INV_X1": [strap]}
    assert access.unreachable(blocked, frame) == ["INV_X1 A: no Metal1 and Metal2 track crossing holds a Via1"]


def test_obstruction_of_another_macro_does_not_count(frame):
    tap = with_obstruction((ROOT / "lef" / "TAP.lef").read_text(), "TAP", "Metal2", (0, 0, 1.92, 7.56))
    text = (ROOT / "lef" / "INV_X1.lef").read_text() + tap
    assert access.obstructions(text) == {"INV_X1": [], "TAP": [(0, 0, 1.92, 7.56)]}
    assert access.unreachable(text, frame) == []


def test_obstruction_without_metal2():
    text = ("MACRO PROBE\n  OBS\n    LAYER Metal1 ;\n      RECT 0 0 1 1 ;\n"
            "    LAYER Via1 ;\n      RECT 0.2 0.2 0.39 0.39 ;\n  END\nEND PROBE\n")
    assert access.obstructions(text) == {"PROBE": []}
    assert access.obstructions(text, "Via1") == {"PROBE": [(0.2, 0.2, 0.39, 0.39)]}


@pytest.mark.parametrize("text", [
    "MACRO PROBE\n  OBS\n    LAYER Metal2 ;\n      RECT 0 0 1 ;\n  END\nEND PROBE\n",
    "MACRO PROBE\n  OBS\n      RECT 0 0 1 1 ;\n    LAYER Metal2 ;\n  END\nEND PROBE\n",
    "MACRO PROBE\n  OBS\n    LAYER Metal2 ;\n      RECT 1 0 0 1 ;\n  END\nEND PROBE\n",
    "MACRO PROBE\n  OBS\n    LAYER Metal2\n      RECT 0 0 1 1 ;\n  END\nEND PROBE\n",
    "MACRO PROBE\n  OBS\n    LAYER Metal2 ;\n      POLYGON 0 0 1 0 1 1 ;\n  END\nEND PROBE\n",
    "OBS\n  LAYER Metal2 ;\n    RECT 0 0 1 1 ;\nEND\n",
], ids=["three numbers", "rectangle before its layer", "empty rectangle", "layer without semicolon",
        "polygon", "no macro"])
def test_garbled_obstruction_fails(text):
    with pytest.raises(ValueError):
        access.obstructions(text)
