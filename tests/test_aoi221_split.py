import math
from pathlib import Path

import klayout.db as db
import pytest

from hitox import access, build, euler, network, template
from hitox.layers import layer
from hitox.layout import DRAWN, needed_width, strip_nets

ROOT = Path(__file__).resolve().parent.parent
EXPRESSION = "A*B + C*D + E"
SIGNALS = ("A", "B", "C", "D", "E", "Y")


@pytest.fixture(scope="module")
def frame():
    return template.load()


@pytest.fixture(scope="module")
def recipe():
    return build.recipe("AOI221_SPLIT_X1")


@pytest.fixture(scope="module")
def layout(frame, recipe, tmp_path_factory):
    path = tmp_path_factory.mktemp("split") / "AOI221_SPLIT_X1.gds"
    recipe.draw(frame).write(path)
    drawn = db.Layout()
    drawn.read(str(path))
    return drawn


def region(drawn, name):
    index = drawn.find_layer(*layer(name))
    assert index is not None, f"no {name} in the drawn cell"
    return db.Region(drawn.top_cell().begin_shapes_rec(index)).merged()


def band(zone):
    return db.Region(db.Box(-10**6, round(zone.low * 1000), 10**6, round(zone.high * 1000)))


# devices

def test_devices_split_e_in_both_networks(frame, recipe):
    assert recipe.MODE == "free" and recipe.SPLIT == ("E",)
    drawn = {device.name: (device.kind, device.gate, frozenset((device.drain, device.source)), device.width)
             for device in recipe.devices(frame)}
    assert drawn == {
        "MNA": ("n", "A", frozenset({"Y", "n1"}), 0.60), "MNB": ("n", "B", frozenset({"n1", "VSS"}), 0.60),
        "MNC": ("n", "C", frozenset({"Y", "n2"}), 0.60), "MND": ("n", "D", frozenset({"n2", "VSS"}), 0.60),
        "MNE1": ("n", "E", frozenset({"Y", "VSS"}), 0.30), "MNE2": ("n", "E", frozenset({"Y", "VSS"}), 0.30),
        "MPA": ("p", "A", frozenset({"VDD", "p1"}), 3.08), "MPB": ("p", "B", frozenset({"VDD", "p1"}), 3.08),
        "MPE1": ("p", "E", frozenset({"p1", "p2"}), 1.54), "MPE2": ("p", "E", frozenset({"p1", "p2"}), 1.54),
        "MPC": ("p", "C", frozenset({"p2", "Y"}), 3.08), "MPD": ("p", "D", frozenset({"p2", "Y"}), 3.08),
    }


def test_fingers_are_within_the_model_range(frame, recipe):
    low, high = frame.devices["width_min"], frame.devices["width_max"]
    pull_down, pull_up = recipe.networks(frame)
    counts = {(pull.kind, transistor.gate): transistor.fingers for pull in (pull_down, pull_up) for transistor in pull}
    assert counts == {(kind, gate): 1 for kind in "np" for gate in ("A", "B", "C", "D", "E1", "E2")}
    for pull in (pull_down, pull_up):
        for name, width in network.finger_widths(pull).items():
            assert low <= width <= high, name


def test_schematic_is_written_from_the_topology():
    lines = [line.split() for line in (ROOT / "cdl" / "AOI221_SPLIT_X1.cdl").read_text().splitlines()]
    assert ["A", "B", "C", "D", "E", "Y", "VDD", "VSS"] == next(words[2:] for words in lines
                                                                if words[0] == ".SUBCKT")
    halves = [words for words in lines if words[0].startswith("XMNE") or words[0].startswith("XMPE")]
    assert [words[2] for words in halves] == ["E"] * 4


# order and breaks

def test_order_is_the_tools_first_in_the_free_mode(recipe):
    best = recipe.arrangement()
    assert best.breaks == 0
    assert best.order == recipe.ORDER == ("A", "E1", "D", "C", "E2", "B")
    for kind in ("n", "p"):
        assert strip_nets(best.columns, kind) == recipe.PLANNED[kind]


def test_recipe_stops_on_another_first_order(monkeypatch):
    fresh = build.recipe("AOI221_SPLIT_X1")
    other = euler.Result(0, (euler.Ranked(tuple(reversed(fresh.ORDER)), 0, 0, 0, None, None, ()),))
    monkeypatch.setattr(euler, "search", lambda *args, **kwargs: other)
    with pytest.raises(ValueError, match="ranks B E2 C D E1 A first"):
        fresh.arrangement()


def test_neither_strip_has_a_break(frame, layout):
    columns = sorted(polygon.bbox().center().x for polygon in region(layout, "GatPoly").each())
    assert len(columns) == 6
    for zone in (frame.n_gates, frame.p_activ):
        islands = list((region(layout, "Activ") & band(zone)).each())
        assert len(islands) == 1
        strip = islands[0].bbox()
        assert strip.left < columns[0] and columns[-1] < strip.right


def test_width_is_the_least_whole_number_of_sites(frame, recipe, layout):
    columns = recipe.arrangement().columns
    width = needed_width(frame, columns)
    assert width == pytest.approx(5.49)
    assert recipe.SITES == math.ceil(width / frame.pitch - 1e-9) == 12


# pins

def test_every_signal_pin_has_an_access_point(frame):
    pins = access.pin_rectangles((ROOT / "lef" / "AOI221_SPLIT_X1.lef").read_text())["AOI221_SPLIT_X1"]
    assert sorted(name for name in pins if name not in ("VDD", "VSS")) == sorted(SIGNALS)
    for name in SIGNALS:
        assert access.access_points(pins[name], frame), name


def test_no_metal_above_metal1(layout):
    used = {(layout.get_info(index).layer, layout.get_info(index).datatype) for index in layout.layer_indexes()
            if not layout.top_cell().begin_shapes_rec(index).at_end()}
    assert used == {layer(name) for name in DRAWN if name not in ("Via1", "Metal2")}


@pytest.mark.parametrize("case, old, new, message", [
    (1, "NROW    n.YnSnm", "NROW    n.Ynnnm", "node 2 of the n strip is VSS, the wiring has n1"),
    (2, "PROW    ......Y", "PROW    ....Y.Y", "node 2 of the p strip is p2, the wiring has Y"),
])
def test_wiring_that_misses_a_strip_node_stops_the_recipe(frame, recipe, monkeypatch, case, old, new, message):
    fresh = build.recipe("AOI221_SPLIT_X1")
    assert old in fresh.WIRING
    monkeypatch.setattr(fresh, "NAME", f"AOI221_SPLIT_X1_CASE{case}")
    monkeypatch.setattr(fresh, "WIRING", fresh.WIRING.replace(old, new))
    monkeypatch.setattr(fresh, "arrangement", recipe.arrangement)
    with pytest.raises(ValueError, match=message):
        fresh.draw(frame)


def test_e_halves_stand_at_the_top_of_the_p_zone(frame, layout):
    channels = region(layout, "GatPoly") & region(layout, "Activ") & band(frame.p_activ)
    halves = [polygon.bbox() for polygon in channels.each() if polygon.bbox().height() == 1540]
    assert len(halves) == 2
    assert all((box.bottom, box.top) == (4260, 5800) for box in halves)


def test_p1_and_p2_are_contacted_above_the_vdd_rail(frame, layout):
    # two p1 nodes of four contacts, two p2 nodes of two, between the rail and the gate contacts
    above = region(layout, "Cont") & db.Region(db.Box(-10**6, round(frame.vdd_rail.high * 1000),
                                                      10**6, round(frame.p_activ.high * 1000)))
    assert above.count() == 12
