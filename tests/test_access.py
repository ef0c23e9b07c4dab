from pathlib import Path

import pytest

from hitox import access, build, template

ROOT = Path(__file__).resolve().parent.parent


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


def test_every_signal_pin_of_the_library_is_reached(frame):
    for name in build.LIBRARY:
        text = (ROOT / "lef" / f"{name}.lef").read_text()
        assert access.unreachable(text, frame) == [], name


def test_unreached_pin_is_named(frame):
    text = "MACRO PROBE\n  PIN A\n    PORT\n      LAYER Metal1 ;\n        RECT 0.62 4.9 0.82 5.2 ;\n    END\n  END A\nEND PROBE\n"
    assert access.unreachable(text, frame) == ["PROBE A: no Metal1 and Metal2 track crossing holds a Via1"]


def test_obstruction_is_not_a_pin(frame):
    text = "MACRO PROBE\n  OBS\n    LAYER Metal1 ;\n      RECT 0 0 1 1 ;\n  END\nEND PROBE\n"
    assert access.pin_rectangles(text) == {"PROBE": {}}


@pytest.mark.parametrize("text", [
    "",
    "PIN A\n  RECT 0 0 1 1 ;\n",
    "MACRO PROBE\n  PIN A\n    RECT 0 0 one 1 ;\n  END A\nEND PROBE\n",
    "MACRO PROBE\n  PIN A\n    RECT 1 0 0 1 ;\n  END A\nEND PROBE\n",
])
def test_garbled_lef_fails(text):
    with pytest.raises(ValueError):
        access.pin_rectangles(text)
