from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from hitox.views import verilog

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "lib" / "hitox33_tt_3p30V_25C.lib"
CASES = Path(__file__).parent / "cases"


def test_specify_delays_are_the_nominal_table_entries():
    library = parse_liberty(TYPICAL.read_text())
    cell = next(cell for cell in library.get_groups("cell") if str(cell.args[0]) == "INV_X1")
    timing = next(pin for pin in cell.get_groups("pin") if str(pin.args[0]) == "Y").get_groups("timing")[0]
    slews = list(timing.get_group("cell_rise").get_array("index_1")[0])
    row = slews.index(0.1)
    [(related, output, when, rise, fall)] = verilog.specify_delays(TYPICAL)["INV_X1"]
    assert (related, output, when) == ("A", "Y", None)
    assert rise == float(timing.get_group("cell_rise").get_array("values")[row][2])
    assert fall == float(timing.get_group("cell_fall").get_array("values")[row][2])
    assert rise != fall


def test_conditional_arcs_get_if_and_ifnone():
    lines = verilog.specify([("A", "Y", "B&!C", 0.2, 0.3), ("A", "Y", None, 0.25, 0.35)])
    assert "    if (B && ~C) (A => Y) = (0.200, 0.300);" in lines
    assert "    ifnone (A => Y) = (0.250, 0.350);" in lines


def test_plain_arc_has_no_condition():
    assert verilog.specify([("A", "Y", None, 0.1064, 0.1431)])[1] == "    (A => Y) = (0.106, 0.143);"


def test_cell_with_logic_and_no_arc_fails():
    with pytest.raises(ValueError, match="no timing arc"):
        verilog.library(["INV_X1"], "test", {})


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ValueError, match="no Liberty file"):
        verilog.specify_delays(tmp_path / "none.lib")


def test_garbled_liberty_fails():
    with pytest.raises(ValueError):
        verilog.specify_delays(CASES / "datasheet_garbled.lib")


def test_written_library_holds_the_specify_block():
    text = verilog.library(["INV_X1", "TAP"], "test", verilog.specify_delays(TYPICAL))
    module = text.split("module INV_X1")[1].split("endmodule")[0]
    assert "specify" in module and "(A => Y)" in module
    assert "specify" not in text.split("module TAP")[1]
