import math
from pathlib import Path

import klayout.db as db
import pytest

from hitox import access, build, euler, liberty, network, template
from hitox.layers import layer
from hitox.layout import needed_width

ROOT = Path(__file__).resolve().parent.parent
NAME = "AOI221_NAND_X1"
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
    path = tmp_path_factory.mktemp("nand") / f"{NAME}.gds"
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


# stages and sizes

def test_stages_follow_the_function(frame, recipe):
    found = {device.name: (device.kind, device.gate, frozenset((device.drain, device.source)))
             for device in recipe.devices(frame)}
    assert found == {
        "MNAB_A": ("n", "A", frozenset({"ab_y", "ab_n1"})), "MNAB_B": ("n", "B", frozenset({"ab_n1", "VSS"})),
        "MPAB_A": ("p", "A", frozenset({"VDD", "ab_y"})), "MPAB_B": ("p", "B", frozenset({"VDD", "ab_y"})),
        "MNCD_C": ("n", "C", frozenset({"cd_y", "cd_n1"})), "MNCD_D": ("n", "D", frozenset({"cd_n1", "VSS"})),
        "MPCD_C": ("p", "C", frozenset({"VDD", "cd_y"})), "MPCD_D": ("p", "D", frozenset({"VDD", "cd_y"})),
        "MNE_E": ("n", "E", frozenset({"e_y", "VSS"})), "MPE_E": ("p", "E", frozenset({"VDD", "e_y"})),
        "MNSUM_AB": ("n", "ab_y", frozenset({"sum_y", "sum_n1"})),
        "MNSUM_CD": ("n", "cd_y", frozenset({"sum_n1", "sum_n2"})),
        "MNSUM_E": ("n", "e_y", frozenset({"sum_n2", "VSS"})),
        "MPSUM_AB": ("p", "ab_y", frozenset({"VDD", "sum_y"})), "MPSUM_CD": ("p", "cd_y", frozenset({"VDD", "sum_y"})),
        "MPSUM_E": ("p", "e_y", frozenset({"VDD", "sum_y"})),
        "MNOUT_SUM": ("n", "sum_y", frozenset({"Y", "VSS"})), "MPOUT_SUM": ("p", "sum_y", frozenset({"VDD", "Y"})),
    }


def test_each_stage_follows_the_chapter_rule_at_its_scale(frame, recipe):
    scales = recipe.effort(frame.mu)["scales"]
    for stage in recipe.STAGES:
        series = network.longest(network.parse(stage.expression))
        for pull in recipe.stage_networks(stage, frame):
            for transistor in pull:
                rule = (series if pull.kind == "n" else frame.mu) * frame.unit * scales[stage.name]
                finger = template.snap(template.snap(rule) / stage.fold)
                assert transistor.width == pytest.approx(stage.fold * finger), transistor.name
                assert abs(transistor.width - rule) <= (stage.fold + 1) * 0.0025 + 1e-9, transistor.name


def test_every_finger_is_within_the_model_range(frame, recipe):
    low, high = frame.devices["width_min"], frame.devices["width_max"]
    for pull in recipe.networks(frame):
        for name, width in network.finger_widths(pull).items():
            assert low <= width <= high, name


def test_logical_effort_against_a_hand_calculation(recipe):
    # mu = 3.422 and a NAND2 of scale 1.58: g = 6.422 / 4.422 for the NAND3, F = g * 4 / 1.58
    sized = recipe.effort(3.422)
    assert recipe.FIRST["ab"] == 1.58
    assert sized["path"] == pytest.approx(3.6767, rel=1e-4)
    assert sized["stage"] == pytest.approx(1.5434, rel=1e-4)
    assert sized["scales"]["out"] == pytest.approx(2.5916, rel=1e-4)
    assert sized["scales"]["sum"] == pytest.approx(1.6792, rel=1e-4)
    assert sized["delay"] == pytest.approx(10.6303, rel=1e-4)


def test_every_stage_effort_is_the_cube_root_of_the_path_effort(frame, recipe):
    sized = recipe.effort(frame.mu)
    efforts = [sized["g"][name] * sized["h"][name] for name in ("ab", "sum", "out")]
    assert efforts == pytest.approx([sized["path"] ** (1 / 3)] * 3)
    assert math.prod(efforts) == pytest.approx(sized["path"])
    assert sized["g"]["ab"] == pytest.approx((2 + frame.mu) / (1 + frame.mu))
    assert sized["g"]["sum"] == pytest.approx((3 + frame.mu) / (1 + frame.mu))


def test_nand3_stack_follows_the_arrival_of_its_inputs(frame, recipe):
    sized = recipe.effort(frame.mu)
    arrival = {name: sized["g"][name] * sized["h"][name] + sized["parasitic"][name] for name in ("ab", "cd", "e")}
    latest_first = [f"{name}_y" for name in sorted(arrival, key=arrival.get, reverse=True)]
    stage = next(stage for stage in recipe.STAGES if stage.name == "sum")
    pull_down = recipe.stage_networks(stage, frame)[0]
    node, stack = "sum_y", []
    while node != "VSS":
        [transistor] = [transistor for transistor in pull_down if transistor.nodes[0] == node]
        stack.append(transistor.gate)
        node = transistor.nodes[1]
    assert stack == latest_first == ["ab_y", "cd_y", "e_y"]


# order of each stage

def test_each_stage_order_is_ranked_first(recipe):
    for stage in recipe.STAGES:
        result = euler.search(stage.expression, recipe.MODE, fold=stage.fold)
        first = result.best
        chosen = next(ranked for ranked in result.orders if ranked.order == tuple(stage.order))
        assert (chosen.breaks, chosen.output_contacts, chosen.late) == (
            first.breaks, first.output_contacts, first.late), stage.name


def test_an_order_not_ranked_first_stops_the_recipe(recipe, monkeypatch):
    stages = tuple(stage if stage.name != "ab" else type(stage)(stage.name, stage.expression, stage.inputs,
                                                                 stage.fold, "ABBA")
                   for stage in recipe.STAGES)
    monkeypatch.setattr(recipe, "STAGES", stages)
    recipe.arrangement.cache_clear()
    try:
        with pytest.raises(ValueError, match="does not rank ab's order ABBA first"):
            recipe.arrangement("ab")
    finally:
        recipe.arrangement.cache_clear()


# layout

def test_width_is_the_least_whole_number_of_sites(frame, recipe):
    needed = needed_width(frame, recipe.columns(frame))
    assert recipe.SITES == math.ceil(needed / frame.pitch - 1e-9)


def test_diffusion_breaks_where_the_stages_meet(frame, layout):
    activ = shapes(layout, "Activ")
    for zone in (frame.n_gates, frame.p_activ):
        strip = activ & db.Region(db.Box(-10**6, um(zone.low), 10**6, um(zone.high)))
        assert strip.count() == 4, zone


def test_metal2_climbs_on_two_tracks_past_the_vdd_rail(frame, layout):
    metal2 = shapes(layout, "Metal2")
    vias = shapes(layout, "Via1")
    assert metal2.count() == 2 and vias.count() == 4
    pitch, offset = frame.tracks["metal2_pitch"], frame.tracks["metal2_offset"]
    rail = frame.vdd_rail
    for polygon in metal2.each():
        box = polygon.bbox()
        centre = (box.left + box.right) / 2000
        assert (centre - offset) / pitch == pytest.approx(round((centre - offset) / pitch))
        assert box.bottom < um(rail.low) and box.top > um(rail.high)
        assert (vias & db.Region(box)).count() == 2


def test_lef_declares_the_metal2_as_obstruction():
    text = (ROOT / "lef" / f"{NAME}.lef").read_text()
    assert access.obstructions(text)[NAME] == [(14.54, 1.945, 14.74, 5.605), (17.42, 2.285, 17.62, 6.025)]


def test_every_signal_pin_has_an_access_point_clear_of_the_metal2(frame):
    text = (ROOT / "lef" / f"{NAME}.lef").read_text()
    pins = access.pin_rectangles(text)[NAME]
    obstacles = access.obstructions(text)[NAME]
    assert sorted(name for name in pins if name not in ("VDD", "VSS")) == sorted(SIGNALS)
    counts = {name: len(access.access_points(pins[name], frame, obstacles)) for name in SIGNALS}
    assert counts == {"A": 2, "B": 4, "C": 2, "D": 1, "E": 2, "Y": 2}
    # the Metal2 of e_y runs between the two gates of E
    assert len(access.access_points(pins["E"], frame)) == 3


# pin capacitance against AOI221_X1

def test_every_pin_matches_the_single_stage_cell_within_5_percent():
    rows, outside = liberty.matched(liberty.read(TYPICAL), NAME, "AOI221_X1", 0.05)
    assert [row[0] for row in rows] == ["A", "B", "C", "D", "E"]
    assert outside == []


def test_drive_for_the_step_limit_is_the_output_inverter(frame, recipe):
    assert recipe.DRIVE == pytest.approx(recipe.effort(frame.mu)["scales"]["out"], abs=0.05)
    assert recipe.INNER_STAGES is True


def test_gates_are_contacted_on_the_first_track_clear_of_the_vdd_rail(frame, layout):
    # M1.e above the rail's top at 4.00 puts the contacts' Metal1 at 4.49, so the track at 4.62
    contacts = shapes(layout, "Cont") & db.Region(db.Box(-10**6, um(frame.vdd_rail.high + 0.18), 10**6, um(frame.height)))
    assert {polygon.bbox().center().y for polygon in contacts.each()} == {4620}


def test_a_taller_pull_up_under_the_gate_contacts_stops_the_recipe(frame, monkeypatch):
    fresh = build.recipe(NAME)
    effort = fresh.effort
    monkeypatch.setattr(fresh, "NAME", f"{NAME}_TALL_CASE")

    def taller(mu):
        found = effort(mu)
        # an output inverter of 3.3 units draws pull-up fingers of 1.69, ending at 4.41
        found["scales"] = {**found["scales"], "out": 3.3}
        return found

    monkeypatch.setattr(fresh, "effort", taller)
    with pytest.raises(ValueError, match="within Cnt.e of a pull-up finger"):
        fresh.draw(frame)
