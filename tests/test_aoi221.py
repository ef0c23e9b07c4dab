import math
from pathlib import Path

import klayout.db as db
import pytest

from hitox import access, build, euler, network, template
from hitox.layers import layer
from hitox.layout import needed_width, raised_n_low, under_strap

ROOT = Path(__file__).resolve().parent.parent
EXPRESSION = "A*B + C*D + E"
SIGNALS = ("A", "B", "C", "D", "E", "Y")


@pytest.fixture(scope="module")
def frame():
    return template.load()


@pytest.fixture(scope="module")
def recipe():
    return build.recipe("AOI221_X1")


@pytest.fixture(scope="module")
def best():
    return euler.search(EXPRESSION, "chapter", fold=1).best


@pytest.fixture(scope="module")
def layout(frame, recipe, tmp_path_factory):
    path = tmp_path_factory.mktemp("aoi221") / "AOI221_X1.gds"
    recipe.draw(frame).write(path)
    drawn = db.Layout()
    drawn.read(str(path))
    return drawn


def region(drawn, name):
    index = drawn.find_layer(*layer(name))
    assert index is not None, f"no {name} in the drawn AOI221_X1"
    return db.Region(drawn.top_cell().begin_shapes_rec(index)).merged()


def band(zone):
    """A box across the whole cell over one zone's y span, in database units."""
    return db.Region(db.Box(-10**6, round(zone.low * 1000), 10**6, round(zone.high * 1000)))


# devices

def test_devices_follow_the_chapter_networks(frame, recipe):
    assert recipe.MODE == "chapter"
    expected = {}
    for pull in network.networks(EXPRESSION, "chapter")[0]:
        bulk = "VSS" if pull.kind == "n" else "VDD"
        for transistor in network.size(pull, frame.unit, frame.mu):
            expected[transistor.name] = (pull.kind, transistor.gate, frozenset(transistor.nodes), bulk,
                                         transistor.width)
    drawn = {device.name: (device.kind, device.gate, frozenset((device.drain, device.source)), device.bulk,
                           device.width) for device in recipe.devices(frame)}
    assert drawn == expected


def test_fingers_are_within_the_model_range(frame, recipe):
    low, high = frame.devices["width_min"], frame.devices["width_max"]
    pull_down, pull_up = recipe.networks(frame)
    counts = {(pull.kind, transistor.gate): transistor.fingers for pull in (pull_down, pull_up) for transistor in pull}
    assert counts == {**{("p", gate): 1 for gate in "ABCDE"}, **{("n", gate): 1 for gate in "ABCDE"}}
    for pull in (pull_down, pull_up):
        for name, width in network.finger_widths(pull).items():
            assert low <= width <= high, name


# break

def gaps(drawn, zone):
    """Column boundaries at which the Activ of one strip is interrupted between two poly columns."""
    islands = sorted((polygon.bbox() for polygon in (region(drawn, "Activ") & band(zone)).each()),
                     key=lambda bbox: bbox.left)
    columns = sorted(polygon.bbox().center().x for polygon in region(drawn, "GatPoly").each())
    found = []
    for left, right in zip(islands, islands[1:]):
        before = sum(1 for x in columns if x < left.right)
        after = sum(1 for x in columns if x > right.left)
        assert 0 < before and 0 < after, "an island without a gate"
        found.append(before)
    return found, len(columns)


def interruptions(columns, kind):
    found, last = [], None
    for index, column in enumerate(columns):
        finger = getattr(column, kind)
        if finger is not None:
            if last is not None and last != finger[1]:
                found.append(index)
            last = finger[2]
    return found


def test_exactly_one_break_where_the_tool_puts_it(frame, layout, best):
    assert best.order == ("A", "B", "D", "C", "E")
    n_gaps, count = gaps(layout, frame.n_gates)
    p_gaps, _ = gaps(layout, frame.p_activ)
    assert count == len(best.columns) == 5
    assert n_gaps == interruptions(best.columns, "n") == []
    assert p_gaps == interruptions(best.columns, "p") == [2]
    assert best.breaks == 1


def test_every_pull_up_is_one_finger_across_the_vdd_rail(frame, layout):
    fingers = region(layout, "Activ") & band(frame.p_activ)
    rail = frame.vdd_rail
    assert all(polygon.bbox().bottom <= rail.low * 1000 and polygon.bbox().top >= rail.high * 1000
               for polygon in fingers.each())
    tallest = max(polygon.bbox().height() for polygon in fingers.each())
    assert tallest == round(3 * frame.mu * frame.unit / 0.005) * 5


def test_width_is_the_least_whole_number_of_sites(frame, recipe, best):
    width = needed_width(frame, best.columns)
    assert width == pytest.approx(5.17)
    assert recipe.SITES == math.ceil(width / frame.pitch - 1e-9) == 11


# pins

def test_every_signal_pin_has_an_access_point(frame):
    pins = access.pin_rectangles((ROOT / "lef" / "AOI221_X1.lef").read_text())["AOI221_X1"]
    for name in SIGNALS:
        assert access.access_points(pins[name], frame), name


def test_strap_beneath_the_raised_n_strip(frame):
    # M1.e from the VSS rail's top at 0.22, then M1.b and the contact's M1.c1 less its Cnt.c to the strip
    assert under_strap(frame) == (0.44, 0.60)
    assert raised_n_low(frame) == 0.76


def test_p1_is_contacted_above_the_vdd_rail(frame, layout):
    # two p1 nodes of four contacts between the rail and the gate contacts, nothing else there
    above = region(layout, "Cont") & db.Region(db.Box(-10**6, round(frame.vdd_rail.high * 1000),
                                                      10**6, round(frame.p_activ.high * 1000)))
    assert above.count() == 8
