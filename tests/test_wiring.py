import itertools

import pytest

from hitox import template
from hitox.layout import Drawing, contact_centres, wiring

XS = [1.0, 1.415, 1.83, 2.245]
SPANS = {"HIGH": (2.0, 2.16), "LOW": (1.0, 1.16)}
ROWS = {"ROW": 1.5}
NETS = {"a": "n1", "b": "n2", "S": None}


@pytest.fixture(scope="module")
def frame():
    return template.load()


NUMBERS = itertools.count()


class Recorder(Drawing):
    def __init__(self, frame):
        super().__init__(frame, f"WIRING_CASE_{next(NUMBERS)}", 6)
        self.boxes = []

    def rect(self, name, x0, y0, x1, y1):
        box = super().rect(name, x0, y0, x1, y1)
        self.boxes.append((name, box))
        return box


def drawn(frame, picture):
    cell = Recorder(frame)
    points, runs = wiring(cell, picture, NETS, XS, SPANS, ROWS)
    return cell, points, runs


def test_runs_along_and_across_levels(frame):
    cell, points, runs = drawn(frame, """
HIGH  aaa.
ROW   a.aS
LOW   a.a.
""")
    assert points[(0, 2)] == "n1" and (3, 1) not in points
    [(name, box)] = runs["n1"]
    assert name == "HIGH" and (box.x0, box.x1, box.y0, box.y1) == (0.92, 1.91, 2.0, 2.16)
    assert {name for name, _ in cell.boxes} == {"Metal1"}
    columns = sorted((box.x0, box.y0, box.y1) for _, box in cell.boxes if box.x1 - box.x0 < 0.2)
    assert columns == [(0.92, 1.0, 2.16), (1.75, 1.0, 2.16)]


def test_a_net_in_two_pieces_fails(frame):
    with pytest.raises(ValueError, match="n1 is in more than one piece"):
        drawn(frame, """
HIGH  aa.a
ROW   ....
LOW   ....
""")


def test_a_strip_row_joins_nothing_along_it(frame):
    with pytest.raises(ValueError, match="n2 is in more than one piece"):
        drawn(frame, """
HIGH  ....
ROW   bb..
LOW   ....
""")


@pytest.mark.parametrize("picture, message", [
    ("HIGH  aaa\nROW   ....\nLOW   ....", "HIGH holds 3 points, not 4"),
    ("HIGH  aaaaa\nROW   ....\nLOW   ....", "HIGH holds 5 points, not 4"),
    ("HIGH  aa?.\nROW   ....\nLOW   ....", "unknown point '?'"),
    ("MIDDLE  aa..\nROW   ....\nLOW   ....", "MIDDLE has no height"),
    ("HIGH  aa..\nROW\nLOW   ....", "a level name and its points"),
    ("", "holds no level"),
])
def test_garbled_pictures_fail(frame, picture, message):
    with pytest.raises(ValueError, match=message):
        drawn(frame, picture)


# contact columns

def test_contact_column_keeps_cnt_b_where_its_centre_falls_between_grid_points(frame):
    # 3.395 to 4.08 centres the pair at 3.5675 and 3.9075, half a grid step off
    centres = contact_centres(3.395, 4.08, frame)
    assert centres == [3.57, 3.91]
    assert round(centres[1] - centres[0] - frame.rule("cnt_a"), 6) >= frame.rule("cnt_b")
    assert centres[0] - frame.rule("cnt_a") / 2 >= 3.395 + frame.rule("cnt_c") - 1e-9
    assert centres[1] + frame.rule("cnt_a") / 2 <= 4.08 - frame.rule("cnt_c") + 1e-9


def test_contact_column_needs_room_for_one_contact(frame):
    assert contact_centres(0.0, 0.30, frame) == [0.15]
    with pytest.raises(ValueError):
        contact_centres(0.0, 0.295, frame)
