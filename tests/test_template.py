import tomllib
from pathlib import Path

import pytest

from hitox import plan, template
from hitox.template import TEMPLATE, Frame, FrameError, budget_faults, snap

CASES = Path(__file__).parent / "cases"


def frame_with(mu=None, **changes):
    """The committed frame with some values replaced, as section.key = value."""
    data = tomllib.loads(TEMPLATE.read_text())
    for key, value in changes.items():
        section, name = key.split("__")
        data[section][name] = value
    measured = template.load().mu
    return Frame(data, measured if mu is None else mu)


def faults_for(frame, names=None):
    cells = plan.planned_cells(frame)
    if names:
        cells = [cell for cell in cells if cell.name in names]
    return budget_faults(frame, cells)


def test_every_planned_cell_fits_at_the_measured_mu():
    frame = template.load()
    names = [cell.name for cell in plan.planned_cells(frame)]
    assert names == ["INV_X1", "AOI221_X1", "AOI221_SPLIT_X1", "AOI221_NAND_X1", "AOI221_HARD_X1", "BUF_X2"]
    faults = faults_for(frame)
    assert not faults, "\n".join(faults)


def test_frame_edges():
    frame = template.load()
    assert (frame.nwell_span.low, frame.nwell_span.high) == (2.1, 6.66)
    assert frame.n_gates.size == pytest.approx(0.90)
    assert (frame.p_activ.low, frame.p_activ.high) == (2.72, 6.04)
    assert frame.ring_n_gates.size == pytest.approx(0.31)
    assert frame.ring_p_gates.size == pytest.approx(2.15)


# plain zones
def test_plain_n_zone_holds_two_units_unfolded():
    frame = template.load()
    assert frame.n_gates.size >= 2 * frame.unit


def test_plain_p_zone_holds_a_stack_of_three_in_one_finger():
    frame = template.load()
    assert frame.p_activ.size >= snap(3 * frame.mu * frame.unit)


def test_plain_p_zone_limit_on_mu():
    # 3 mu u in one finger: 3.320 um at mu = 3.69 fits the zone of 3.32, 3.325 at 3.695 does not
    assert faults_for(frame_with(mu=3.69), ["AOI221_X1"]) == []
    faults = faults_for(frame_with(mu=3.695), ["AOI221_X1"])
    assert len(faults) == 5 and all("plain p zone of 3.32 um" in fault for fault in faults)


# upper edge against the flipped row's band across the upper VSS rail
def test_upper_edge_keeps_nw_b1_at_limit():
    assert faults_for(frame_with(nwell__high=6.66), ["INV_X1"]) == []


def test_upper_edge_one_step_past_nw_b1_fails():
    faults = faults_for(frame_with(nwell__high=6.665), ["INV_X1"])
    assert faults == ["the NWell bands of two rows that meet at the upper VSS rail stand 1.79 um apart, "
                      "less than NW.b1 (1.8 um)"]


def test_first_fix_edge_fails_nw_b1():
    # the NW.f1 limit to a TAP's ptap under the upper rail, which sign-off's abutment check failed
    faults = faults_for(frame_with(nwell__high=6.79), ["INV_X1"])
    assert any("NW.b1" in fault for fault in faults)


# guard rings of AOI221_HARD_X1
def test_ring_drain_contact_clears_the_vdd_rail_just_above_limit():
    assert faults_for(frame_with(nwell__low=2.12), ["AOI221_HARD_X1"]) == []


def test_ring_drain_contact_touches_the_vdd_rail_just_below_limit():
    faults = faults_for(frame_with(nwell__low=2.13), ["AOI221_HARD_X1"])
    assert any("below the VDD rail" in fault for fault in faults)


def test_first_plan_frame_cannot_contact_pull_up_drains():
    faults = faults_for(frame_with(nwell__low=2.23, nwell__high=5.33), ["AOI221_HARD_X1"])
    assert any("below the VDD rail" in fault for fault in faults)


def test_ring_n_zone_holds_one_unit_just_below_limit():
    assert faults_for(frame_with(nwell__low=2.09), ["AOI221_HARD_X1"]) == []


def test_ring_n_zone_too_small_just_above_limit():
    # the drawn 0.30 um pull-down fingers do not fit a zone of 0.29 um
    faults = faults_for(frame_with(nwell__low=2.08), ["AOI221_HARD_X1"])
    assert len(faults) == 9 and all(" MN" in fault and "ringed n zone of 0.29 um" in fault for fault in faults)


def test_first_plan_well_leaves_no_ringed_nmos():
    faults = faults_for(frame_with(nwell__low=1.73), ["AOI221_HARD_X1"])
    assert any("ringed n zone" in fault for fault in faults)


# device range
def planned(width, kind="n"):
    cell = plan.PlannedCell("PROBE")
    cell.add("M", kind, width)
    return cell


@pytest.mark.parametrize("width", [0.30, 10.0])
def test_device_range_edges_pass(width):
    faults = budget_faults(template.load(), [planned(width, "p")])
    assert not any("outside" in fault for fault in faults)


@pytest.mark.parametrize("width", [0.29, 0.295, 10.01])
def test_finger_outside_device_range_fails(width):
    faults = budget_faults(template.load(), [planned(width)])
    assert any("outside 0.3 to 10.0 um" in fault for fault in faults)


def test_split_e_pull_down_halves_stay_in_range():
    frame = template.load()
    split = next(cell for cell in plan.planned_cells(frame) if cell.name == "AOI221_SPLIT_X1")
    halves = [finger.width for finger in split.fingers if finger.device in ("MNE1", "MNE2")]
    assert halves == [0.30, 0.30]


# bad input
def test_missing_template_fails(tmp_path):
    with pytest.raises(FrameError):
        template.load(tmp_path / "absent.toml")


def test_garbled_template_fails():
    with pytest.raises(FrameError):
        template.load(CASES / "template_garbled.toml")


@pytest.mark.parametrize("band", [{"low": 2.10}, {"low": 6.66, "high": 2.10}, {"low": "low", "high": 6.66}])
def test_bad_nwell_band_fails(band):
    data = tomllib.loads(TEMPLATE.read_text())
    data["nwell"] = band
    with pytest.raises(FrameError):
        Frame(data).nwell_span


def test_template_without_rules_fails():
    with pytest.raises(FrameError):
        template.load(CASES / "template_no_rules.toml")


@pytest.mark.parametrize("name", ["template_mu_absent.toml", "template_mu_garbled.toml", "template_mu_negative.toml", "template_mu_missing_key.toml"])
def test_bad_mu_file_fails(name):
    with pytest.raises(FrameError):
        template.load(mu_path=CASES / name)


# the ring zones take the tighter of two limits, whichever it is
def test_ring_n_zone_bound_by_gate_contact():
    frame = template.load()
    assert frame.ring_n_gates.high == pytest.approx(0.89)


def test_ring_n_zone_bound_by_implant_when_contact_rule_is_looser():
    frame = frame_with(rules__cnt_e=0.10)
    assert frame.ring_n_gates.high == pytest.approx(0.90)


def test_ring_p_zone_bound_by_gate_contact():
    assert template.load().ring_p_gates.low == pytest.approx(3.31)


def test_ring_p_zone_bound_by_implant_when_contact_rule_is_looser():
    assert frame_with(rules__cnt_e=0.10).ring_p_gates.low == pytest.approx(3.30)
