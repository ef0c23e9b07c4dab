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


def test_specify_delays_are_given_in_ns_from_a_library_in_ps():
    # the nominal point is 100 ps and four 2.5 fF loads, in the middle row and third column
    [(related, output, when, rise, fall)] = verilog.specify_delays(CASES / "liberty_inverter_ps.lib")["INV_X1"]
    assert (related, output, when) == ("A", "Y", None)
    assert (rise, fall) == pytest.approx((0.052, 0.082), rel=1e-12)


@pytest.mark.parametrize("old, new, message", [
    ("cell_fall (delay_3x4)", "cell_full (delay_3x4)", "INV_X1 arc A to Y has 0 cell_fall tables"),
    ('related_pin : "A";', "", "a timing group of INV_X1 pin Y has no related_pin"),
])
def test_arc_without_a_table_or_a_related_pin_fails(tmp_path, old, new, message):
    text = (CASES / "liberty_inverter_ps.lib").read_text()
    assert old in text
    path = tmp_path / "changed.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        verilog.specify_delays(path)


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
    with pytest.raises(ValueError, match="cannot read the Liberty file"):
        verilog.specify_delays(CASES / "datasheet_garbled.lib")


def test_liberty_without_a_time_unit_fails(tmp_path):
    path = tmp_path / "no_time_unit.lib"
    path.write_text((CASES / "liberty_inverter_ps.lib").read_text().replace('time_unit : "1ps";', ""))
    with pytest.raises(ValueError, match="no_time_unit.lib: no time_unit"):
        verilog.specify_delays(path)


def test_command_reports_a_missing_liberty(tmp_path, capsys):
    assert verilog.main(["--liberty", str(tmp_path / "none.lib"), "--out", str(tmp_path / "out.v"), "INV_X1"]) == 1
    assert "no Liberty file" in capsys.readouterr().err
    assert not (tmp_path / "out.v").exists()


def test_written_library_holds_the_specify_block():
    text = verilog.library(["INV_X1", "TAP"], "test", verilog.specify_delays(TYPICAL))
    module = text.split("module INV_X1")[1].split("endmodule")[0]
    assert "specify" in module and "(A => Y)" in module
    assert "specify" not in text.split("module TAP")[1]
