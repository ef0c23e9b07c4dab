from pathlib import Path

import pytest

from hitox import kitdrc

CASES = Path(__file__).parent / "cases"


def test_clean_report_counts_no_violation():
    rules = kitdrc.violations(CASES / "kitdrc_clean.lyrdb")
    assert set(kitdrc.REQUIRED) <= set(rules)
    assert sum(rules.values()) == 0


def test_one_item_is_one_violation():
    rules = kitdrc.violations(CASES / "kitdrc_m1b.lyrdb")
    assert rules["M1.b"] == 1
    assert sum(rules.values()) == 1


@pytest.mark.parametrize("name", ["kitdrc_no_latchup.lyrdb", "kitdrc_unknown_rule.lyrdb", "kitdrc_garbled.lyrdb", "absent.lyrdb"])
def test_unreadable_or_incomplete_report_fails(name):
    with pytest.raises(kitdrc.DeckError):
        kitdrc.violations(CASES / name)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(kitdrc.DeckError):
        kitdrc.run(tmp_path / "absent.gds", tmp_path / "run")
