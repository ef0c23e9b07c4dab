import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from hitox import build, template, ties
from hitox.layers import layer

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"(\d+\.\d+) um at \((-?\d+\.\d+), (-?\d+\.\d+)\)")


def write(path, shapes, top="TOP"):
    """A flat layout of (layer name, x0, y0, x1, y1) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, *box in shapes:
        cell.shapes(layout.layer(*layer(name))).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(capsys, path, *options):
    status = ties.main([str(path), *options])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figure(out, kind):
    """(distance, x, y) on the report line of kind ('N+')."""
    line = next(line for line in out.splitlines() if line.startswith(kind))
    match = FIGURE.search(line)
    assert match, line
    return tuple(float(value) for value in match.groups())


def device(kind, x0, y0, x1, y1):
    """P+ Activ with its pSD, or N+ Activ."""
    shapes = [("Activ", x0, y0, x1, y1)]
    if kind == "P+":
        shapes.append(("pSD", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2))
    return shapes


def tie(kind, x0, y0, x1, y1):
    """The tie that serves a device of kind: an ntap for P+, a ptap with its pSD for N+."""
    return device("N+" if kind == "P+" else "P+", x0, y0, x1, y1)


def wells(kind, x0, y0, x1, y1):
    """An empty NWell off to the side, so that N+ outside the well is told from an ntap."""
    return [("NWell", x0, y1 + 5, x0 + 3, y1 + 8)]


def along(axis, u0, v0, u1, v1):
    """A box given along the measured axis (u) and across it (v)."""
    return (u0, v0, u1, v1) if axis == "x" else (v0, u0, v1, u1)


def pair(kind, axis, gap):
    """A tie at u = 1 to 2 and a 3 um device whose far edge lies gap beyond it."""
    far = 2 + gap
    return (
        tie(kind, *along(axis, 1, 4, 2, 6))
        + device(kind, *along(axis, far - 3, 4.5, far, 5.5))
        + wells(kind, *along(axis, 0, 0, far + 1, 10))
    )


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """GDS of TAP and INV_X1 drawn from their recipes into a temporary folder rather than read from build."""
    out = tmp_path_factory.mktemp("cells")
    build.build(["TAP", "INV_X1"], out, ["gds"], template.load())
    return out / "gds"


def row(path, cells, with_tap):
    """A TAP at x = 0 and nine INV_X1 abutted after it, out to 14.88 um; without the TAP, its cell stays as a second top cell."""
    layout = db.Layout()
    for name in ("TAP", "INV_X1"):
        layout.read(str(cells / f"{name}.gds"))
    top = layout.create_cell("ROW")
    if with_tap:
        top.insert(db.DCellInstArray(layout.cell("TAP").cell_index(), db.DTrans(0, 0)))
    for index in range(9):
        top.insert(db.DCellInstArray(layout.cell("INV_X1").cell_index(), db.DTrans(1.92 + 1.44 * index, 0)))
    layout.write(str(path))
    return path


# limit in x and in y
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("kind", ["N+"])
@pytest.mark.parametrize("gap, status", [(19.9, 0), (19.995, 0), (20.0, 0), (20.005, 1), (20.1, 1)])
def test_limit_on_each_axis(tmp_path, capsys, kind, axis, gap, status):
    result, out, _ = run(capsys, write(tmp_path / "pair.gds", pair(kind, axis, gap)))
    assert result == status
    assert out.splitlines()[-1] == ("ties: PASS" if status == 0 else "ties: FAIL")
    distance, x, y = figure(out, kind)
    assert distance == pytest.approx(gap, abs=1e-9)
    assert (x if axis == "x" else y) == pytest.approx(2 + gap)


@pytest.mark.parametrize("kind", ["N+"])
@pytest.mark.parametrize("offset, status", [(14, 0), (15, 1)])
def test_diagonal_counts_the_hypotenuse(tmp_path, capsys, kind, offset, status):
    corner = 1 + offset
    shapes = tie(kind, 0, 0, 1, 1) + device(kind, corner - 2, corner - 2, corner, corner) + wells(kind, -1, -1, corner + 1, corner + 1)
    result, out, _ = run(capsys, write(tmp_path / "diagonal.gds", shapes))
    assert result == status
    # 14 and 15 um in x and y are 19.799 and 21.213 um apart
    assert figure(out, kind) == pytest.approx((round(offset * math.sqrt(2), 3), corner, corner))


@pytest.mark.parametrize("kind", ["N+"])
@pytest.mark.parametrize("gap, status", [(19.9, 0), (19.995, 0), (20.005, 1), (20.1, 1)])
def test_device_between_two_ties_is_worst_midway(tmp_path, capsys, kind, gap, status):
    shapes = tie(kind, 0, 4, 1, 6) + tie(kind, 1 + 2 * gap, 4, 2 + 2 * gap, 6) + device(kind, 1.5, 4.5, 2 * gap + 0.5, 5.5)
    result, out, _ = run(capsys, write(tmp_path / "between.gds", shapes + wells(kind, -1, 0, 3 + 2 * gap, 10)))
    assert result == status
    distance, x, _ = figure(out, kind)
    assert (distance, x) == pytest.approx((gap, 1 + gap), abs=0.001)


def test_limit_option_moves_the_verdict(tmp_path, capsys):
    path = write(tmp_path / "pair.gds", pair("N+", "x", 12))
    assert run(capsys, path, "--limit", "12.1")[0] == 0
    assert run(capsys, path, "--limit", "12")[0] == 0
    assert run(capsys, path, "--limit", "11.995")[0] == 1
    assert run(capsys, path, "--limit", "11.9")[0] == 1


# worst of two
@pytest.mark.parametrize("kind", ["N+"])
@pytest.mark.parametrize("far_first", [True, False])
def test_worst_of_two_devices(tmp_path, capsys, kind, far_first):
    near = device(kind, 24, 4.5, 28, 5.5)
    far = device(kind, 9, 4.5, 12, 5.5)
    shapes = tie(kind, 20, 4, 21, 6) + (far + near if far_first else near + far) + wells(kind, 0, 0, 40, 10)
    mirrored = [(name, 40 - x1, y0, 40 - x0, y1) for name, x0, y0, x1, y1 in shapes]
    for name, layout, x in [("two.gds", shapes, 9), ("mirrored.gds", mirrored, 31)]:
        result, out, _ = run(capsys, write(tmp_path / name, layout))
        assert result == 0
        distance, found, _ = figure(out, kind)
        assert (distance, found) == pytest.approx((11, x))


@pytest.mark.parametrize("reach, status", [(19.0, 0), (21.0, 1)])
def test_strip_reaching_past_the_limit_fails(tmp_path, capsys, reach, status):
    """A strip whose near end lies 5 um from the ptap; the kit's LU.b passes it whatever its far end."""
    shapes = tie("N+", 0, 4, 1, 6) + device("N+", 6, 4.5, 1 + reach, 5.5) + wells("N+", -1, 0, reach + 2, 10)
    result, out, _ = run(capsys, write(tmp_path / "strip.gds", shapes))
    assert result == status
    assert figure(out, "N+")[0] == pytest.approx(reach, abs=0.001)


# missing ties
def test_double_row_without_tap_fails(tmp_path, capsys):
    shapes = [("NWell", 0, 2.10, 15, 5.46), ("pSD", 0, 2.10, 15, 5.46)]
    for index in range(5):
        x = 3 * index
        shapes += [("Activ", x + 0.2, 2.72, x + 1.2, 3.75), ("Activ", x + 0.2, 4.0, x + 1.2, 4.84)]
        shapes += [("Activ", x + 0.2, 0.58, x + 1.2, 0.88), ("Activ", x + 0.2, 6.68, x + 1.2, 6.98)]
    result, out, _ = run(capsys, write(tmp_path / "untapped.gds", shapes))
    assert result == 1
    assert "N+ Activ outside NWell to ptap: no ptap in the layout" in out
    assert out.splitlines()[-1] == "ties: FAIL"


# unusable input
def test_missing_file_fails(tmp_path, capsys):
    result, out, err = run(capsys, tmp_path / "absent.gds")
    assert (result, out) == (2, "")
    assert err.startswith("hitox.ties: ") and err.count("\n") == 1


def test_garbled_files_fail(tmp_path, capsys):
    noise = tmp_path / "noise.gds"
    noise.write_bytes(bytes(range(256)) * 8)
    whole = write(tmp_path / "pair.gds", pair("N+", "x", 5)).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2])
    for path in (noise, cut):
        result, out, err = run(capsys, path)
        assert (result, out) == (2, "")
        assert err.startswith("hitox.ties: ") and err.count("\n") == 1


@pytest.mark.parametrize("shapes, options", [
    ([("NWell", 0, 0, 5, 5)], []),
    (pair("N+", "x", 5), ["--top", "OTHER"]),
], ids=["no Activ", "no such top cell"])
def test_unusable_layout_fails(tmp_path, capsys, shapes, options):
    result, out, err = run(capsys, write(tmp_path / "case.gds", shapes), *options)
    assert (result, out) == (2, "")
    assert err.startswith("hitox.ties: ") and err.count("\n") == 1


# no N+ Activ outside NWell leaves nothing to judge
@pytest.mark.parametrize("shapes", [
    tie("N+", 0, 0, 1, 1) + [("NWell", 3, 0, 8, 5)] + device("P+", 4, 1, 6, 3),
    [("NWell", 0, 0, 8, 5)] + device("P+", 1, 1, 3, 3) + tie("P+", 5, 1, 6, 3),
], ids=["ptap and P+ in NWell", "pMOS and ntap"])
def test_layout_without_n_plus_outside_the_well_fails(tmp_path, capsys, shapes):
    result, out, err = run(capsys, write(tmp_path / "case.gds", shapes))
    assert (result, out) == (2, "")
    assert err == f"hitox.ties: {tmp_path / 'case.gds'} holds no N+ Activ outside NWell, so no distance can be measured\n"


@pytest.mark.parametrize("edge, status", [(0.0, 2), (-0.005, 0)])
def test_n_plus_one_step_outside_the_well_is_measured(tmp_path, capsys, edge, status):
    shapes = [("NWell", 0, 0, 10, 10)] + tie("N+", 0, -3, 1, -2) + device("N+", 2, edge, 4, 2)
    result, out, _ = run(capsys, write(tmp_path / "edge.gds", shapes))
    assert result == status
    if status == 0:
        # ptap corner (1, -2) to the sliver's far corner (4, 0)
        assert figure(out, "N+") == pytest.approx((round(math.hypot(3, 2), 3), 4, 0))


def test_tap_alone_fails(capsys, cells):
    result, out, err = run(capsys, cells / "TAP.gds")
    assert (result, out) == (2, "")
    assert "holds no N+ Activ outside NWell" in err


def test_command_line_fails_without_n_plus(tmp_path):
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    path = write(tmp_path / "pmos.gds", [("NWell", 0, 0, 8, 5)] + device("P+", 1, 1, 3, 3) + tie("P+", 5, 1, 6, 3))
    result = subprocess.run([sys.executable, "-m", "hitox.ties", str(path)], capture_output=True, text=True, env=environment)
    assert (result.returncode, result.stdout) == (2, "")
    assert "holds no N+ Activ outside NWell" in result.stderr


def test_several_top_cells_need_a_name(tmp_path, capsys):
    path = write(tmp_path / "pair.gds", pair("N+", "x", 5))
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("SPARE")
    layout.write(str(path))
    assert run(capsys, path)[0] == 2
    assert run(capsys, path, "--top", "TOP")[0] == 0


# rows of the project's cells
def test_row_with_tap_passes(tmp_path, capsys, cells):
    result, out, _ = run(capsys, row(tmp_path / "row.gds", cells, with_tap=True), "--top", "ROW")
    assert result == 0
    assert out.splitlines()[-1] == "ties: PASS"
    # ptap corner (1.92, 0.15) to the last N+ corner (14.725, 0.88)
    assert figure(out, "N+") == pytest.approx((round(math.hypot(12.805, 0.73), 3), 14.725, 0.88))


def test_row_without_tap_fails(tmp_path, capsys, cells):
    result, out, _ = run(capsys, row(tmp_path / "row.gds", cells, with_tap=False), "--top", "ROW")
    assert result == 1
    assert "no ptap in the layout" in out


def test_command_line_exit_status(tmp_path):
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    for gap, status in [(19.9, 0), (20.1, 1)]:
        path = write(tmp_path / f"pair_{gap}.gds", pair("N+", "y", gap))
        result = subprocess.run([sys.executable, "-m", "hitox.ties", str(path)], capture_output=True, text=True, env=environment)
        assert result.returncode == status, result.stderr
