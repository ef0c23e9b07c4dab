from pathlib import Path

import klayout.db as db
import pytest

from hitox import spacing
from hitox.layers import layer

ROOT = Path(__file__).resolve().parent.parent


def write(path, shapes, labels=(), tops=("TOP",)):
    """A flat layout of (layer name, x0, y0, x1, y1) boxes and (net, x, y) labels in um, copied into every top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    for top in tops:
        cell = layout.create_cell(top)
        for name, *box in shapes:
            cell.shapes(layout.layer(*layer(name))).insert(db.DBox(*box))
        for net, x, y in labels:
            cell.shapes(layout.layer(*layer("Metal1.text"))).insert(db.DText(net, x, y))
    layout.write(str(path))
    return path


def node(net, x, y):
    """A contact with its Metal1 and label at (x, y), as shapes and labels."""
    return [("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08), ("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)], [(net, x, y)]


def region(net, x0, y0, x1, y1):
    """Activ with a labelled contact at its centre."""
    shapes, labels = node(net, (x0 + x1) / 2, (y0 + y1) / 2)
    return [("Activ", x0, y0, x1, y1), *shapes], labels


def join(*parts):
    shapes, labels = [], []
    for part_shapes, part_labels in parts:
        shapes += part_shapes
        labels += part_labels
    return shapes, labels


def measure(tmp_path, parts):
    shapes, labels = parts
    return spacing.least(write(tmp_path / "case.gds", shapes, labels))


# n1 and Y 0.21 apart, Z 0.5 beyond Y
def pair(gate):
    if gate:
        strip = join(([("Activ", 0, 0, 1.21, 1), ("GatPoly", 0.5, -0.3, 0.71, 1.3)], []), node("n1", 0.25, 0.5), node("Y", 0.96, 0.5))
    else:
        strip = join(region("n1", 0, 0, 0.5, 1), region("Y", 0.71, 0, 1.21, 1))
    return join(strip, region("Z", 1.71, 0, 2.21, 1))


def test_field_oxide(tmp_path):
    result = measure(tmp_path, pair(gate=False))
    assert result.distance == pytest.approx(0.21)
    assert set(result.nets) == {"n1", "Y"}
    assert result.location[0] == pytest.approx(0.605)
    assert result.across_channel is None


def test_gate_between_is_left_out(tmp_path):
    result = measure(tmp_path, pair(gate=True))
    assert result.distance == pytest.approx(0.5)
    assert set(result.nets) == {"Y", "Z"}
    assert result.across_channel == pytest.approx(0.21)


@pytest.mark.parametrize("first", [0.3, 0.5])
def test_least_of_two_in_either_order(tmp_path, first):
    second = 0.8 - first
    lower = join(region("A", 0, 0, 0.5, 1), region("B", 0.5 + first, 0, 1 + first, 1))
    upper = join(region("C", 0, 5, 0.5, 6), region("D", 0.5 + second, 5, 1 + second, 6))
    result = measure(tmp_path, join(lower, upper))
    assert result.distance == pytest.approx(0.3)
    assert set(result.nets) == ({"A", "B"} if first == 0.3 else {"C", "D"})


@pytest.mark.parametrize("strap", ["labels", "Metal1", "Metal2"])
def test_same_net_is_not_counted(tmp_path, strap):
    if strap == "labels":
        near = join(region("Y", 0, 0, 0.5, 1), region("Y", 0.71, 0, 1.21, 1))
    else:
        shapes = [("Activ", 0, 0, 0.5, 1), ("Activ", 0.71, 0, 1.21, 1), ("Cont", 0.17, 0.42, 0.33, 0.58), ("Cont", 0.88, 0.42, 1.04, 0.58)]
        shapes += [("Metal1", 0.1, 0.35, 1.11, 0.65)] if strap == "Metal1" else [
            ("Metal1", 0.1, 0.35, 0.4, 0.65), ("Metal1", 0.81, 0.35, 1.11, 0.65),
            ("Via1", 0.155, 0.405, 0.345, 0.595), ("Via1", 0.865, 0.405, 1.055, 0.595), ("Metal2", 0.1, 0.35, 1.11, 0.65)]
        near = (shapes, [("Y", 0.25, 0.5)])
    result = measure(tmp_path, join(near, region("Z", 1.71, 0, 2.21, 1)))
    assert result.distance == pytest.approx(0.5)
    assert set(result.nets) == {"Y", "Z"}


@pytest.mark.parametrize("missing", ["Cont", "Via1"])
def test_crossing_without_a_cut_does_not_join(tmp_path, missing):
    shapes = [("Activ", 0, 0, 0.5, 1), ("Activ", 0.71, 0, 1.21, 1), ("Cont", 0.88, 0.42, 1.04, 0.58)]
    if missing == "Cont":
        shapes += [("Metal1", 0.1, 0.35, 1.11, 0.65)]
    else:
        shapes += [("Cont", 0.17, 0.42, 0.33, 0.58), ("Metal1", 0.1, 0.35, 0.4, 0.65), ("Metal1", 0.81, 0.35, 1.11, 0.65)]
        shapes += [("Via1", 0.865, 0.405, 1.055, 0.595), ("Metal2", 0.1, 0.35, 1.11, 0.65)]
    result = measure(tmp_path, (shapes, [("Y", 0.96, 0.5)]))
    assert result.distance == pytest.approx(0.21)
    assert "Y" in result.nets


@pytest.mark.parametrize("supply", ["VDD", "VSS"])
def test_supply_is_not_counted(tmp_path, supply):
    parts = join(region(supply, 0, 0, 0.5, 1), region("Y", 0.71, 0, 1.21, 1), region("Z", 1.71, 0, 2.21, 1))
    result = measure(tmp_path, parts)
    assert result.distance == pytest.approx(0.5)
    assert supply not in result.nets


def test_unlabelled_diffusions_are_nets_of_their_own(tmp_path):
    result = measure(tmp_path, ([("Activ", 0, 0, 0.5, 1), ("Activ", 0.71, 0, 1.21, 1)], [("Y", 5, 5)]))
    assert result.distance == pytest.approx(0.21)
    assert len(set(result.nets)) == 2


# next to a gate, yet not on its channel
def beside_extension():
    """Y Activ beside the gate's end cap, 0.3 above the strip; 0.21 and 0.3 give a diagonal of 0.366."""
    strip = join(([("Activ", 0, 0, 1.21, 1), ("GatPoly", 0.5, -0.3, 0.71, 2.5)], []), node("n1", 0.25, 0.5), node("Y", 0.96, 0.5))
    return join(strip, region("Y", 0.71, 1.3, 1.21, 2.0)), 0.366


def two_strips():
    """One gate bar over two strips 0.5 apart, each side strapped to one net; the diagonals are 0.21 by 0.5."""
    shapes = [("Activ", 0, 0, 1.21, 1), ("Activ", 0, 1.5, 1.21, 2.5), ("GatPoly", 0.5, -0.3, 0.71, 2.8)]
    shapes += [("Cont", 0.17, 0.42, 0.33, 0.58), ("Cont", 0.17, 1.92, 0.33, 2.08), ("Metal1", 0.1, 0.35, 0.4, 2.15)]
    shapes += [("Cont", 0.88, 0.42, 1.04, 0.58), ("Cont", 0.88, 1.92, 1.04, 2.08), ("Metal1", 0.81, 0.35, 1.11, 2.15)]
    return (shapes, [("n1", 0.25, 1.25), ("Y", 0.96, 1.25)]), 0.542


@pytest.mark.parametrize("case", [beside_extension, two_strips])
def test_pair_off_the_channel_is_counted(tmp_path, case):
    parts, expected = case()
    result = measure(tmp_path, parts)
    assert result.distance == pytest.approx(expected, abs=0.001)
    assert set(result.nets) == {"n1", "Y"}
    assert result.across_channel == pytest.approx(0.21)


# errors
def test_missing_file(tmp_path):
    with pytest.raises(spacing.LayoutError, match="no layout"):
        spacing.least(tmp_path / "absent.gds")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled stream")
    with pytest.raises(spacing.LayoutError, match="cannot be read"):
        spacing.least(path)


def test_no_labels(tmp_path):
    shapes, _ = pair(gate=False)
    with pytest.raises(spacing.LayoutError, match="no labels"):
        spacing.least(write(tmp_path / "bare.gds", shapes))


def test_no_activ(tmp_path):
    with pytest.raises(spacing.LayoutError, match="no Activ"):
        spacing.least(write(tmp_path / "metal.gds", [("Metal1", 0, 0, 1, 1)], [("Y", 0.5, 0.5)]))


def test_two_top_cells_need_a_name(tmp_path):
    shapes, labels = pair(gate=False)
    path = write(tmp_path / "two.gds", shapes, labels, tops=("ONE", "TWO"))
    with pytest.raises(spacing.LayoutError, match="2 top cells"):
        spacing.least(path)
    assert spacing.least(path, top="TWO").distance == pytest.approx(0.21)


# command line
def test_command_line(tmp_path, capsys):
    shapes, labels = pair(gate=True)
    assert spacing.main([str(write(tmp_path / "gate.gds", shapes, labels))]) == 0
    assert capsys.readouterr().out == "least 0.500 um between Y and Z at (1.460, 1.000); across one channel 0.210 um\n"


def test_command_line_without_a_pair(tmp_path, capsys):
    shapes, labels = join(([("Activ", 0, 0, 1.21, 1), ("GatPoly", 0.5, -0.3, 0.71, 1.3)], []), node("n1", 0.25, 0.5), node("Y", 0.96, 0.5))
    assert spacing.main([str(write(tmp_path / "one.gds", shapes, labels))]) == 0
    out = capsys.readouterr().out
    assert out.startswith("no pair of different nets") and "across one channel 0.210 um" in out


def test_command_line_error(tmp_path, capsys):
    assert spacing.main([str(tmp_path / "absent.gds")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1 and "absent.gds" in captured.err


@pytest.mark.built
def test_aoi221_break_in_the_p_strip():
    # p1 and p2 either side of the break: the B gate, the VDD source's extension at the nMOS pitch, and Act.b
    path = ROOT / "build" / "gds" / "AOI221_X1.gds"
    assert path.is_file(), f"{path} is missing, run the build first"
    result = spacing.least(path)
    assert result.distance == pytest.approx(0.40 + (0.45 / 2 + 0.11 + 0.16 / 2 - 0.40 / 2 + 0.15) + 0.21)
    assert "Y" not in result.nets
    assert result.across_channel == pytest.approx(0.4)


@pytest.mark.built
def test_guarded_cell_keeps_its_drains_apart_by_its_break():
    path = ROOT / "build" / "gds" / "AOI221_HARD_X1.gds"
    assert path.is_file(), f"{path} is missing, run the build first"
    result = spacing.least(path)
    # p1 and p2 either side of the p strip's break: Gat.a4, the VDD source's Cnt.f + Cnt.a + Cnt.c, and Act.b
    assert result.distance == pytest.approx(0.40 + 0.11 + 0.16 + 0.07 + 0.21)
    assert "Y" not in result.nets


@pytest.mark.built
@pytest.mark.xfail(strict=True, reason="listed miss: the first drawing of AOI221_HARD_X1 keeps 0.95, below AOI221_X1's "
                   "0.975 on the raised band, until its redraw (signoff/pending plan:review:hard_drain_spacing)")
def test_guarded_cell_keeps_its_drains_farther_apart_than_the_plain_cell():
    hard = spacing.least(ROOT / "build" / "gds" / "AOI221_HARD_X1.gds").distance
    assert hard > spacing.least(ROOT / "build" / "gds" / "AOI221_X1.gds").distance
