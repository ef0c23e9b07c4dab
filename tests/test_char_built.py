import re
import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from hitox import char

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


def test_one_arc_under_the_exact_spice_section(tmp_path):
    options = char.spice_section(ROOT / "signoff" / "hitox33.toml")
    cell = char.load_cell("INV_X1", EXTRACTED.parent)
    pins = typical_inverter()
    unit = float(pins["A"]["capacitance"]) * 1e-12
    points = char.grid(unit)
    task = char.Task("arc", cell, char.CORNERS["tt"], tmp_path, "A", {}, points, options)
    table = char.run_task(task)
    nominal = char.nominal_index(points)
    listed, _ = table_value(pins, "cell_fall", 0.1, points[nominal].load * 1e12)
    assert table[nominal]["fall"]["delay"] == pytest.approx(listed, rel=0.01)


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
    assert wiring(text, "A") == pytest.approx(3e-16)
    assert wiring(text, "VSS") == pytest.approx(4e-16)
    assert re.search("Cw", text)


def test_one_aoi221_arc_under_the_exact_spice_section(tmp_path):
    """A's arc with B high at tt, the side state whose output falls slowest, over the whole grid."""
    options = char.spice_section(ROOT / "signoff" / "hitox33.toml")
    cell = char.load_cell("AOI221_X1", EXTRACTED.parent)
    unit = float(typical_inverter()["A"]["capacitance"]) * 1e-12
    points = char.grid(unit)
    side = {"B": 1, "C": 0, "D": 0, "E": 0}
    task = char.Task("arc", cell, char.CORNERS["tt"], tmp_path, "A", side, points, options)
    table = char.run_task(task)
    assert len(table) == len(points)
    nominal = char.nominal_index(points)
    assert table[nominal]["fall"]["delay"] > table[nominal]["rise"]["delay"] > 0
