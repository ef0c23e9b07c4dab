from pathlib import Path

import pytest

from hitox import char
from hitox.char import CharError

CORNER = char.CORNERS["tt"]
VDD = CORNER.vdd
LOAD = 4 * 2.734e-15
POINT = char.Point(0.1, 4, LOAD, char.START, char.START + 1.5e-9)


def near(value):
    # charges in C and energies in J lie far below the default absolute tolerance of approx
    return pytest.approx(value, rel=1e-9, abs=0)


def inverter():
    return char.Cell("INV_X1", "!A", ["A"], "Y", ["A", "Y", "VDD", "VSS"], 1.0, None)


def task(folder=Path("run")):
    return char.Task("arc", inverter(), CORNER, folder, "A", {}, [POINT])


def measured(**changes):
    """Figures of one settled point: the input rises (r) and Y falls, the input falls (f) and Y rises."""
    figures = {"dr_0": 140e-12, "tr_0": 150e-12, "qr_0": 2.0e-15, "cr_0": -9.0e-15, "yr_0": 0.0,
               "tlast_r_0": POINT.stop,
               "df_0": 110e-12, "tf_0": 120e-12, "qf_0": -43.4e-15, "cf_0": 9.1e-15, "yf_0": VDD,
               "tlast_f_0": POINT.stop}
    figures.update(changes)
    return figures


# settled output

@pytest.mark.parametrize("share, settled", [
    (0.979, False), (0.981, True), (1.019, True), (1.021, False),
])
def test_rising_output_must_end_within_two_percent_of_vdd(share, settled):
    figures = measured(yf_0=share * VDD)
    if settled:
        assert char.arc_result(task(), figures)[0]["rise"]["delay"] == near(0.110)
    else:
        with pytest.raises(CharError, match="has not settled"):
            char.arc_result(task(), figures)


@pytest.mark.parametrize("share, settled", [
    (0.021, False), (0.019, True), (-0.019, True), (-0.021, False),
])
def test_falling_output_must_end_within_two_percent_of_ground(share, settled):
    figures = measured(yr_0=share * VDD)
    if settled:
        assert char.arc_result(task(), figures)[0]["fall"]["delay"] == near(0.140)
    else:
        with pytest.raises(CharError, match="has not settled"):
            char.arc_result(task(), figures)


def test_output_at_the_other_rail_fails():
    with pytest.raises(CharError, match="has not settled"):
        char.arc_result(task(), measured(yr_0=VDD, yf_0=0.0))


# delay and transition

@pytest.mark.parametrize("name, value", [
    ("dr_0", 0.0), ("df_0", 0.0), ("dr_0", -5e-12), ("df_0", -5e-12), ("tr_0", 0.0), ("tf_0", 0.0),
    ("tr_0", -5e-12), ("tf_0", -5e-12),
])
def test_delay_or_transition_not_above_zero_fails(name, value):
    with pytest.raises(CharError, match="non-positive delay or transition"):
        char.arc_result(task(), measured(**{name: value}))


def test_least_positive_delay_and_transition_pass():
    table = char.arc_result(task(), measured(dr_0=1e-15, tf_0=1e-15))
    assert table[0]["fall"]["delay"] == near(1e-6)
    assert table[0]["rise"]["transition"] == near(1e-6 / char.SLEW_DERATE)


@pytest.mark.parametrize("name", [f"{prefix}{edge}_0" for edge in "rf" for prefix in "dtqcy"])
def test_missing_figure_fails(name):
    figures = measured()
    del figures[name]
    with pytest.raises(CharError, match=f"{name} not measured"):
        char.arc_result(task(), figures)


def test_empty_figures_fail():
    with pytest.raises(CharError, match="not measured"):
        char.arc_result(task(), {})


@pytest.mark.parametrize("name", ["dr_0", "tf_0", "yr_0", "qf_0"])
def test_figure_that_is_not_a_number_fails(name):
    with pytest.raises(CharError, match=f"{name} not measured"):
        char.arc_result(task(), measured(**{name: float("nan")}))


# what a settled point gives

def test_settled_point_lands_by_output_edge():
    entry, = char.arc_result(task(), measured())
    fall, rise = entry["fall"], entry["rise"]
    assert fall["delay"] == near(0.140)
    assert rise["delay"] == near(0.110)
    assert fall["transition"] == near(0.150 / 0.6)
    assert rise["transition"] == near(0.120 / 0.6)
    assert fall["state"] == {"A": 1}
    assert rise["state"] == {"A": 0}
    assert fall["input_charge"] == near(9.0e-15)
    assert rise["input_charge"] == near(9.1e-15)
    assert fall["window"] == near(1.5e-9)


def test_load_charge_comes_off_the_rising_output_only():
    entry, = char.arc_result(task(), measured())
    # supply charge flows out of the source's positive node, so it reads negative
    assert entry["rise"]["energy"] == near(43.4e-15 * VDD - LOAD * VDD ** 2)
    assert entry["fall"]["energy"] == near(-2.0e-15 * VDD)


# leakage run

VECTORS = [{"A": 0}, {"A": 1}]


def leakage_figures(**changes):
    figures = {"leak_0": 0.15e-12, "leak_1": 0.52e-12, "out_0": VDD, "out_1": 0.0}
    figures.update(changes)
    return figures


def leakage(figures):
    return char.leakage_result(inverter(), CORNER, VECTORS, figures, Path("leakage"))


@pytest.mark.parametrize("name, share, passes", [
    ("out_0", 0.981, True), ("out_0", 0.979, False), ("out_0", 1.019, True), ("out_0", 1.021, False),
    ("out_1", 0.019, True), ("out_1", 0.021, False), ("out_1", -0.019, True), ("out_1", -0.021, False),
])
def test_leakage_output_must_sit_within_two_percent_of_its_rail(name, share, passes):
    figures = leakage_figures(**{name: share * VDD})
    if passes:
        assert leakage(figures) == [({"A": 0}, 0.15e-12), ({"A": 1}, 0.52e-12)]
    else:
        with pytest.raises(CharError, match="where the function gives"):
            leakage(figures)


@pytest.mark.parametrize("name", ["leak_0", "leak_1", "out_0", "out_1"])
def test_leakage_missing_figure_fails(name):
    figures = leakage_figures()
    del figures[name]
    with pytest.raises(CharError, match="not measured"):
        leakage(figures)


@pytest.mark.parametrize("name", ["leak_0", "out_1"])
def test_leakage_figure_that_is_not_a_number_fails(name):
    figures = leakage_figures()
    figures[name] = float("nan")
    with pytest.raises(CharError, match=f"{name} not measured"):
        leakage(figures)


# leakage taken off each edge

def leaky_table():
    return [{"rise": {"energy": 30e-15, "window": 2e-9, "state": {"A": 0}},
             "fall": {"energy": -6e-15, "window": 1e-9, "state": {"A": 1}}}]


@pytest.mark.parametrize("low, high", [(0.15e-12, 0.52e-12), (0.52e-12, 0.15e-12)])
@pytest.mark.parametrize("order", [0, 1])
def test_leakage_of_the_state_after_the_edge_comes_off(low, high, order):
    states = [({"A": 0}, low), ({"A": 1}, high)]
    if order:
        states.reverse()
    table = leaky_table()
    char.subtract_leakage(table, states)
    assert table[0]["rise"]["energy"] == near(30e-15 - low * 2e-9)
    assert table[0]["fall"]["energy"] == near(-6e-15 - high * 1e-9)


def test_leakage_of_a_side_state_comes_off_its_own_edge():
    states = [({"A": a, "B": b}, (1 + a + 2 * b) * 1e-12) for a in (0, 1) for b in (0, 1)]
    table = [{"rise": {"energy": 0.0, "window": 1e-9, "state": {"B": 1, "A": 0}},
              "fall": {"energy": 0.0, "window": 1e-9, "state": {"B": 1, "A": 1}}}]
    char.subtract_leakage(table, states)
    assert table[0]["rise"]["energy"] == near(-3e-21)
    assert table[0]["fall"]["energy"] == near(-4e-21)


def test_state_without_leakage_fails():
    with pytest.raises(CharError, match="leakage states match"):
        char.subtract_leakage(leaky_table(), [({"A": 0}, 0.15e-12)])


# rising output ended at its stop condition

HALT = POINT.first + 0.9e-9


@pytest.mark.parametrize("share, passes", [(0.9951, True), (0.9949, False)])
def test_early_rise_must_end_within_half_a_percent_of_vdd(share, passes):
    figures = measured(yf_0=share * VDD, tlast_f_0=HALT)
    if passes:
        entry, = char.arc_result(task(), figures)
        assert entry["rise"]["window"] == near(0.9e-9)
        assert entry["fall"]["window"] == near(1.5e-9)
    else:
        with pytest.raises(CharError, match="short of its window"):
            char.arc_result(task(), figures)


def test_falling_output_may_not_end_early():
    with pytest.raises(CharError, match="short of its window"):
        char.arc_result(task(), measured(tlast_r_0=HALT))


def test_early_rise_takes_off_the_load_charge_delivered_by_its_end():
    entry, = char.arc_result(task(), measured(yf_0=0.996 * VDD, tlast_f_0=HALT))
    assert entry["rise"]["energy"] == near(43.4e-15 * VDD - LOAD * 0.996 * VDD * VDD)
    assert entry["fall"]["energy"] == near(-2.0e-15 * VDD)


def staged():
    cell = inverter()
    cell.early_rise = False
    return cell


def test_rising_output_of_a_staged_cell_may_not_end_early():
    staged_task = char.Task("arc", staged(), CORNER, Path("run"), "A", {}, [POINT])
    with pytest.raises(CharError, match="short of its window"):
        char.arc_result(staged_task, measured(yf_0=0.999 * VDD, tlast_f_0=HALT))
    entry, = char.arc_result(staged_task, measured())
    assert entry["rise"]["window"] == near(1.5e-9)
