from pathlib import Path

import pytest

from hitox import char, spice, study

pytestmark = pytest.mark.built

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = ROOT / "lib" / "hitox33_tt_3p30V_25C.lib"
TT = char.CORNERS["tt"]
JOBS = 2
NO_SIDE = {"A": 0, "B": 0, "C": 0, "D": 0}


def required(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; make liberty writes it")
    return path


@pytest.fixture(scope="module")
def unit(tmp_path_factory):
    required(EXTRACTED / "INV_X1.spice")
    inverter = char.load_cell("INV_X1", EXTRACTED)
    return char.unit_load(inverter, tmp_path_factory.mktemp("unit_load"))


@pytest.fixture(scope="module")
def moved(tmp_path_factory, unit):
    folder = tmp_path_factory.mktemp("moved")
    netlist = study.write_moved(required(EXTRACTED / "AOI221_SPLIT_X1.spice"), folder / "AOI221_MOVED.spice")
    figures, arcs = study.measure(study.moved_cell(EXTRACTED, netlist), TT, unit, folder, JOBS)
    return netlist, figures, arcs


# one grid point against the whole grid

@pytest.fixture(scope="module")
def whole(tmp_path_factory, unit):
    required(EXTRACTED / "AOI221_X1.spice")
    cell = char.load_cell("AOI221_X1", EXTRACTED)
    figures, _ = study.measure(cell, TT, unit, tmp_path_factory.mktemp("whole"), JOBS)
    return figures


@pytest.mark.parametrize("key", ["E rise", "A fall", "capacitance"])
def test_nominal_point_reproduces_the_liberty_grid(whole, unit, key):
    """AOI221_X1 at tt through the study's one-point runs, against the committed Liberty within 0.2%.

    The Liberty's load column must lie within a thousandth of four of the unit loads measured here,
    or the figures are read at another point and the test fails.
    """
    listed = study.liberty_figures(required(TYPICAL), "AOI221_X1", TT, char.NOMINAL[1] * unit)
    print(f"{key}: one point {whole[key]:.5g}, Liberty {listed[key]:.5g}, {(whole[key] / listed[key] - 1) * 100:+.3f}%")
    assert whole[key] == pytest.approx(listed[key], rel=0.002)


# E fall of the derived netlist against a deck of this test

def ports(netlist, name):
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    pytest.fail(f"{netlist}: no .subckt {name}")


def fall_deck(netlist, name, load):
    """E rises in 0.1 ns from the operating point with A to D low, into load, 1 ps step limit."""
    vdd, half = TT.vdd, TT.vdd / 2
    nodes = " ".join("0" if port == "VSS" else port.lower() for port in ports(netlist, name))
    return "\n".join([
        f"* {name} E to Y fall at tt with A, B, C and D low",
        ".lib cornerMOShv.lib mos_tt", ".temp 25", f".include {netlist}",
        f"vdd vdd 0 {vdd}", *(f"v{pin.lower()} {pin.lower()} 0 0" for pin in NO_SIDE),
        f"ve e 0 pwl(0 0 20p 0 120p {vdd})",
        f"xcell {nodes} {name}", f"cy y 0 {load:.6g}", ".control",
        "tran 1p 3.12n",
        f"meas tran fall trig v(e) val={half} rise=1 targ v(y) val={half} fall=1",
        "meas tran final find v(y) at=3.11n",
        "let tlast = time[length(time)-1]", "print tlast", ".endc", ".end", ""])


def own_fall(folder, netlist, name, load):
    figures = spice.run(folder, fall_deck(netlist, name, load), need=("fall", "final"))
    assert abs(figures["final"]) < char.SETTLED * TT.vdd, figures["final"]
    return figures["fall"] * 1e9


def test_moved_e_fall_matches_a_deck_written_apart(tmp_path, moved, unit):
    """The study's E fall with A to D low on AOI221_MOVED at tt, within 1% of an own deck.

    The same deck on AOI221_SPLIT_X1, whose two halves of E both pull down, must come out more
    than 5% faster, so that the band tells a netlist that still holds both halves.
    """
    netlist, _, arcs = moved
    load = char.NOMINAL[1] * unit
    found = [table[0]["fall"]["delay"] for (pin, side, _), table in arcs if pin == "E" and side == NO_SIDE]
    assert len(found) == 1
    own = own_fall(tmp_path / "moved", netlist, "AOI221_MOVED", load)
    split = own_fall(tmp_path / "split", EXTRACTED / "AOI221_SPLIT_X1.spice", "AOI221_SPLIT_X1", load)
    print(f"E fall, A to D low: study {found[0] * 1e3:.2f} ps, own deck {own * 1e3:.2f} ps, "
          f"both halves {split * 1e3:.2f} ps")
    assert found[0] == pytest.approx(own, rel=0.01)
    assert split < 0.95 * own


def test_moved_figures_are_complete(moved):
    _, figures, arcs = moved
    assert {pin: sum(arc[0] == pin for arc, _ in arcs) for pin in study.PINS} == {"A": 3, "C": 3, "E": 9}
    print(", ".join(f"{key} {figures[key]:.4g}" for key, _ in study.ROWS))
    assert set(figures) == {key for key, _ in study.ROWS}
