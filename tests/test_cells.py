from pathlib import Path

import klayout.db as db
import pytest

from hitox import access, build, template
from hitox.layers import layer
from hitox.schematic import um
from hitox.views import verilog

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def frame():
    return template.load()


def devices(name):
    """Device lines of a committed CDL as {device: (drain, gate, source, bulk, model)}."""
    found = {}
    for line in (ROOT / "cdl" / f"{name}.cdl").read_text().splitlines():
        if line.startswith("X"):
            device, drain, gate, source, bulk, model = line.split()[:6]
            found[device] = (drain, gate, source, bulk, model)
    return found


def test_tiel_holds_y_low_through_gates():
    assert devices("TIEL") == {
        "XMN": ("Y", "H", "VSS", "VSS", "sg13_hv_nmos"),
        "XMP": ("H", "Y", "VDD", "VDD", "sg13_hv_pmos"),
    }


def test_tiel_uses_unit_widths(frame):
    text = (ROOT / "cdl" / "TIEL.cdl").read_text()
    lengths = frame.devices
    assert f"w={um(frame.unit)} l={um(lengths['length_n'])}" in text
    assert f"w={um(template.snap(frame.mu * frame.unit))} l={um(lengths['length_p'])}" in text


def test_fill_has_no_device():
    assert devices("FILL1") == {}
    assert ".SUBCKT FILL1 VDD VSS" in (ROOT / "cdl" / "FILL1.cdl").read_text()


def test_tiel_output_is_reached(frame):
    pins = access.pin_rectangles((ROOT / "lef" / "TIEL.lef").read_text())["TIEL"]
    assert access.access_points(pins["Y"], frame)


def test_fill_draws_only_the_frame(frame, tmp_path):
    path = tmp_path / "FILL1.gds"
    build.recipe("FILL1").draw(frame).write(path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    outline = top.bbox_per_layer(layout.find_layer(*layer("prBoundary.boundary")))
    assert outline.width() == round(frame.pitch * 1000)
    for name in ("Activ", "GatPoly", "Cont"):
        index = layout.find_layer(*layer(name))
        assert index is None or top.begin_shapes_rec(index).at_end(), name
    for name in ("NWell", "pSD", "ThickGateOx", "Metal1"):
        index = layout.find_layer(*layer(name))
        assert index is not None and not top.begin_shapes_rec(index).at_end(), name


def test_tie_and_fill_models():
    tie, fill = build.recipe("TIEL"), build.recipe("FILL1")
    assert "assign Y = 1'b0;" in verilog.module("TIEL", tie.PINS, tie.FUNCTION)
    assert verilog.module("FILL1", fill.PINS, fill.FUNCTION) == "module FILL1 ();\nendmodule\n"
