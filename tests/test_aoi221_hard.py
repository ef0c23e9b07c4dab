import math
from pathlib import Path

import klayout.db as db
import pytest

from hitox import access, build, euler, liberty, template
from hitox.layers import layer
from hitox.layout import strip_nets

ROOT = Path(__file__).resolve().parent.parent
NAME = "AOI221_HARD_X1"
SIGNALS = ("A", "B", "C", "D", "E", "Y")
TYPICAL = ROOT / "lib" / "hitox33_tt_3p30V_25C.lib"


@pytest.fixture(scope="module")
def frame():
    return template.load()


@pytest.fixture(scope="module")
def recipe():
    return build.recipe(NAME)


@pytest.fixture(scope="module")
def layout(frame, recipe, tmp_path_factory):
    path = tmp_path_factory.mktemp("hard") / f"{NAME}.gds"
    recipe.draw(frame).write(path)
    drawn = db.Layout()
    drawn.read(str(path))
    return drawn


def shapes(drawn, name):
    index = drawn.find_layer(*layer(name))
    if index is None:
        return db.Region()
    return db.Region(drawn.top_cell().begin_shapes_rec(index)).merged()


def um(value):
    return round(value * 1000)


# circuit

def test_schematic_is_that_of_aoi221_x1_device_by_device(frame, recipe):
    single = build.recipe("AOI221_X1")
    assert recipe.devices(frame) == single.devices(frame)
    assert (recipe.EXPRESSION, recipe.MODE) == (single.EXPRESSION, single.MODE)


def test_committed_netlists_differ_only_in_the_name():
    hard = (ROOT / "cdl" / f"{NAME}.cdl").read_text().replace(NAME, "CELL").splitlines()
    single = (ROOT / "cdl" / "AOI221_X1.cdl").read_text().replace("AOI221_X1", "CELL").splitlines()
    assert [line for line in hard if line.startswith("X")] == [line for line in single if line.startswith("X")]
    assert len([line for line in hard if line.startswith("X")]) == 10
    assert hard == single


def test_fingers_fit_inside_the_rings(frame, recipe):
    for pull in recipe.networks(frame):
        zone = frame.ring_n_gates if pull.kind == "n" else frame.ring_p_gates
        for transistor in pull:
            finger = template.snap(transistor.width / transistor.fingers)
            assert frame.devices["width_min"] <= finger <= zone.size, transistor.name
            assert finger * transistor.fingers == pytest.approx(transistor.width), transistor.name
    # the taller guarded p zone holds each pull-up in two fingers, but not in one
    assert frame.ring_p_gates.size == pytest.approx(2.15)
    assert 3.08 / 2 <= frame.ring_p_gates.size < 3.08


# order

def test_order_is_the_one_the_tool_ranks_first(recipe):
    columns = recipe.arrangement()
    assert tuple(column.gate for column in columns) == recipe.ORDER
    assert {kind: strip_nets(columns, kind) for kind in ("n", "p")} == recipe.PLANNED


def test_another_first_order_stops_the_recipe(frame, monkeypatch):
    recipe = build.recipe(NAME)
    found = euler.first(recipe.EXPRESSION, recipe.MODE, 2, {("n", "E"): 1})
    monkeypatch.setattr(euler, "first", lambda *args, **options: found)
    with pytest.raises(ValueError, match="ranks"):
        recipe.arrangement()


# layout

def test_width_is_the_least_whole_number_of_sites(frame, recipe, layout):
    box = shapes(layout, "prBoundary.boundary").bbox()
    assert box.width() == um(recipe.SITES * frame.pitch)
    # the rings and columns need 19.68 um, exactly 41 sites
    assert recipe.needed_width(frame) == pytest.approx(19.68)
    assert recipe.SITES == math.ceil(recipe.needed_width(frame) / frame.pitch - 1e-9)


def test_each_ring_is_closed_round_its_devices(layout):
    activ, poly = shapes(layout, "Activ"), shapes(layout, "GatPoly")
    well, implant = shapes(layout, "NWell"), shapes(layout, "pSD")
    channels = activ & poly
    ptap = (activ & implant) - well
    ntap = (activ & well) - implant
    for ties, devices in ((ptap, channels - well), (ntap, channels & well)):
        assert devices.count() > 0
        holes = db.Region()
        for polygon in ties.each():
            for hole in range(polygon.holes()):
                holes.insert(db.Polygon(list(polygon.each_point_hole(hole))))
        assert holes.count() == 1
        assert (devices - holes).is_empty()


def test_every_gate_is_a_straight_bar_inside_one_ring(layout):
    poly = shapes(layout, "GatPoly")
    activ, well, implant = shapes(layout, "Activ"), shapes(layout, "NWell"), shapes(layout, "pSD")
    ties = ((activ & implant) - well) + ((activ & well) - implant)
    assert poly.count() == 20 + 9
    assert all(polygon.is_box() for polygon in poly.each())
    assert (poly & ties).is_empty()
    assert (poly & well).count() == 20 and (poly - well).count() == 9


def test_shared_pull_up_drains_stand_at_the_contact_pitch(frame, recipe):
    columns = recipe.arrangement()
    steps = recipe.Geometry(frame, columns).place(0.77)
    drains = [step for step, left in zip(steps, columns) if left.p[2] in ("p1", "p2", "Y")]
    sources = [step for step, left, right in zip(steps, columns, columns[1:])
               if left.p[2] == "VDD" and right.p[1] == "VDD" and (left.n is None or right.n is None)]
    # a drain contact beside two bars: Gat.d, Cnt.c and the contact, each side
    assert set(drains) == {0.84}
    assert set(sources) == {0.78}


def test_lef_declares_the_metal2_as_obstruction():
    text = (ROOT / "lef" / f"{NAME}.lef").read_text()
    found = access.obstructions(text)[NAME]
    assert len(found) == len(build.recipe(NAME).CLIMBS)


def test_every_signal_pin_has_an_access_point_clear_of_the_metal2(frame):
    text = (ROOT / "lef" / f"{NAME}.lef").read_text()
    pins = access.pin_rectangles(text)[NAME]
    obstacles = access.obstructions(text)[NAME]
    assert sorted(name for name in pins if name not in ("VDD", "VSS")) == sorted(SIGNALS)
    counts = {name: len(access.access_points(pins[name], frame, obstacles)) for name in SIGNALS}
    assert counts == {"A": 4, "B": 3, "C": 1, "D": 4, "E": 7, "Y": 13}


# pins against AOI221_X1

def test_every_pin_carries_more_than_the_same_pin_of_the_plain_cell(recipe):
    rows, _ = liberty.matched(liberty.read(TYPICAL), NAME, recipe.CIRCUIT, 0.05)
    assert [row[0] for row in rows] == ["A", "B", "C", "D", "E"]
    # the same gates, with the wiring of the rings' gate bars, rows and Metal2 on top
    assert all(own > other for _, own, other, _ in rows)


def test_template_budget_plans_the_drawn_fingers(frame, recipe):
    from hitox import plan

    planned = next(cell for cell in plan.planned_cells(frame) if cell.name == NAME)
    drawn = sorted((pull.kind, template.snap(transistor.width / transistor.fingers))
                   for pull in recipe.networks(frame) for transistor in pull for _ in range(transistor.fingers))
    assert sorted((finger.kind, finger.width) for finger in planned.fingers) == drawn
    assert len(drawn) == 29
