from pathlib import Path

import pytest

from hitox import char, spice
from hitox.char import CharError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TIGHT = (".options abstol=1e-18 gmin=1e-18",)


def inverter(netlist=ROOT / "cdl" / "INV_X1.cdl"):
    return char.Cell("INV_X1", "!A", ["A"], "Y", ["A", "Y", "VDD", "VSS"], 10.8864, Path(netlist).resolve())


def aoi221():
    return char.Cell("AOI221_X1", "!(A&B|C&D|E)", list("ABCDE"), "Y", list("ABCDEY") + ["VDD", "VSS"], 1.0)


def arc(cell, points, folder, options=(), pin="A", side=None):
    task = char.Task("arc", cell, char.CORNERS["tt"], Path(folder), pin, side or {}, points, options)
    return char.run_task(task)


# functions and arcs

@pytest.mark.parametrize("function, levels, value", [
    ("!A", {"A": 0}, True),
    ("!A", {"A": 1}, False),
    ("!(A&B|C&D|E)", {"A": 1, "B": 1, "C": 0, "D": 0, "E": 0}, False),
    ("!(A&B|C&D|E)", {"A": 1, "B": 0, "C": 0, "D": 1, "E": 0}, True),
    ("0", {}, False),
    ("1", {}, True),
])
def test_function_values(function, levels, value):
    assert char.evaluate(function, levels) is value


@pytest.mark.parametrize("function", ["!A$", "!(A&Q)", "import os"])
def test_garbled_function_fails(function):
    with pytest.raises(CharError):
        char.evaluate(function, {"A": 1})


def test_aoi221_sensitising_side_states():
    arcs = aoi221().arcs()
    by_pin = {pin: [side for arc_pin, side, _ in arcs if arc_pin == pin] for pin in "ABCDE"}
    assert {pin: len(sides) for pin, sides in by_pin.items()} == {"A": 3, "B": 3, "C": 3, "D": 3, "E": 9}
    assert all(side["B"] == 1 and side["E"] == 0 and not (side["C"] and side["D"]) for side in by_pin["A"])
    assert {sense for _, _, sense in arcs} == {"negative_unate"}


def test_when_and_state_names():
    assert char.when({"B": 1, "C": 0}) == "B&!C"
    assert char.state_name({"B": 1, "C": 0}) == "B1_C0"
    assert char.state_name({}) == "alone"


# picking the slowest and the greatest

def edge(delay, transition=0.1, charge=1e-15):
    return {"delay": delay, "transition": transition, "energy": 0.0, "input_charge": charge}


@pytest.mark.parametrize("order", [0, 1])
def test_default_arc_takes_the_slowest_state_with_its_transition(order):
    fast = {"rise": edge(0.10, 0.30), "fall": edge(0.20, 0.25)}
    slow = {"rise": edge(0.15, 0.20), "fall": edge(0.12, 0.40)}
    entries = [fast, slow] if order == 0 else [slow, fast]
    merged = char.slowest(entries)
    assert merged["rise"] == slow["rise"]
    assert merged["fall"] == fast["fall"]


@pytest.mark.parametrize("order", [0, 1])
def test_pin_capacitance_takes_the_greatest_state(order):
    small = ({"rise": edge(0.1, charge=3.0e-15), "fall": edge(0.1, charge=2.0e-15)},)
    large = ({"rise": edge(0.1, charge=3.3e-15), "fall": edge(0.1, charge=1.0e-15)},)
    arcs = [(("A", {"B": 0}, "negative_unate"), small), (("A", {"B": 1}, "negative_unate"), large)]
    if order:
        arcs.reverse()
    rise, fall = char.pin_capacitance(arcs, "A", 0, 3.3)
    assert rise == pytest.approx(2.0e-15 / 3.3, rel=1e-9, abs=0)
    assert fall == pytest.approx(3.3e-15 / 3.3, rel=1e-9, abs=0)


@pytest.mark.parametrize("nominal", [1, 0])
def test_pin_capacitance_is_read_at_the_nominal_point(nominal):
    # the other entry holds the greater charges, so neither the first entry nor the greatest over entries passes
    other = {"rise": edge(0.05, charge=4.0e-15), "fall": edge(0.05, charge=3.6e-15)}
    point = {"rise": edge(0.1, charge=3.0e-15), "fall": edge(0.1, charge=2.4e-15)}
    entries = (other, point) if nominal == 1 else (point, other)
    rise, fall = char.pin_capacitance([(("A", {}, "negative_unate"), entries)], "A", nominal, 3.3)
    assert rise == pytest.approx(2.4e-15 / 3.3, rel=1e-9, abs=0)
    assert fall == pytest.approx(3.0e-15 / 3.3, rel=1e-9, abs=0)


def test_nominal_point_is_the_grid_point_at_a_tenth_of_a_nanosecond_and_four_loads():
    points = char.grid(2.7e-15)
    point = points[char.nominal_index(points)]
    assert (point.slew, point.fanout) == (0.1, 4)


# 0.1414 ns is the log-scale midpoint of 0.1 and 0.2 ns
@pytest.mark.parametrize("target, expected", [(0.141, 0.1), (0.142, 0.2)])
def test_nominal_slew_rounds_in_log_scale(monkeypatch, target, expected):
    monkeypatch.setattr(char, "NOMINAL", (target, 4))
    points = char.grid(2.7e-15)
    assert points[char.nominal_index(points)].slew == expected


def test_slew_index_steps_by_at_most_a_factor_of_two():
    # delay bends with slew, so a longer step lets the straight line between points fall more than 5% below it
    assert all(high / low <= 2 + 1e-12 for low, high in zip(char.SLEWS, char.SLEWS[1:]))


def test_grid_spans_one_to_sixteen_loads_with_room_to_settle():
    points = char.grid(2.7e-15)
    assert len(points) == 35
    assert {point.fanout for point in points} == {1, 2, 4, 8, 16}
    assert {point.slew for point in points} == {0.025, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6}
    for point in points:
        assert point.stop - point.first >= point.slew * 1e-9 + char.SETTLE_LEAST - 1e-15
        assert point.stop - point.first >= point.slew * 1e-9 + char.settle_time(point.load) - 1e-12


# simulation

def test_aborted_transient_fails_the_characteriser(monkeypatch, tmp_path):
    monkeypatch.setattr(char, "STEP_MOST", 1e-12)
    monkeypatch.setattr(char, "STEP_LEAST", 1e-12)
    points = char.grid(2.734e-15)
    with pytest.raises(spice.SpiceError, match="Timestep too small|status"):
        arc(inverter(), [points[0]], tmp_path, TIGHT)


def test_weak_pull_up_rises_slower_than_it_falls(tmp_path):
    points = char.grid(2.734e-15)
    table = arc(inverter(CASES / "char_inv_skewed.cdl"), [points[12]], tmp_path)
    entry = table[0]
    assert entry["rise"]["delay"] > 3 * entry["fall"]["delay"]
    assert entry["rise"]["transition"] > 3 * entry["fall"]["transition"]


def test_energy_takes_out_the_load_only_on_the_rising_output(tmp_path):
    points = char.grid(2.734e-15)
    small, large = points[0], points[4]
    table = arc(inverter(), [small, large], tmp_path)
    grown_rise = table[1]["rise"]["energy"] - table[0]["rise"]["energy"]
    grown_fall = table[1]["fall"]["energy"] - table[0]["fall"]["energy"]
    assert abs(grown_rise) < 0.1 * (large.load - small.load) * 3.3 ** 2
    assert abs(grown_fall) < 0.1 * (large.load - small.load) * 3.3 ** 2


def test_output_against_the_function_fails_the_leakage_run(tmp_path):
    task = char.Task("leakage", inverter(CASES / "char_inv_wrong.cdl"), char.CORNERS["tt"], tmp_path)
    with pytest.raises(CharError, match="where the function gives"):
        char.run_task(task)


def test_leakage_is_the_same_at_the_default_and_a_tight_abstol(tmp_path):
    cell = inverter()
    runs = []
    for options, folder in (((), "default"), (TIGHT, "tight")):
        task = char.Task("leakage", cell, char.CORNERS["tt"], tmp_path / folder, options=options)
        runs.append(dict((char.when(vector), watts) for vector, watts in char.run_task(task)))
    default, tight = runs
    for state in default:
        assert default[state] == pytest.approx(tight[state], rel=1e-3)
        assert 1e-14 < default[state] < 1e-11


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="no extracted netlist"):
        char.load_cell("INV_X1", tmp_path)


def test_no_window_ends_on_a_whole_number_of_steps():
    for unit in (2.7e-15, 2.734e-15, 2.73331e-15, 2.0e-15 + 1e-18):
        for point in char.grid(unit):
            step = char.step_limit(point.fanout)
            end, start = point.stop, point.first + point.slew * 1e-9
            assert abs(end * 1e12 - round(end * 1e12)) < 1e-6
            assert not char.on_step(end - start, step) and not char.on_step(end, step)


def test_window_end_moves_off_a_whole_number_of_steps():
    step = 2e-12 + 1e-15
    assert char.window_end(0.0, 2001e-12, step) == pytest.approx(2002e-12, rel=1e-9, abs=0)
    assert char.window_end(0.0, 2000e-12, step) == pytest.approx(2000e-12, rel=1e-9, abs=0)


def test_window_end_keeps_off_a_whole_number_of_steps_from_zero():
    # 2001 ps after the ramp's end is clear of the step, but 2001 ps from zero is 1000 steps of 2.001 ps
    step = 2.001e-12
    assert char.window_end(120e-12, 1881e-12, step) == pytest.approx(2002e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("steps, held", [(3, True), (2.9989, False), (3.0011, False), (1000.0009, True)])
def test_on_step_rounds_to_the_nearest_whole_number_of_steps(steps, held):
    step = 2.001e-12
    assert char.on_step(steps * step, step) is held
    assert char.on_step(3 * step - 1e-18, step)


@pytest.mark.parametrize("fanout, step", [
    (0, 2), (1, 3), (2, 6), (4, 12), (6, 18), (7, 20), (8, 20), (16, 20),
])
def test_step_limit_follows_the_load_within_its_bounds(fanout, step):
    assert char.step_limit(fanout) == pytest.approx(step * 1e-12 + 1e-15, abs=1e-20)


def test_every_arc_transient_runs_with_the_tight_charge_tolerance():
    points = char.grid(2.734e-15)
    deck = char.arc_deck(inverter(), "A", {}, char.CORNERS["tt"], points[:2])
    lines = deck.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith(".include"))
    options = [line for line in lines[:first] if line.startswith(".options")]
    assert options == [".options trtol=1 chgtol=1e-18"]
    steps = [line.split()[1] for line in lines if line.startswith("tran ")]
    assert steps == ["3001f", "3001f", "6001f", "6001f"]


def test_only_a_rising_output_halts_and_only_after_the_ramp():
    points = char.grid(2.734e-15)
    lines = char.arc_deck(inverter(), "A", {}, char.CORNERS["tt"], points[:2]).splitlines()
    before = [lines[index - 1] for index, line in enumerate(lines) if line.startswith("tran ")]
    # the input rises first (Y falls), then falls (Y rises), at each point
    assert before == ["delete all", "stop when time > 4.5e-11 when v(y) > 3.2835"] * 2
    cleared = [lines[index - 2] for index, line in enumerate(lines) if line.startswith("tran ")]
    assert cleared[1::2] == ["delete all"] * 2


@pytest.mark.parametrize("slew, written", [
    (0.8, "8.2e-10"),
    (1.6, "1.62e-09"),
    # the geometric midpoints of 0.8 and 1.6 ns and of 0.05 and 0.1 ns
    (2 ** 0.5 * 0.8, "1.15138e-09"),
    (0.1 * 2 ** -0.5, "9.07107e-11"),
])
def test_halt_condition_never_lies_on_the_ramp(slew, written):
    point = char.point(slew, 1, 2.734e-15)
    lines = char.arc_deck(inverter(), "A", {}, char.CORNERS["tt"], [point]).splitlines()
    [condition] = [line for line in lines if line.startswith("stop when")]
    assert condition.split()[4] == written
    assert float(written) >= point.ramp_end * (1 - 1e-15)


@pytest.mark.parametrize("time, written", [
    (4.5e-11, "4.5e-11"),
    (2e-11 + 0.025e-9, "4.5e-11"),
    (1.2345601e-9, "1.23457e-09"),
    (1.2345649e-9, "1.23457e-09"),
    (1.23456e-9, "1.23456e-09"),
    (9.999991e-10, "1e-09"),
])
def test_rounded_up_keeps_six_digits_and_never_goes_below(time, written):
    assert char.rounded_up(time) == written


# settled start of every edge

def aoi221_schematic():
    cell = aoi221()
    cell.netlist = (ROOT / "cdl" / "AOI221_X1.cdl").resolve()
    return cell


def test_inner_nodes_start_at_the_operating_point_of_the_vector_before_the_edge(tmp_path):
    """B falls with A high: p1 is pulled low only through pMOS before the edge and stalls near their threshold."""
    cell, corner = aoi221_schematic(), char.CORNERS["tt"]
    side = {"A": 1, "C": 0, "D": 0, "E": 0}
    point = char.grid(2.734e-15)[12]
    deck = char.arc_deck(cell, "B", side, corner, [point])
    lines = []
    for line in deck.splitlines():
        lines.append(line)
        if line.startswith("tran "):
            edge = "r" if len([text for text in lines if text.startswith("tran ")]) == 1 else "f"
            lines += [f"meas tran start_{node}_{edge} find v(xdut.{node}) at=0" for node in ("p1", "p2", "n1")]
    stops, halts = char.stop_times(cell, "B", side, [point])
    transient = char.spice.run(tmp_path / "arc", "\n".join(lines), stops=stops, halts=halts)

    operating = "\n".join([
        "* AOI221_X1 with A and B high, C, D and E low",
        *char.models(corner), f".include {cell.netlist}", "vdd vdd 0 3.3",
        "va a 0 3.3", "vb b 0 3.3", "vc c 0 0", "vd d 0 0", "ve e 0 0",
        "xdut a b c d e y vdd 0 AOI221_X1", ".control", "op",
        "print v(xdut.p1) v(xdut.p2) v(xdut.n1)", ".endc", ".end"])
    settled = char.spice.run(tmp_path / "op", operating)
    assert 0.3 < settled["v(xdut.p1)"] < 2.0
    for node in ("p1", "p2", "n1"):
        assert transient[f"start_{node}_f"] == pytest.approx(settled[f"v(xdut.{node})"], abs=1e-3)


@pytest.mark.parametrize("fanout, drive, step", [
    (1, 2.7, 2), (2, 2.7, 2), (4, 2.7, 4), (8, 2.7, 9), (16, 2.7, 18), (16, 2.4, 20), (16, 2.46, 20),
    (16, 2.47, 19), (4, 1.0, 12), (1, 0.5, 6),
])
def test_step_limit_shrinks_with_the_output_drive(fanout, drive, step):
    assert char.step_limit(fanout, drive) == pytest.approx(step * 1e-12 + 1e-15, abs=1e-20)


def test_grid_of_a_strong_output_keeps_its_windows_off_its_own_steps():
    for point in char.grid(2.734e-15, 2.7):
        step = char.step_limit(point.fanout, 2.7)
        assert not char.on_step(point.stop - point.ramp_end, step) and not char.on_step(point.stop, step)
    assert [point.slew for point in char.grid(2.734e-15, 2.7)] == [point.slew for point in char.grid(2.734e-15)]


def test_staged_cell_runs_whole_windows_at_its_own_step():
    cell = inverter()
    cell.drive, cell.early_rise = 2.7, False
    points = char.grid(2.734e-15, cell.drive)[:2]
    lines = char.arc_deck(cell, "A", {}, char.CORNERS["tt"], points).splitlines()
    assert not any(line.startswith("stop when") for line in lines)
    assert [line.split()[1] for line in lines if line.startswith("tran ")] == ["2001f", "2001f", "2001f", "2001f"]
    stops, halts = char.stop_times(cell, "A", {}, points)
    assert halts == {} and sorted(stops) == ["tlast_f_0", "tlast_f_1", "tlast_r_0", "tlast_r_1"]


def recipe_with(monkeypatch, tmp_path, **values):
    recipe = char.build.recipe("INV_X1")
    for name, value in values.items():
        monkeypatch.setattr(recipe, name, value, raising=False)
    monkeypatch.setattr(char.build, "recipe", lambda name: recipe)
    (tmp_path / "INV_X1.spice").write_text(".subckt INV_X1 A Y VDD VSS\n.ends\n")


@pytest.mark.parametrize("name, value", [("DRIVE", value) for value in (0.4, 17, "2.7", None, True)]
                         + [("SETTLE", value) for value in (0.99e-9, 10.01e-9, "2e-9", None, True)])
def test_recipe_figure_outside_its_range_fails(monkeypatch, tmp_path, name, value):
    recipe_with(monkeypatch, tmp_path, **{name: value})
    with pytest.raises(CharError, match=f"{name} of"):
        char.load_cell("INV_X1", tmp_path)


@pytest.mark.parametrize("drive", [0.5, 16, 2.7])
def test_drive_inside_its_range_is_read(monkeypatch, tmp_path, drive):
    recipe_with(monkeypatch, tmp_path, DRIVE=drive, INNER_STAGES=True)
    cell = char.load_cell("INV_X1", tmp_path)
    assert (cell.drive, cell.early_rise) == (drive, False)


@pytest.mark.parametrize("settle", [1e-9, 10e-9, 2e-9])
def test_settle_inside_its_range_is_read(monkeypatch, tmp_path, settle):
    recipe_with(monkeypatch, tmp_path, SETTLE=settle)
    assert char.load_cell("INV_X1", tmp_path).settle == settle


def test_longer_least_window_lengthens_only_the_short_windows():
    plain, long = char.grid(2.734e-15), char.grid(2.734e-15, 1.0, 2e-9)
    for short, stretched in zip(plain, long):
        assert stretched.stop - stretched.ramp_end >= max(2e-9, char.settle_time(short.load)) - 1e-12
        if char.settle_time(short.load) >= 2e-9:
            assert stretched == short
    # 5 times 25 kOhm at four loads is 1.37 ns, so the window grows to 2 ns
    four = [index for index, point in enumerate(plain) if point.fanout == 4][0]
    assert long[four].stop - long[four].ramp_end == pytest.approx(2e-9, abs=2e-12)
    assert plain[four].stop - plain[four].ramp_end == pytest.approx(1.367e-9, abs=3e-12)


@pytest.mark.parametrize("field, value, expected", [
    ("drive", 5.0, lambda unit: char.grid(unit, 5.0)),
    ("settle", 2e-9, lambda unit: char.grid(unit, 1.0, 2e-9)),
])
def test_characterise_runs_each_cell_on_its_own_grid(monkeypatch, tmp_path, field, value, expected):
    # at this unit load the window of 0.4 ns and four loads on a drive of 5 ends at 2.001 ns, 1000 of its steps
    seen = []

    def capture(tasks, jobs):
        seen.extend(tasks)
        raise RuntimeError("captured")

    monkeypatch.setattr(char, "pool_map", capture)
    own = inverter()
    setattr(own, field, value)
    with pytest.raises(RuntimeError, match="captured"):
        char.characterise([inverter(), own], char.CORNERS["tt"], tmp_path, 3.162e-15, 1)
    arcs = [task for task in seen if task.kind == "arc"]
    assert [getattr(task.cell, field) for task in arcs] == [getattr(inverter(), field), value]
    assert arcs[0].points == char.grid(3.162e-15)
    assert arcs[1].points == expected(3.162e-15) != arcs[0].points
