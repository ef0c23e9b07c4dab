import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from hitox import char, liberty

pytestmark = pytest.mark.built

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "INV_X1.spice"
TYPICAL = ROOT / "lib" / "hitox33_tt_3p30V_25C.lib"

# oxide thickness of sg13_hv_nmos and sg13_hv_pmos (toxo in the kit's sg13g2_moshv_parm.lib)
TOX_N, TOX_P = 7.4256e-9, 6.945e-9
EPSILON_OX = 3.9 * 8.854e-12


def extracted():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; make liberty extracts it")
    return EXTRACTED.read_text()


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[-1].startswith("pre_layout"):
            values = dict(word.split("=") for word in words[5:] if "=" in word)
            found[words[5]] = (char.spice.spice_number(values["w"]), char.spice.spice_number(values["l"]))
    return found


def wiring(text, net):
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("Cw") and net in words[1:3]:
            total += float(words[3])
    return total


def typical_inverter():
    library = parse_liberty(TYPICAL.read_text())
    cell = next(cell for cell in library.get_groups("cell") if str(cell.args[0]).strip('"') == "INV_X1")
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    return pins


def table_value(pins, name, slew, load):
    timing = pins["Y"].get_groups("timing")[0]
    table = timing.get_group(name)
    slews, loads = table.get_array("index_1")[0], table.get_array("index_2")[0]
    row = min(range(len(slews)), key=lambda index: abs(slews[index] - slew))
    column = min(range(len(loads)), key=lambda index: abs(loads[index] - load))
    return float(table.get_array("values")[row][column]), float(loads[column])


def test_pin_capacitance_against_gate_areas():
    """Cox times gate area, plus the extracted wiring on A, bounds the charge over swing from above.

    A channel holds charge only above its threshold, so the measured figure must lie between
    0.65 and 1.0 of the hand figure. Half or twice the hand figure falls outside.
    """
    text = extracted()
    sizes = list(devices(text).values())
    assert len(sizes) == 2
    (width_n, length_n), (width_p, length_p) = sorted(sizes, key=lambda size: size[1], reverse=True)
    hand = (EPSILON_OX / TOX_N * width_n * length_n + EPSILON_OX / TOX_P * width_p * length_p
            + wiring(text, "A"))
    measured = float(typical_inverter()["A"]["capacitance"]) * 1e-12
    assert 0.65 * hand < measured < 1.0 * hand, (measured, hand)


@pytest.mark.parametrize("edge, kind", [("cell_fall", "n"), ("cell_rise", "p")])
def test_delay_against_elmore(edge, kind):
    """0.69 R C at the fastest slew and four loads, R = 0.75 VDD / Idsat from the mu bench's currents.

    C is the load plus the extracted wiring on Y; drain junctions are left out, so the hand figure
    runs low. The table must lie within 0.83 and 1.33 of it, which a factor of 2 or the other
    edge's device does not.
    """
    text = extracted()
    mu = tomllib.loads((ROOT / "tech" / "mu.toml").read_text())
    sizes = devices(text)
    widths = sorted(sizes.values(), key=lambda size: size[1], reverse=True)
    width = (widths[0] if kind == "n" else widths[1])[0] * 1e6
    current = mu[f"idsat_{kind}_ua"] * 1e-6 * width
    resistance = 0.75 * 3.3 / current
    pins = typical_inverter()
    unit = float(pins["A"]["capacitance"])
    measured, load = table_value(pins, edge, 0.025, 4 * unit)
    hand = 0.69 * resistance * (load * 1e-12 + wiring(text, "Y")) * 1e9
    assert 0.83 < measured / hand < 1.33, (measured, hand)


def test_wiring_sums_only_the_named_net():
    text = "Cw0 A VDD 1e-16\nCw1 Y A 2e-16\nCw2 VDD VSS 4e-16\n"
    assert wiring(text, "A") == pytest.approx(3e-16, rel=1e-9, abs=0)
    assert wiring(text, "VSS") == pytest.approx(4e-16, rel=1e-9, abs=0)


def test_aoi221_arc_runs_its_whole_grid(tmp_path):
    """A's arc with B high at tt, the side state whose output falls slowest, with no aborted run (row C1)."""
    cell = char.load_cell("AOI221_X1", EXTRACTED.parent)
    unit = float(typical_inverter()["A"]["capacitance"]) * 1e-12
    points = char.grid(unit)
    side = {"B": 1, "C": 0, "D": 0, "E": 0}
    task = char.Task("arc", cell, char.CORNERS["tt"], tmp_path, "A", side, points)
    table = char.run_task(task)
    assert len(table) == len(points)
    nominal = char.nominal_index(points)
    assert table[nominal]["fall"]["delay"] > table[nominal]["rise"]["delay"] > 0


# settled start against a deck written apart from the characteriser

BUILT = {"tt": ROOT / "build" / "lib" / "hitox33_tt_3p30V_25C.lib",
         "ss": ROOT / "build" / "lib" / "hitox33_ss_3p00V_125C.lib"}
CORNER = {"tt": ("mos_tt", 3.3, 25), "ss": ("mos_ss", 3.0, 125)}


def named(groups, name):
    return next(group for group in groups if str(group.args[0]).strip('"') == name)


def built_arc(corner, cell_name, pin, condition):
    """The built Liberty's timing group of a pin and side state, and INV_X1's input capacitance in pF."""
    path = BUILT[corner]
    if not path.is_file():
        pytest.fail(f"{path} is missing; make liberty writes it")
    library = parse_liberty(path.read_text())
    cells = library.get_groups("cell")
    output = named(named(cells, cell_name).get_groups("pin"), "Y")
    timing = next(item for item in output.get_groups("timing")
                  if str(item["related_pin"]).strip('"') == pin and str(item["when"]).strip('"') == condition)
    unit = float(named(named(cells, "INV_X1").get_groups("pin"), "A")["capacitance"])
    return timing, unit


def liberty_arc(corner, cell_name, pin, condition, group, slew, fanout):
    timing, unit = built_arc(corner, cell_name, pin, condition)
    table = timing.get_group(group)
    slews, loads = list(table.get_array("index_1")[0]), list(table.get_array("index_2")[0])
    column = min(range(len(loads)), key=lambda index: abs(loads[index] - fanout * unit))
    return float(table.get_array("values")[slews.index(slew)][column]), loads[column] * 1e-12


def rise_deck(corner, pin, load, hold):
    """pin falls with the other of A and B high and C, D, E low, after standing high for hold seconds.

    A hold of 0 starts the edge from the operating point.
    """
    section, vdd, temperature = CORNER[corner]
    if hold:
        source = f"pwl(0 0 50p 0 150p {vdd} {hold + 150e-12:.6g} {vdd} {hold + 250e-12:.6g} 0)"
        stop = hold + 3.25e-9
    else:
        source = f"pwl(0 {vdd} 50p {vdd} 150p 0)"
        stop = 3.15e-9
    levels = {"a": f"{vdd}", "b": f"{vdd}", "c": "0", "d": "0", "e": "0", pin.lower(): source}
    return "\n".join([
        f"* AOI221_X1 {pin} to Y rise at {corner}, hold {hold:g} s",
        f".lib cornerMOShv.lib {section}", f".temp {temperature}",
        f".include {EXTRACTED.parent / 'AOI221_X1.spice'}",
        f"vdd vdd 0 {vdd}", *(f"v{name} {name} 0 {level}" for name, level in levels.items()),
        "xcell a b c d e y vdd 0 AOI221_X1", f"cy y 0 {load:.6g}", ".control",
        f"tran 1p {stop:.6g}",
        f"meas tran rise trig v({pin.lower()}) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1",
        "let tlast = time[length(time)-1]", "print tlast", ".endc", ".end"])


@pytest.mark.parametrize("corner, pin, condition", [
    ("tt", "B", "A&!C&!D&!E"), ("ss", "B", "A&!C&!D&!E"), ("tt", "A", "B&!C&!D&!E"),
])
def test_rise_from_the_operating_point_matches_a_deck_written_apart(tmp_path, corner, pin, condition):
    """The Liberty's rise with the other of A and B high holds the settled start, within 0.5% of an own deck.

    The same edge after a 10 ns hold must come out at least 1% faster, because p1 and p2 are
    then still well above their operating point, so a characteriser that kept the history of
    an earlier edge falls outside the band.
    """
    listed, load = liberty_arc(corner, "AOI221_X1", pin, condition, "cell_rise", 0.1, 4)
    settled = char.spice.run(tmp_path / "settled", rise_deck(corner, pin, load, 0))["rise"] * 1e9
    held = char.spice.run(tmp_path / "held", rise_deck(corner, pin, load, 10e-9))["rise"] * 1e9
    print(f"{pin} at {corner}: Liberty {listed * 1e3:.1f} ps, operating point {settled * 1e3:.1f} ps, "
          f"10 ns hold {held * 1e3:.1f} ps")
    assert listed == pytest.approx(settled, rel=0.005)
    assert held < 0.99 * settled


# interpolation between grid points

def test_reading_between_grid_points_matches_a_direct_run(tmp_path):
    """A to Y with B high at tt, 0.3 ns and six unit loads, which lie between grid points.

    Delays must come within 2% and slews within 4% of a direct run at that point.
    """
    timing, unit = built_arc("tt", "AOI221_X1", "A", "B&!C&!D&!E")
    unit *= 1e-12
    slew, fanout = 0.3, 6
    assert slew not in char.SLEWS and fanout not in char.FANOUTS

    cell = char.load_cell("AOI221_X1", EXTRACTED.parent)
    point = char.point(slew, fanout, unit)
    load = point.load
    side = {"B": 1, "C": 0, "D": 0, "E": 0}
    direct = char.run_task(char.Task("arc", cell, char.CORNERS["tt"], tmp_path, "A", side, [point]))[0]

    for group, edge, key, band in (("cell_rise", "rise", "delay", 0.02), ("cell_fall", "fall", "delay", 0.02),
                                   ("rise_transition", "rise", "transition", 0.04),
                                   ("fall_transition", "fall", "transition", 0.04)):
        read = liberty.interpolate(timing.get_group(group), slew, load * 1e12, group)
        print(f"{group}: table {read * 1e3:.2f} ps, direct {direct[edge][key] * 1e3:.2f} ps, "
              f"{(read / direct[edge][key] - 1) * 100:+.2f}%")
        assert read == pytest.approx(direct[edge][key], rel=band), group
