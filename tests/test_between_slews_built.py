import functools
import math
from pathlib import Path

import pytest

from hitox import char, liberty

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"

# the specification's bound on a table against a new simulation: 5% of the simulation or 2 ps
BOUND_SHARE, BOUND_NS = 0.05, 0.002

TABLES = (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "transition"),
          ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "transition"))

SURVEYED = [("INV_X1", "A")] + [(cell, pin) for cell in ("AOI221_X1", "AOI221_SPLIT_X1", "AOI221_NAND_X1",
                                                          "AOI221_HARD_X1") for pin in "ABCDE"]


def bound_share(listed, simulated):
    """Difference of a table reading from its simulation over the bound there."""
    return abs(listed - simulated) / max(BOUND_SHARE * abs(simulated), BOUND_NS)


def within_bound(listed, simulated):
    return bound_share(listed, simulated) <= 1.0


def worst(rows):
    return max(rows, key=lambda row: bound_share(row[4], row[5]))


def midpoints(index):
    """Geometric midpoint of every pair of adjacent index points."""
    return [math.sqrt(low * high) for low, high in zip(index, index[1:])]


@functools.cache
def shipped(corner):
    path = ROOT / "lib" / f"{char.CORNERS[corner].library}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return liberty.read(path)


def timing_group(library, cell, pin, condition):
    found = [timing for timing in library.pins(cell)["Y"].get_groups("timing")
             if liberty.unquoted(timing["related_pin"]) == pin
             and (None if timing["when"] is None else liberty.unquoted(timing["when"])) == condition]
    if len(found) != 1:
        pytest.fail(f"{library.path}: {len(found)} timing groups of {cell} {pin} when {condition}, where one must")
    return found[0]


def load_points(library, timing, between_loads):
    """Fanouts and loads in pF of the grid's load columns, and of their midpoints where asked."""
    loads = liberty.grid(timing.get_group("cell_rise"), "cell_rise")[1]
    if len(loads) != len(char.FANOUTS):
        pytest.fail(f"{library.path}: {len(loads)} load points, where the grid has {len(char.FANOUTS)}")
    pairs = list(zip(char.FANOUTS, loads))
    if between_loads:
        pairs += list(zip(midpoints(char.FANOUTS), midpoints(loads)))
    return pairs


def simulated(folder, cell, pin, side, corner, slews, pairs):
    """The characteriser's runs of one side state at every slew and load pair, as (slew, load, entry)."""
    points = [char.point(slew, fanout, load * 1e-12 / fanout, cell.drive, cell.settle)
              for slew in slews for fanout, load in pairs]
    task = char.Task("arc", cell, char.CORNERS[corner], folder, pin, side, points)
    table = char.run_task(task)
    return [(point.slew, point.load * 1e12, entry) for point, entry in zip(points, table)]


def compared(timing, runs, where):
    """Each table of a timing group read between grid points beside the runs there, as
    (where, table, slew, load, listed, simulated) with both figures in ns."""
    rows = []
    for name, edge, key in TABLES:
        table = timing.get_group(name)
        for slew, load, entry in runs:
            listed = liberty.interpolate(table, slew, load, f"{where} {name}")
            rows.append((where, name, slew, load, listed, entry[edge][key]))
    return rows


def line(row):
    where, name, slew, load, listed, value = row
    return (f"{where} {name} at {slew:.4g} ns, {load:.4g} pF: table {listed * 1e3:.1f} ps, "
            f"simulation {value * 1e3:.1f} ps, table {(listed / value - 1) * 100:+.1f}%, "
            f"{bound_share(listed, value):.2f} of the bound")


def report(rows, every):
    """Print every row or only those outside the bound, then the worst; return those outside."""
    misses = [row for row in rows if not within_bound(row[4], row[5])]
    for row in rows if every else misses:
        print(line(row))
    print(f"worst: {line(worst(rows))}")
    return misses


@pytest.mark.parametrize("listed, value, inside", [
    (104.99, 100.0, True),
    (95.01, 100.0, True),
    (105.01, 100.0, False),
    (94.99, 100.0, False),
    # below 40 ps the 2 ps term is the larger
    (11.99, 10.0, True),
    (8.01, 10.0, True),
    (12.01, 10.0, False),
    (7.99, 10.0, False),
])
def test_bound_is_five_percent_or_two_picoseconds(listed, value, inside):
    assert within_bound(listed * 1e-3, value * 1e-3) is inside


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_greatest_share_of_the_bound(order):
    # 6 ps off 100 ps is 1.2 of the bound, 2.2 ps off 10 ps only 1.1, though 22% apart
    rows = [("case", "cell_rise", 0.1, 0.003, 0.106, 0.100), ("case", "cell_fall", 0.1, 0.003, 0.0122, 0.010)]
    assert worst(rows[::order])[1] == "cell_rise"


def test_midpoints_are_geometric():
    assert midpoints([0.1, 0.4, 1.6]) == pytest.approx([0.2, 0.8], rel=1e-12)
    assert midpoints([1, 2]) == pytest.approx([math.sqrt(2)], rel=1e-12)


@pytest.mark.built
@pytest.mark.parametrize("corner", list(char.CORNERS))
@pytest.mark.parametrize("cell_name, pin, side", [
    ("INV_X1", "A", {}),
    ("AOI221_X1", "E", {"A": 1, "B": 0, "C": 1, "D": 0}),
])
def test_shipped_tables_hold_between_slews(tmp_path, cell_name, pin, side, corner):
    """The shipped Liberty read between every pair of adjacent slews at the least load, against the
    characteriser's run there."""
    library = shipped(corner)
    timing = timing_group(library, cell_name, pin, char.when(side) or None)
    slews = liberty.grid(timing.get_group("cell_rise"), "cell_rise")[0]
    cell = char.load_cell(cell_name, EXTRACTED)
    pairs = load_points(library, timing, False)[:1]
    runs = simulated(tmp_path, cell, pin, side, corner, midpoints(slews), pairs)
    where = " ".join(filter(None, (cell_name, pin, char.when(side), "at", corner)))
    misses = report(compared(timing, runs, where), True)
    assert not misses, misses


@pytest.mark.survey
@pytest.mark.parametrize("corner", list(char.CORNERS))
@pytest.mark.parametrize("cell_name, pin", SURVEYED)
def test_survey_between_grid_points(tmp_path, cell_name, pin, corner):
    """Every side state's table and the pin's slowest table, read at every slew midpoint on every load
    column and load midpoint, against the characteriser's runs there."""
    library = shipped(corner)
    cell = char.load_cell(cell_name, EXTRACTED)
    assert sorted(pin for name, pin in SURVEYED if name == cell_name) == sorted(cell.inputs)
    arcs = [(side, sense) for arc_pin, side, sense in cell.arcs() if arc_pin == pin]
    rows, by_side = [], []
    for index, (side, _) in enumerate(arcs):
        condition = char.when(side) if len(arcs) > 1 else None
        timing = timing_group(library, cell_name, pin, condition)
        slews = liberty.grid(timing.get_group("cell_rise"), "cell_rise")[0]
        runs = simulated(tmp_path / f"side_{index}", cell, pin, side, corner, midpoints(slews),
                         load_points(library, timing, True))
        rows += compared(timing, runs, f"{cell_name} {pin} {char.when(side)} at {corner}")
        by_side.append(runs)
    if len(arcs) > 1:
        slowest = [(slew, load, char.slowest([runs[index][2] for runs in by_side]))
                   for index, (slew, load, _) in enumerate(by_side[0])]
        rows += compared(timing_group(library, cell_name, pin, None), slowest, f"{cell_name} {pin} slowest at {corner}")
    misses = report(rows, False)
    assert not misses, f"{len(misses)} of {len(rows)} readings outside 5% or 2 ps"


@pytest.mark.built
@pytest.mark.xfail(strict=True, reason="listed miss, signoff/pending row plan:review:default_transition")
def test_default_transition_holds_where_the_slowest_state_changes(tmp_path):
    """AOI221_SPLIT_X1's default E group read at 1.131 ns and one unit load at tt, against the slowest of
    its side states simulated there.

    The state with the greatest fall delay changes from A&!B&!C&!D at 0.8 ns to !A&!B&!C&!D at
    1.6 ns. The two delays lie within 1.5% of each other there and the two fall transitions 16 to
    17% apart, so the default transition table steps between the grid points whatever the index.
    """
    library = shipped("tt")
    cell = char.load_cell("AOI221_SPLIT_X1", EXTRACTED)
    timing = timing_group(library, "AOI221_SPLIT_X1", "E", None)
    pairs = load_points(library, timing, False)[:1]
    sides = [side for pin, side, _ in cell.arcs() if pin == "E"]
    runs = [simulated(tmp_path / f"side_{index}", cell, "E", side, "tt", [0.8 * 2 ** 0.5], pairs)[0]
            for index, side in enumerate(sides)]
    slew, load = runs[0][:2]
    slowest = [(slew, load, char.slowest([entry for _, _, entry in runs]))]
    rows = [row for row in compared(timing, slowest, "AOI221_SPLIT_X1 E slowest at tt") if row[1] == "fall_transition"]
    misses = report(rows, True)
    assert not misses, misses
