from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from hitox import char, spice

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
BUILT = ROOT / "build" / "lib"

CORNERS = {"tt": ("mos_tt", 3.3, 25), "ss": ("mos_ss", 3.0, 125)}
REFERENCE_STEP = 0.25e-12
RAMP_START = 20e-12

# accuracy goal against the reference: delay and transition, and supply charge with its floor in C
TIME_GOAL = 0.005
CHARGE_GOAL, CHARGE_FLOOR = 0.01, 1e-17

# every arc here inverts, so an output edge follows the opposite input edge
ARCS = {("AOI221_X1", "B"): ({"A": 1, "C": 0, "D": 0, "E": 0}, "A&!C&!D&!E"),
        ("AOI221_X1", "E"): ({"A": 0, "B": 0, "C": 0, "D": 0}, "!A&!B&!C&!D"),
        ("INV_X1", "A"): ({}, None),
        ("AOI221_SPLIT_X1", "B"): ({"A": 1, "C": 0, "D": 0, "E": 0}, "A&!C&!D&!E"),
        ("AOI221_SPLIT_X1", "E"): ({"A": 0, "B": 0, "C": 0, "D": 0}, "!A&!B&!C&!D"),
        ("AOI221_NAND_X1", "A"): ({"B": 1, "C": 0, "D": 0, "E": 0}, "B&!C&!D&!E"),
        ("AOI221_NAND_X1", "E"): ({"A": 0, "B": 0, "C": 0, "D": 0}, "!A&!B&!C&!D"),
        ("AOI221_HARD_X1", "A"): ({"B": 1, "C": 0, "D": 0, "E": 0}, "B&!C&!D&!E"),
        ("AOI221_HARD_X1", "E"): ({"A": 0, "B": 0, "C": 0, "D": 0}, "!A&!B&!C&!D")}

# worst grid point of each figure in the survey of every point on the raised band, with the slews 0.2 and 0.8 ns
WORST = [
    ("AOI221_X1", "B", "tt", 0.05, 4, "rise", "delay"),
    ("AOI221_X1", "B", "tt", 0.8, 4, "rise", "transition"),
    ("AOI221_X1", "B", "tt", 0.1, 1, "rise", "energy"),
    ("AOI221_X1", "B", "ss", 0.05, 4, "rise", "delay"),
    ("AOI221_X1", "B", "ss", 1.6, 8, "rise", "transition"),
    ("AOI221_X1", "B", "ss", 1.6, 1, "rise", "energy"),
    ("AOI221_X1", "E", "tt", 0.05, 8, "rise", "delay"),
    ("AOI221_X1", "E", "tt", 0.2, 4, "rise", "transition"),
    ("AOI221_X1", "E", "tt", 0.1, 1, "rise", "energy"),
    ("AOI221_X1", "E", "ss", 0.025, 4, "rise", "delay"),
    ("AOI221_X1", "E", "ss", 0.4, 4, "rise", "transition"),
    ("AOI221_X1", "E", "ss", 0.1, 1, "rise", "energy"),
    ("INV_X1", "A", "tt", 0.05, 4, "rise", "delay"),
    ("INV_X1", "A", "tt", 0.8, 8, "rise", "transition"),
    ("INV_X1", "A", "tt", 0.4, 16, "fall", "energy"),
    ("INV_X1", "A", "ss", 0.025, 4, "rise", "delay"),
    ("INV_X1", "A", "ss", 0.4, 8, "rise", "transition"),
    ("INV_X1", "A", "ss", 0.8, 8, "fall", "energy"),
    # where a falling output's window, ended early, missed the energy goal most
    ("AOI221_X1", "B", "tt", 0.1, 8, "fall", "energy"),
    ("AOI221_X1", "E", "tt", 0.4, 1, "fall", "energy"),
    # the worst transitions of the staged cell, whose output is 2.6 INV_X1
    ("AOI221_NAND_X1", "A", "tt", 0.8, 4, "rise", "transition"),
    ("AOI221_NAND_X1", "A", "ss", 0.8, 8, "rise", "transition"),
    ("AOI221_NAND_X1", "E", "tt", 1.6, 4, "rise", "transition"),
    ("AOI221_NAND_X1", "E", "ss", 0.1, 4, "rise", "transition"),
    # where its step limit from the load alone and an early end of its rising output missed most
    ("AOI221_NAND_X1", "A", "tt", 0.025, 2, "rise", "transition"),
    ("AOI221_NAND_X1", "A", "ss", 0.1, 1, "rise", "energy"),
    # the guarded cell's worst transition and energy, with its windows of at least 2 ns
    ("AOI221_HARD_X1", "E", "tt", 0.4, 8, "rise", "transition"),
    ("AOI221_HARD_X1", "E", "ss", 0.05, 1, "rise", "energy"),
]


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make liberty extracts it")
    return path


def ports(path, cell):
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    pytest.fail(f"{path}: no .subckt {cell}")


def reference_deck(cell, pin, corner, side, output, slew, load, stop):
    """One edge from the operating point of the vector before it, every step at most 0.25 ps.

    The supply reaches the cell through a zero-volt source, so its current is positive while it delivers.
    """
    section, vdd, temperature = CORNERS[corner]
    path = netlist(cell)
    before, after = (vdd, 0.0) if output == "rise" else (0.0, vdd)
    sources = [f"v{name.lower()} {name.lower()} 0 {vdd if level else 0}" for name, level in side.items()]
    sources.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 {before} {RAMP_START:.6g} {before} "
                   f"{RAMP_START + slew * 1e-9:.6g} {after})")
    nodes = {"VDD": "vdd", "VSS": "0"}
    input_level = "fall" if output == "rise" else "rise"
    low, middle, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    first, last = (low, high) if output == "rise" else (high, low)
    return "\n".join([
        f"* {cell} {pin} to Y {output} at {corner}, {slew:g} ns, {load * 1e15:.4g} fF",
        f".lib cornerMOShv.lib {section}", f".temp {temperature}", f".include {path}",
        f"vsupply supply 0 {vdd}", "vsense supply vdd 0", *sources,
        f"xcell {' '.join(nodes.get(port, port.lower()) for port in ports(path, cell))} {cell}",
        f"cy y 0 {load:.6g}",
        ".control",
        f"tran {REFERENCE_STEP:.6g} {stop:.6g}",
        f"meas tran edge_in when v({pin.lower()})={middle} {input_level}=1",
        f"meas tran edge_out when v(y)={middle} {output}=1",
        f"meas tran first when v(y)={first} {output}=1",
        f"meas tran last when v(y)={last} {output}=1",
        f"meas tran supplied integ i(vsense) from={RAMP_START:.6g} to={stop:.6g}",
        "let tlast = time[length(time)-1]", "print tlast",
        ".endc", ".end", ""])


def reference(folder, cell, pin, corner, output, slew, load, stop):
    """Delay and transition in ns, energy in J and supply charge in C of one edge, as the Liberty defines them."""
    side, _ = ARCS[(cell, pin)]
    vdd = CORNERS[corner][1]
    figures = spice.run(folder, reference_deck(cell, pin, corner, side, output, slew, load, stop))
    charge = figures["supplied"]
    energy = charge * vdd - (load * vdd * vdd if output == "rise" else 0.0)
    return {"delay": (figures["edge_out"] - figures["edge_in"]) * 1e9,
            "transition": (figures["last"] - figures["first"]) / 0.6 * 1e9,
            "energy": energy, "charge": charge}


def characterised(folder, cell, pin, corner, slew, fanout, unit):
    """The characteriser's one-point run of the arc, by output edge, with the point it ran."""
    side, _ = ARCS[(cell, pin)]
    loaded = char.load_cell(cell, EXTRACTED)
    point = char.point(slew, fanout, unit, loaded.drive, loaded.settle)
    task = char.Task("arc", loaded, char.CORNERS[corner], folder, pin, side, [point])
    return char.run_task(task)[0], point


def energy_error(own, other, charge, vdd):
    """Energy difference over its goal, 1% of the supply charge or 0.01 fC, whichever is larger, times VDD."""
    return abs(own - other) / (vdd * max(CHARGE_GOAL * abs(charge), CHARGE_FLOOR))


def time_error(own, other):
    return abs(own / other - 1) / TIME_GOAL


@pytest.fixture(scope="module")
def unit(tmp_path_factory):
    inverter = char.load_cell("INV_X1", EXTRACTED)
    return char.unit_load(inverter, tmp_path_factory.mktemp("unit"))


def liberty_entry(corner, cell, pin, output, key, slew, load):
    """A built Liberty table's value at a grid point, in ns."""
    path = BUILT / f"{char.CORNERS[corner].library}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make liberty writes it")
    library = parse_liberty(path.read_text())
    found = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    pins = {str(group.args[0]).strip('"'): group for group in found[0].get_groups("pin")}
    _, condition = ARCS[(cell, pin)]
    timings = [timing for timing in pins["Y"].get_groups("timing")
               if str(timing["related_pin"]).strip('"') == pin
               and (None if timing["when"] is None else str(timing["when"]).strip('"')) == condition]
    assert len(timings) == 1, (cell, pin, condition)
    group = {("rise", "delay"): "cell_rise", ("fall", "delay"): "cell_fall",
             ("rise", "transition"): "rise_transition", ("fall", "transition"): "fall_transition"}[(output, key)]
    table = timings[0].get_group(group)
    slews = [float(value) for value in table.get_array("index_1")[0]]
    loads = [float(value) for value in table.get_array("index_2")[0]]
    row = slews.index(slew)
    column = min(range(len(loads)), key=lambda index: abs(loads[index] - load * 1e12))
    assert loads[column] == pytest.approx(load * 1e12, rel=1e-5)
    return float(table.get_array("values")[row][column])


@pytest.mark.built
@pytest.mark.parametrize("cell, pin, corner, slew, fanout, output, figure", WORST)
def test_worst_point_meets_the_accuracy_goal(tmp_path, unit, cell, pin, corner, slew, fanout, output, figure):
    """The characteriser's step control against a deck of this file with a 0.25 ps step limit.

    Delay and transition must agree within 0.5%, and the energy within 1% or 0.01 fC of the supply
    charge, whichever is larger, times VDD. The built Liberty must hold the same delay and transition.
    """
    own, point = characterised(tmp_path / "own", cell, pin, corner, slew, fanout, unit)
    other = reference(tmp_path / "reference", cell, pin, corner, output, slew, point.load, point.stop)
    vdd = CORNERS[corner][1]
    errors = {"delay": time_error(own[output]["delay"], other["delay"]),
              "transition": time_error(own[output]["transition"], other["transition"]),
              "energy": energy_error(own[output]["energy"], other["energy"], other["charge"], vdd)}
    print(f"{cell} {pin} {corner} {slew} ns {fanout} loads {output}: "
          + ", ".join(f"{key} {value:.3f} of its goal" for key, value in errors.items()))
    assert max(errors.values()) <= 1.0, errors
    for key in ("delay", "transition"):
        listed = liberty_entry(corner, cell, pin, output, key, slew, point.load)
        assert listed == pytest.approx(own[output][key], rel=1e-4), key


@pytest.mark.survey
@pytest.mark.parametrize("cell, pin", list(ARCS))
@pytest.mark.parametrize("corner", list(CORNERS))
def test_survey_of_every_grid_point(tmp_path, unit, cell, pin, corner):
    """Every point and edge of the arc against the reference, with the worst of each figure printed.

    This survey chose the list WORST, and reads build/extracted as the tests marked built do.
    """
    side, _ = ARCS[(cell, pin)]
    loaded = char.load_cell(cell, EXTRACTED)
    points = char.grid(unit, loaded.drive, loaded.settle)
    task = char.Task("arc", loaded, char.CORNERS[corner], tmp_path / "own", pin, side, points)
    table = char.run_task(task)
    vdd = CORNERS[corner][1]
    worst = {}
    for index, (point, entry) in enumerate(zip(points, table)):
        for output in ("rise", "fall"):
            other = reference(tmp_path / f"reference_{index}_{output}", cell, pin, corner, output, point.slew,
                              point.load, point.stop)
            errors = {"delay": time_error(entry[output]["delay"], other["delay"]),
                      "transition": time_error(entry[output]["transition"], other["transition"]),
                      "energy": energy_error(entry[output]["energy"], other["energy"], other["charge"], vdd)}
            for key, value in errors.items():
                if value >= worst.get(key, (-1.0,))[0]:
                    worst[key] = (value, point.slew, point.fanout, output)
    for key, (value, slew, fanout, output) in worst.items():
        print(f"{cell} {pin} {corner} {key}: {value:.3f} of its goal at {slew} ns, {fanout} loads, output {output}")
    assert all(value <= 1.0 for value, *_ in worst.values()), worst


@pytest.mark.parametrize("own, other, charge, passes", [
    (1.0099e-15 * 3.3, 1e-15 * 3.3, 1e-15, True),
    (1.0101e-15 * 3.3, 1e-15 * 3.3, 1e-15, False),
    (0.9901e-15 * 3.3, 1e-15 * 3.3, 1e-15, True),
    (0.9899e-15 * 3.3, 1e-15 * 3.3, 1e-15, False),
    # below 1 fC the floor of 0.01 fC takes over
    (0.1099e-15 * 3.3, 0.1e-15 * 3.3, 0.1e-15, True),
    (0.1101e-15 * 3.3, 0.1e-15 * 3.3, 0.1e-15, False),
    (-0.0101e-15 * 3.3, 0.0, -0.05e-15, False),
])
def test_energy_goal_takes_the_larger_of_one_percent_and_the_floor(own, other, charge, passes):
    assert (energy_error(own, other, charge, 3.3) <= 1.0) is passes


@pytest.mark.parametrize("own, passes", [(1.00499, True), (1.00501, False), (0.99501, True), (0.99499, False)])
def test_time_goal_is_half_a_percent_either_way(own, passes):
    assert (time_error(own, 1.0) <= 1.0) is passes
