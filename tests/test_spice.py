from pathlib import Path

import pytest

from hitox import spice

CASES = Path(__file__).parent / "cases"

DIVIDER = (CASES / "spice_divider.sp").read_text()


@pytest.fixture(autouse=True)
def shell_kit(monkeypatch):
    # the shell may name another kit, so every run must set its own
    monkeypatch.setenv("PDK", "nokit")


# normal runs

def test_transient_runs_and_parses(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    folder = tmp_path / "inverter"
    figures = spice.run(folder, CASES / "spice_inverter.sp", need=("tphl", "tplh"))
    assert 10e-12 < figures["tphl"] < 500e-12
    assert 10e-12 < figures["tplh"] < 500e-12
    assert figures["tlast"] == pytest.approx(2e-9)
    assert figures["stages"] == 1
    deck = (folder / spice.DECK).read_text()
    assert deck.count("set num_threads=1") == 1
    assert deck.splitlines().index("set num_threads=1") == deck.splitlines().index(".control") + 1
    assert (folder / ".spiceinit").is_file()
    assert "tphl" in (folder / spice.LOG).read_text()


def test_operating_point_needs_no_tlast(tmp_path):
    assert spice.run(tmp_path, DIVIDER)["half"] == pytest.approx(1.65)


def test_own_thread_setting_is_kept(tmp_path):
    deck = DIVIDER.replace(".control", ".control\nset num_threads=1")
    spice.run(tmp_path, deck)
    assert (tmp_path / spice.DECK).read_text().count("num_threads") == 1


# runs that must fail

def test_timestep_too_small_raises(tmp_path):
    folder = tmp_path / "abort"
    with pytest.raises(spice.SpiceError, match="Timestep too small") as caught:
        spice.run(folder, CASES / "spice_abort.sp")
    assert caught.value.folder == folder
    assert str(folder) in str(caught.value)


def test_halted_transient_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="interrupted"):
        spice.run(tmp_path, CASES / "spice_stop_when.sp")


def test_transient_short_of_requested_stop_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="stopped at 2e-09 s, not at 4e-09 s"):
        spice.run(tmp_path, CASES / "spice_inverter.sp", tstop=4e-9)


def test_transient_without_tlast_raises(tmp_path):
    deck = (CASES / "spice_inverter.sp").read_text().replace("print tlast", "")
    with pytest.raises(spice.SpiceError, match="printed no tlast"):
        spice.run(tmp_path, deck)


def test_nonzero_exit_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="exited with status 5"):
        spice.run(tmp_path, CASES / "spice_quit.sp")


def test_failed_measurement_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="measurement tlate failed"):
        spice.run(tmp_path, CASES / "spice_measure_fails.sp")


def test_allowed_measurement_failure_passes(tmp_path):
    figures = spice.run(tmp_path, CASES / "spice_measure_fails.sp", allow_fail=("TLATE",))
    assert "tphl" in figures
    assert "tlate" not in figures


def test_allowing_another_measurement_still_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="measurement tlate failed"):
        spice.run(tmp_path, CASES / "spice_measure_fails.sp", allow_fail=("tphl",))


def test_figure_not_printed_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="figures not printed: quarter"):
        spice.run(tmp_path, DIVIDER, need=("half", "quarter"))


def test_missing_deck_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="no deck file"):
        spice.run(tmp_path, CASES / "spice_nosuch.sp")


def test_missing_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match=r"no ihp-sg13g2 \.spiceinit"):
        spice.run(tmp_path / "run", DIVIDER)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice not found"):
        spice.run(tmp_path / "run", DIVIDER)


# deck checks

@pytest.mark.parametrize("blocks", [0, 2])
def test_control_block_count(tmp_path, blocks):
    start, rest = DIVIDER.split(".control\n")
    control, end = rest.split(".endc\n")
    deck = start + f".control\n{control}.endc\n" * blocks + end
    with pytest.raises(spice.SpiceError, match=f"exactly one .control block, found {blocks}"):
        spice.run(tmp_path, deck)


def test_second_thread_refused(tmp_path):
    deck = DIVIDER.replace(".control", ".control\nset num_threads=2")
    with pytest.raises(spice.SpiceError, match="num_threads=2"):
        spice.run(tmp_path, deck)


def test_two_transients_refused(tmp_path):
    deck = (CASES / "spice_inverter.sp").read_text().replace("tran 1p 2n", "tran 1p 2n\ntran 1p 2n")
    with pytest.raises(spice.SpiceError, match="one transient, found 2"):
        spice.run(tmp_path, deck)


def test_garbled_stop_time_refused(tmp_path):
    deck = (CASES / "spice_inverter.sp").read_text().replace("tran 1p 2n", "tran 1p {tstop}")
    with pytest.raises(spice.SpiceError, match="not a SPICE number"):
        spice.run(tmp_path, deck)


def test_stop_time_tolerance():
    spice.check_stop("run", {"tlast": 2e-9}, 2e-9 * (1 + 0.9e-6))
    with pytest.raises(spice.SpiceError, match="stopped at"):
        spice.check_stop("run", {"tlast": 2e-9}, 2e-9 * (1 + 1.1e-6))


@pytest.mark.parametrize("text, value", [
    ("4.2n", 4.2e-9), ("2.5e-9s", 2.5e-9), ("1meg", 1e6), ("1m", 1e-3), ("10P", 1e-11),
    ("3", 3.0), (".5u", 0.5e-6), ("25mil", 25 * 25.4e-6)])
def test_spice_number(text, value):
    assert spice.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{tstop}", "", "n4", "4..2n", "-"])
def test_garbled_spice_number(text):
    with pytest.raises(ValueError):
        spice.spice_number(text)


# log reading

@pytest.mark.parametrize("line", (CASES / "spice_errors.log").read_text().splitlines())
def test_error_line_is_a_problem(line):
    figures, problems = spice.read_log(line)
    assert len(problems) == 1
    assert figures == {}


def test_clean_log_parses():
    figures, problems = spice.read_log((CASES / "spice_clean.log").read_text())
    assert problems == []
    assert figures == {"tphl": 1.618459e-10, "tplh": 1.618428e-10, "vmax": 3.67068,
                       "v(out)": 1.710771, "tlast": 3e-9}


def test_garbled_figure_is_not_read():
    figures, problems = spice.read_log("tphl = 1.6e-1o\ntplh = 1.6e-10 trig\n")
    assert figures == {}
    assert problems == []


def test_figure_printed_twice_is_a_problem():
    figures, problems = spice.read_log("half = 1\nhalf = 2\n")
    assert problems == ["figure half printed twice"]


# transients that halt at their stop condition

HALTING = (CASES / "spice_stop_when.sp").read_text().replace("let tlast", "let tlast_h").replace("print tlast", "print tlast_h")


def test_declared_halt_is_clean(tmp_path):
    figures = spice.run(tmp_path, HALTING, halts={"tlast_h": (0.5e-9, 2e-9)})
    assert 1e-9 < figures["tlast_h"] < 1.01e-9
    assert figures["#halts"] == 1


def test_undeclared_halt_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="interrupted"):
        spice.run(tmp_path, HALTING, stops={"tlast_h": 2e-9})


@pytest.mark.parametrize("after, stop", [(1.01e-9, 2e-9), (0.5e-9, 0.99e-9)])
def test_halt_outside_its_span_raises(tmp_path, after, stop):
    with pytest.raises(spice.SpiceError, match="outside"):
        spice.run(tmp_path, HALTING, halts={"tlast_h": (after, stop)})


def test_early_end_without_a_halt_raises(tmp_path):
    # a transient that runs to 2 ns is named with a 3 ns stop, so it ended early with no stop condition met
    deck = HALTING.replace("stop when time > 1n\n", "")
    with pytest.raises(spice.SpiceError, match="1 transients ended before their stop time, where the log shows 0"):
        spice.run(tmp_path, deck, halts={"tlast_h": (0.5e-9, 3e-9)})


@pytest.mark.parametrize("log, halts", [
    ("1 : condition met: stop  when time > 1e-09\ndoAnalyses: pause requested\n\ntran simulation interrupted\n", 1),
    ("1 : condition met: stop  when time > 1e-09\n"
     "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n", 1),
])
def test_halt_after_its_condition_is_read_as_clean(log, halts):
    figures, problems = spice.read_log(log, halts=True)
    assert problems == []
    assert figures["#halts"] == halts


@pytest.mark.parametrize("log", [
    "tran simulation interrupted\n",
    "1 : condition met: stop  when time > 1e-09\nx = 1\ntran simulation interrupted\n",
    "1 : condition met: stop  when time > 1e-09\ndoAnalyses: pause requested\n",
])
def test_interruption_without_its_condition_is_a_problem(log):
    _, problems = spice.read_log(log, halts=True)
    assert problems


def test_interruption_is_a_problem_unless_halts_are_declared():
    log = "1 : condition met: stop  when time > 1e-09\ndoAnalyses: pause requested\n\ntran simulation interrupted\n"
    _, problems = spice.read_log(log)
    assert any("interrupted" in problem for problem in problems)
