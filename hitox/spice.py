import math
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
DECK = "deck.sp"
LOG = "ngspice.log"

# a transient deck prints this after its tran line
TLAST = "let tlast = time[length(time)-1]\nprint tlast"

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][\w.#()\[\]:]*)\s*=\s*({NUMBER})((?:\s+\w+\s*=\s*{NUMBER})*)\s*$")
NONFINITE = re.compile(r"^\s*([A-Za-z_][\w.#()\[\]:]*)\s*=\s*[-+]?(?:inf|nan)\b", re.IGNORECASE)
TRAN = re.compile(r"^\s*\.?tran\s+(\S+)\s+(\S+)", re.IGNORECASE)
THREADS = re.compile(r"^\s*set\s+num_threads\s*=\s*(\S+)", re.IGNORECASE)

# a transient that meets its stop condition prints the first line, then the second
CONDITION_MET = re.compile(r"^\s*\d+\s*:\s*condition met: stop\b", re.IGNORECASE)
INTERRUPTED = re.compile(r"^\s*tran simulation interrupted\s*$", re.IGNORECASE)

# ngspice names the measurement in both lines of a failed meas
MEAS_ERROR = re.compile(r"^\s*error:\s*measure\s+(\S+)", re.IGNORECASE)
MEAS_FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+)\s.*\bfailed!\s*$", re.IGNORECASE)

# errors, while warnings and notes pass
ERRORS = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\berror:", re.IGNORECASE),
    re.compile(r"no such command", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    # ngspice only warns when a printed vector does not exist, but the figure is lost
    re.compile(r"is not available or has zero length", re.IGNORECASE),
]


class SpiceError(RuntimeError):
    def __init__(self, folder, reason):
        super().__init__(f"ngspice run in {folder}: {reason}")
        self.folder = Path(folder)
        self.reason = reason

    def __reduce__(self):
        return type(self), (self.folder, self.reason)


def spice_number(text):
    """Value of a SPICE number such as 4.2n, 1meg or 2.5e-9s."""
    match = re.fullmatch(rf"({NUMBER})([a-z]*)", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value, suffix = float(match.group(1)), match.group(2)
    for name in ("meg", "mil", "t", "g", "k", "m", "u", "n", "p", "f"):
        if suffix.startswith(name):
            return value * SCALES[name]
    return value


def kit_spiceinit():
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    return root / KIT / "libs.tech" / "ngspice" / ".spiceinit"


def one_thread(deck):
    lines = deck.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise ValueError(f"a deck needs exactly one .control block, found {len(starts)}")
    for line in lines:
        match = THREADS.match(line)
        if match and match.group(1) != "1":
            raise ValueError(f"deck sets num_threads={match.group(1)}, ngspice runs on one thread")
    if not any(THREADS.match(line) for line in lines):
        lines.insert(starts[0] + 1, "set num_threads=1")
    return "\n".join(lines) + "\n"


def stop_time(deck):
    stops = [match.group(2) for match in map(TRAN.match, deck.splitlines()) if match]
    if not stops:
        return None
    if len(stops) > 1:
        raise ValueError(f"a deck may hold one transient, found {len(stops)}")
    return spice_number(stops[0])


def read_log(text, allow_fail=(), halts=False):
    """Figures printed as 'name = number' and the reasons the log is not clean.

    With halts, a transient interrupted right after its stop condition was met is clean, and the
    count of such halts is the figure '#halts'. Any other interruption is a problem.
    """
    allowed = {name.lower() for name in allow_fail}
    figures, problems = {}, []
    met, halted = False, 0
    for line in text.splitlines():
        if halts and CONDITION_MET.match(line):
            met = True
            continue
        if halts and met and INTERRUPTED.match(line):
            met, halted = False, halted + 1
            continue
        # ngspice reports the pause through the session's last error message where one is pending,
        # such as the op's 'Too many iterations without convergence' before gmin stepping
        if met and line.strip() and not line.strip().lower().startswith("doanalyses:"):
            problems.append(f"stop condition met but the transient was not interrupted: {line.strip()}")
            met = False
        measure = MEAS_ERROR.match(line) or MEAS_FAILED.match(line)
        if measure:
            name = measure.group(1).lower()
            if name not in allowed:
                problems.append(f"measurement {name} failed: {line.strip()}")
            continue
        if any(pattern.search(line) for pattern in ERRORS):
            problems.append(line.strip())
            continue
        if NONFINITE.match(line):
            problems.append(f"figure is not finite: {line.strip()}")
            continue
        figure = FIGURE.match(line)
        if figure:
            name, value = figure.group(1).lower(), float(figure.group(2))
            if name in figures:
                problems.append(f"figure {name} printed twice")
            figures[name] = value
    if met:
        problems.append("stop condition met at the end of the log")
    if halts:
        figures["#halts"] = halted
    return figures, problems


def check_stop(folder, figures, tstop):
    if "tlast" not in figures:
        raise SpiceError(folder, "transient deck printed no tlast")
    if not math.isclose(figures["tlast"], tstop, rel_tol=1e-6):
        raise SpiceError(folder, f"transient stopped at {figures['tlast']:g} s, not at {tstop:g} s")


def run(folder, deck, *, allow_fail=(), need=(), tstop=None, stops=None, halts=None):
    """Run a deck (text, or the Path of a deck file) in folder and return its printed figures.

    A deck with several transients gives stops, the stop time of each under the name of the
    figure that prints its last time point. A transient with a stop condition is named in halts
    with the span (after, stop) in which it must end; exactly as many of them end before their
    stop time as the log shows halts.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(deck, Path) and not deck.is_file():
        raise SpiceError(folder, f"no deck file {deck}")
    text = deck.read_text() if isinstance(deck, Path) else deck
    try:
        text = one_thread(text)
        if tstop is None and stops is None and halts is None:
            tstop = stop_time(text)
    except ValueError as error:
        raise SpiceError(folder, str(error)) from None
    (folder / DECK).write_text(text)

    spiceinit = kit_spiceinit()
    if not spiceinit.is_file():
        raise SpiceError(folder, f"no {KIT} .spiceinit at {spiceinit}")
    shutil.copyfile(spiceinit, folder / ".spiceinit")

    environment = dict(os.environ, PDK=KIT, PDK_ROOT=os.environ.get("PDK_ROOT") or "/opt/pdk")
    try:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, errors="replace")
    except FileNotFoundError:
        raise SpiceError(folder, "ngspice not found on PATH") from None
    log = result.stdout + result.stderr
    (folder / LOG).write_text(log)

    figures, problems = read_log(log, allow_fail, halts=bool(halts))
    if result.returncode != 0:
        problems.insert(0, f"ngspice exited with status {result.returncode}")
    if problems:
        raise SpiceError(folder, "; ".join(problems))
    if tstop is not None:
        check_stop(folder, figures, tstop)
    for name, stop in (stops or {}).items():
        if name.lower() not in figures:
            raise SpiceError(folder, f"transient deck printed no {name}")
        if not math.isclose(figures[name.lower()], stop, rel_tol=1e-6):
            raise SpiceError(folder, f"transient {name} stopped at {figures[name.lower()]:g} s, not at {stop:g} s")
    early = 0
    for name, (after, stop) in (halts or {}).items():
        if name.lower() not in figures:
            raise SpiceError(folder, f"transient deck printed no {name}")
        last = figures[name.lower()]
        if not after < last or not (last < stop or math.isclose(last, stop, rel_tol=1e-6)):
            raise SpiceError(folder, f"transient {name} stopped at {last:g} s, outside ({after:g} s, {stop:g} s]")
        early += not math.isclose(last, stop, rel_tol=1e-6)
    if halts and early != figures["#halts"]:
        raise SpiceError(folder, f"{early} transients ended before their stop time, where the log shows "
                                 f"{figures['#halts']} halts at a stop condition")

    missing = [name for name in need if name.lower() not in figures]
    if missing:
        raise SpiceError(folder, f"figures not printed: {', '.join(missing)}")
    return figures
