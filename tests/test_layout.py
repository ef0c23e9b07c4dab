import itertools

import pytest

from hitox import euler, template
from hitox.layout import (Box, Drawing, above_rail, input_pin, lengthened, source_limit, spacing, strip,
                          track_tab)

NUMBERS = itertools.count()


@pytest.fixture(scope="module")
def frame():
    return template.load()


class Recorder(Drawing):
    def __init__(self, frame, sites=8):
        super().__init__(frame, f"LAYOUT_CASE_{next(NUMBERS)}", sites)
        self.boxes = []

    def rect(self, name, x0, y0, x1, y1):
        box = super().rect(name, x0, y0, x1, y1)
        self.boxes.append((name, box))
        return box


def column(gate, left, right):
    return euler.Column(gate=gate, p=None, n=(f"MN{gate}", left, right))


def activ(cell):
    return [box for name, box in cell.boxes if name == "Activ"]


# heights of the VDD rail's neighbours

def test_source_contacts_stay_under_the_rail(frame):
    # contacts end M1.c1 inside the rail's top, with their Cnt.c
    assert source_limit(frame) == 4.02


def test_drains_above_the_rail_keep_m1_b(frame):
    # the rail's top at 4.00, M1.b and M1.c1 above it, less Cnt.c
    assert above_rail(frame) == 4.16


# strips of fingers of different heights

def neighbours(frame, gates, spans):
    """Two columns at the nMOS pitch sharing n1, drawn over the given spans: the cell, centres and nodes."""
    cell = Recorder(frame)
    columns = [column(gates[0], "Y", "n1"), column(gates[1], "n1", "VSS")]
    _, _, steps = spacing(frame, columns)
    centres = [1.0, 1.0 + steps[0]]
    return cell, centres, strip(cell, columns, centres, steps, "n", spans)


def test_shared_node_takes_the_span_both_fingers_cover(frame):
    cell, centres, nodes = neighbours(frame, "AE", [(0.58, 1.18), (0.58, 0.88)])
    assert [(net, low, high) for _, net, low, high in nodes] == [("Y", 0.58, 1.18), ("n1", 0.58, 0.88),
                                                                ("VSS", 0.58, 0.88)]
    # the taller finger's Activ above the shorter one ends Gat.d from the other's poly
    upper = [box for box in activ(cell) if box.y0 == pytest.approx(0.88)]
    poly_left = centres[1] - frame.devices["length_n"] / 2
    assert len(upper) == 1 and upper[0].x1 == pytest.approx(poly_left - frame.rule("gat_d"))


def test_shorter_finger_above_keeps_gat_d_below(frame):
    cell, centres, nodes = neighbours(frame, "EA", [(0.88, 1.18), (0.58, 1.18)])
    assert nodes[1][2:] == (0.88, 1.18)
    lower = [box for box in activ(cell) if box.y1 == pytest.approx(0.88)]
    poly_right = centres[0] + frame.devices["length_n"] / 2
    assert len(lower) == 1 and lower[0].x0 == pytest.approx(poly_right + frame.rule("gat_d"))


@pytest.mark.parametrize("right, bridged", [("VSS", True), ("n2", False)])
def test_widened_step_is_bridged_only_on_a_shared_net(frame, right, bridged):
    cell = Recorder(frame)
    columns = [column("B", "n1", "VSS"), column("D", right, "n2")]
    offset, end, _ = spacing(frame, columns)
    steps = [round(2 * (offset + end) + frame.rule("act_b"), 6)]
    centres = [1.0, 1.0 + steps[0]]
    strip(cell, columns, centres, steps, "n", [(0.58, 1.18), (0.58, 1.18)])
    gap = [box for box in activ(cell) if box.x0 > centres[0] and box.x1 < centres[1]]
    assert len(gap) == (1 if bridged else 0)
    if bridged:
        assert gap[0].x1 - gap[0].x0 == pytest.approx(frame.rule("act_b"))


def test_strip_leaves_columns_without_a_finger(frame):
    cell = Recorder(frame)
    columns = [column("A", "Y", "n1"), euler.Column(gate="E", p=None, n=None)]
    offset, _, steps = spacing(frame, columns)
    nodes = strip(cell, columns, [1.0, 1.0 + steps[0]], steps, "n", [(0.58, 1.18), (0.58, 1.18)])
    assert [net for _, net, _, _ in nodes] == ["Y", "n1"]


# Metal1 area

@pytest.mark.parametrize("width, height", [(0.16, 0.565), (0.29, 0.315)])
def test_lengthened_metal_reaches_m1_d_by_the_least_step(frame, width, height):
    metal = lengthened(frame, Box(0, 1.0, width, 1.1))
    assert metal.y1 - metal.y0 == pytest.approx(height)
    assert width * (height - 0.005) < frame.rule("m1_d") <= width * height + 1e-12


def test_pin_lengthened_downward_keeps_its_top(frame):
    # 0.29 wide needs 0.315, so the pin of SPLIT's C and D reaches down from 6.405 to 6.09
    metal = lengthened(frame, Box(2.32, 6.13, 2.61, 6.405), "down")
    assert (metal.y0, metal.y1) == (6.09, 6.405)


def test_pad_lengthened_to_both_sides_keeps_its_centre(frame):
    # a contact's pad 0.16 high needs 0.5625, so 0.285 to each side of its centre
    metal = lengthened(frame, Box(6.06, 5.81, 6.32, 5.97), "sides")
    assert (metal.x0, metal.x1) == (5.905, 6.475)
    assert (metal.y0, metal.y1) == (5.81, 5.97)


def test_unknown_direction_fails(frame):
    with pytest.raises(ValueError, match="toward 'left'"):
        lengthened(frame, Box(0, 1.0, 0.16, 1.1), "left")


@pytest.mark.parametrize("toward", ["up", "down"])
def test_long_metal_is_left_as_it_is(frame, toward):
    assert lengthened(frame, Box(0, 1.0, 0.16, 2.0), toward) == Box(0, 1.0, 0.16, 2.0)


# pins reaching a Metal2 track

def test_pin_on_a_metal2_track_needs_no_tab(frame):
    pin = input_pin(frame, 0.72, 6.26)
    assert pin == Box(0.575, 6.155, 0.865, 6.865)
    assert track_tab(frame, pin, 6.72) is None


@pytest.mark.parametrize("x, track, side", [(1.555, 1.68, 1), (3.725, 3.60, -1), (0.805, 0.72, -1)])
def test_pin_off_the_tracks_widens_to_the_nearest(frame, x, track, side):
    pin = input_pin(frame, x, 6.26)
    widened = track_tab(frame, pin, 6.72)
    across = frame.rule("v1_a") / 2 + frame.rule("v1_c")
    edge = widened.x1 if side > 0 else widened.x0
    assert edge == pytest.approx(track + side * across)
    assert (widened.y0, widened.y1) == (pin.y0, pin.y1)
    assert track_tab(frame, widened, 6.72) is None


def test_short_pin_widens_by_the_landing_turned(frame):
    # a pin one landing high takes V1.c1 along x
    pin = Box(2.32, 6.195, 2.61, 6.405)
    widened = track_tab(frame, pin, 6.30)
    assert widened.x1 == pytest.approx(2.64 + frame.rule("v1_a") / 2 + frame.rule("v1_c1"))


def test_pin_that_misses_the_track_fails(frame):
    with pytest.raises(ValueError, match="does not span the Metal1 track"):
        track_tab(frame, Box(1.41, 6.155, 1.70, 6.70), 6.72)


def test_widening_past_the_cell_edge_fails(frame):
    cell = Recorder(frame, sites=1)
    with pytest.raises(ValueError, match="outside the cell"):
        cell.reach_track(Box(1.0, 6.155, 1.1, 6.865), 6.72)
