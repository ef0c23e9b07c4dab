from pathlib import Path

import pytest

from hitox import liberty

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "lib" / "hitox33_tt_3p30V_25C.lib"
CASES = Path(__file__).parent / "cases"
INVERTER = CASES / "liberty_inverter_ps.lib"
GRID = CASES / "study_aoi221_grid.lib"


def changed(tmp_path, old, new, source=INVERTER):
    text = source.read_text()
    assert old in text
    path = tmp_path / "changed.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def delay_table(library, cell, related, name):
    [timing] = [timing for timing in library.pins(cell)["Y"].get_groups("timing")
                if liberty.unquoted(timing["related_pin"]) == related]
    [table] = timing.get_groups(name)
    return table


# units and conditions

def test_typical_corner_is_in_ns_pf_and_pw():
    library = liberty.read(TYPICAL)
    assert (library.time, library.capacitance, library.power) == (1e-9, 1e-12, 1e-12)
    assert (library.voltage, library.temperature) == (3.3, 25.0)
    assert library.nominal_slew == pytest.approx(0.1, rel=1e-12)


def test_units_are_read_in_si():
    library = liberty.read(INVERTER)
    assert library.time == pytest.approx(1e-12, rel=1e-12)
    assert library.capacitance == pytest.approx(1e-15, rel=1e-12)
    assert library.power == pytest.approx(1e-9, rel=1e-12)
    assert (library.voltage, library.temperature) == (3.0, 125.0)
    assert library.nominal_slew == pytest.approx(100, rel=1e-12)


@pytest.mark.parametrize("text, base, factor", [
    ("1ns", "s", 1e-9),
    ("10ps", "s", 1e-11),
    ("1s", "s", 1.0),
    ("1pW", "W", 1e-12),
    ("1NW", "W", 1e-9),
    ("1mw", "W", 1e-3),
    ("1pf", "f", 1e-12),
    ("100ff", "f", 1e-13),
    ("0.5uf", "f", 0.5e-6),
])
def test_unit_scale(text, base, factor):
    assert liberty.scale(text, base, "unit", "case.lib") == pytest.approx(factor, rel=1e-12)


@pytest.mark.parametrize("text", ["ns", "1 parsec", "1.2.3ns", "0ns", "1ks", "1pW"])
def test_unit_not_understood_fails(text):
    with pytest.raises(ValueError, match=f"case.lib: time_unit '{text}' is not understood"):
        liberty.scale(text, "s", "time_unit", "case.lib")


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ps";', "", "no time_unit"),
    ('leakage_power_unit : "1nW";', "", "no leakage_power_unit"),
    ("capacitive_load_unit (1,ff);", "", "no capacitive_load_unit"),
    ("nom_voltage : 3;", "", "no nom_voltage"),
    ("nom_temperature : 125;", "", "no nom_temperature"),
    ('time_unit : "1ps";', 'time_unit : "1 parsec";', "time_unit '1 parsec' is not understood"),
    ('leakage_power_unit : "1nW";', 'leakage_power_unit : "1nJ";', "leakage_power_unit '1nJ' is not understood"),
    ("capacitive_load_unit (1,ff);", 'capacitive_load_unit : "1ff";', "no capacitive_load_unit of the form"),
    ("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,ff,2);", "no capacitive_load_unit of the form"),
    ("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,fH);", "capacitive_load_unit '1fH' is not understood"),
    ("nom_voltage : 3;", "nom_voltage : three;", "nom_voltage 'three' is not a number"),
])
def test_missing_or_garbled_unit_fails(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=f"changed.lib: {message}"):
        liberty.read(changed(tmp_path, old, new))


@pytest.mark.parametrize("path, message", [
    (CASES / "absent.lib", "no Liberty file .*absent.lib"),
    (CASES / "datasheet_garbled.lib", "datasheet_garbled.lib: cannot read the Liberty file"),
])
def test_missing_or_garbled_file_fails(path, message):
    with pytest.raises(ValueError, match=message):
        liberty.read(path)


# cells and pins

def test_cells_and_pins_by_name():
    library = liberty.read(INVERTER)
    assert list(library.cells) == ["INV_X1"]
    assert library.cell("INV_X1") is library.cells["INV_X1"]
    assert list(library.pins("INV_X1")) == ["A", "Y"]
    assert float(library.pins("INV_X1")["A"]["capacitance"]) == 2.5


def test_missing_cell_fails():
    library = liberty.read(INVERTER)
    with pytest.raises(ValueError, match="liberty_inverter_ps.lib: no cell INV_X2"):
        library.cell("INV_X2")
    with pytest.raises(ValueError, match="liberty_inverter_ps.lib: no cell INV_X2"):
        library.pins("INV_X2")


@pytest.mark.parametrize("value", ['"A"', ' "A" ', " A ", "A"])
def test_unquoted(value):
    assert liberty.unquoted(value) == "A"


# unit load

def test_nominal_load_is_four_inverter_inputs():
    assert liberty.read(INVERTER).nominal_load() == pytest.approx(10.0, rel=1e-12)


@pytest.mark.parametrize("old, new, message", [
    ("cell (INV_X1)", "cell (INV_X2)", "no INV_X1, whose input is the unit load"),
    ("capacitance : 2.5;", "", "INV_X1 pin A has no capacitance"),
    ("pin (A)", "pin (B)", "INV_X1 pin A has no capacitance"),
])
def test_nominal_load_without_the_inverter_input_fails(tmp_path, old, new, message):
    library = liberty.read(changed(tmp_path, old, new))
    with pytest.raises(ValueError, match=f"changed.lib: {message}"):
        library.nominal_load()


# grid lookup

@pytest.mark.parametrize("index, target, expected", [
    ([0.025, 0.06, 0.15, 0.4], 0.1, 0.15),
    ([0.4, 0.15, 0.06, 0.025], 0.1, 0.15),
    ([0.025, 0.08, 0.3, 0.4], 0.1, 0.08),
    ([0.4, 0.3, 0.08, 0.025], 0.1, 0.08),
])
def test_nearest_grid_point(index, target, expected):
    assert index[liberty.nearest(index, target)] == expected


@pytest.mark.parametrize("index, target", [([0, 0.1], 0.1), ([0.05, 0.1], 0), ([0.05, 0.1], -0.1)])
def test_nearest_grid_point_needs_positive_values(index, target):
    with pytest.raises(ValueError, match="must be positive"):
        liberty.nearest(index, target)


@pytest.mark.parametrize("name, value", [("cell_rise", 52.0), ("cell_fall", 82.0)])
def test_lookup_takes_the_slew_row_and_the_load_column(name, value):
    library = liberty.read(INVERTER)
    table = delay_table(library, "INV_X1", "A", name)
    assert liberty.lookup(table, library.nominal_slew, library.nominal_load(), "case") == (value, 100.0, 10.0)


@pytest.mark.parametrize("slew, load, value", [
    # log-scale midpoints: 200 ps between the last two rows, 14.14 fF between the last two columns
    (199, 14.1, 52.0),
    (201, 14.1, 62.0),
    (199, 14.2, 53.0),
    (24, 2.4, 40.0),
    (1000, 100, 63.0),
])
def test_lookup_just_either_side_of_a_midpoint(slew, load, value):
    table = delay_table(liberty.read(INVERTER), "INV_X1", "A", "cell_rise")
    assert liberty.lookup(table, slew, load, "case")[0] == value


def test_lookup_in_the_study_grid_is_off_the_corners_and_the_diagonal():
    library = liberty.read(GRID)
    table = delay_table(library, "AOI221_X1", "A", "cell_fall")
    assert liberty.lookup(table, library.nominal_slew, 0.010944, "case") == (0.212, 0.1, 0.010944)


@pytest.mark.parametrize("old, new, message", [
    ('index_1 ("25, 100, 400");\n', "", "case: the table lacks index_1, index_2 or values"),
    ('index_2 ("2.5, 5, 10, 20");\n', "", "case: the table lacks index_1, index_2 or values"),
    ('values ("40, 41, 42, 43", "50, 51, 52, 53", "60, 61, 62, 63");\n', "",
     "case: the table lacks index_1, index_2 or values"),
    ('values ("40, 41, 42, 43", "50, 51, 52, 53", "60, 61, 62, 63");',
     'values ("40, 41, 42, 43", "50, 51, 52, 53");', "case: 2 by 4 values on a 3 by 4 grid"),
    ('values ("40, 41, 42, 43", "50, 51, 52, 53", "60, 61, 62, 63");',
     'values ("40, 41, 42", "50, 51, 52", "60, 61, 62");', "case: 3 by 3 values on a 3 by 4 grid"),
])
@pytest.mark.parametrize("reading", [liberty.lookup, liberty.interpolate])
def test_garbled_table_fails(tmp_path, old, new, message, reading):
    table = delay_table(liberty.read(changed(tmp_path, old, new)), "INV_X1", "A", "cell_rise")
    with pytest.raises(ValueError, match=message):
        reading(table, 100, 10, "case")


# bilinear reading between grid points

@pytest.mark.parametrize("slew, load, value", [
    (100, 10, 52.0),
    (25, 2.5, 40.0),
    (400, 20, 63.0),
    # halfway up a slew step and a load step, on a grid load and a grid slew
    (250, 10, 57.0),
    (25, 7.5, 41.5),
    # the middle of a cell, from its four corners
    (62.5, 3.75, 45.5),
    # a quarter of the way up the last slew step, three quarters up the last load step
    (175, 17.5, 55.25),
])
def test_interpolation_is_bilinear(slew, load, value):
    table = delay_table(liberty.read(INVERTER), "INV_X1", "A", "cell_rise")
    assert liberty.interpolate(table, slew, load, "case") == pytest.approx(value, rel=1e-12)


def test_interpolation_reads_each_edge_from_its_own_table():
    library = liberty.read(INVERTER)
    rise = liberty.interpolate(delay_table(library, "INV_X1", "A", "cell_rise"), 250, 7.5, "case")
    fall = liberty.interpolate(delay_table(library, "INV_X1", "A", "cell_fall"), 250, 7.5, "case")
    assert (rise, fall) == (pytest.approx(56.5, rel=1e-12), pytest.approx(86.5, rel=1e-12))


@pytest.mark.parametrize("slew, load, message", [
    (400.001, 10, "slew 400.001 lies outside the index from 25 to 400"),
    (24.999, 10, "slew 24.999 lies outside the index from 25 to 400"),
    (100, 20.001, "load 20.001 lies outside the index from 2.5 to 20"),
    (100, 2.499, "load 2.499 lies outside the index from 2.5 to 20"),
])
def test_interpolation_just_outside_the_index_fails(slew, load, message):
    table = delay_table(liberty.read(INVERTER), "INV_X1", "A", "cell_rise")
    with pytest.raises(ValueError, match=message):
        liberty.interpolate(table, slew, load, "case")


@pytest.mark.parametrize("old, new", [
    ('index_1 ("25, 100, 400");\n          index_2 ("2.5, 5, 10, 20");\n          values ("40',
     'index_1 ("400, 100, 25");\n          index_2 ("2.5, 5, 10, 20");\n          values ("40'),
    ('index_1 ("25, 100, 400");\n          index_2 ("2.5, 5, 10, 20");\n          values ("40',
     'index_1 ("25, 100, 100");\n          index_2 ("2.5, 5, 10, 20");\n          values ("40'),
])
def test_interpolation_needs_a_rising_index(tmp_path, old, new):
    table = delay_table(liberty.read(changed(tmp_path, old, new)), "INV_X1", "A", "cell_rise")
    with pytest.raises(ValueError, match="slew index .* is not rising"):
        liberty.interpolate(table, 100, 10, "case")


# pin capacitance against a matched cell

MATCH = CASES / "liberty_match.lib"


def test_matched_pins_inside_the_limit_either_way():
    rows, outside = liberty.matched(liberty.read(MATCH), "STAGED", "MATCH", 0.05)
    assert [(pin, round(difference, 6)) for pin, _, _, difference in rows] == [("A", 0.0499), ("B", -0.0499)]
    assert rows[0][1] == pytest.approx(104.99e-15) and rows[0][2] == pytest.approx(100e-15)
    assert outside == []


@pytest.mark.parametrize("old, new, pin", [
    ("capacitance : 104.99;", "capacitance : 105.01;", "A"),
    ("capacitance : 95.01;", "capacitance : 94.99;", "B"),
])
def test_matched_pin_just_past_the_limit_is_outside(tmp_path, old, new, pin):
    _, outside = liberty.matched(liberty.read(changed(tmp_path, old, new, MATCH)), "STAGED", "MATCH", 0.05)
    assert outside == [pin]


def test_matched_in_the_other_order_is_outside_on_the_low_side(tmp_path):
    # 100 against 104.99 is -4.75%, and 100 against 95.01 is +5.25%
    rows, outside = liberty.matched(liberty.read(MATCH), "MATCH", "STAGED", 0.05)
    assert outside == ["B"]
    assert rows[0][3] == pytest.approx(100 / 104.99 - 1)


@pytest.mark.parametrize("old, new, message", [
    ("capacitance : 95.01;", "capacitance : x;", "pin B of STAGED has capacitance 'x'"),
    ("capacitance : 95.01;", "capacitance : 0;", "pin B of STAGED has capacitance"),
    ("    pin (B) {\n      direction : \"input\";\n      capacitance : 95.01;\n    }\n", "",
     r"STAGED has inputs \['A'\] and MATCH \['A', 'B'\]"),
])
def test_garbled_or_missing_capacitance_fails(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        liberty.matched(liberty.read(changed(tmp_path, old, new, MATCH)), "STAGED", "MATCH", 0.05)


def test_matched_cell_must_exist():
    with pytest.raises(ValueError, match="no cell NOCELL"):
        liberty.matched(liberty.read(MATCH), "NOCELL", "MATCH", 0.05)
