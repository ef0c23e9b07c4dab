import re
from pathlib import Path

import pytest

pytestmark = pytest.mark.built

ROOT = Path(__file__).resolve().parents[1]
ROUTED = ROOT / "build" / "block" / "6_final.def"
SPACING = 38.0


def routed():
    if not ROUTED.is_file():
        pytest.fail(f"{ROUTED} is missing; make block writes it")
    return ROUTED.read_text()


def rows_and_taps(text):
    rows = [(int(x), int(y), int(count) * int(step))
            for x, y, count, step in re.findall(r"^ROW \S+ hitox33_site (\d+) (\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0",
                                                text, re.M)]
    taps = [(int(x), int(y)) for x, y in re.findall(r"- TAP_\d+ TAP \+ (?:FIRM|FIXED) \( (\d+) (\d+) \)", text)]
    return rows, taps


def test_every_double_row_has_taps_at_both_ends_and_at_most_38_um_apart():
    text = routed()
    rows, taps = rows_and_taps(text)
    width = 4 * 480
    assert len(rows) == 3
    for x, y, length in rows:
        places = sorted(tap_x for tap_x, tap_y in taps if tap_y == y)
        assert places[0] == x and places[-1] == x + length - width, (y, places)
        assert all((right - left) / 1000 <= SPACING for left, right in zip(places, places[1:]))


def test_only_double_rows_remain():
    assert not re.search(r"^ROW \S+ CoreSite ", routed(), re.M)


def test_row_parser_reads_a_written_row():
    text = "ROW ROW_7 hitox33_site 4800 3780 N DO 64 BY 1 STEP 480 0 ;\n- TAP_1 TAP + FIRM ( 4800 3780 ) N ;\n"
    assert rows_and_taps(text) == ([(4800, 3780, 30720)], [(4800, 3780)])
