import argparse
import itertools
import math
import multiprocessing
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from hitox import build, liberty, spice, template

GENERATOR = "python -m hitox.char"
LIBRARY = "hitox33"


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temperature: float

    @property
    def library(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        return f"{LIBRARY}_{self.name}_{volts}V_{self.temperature:g}C"


CORNERS = {
    "tt": Corner("tt", "mos_tt", 3.3, 25),
    "ss": Corner("ss", "mos_ss", 3.0, 125),
}

# grid: full-swing ramp times in ns, loads in INV_X1 inputs
SLEWS = (0.025, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6)
FANOUTS = (1, 2, 4, 8, 16)
NOMINAL = (liberty.NOMINAL_SLEW, liberty.NOMINAL_FANOUT)
DELAY_TEMPLATE = f"delay_{len(SLEWS)}x{len(FANOUTS)}"
ENERGY_TEMPLATE = f"energy_{len(SLEWS)}x{len(FANOUTS)}"

DELAY_THRESHOLD = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
SLEW_DERATE = SLEW_HIGH - SLEW_LOW

START = 20e-12
# step limit: 3 ps a unit load for each INV_X1 of output drive, from 2 ps to 20 ps
STEP_PER_FANOUT = 3e-12
STEP_LEAST, STEP_MOST = 2e-12, 20e-12
# ngspice's default chgtol of 1e-14 C exceeds every charge in these cells
TRANSIENT_OPTIONS = (".options trtol=1 chgtol=1e-18",)
# settling time of each edge, from an output resistance above any cell's
SETTLE_OHMS = 25e3
SETTLE_TAUS = 5
SETTLE_LEAST = 1.0e-9
# a recipe may set a longer least window (SETTLE), up to this
SETTLE_MOST = 10e-9
SETTLED = 0.02
# a rising output's window ends once it is this close to VDD after the ramp
RISE_BAND = 0.005


class CharError(RuntimeError):
    pass


# cell functions

def evaluate(function, levels):
    """Value of a Liberty function such as !(A&B|C) for a dict of input levels."""
    text = function.strip()
    if text in ("0", "1"):
        return text == "1"
    python = []
    for token in re.findall(r"[A-Za-z_]\w*|[!&|*+^()]|\S", text):
        if token in levels:
            python.append(str(bool(levels[token])))
        elif token == "!":
            python.append(" not ")
        elif token in ("&", "*"):
            python.append(" and ")
        elif token in ("|", "+"):
            python.append(" or ")
        elif token == "^":
            python.append(" != ")
        elif token in "()":
            python.append(token)
        else:
            raise CharError(f"function {function!r}: unknown term {token!r}")
    return bool(eval("".join(python), {"__builtins__": {}}, {}))


def liberty_function(function):
    return function.replace("*", "&").replace("+", "|")


@dataclass
class Cell:
    name: str
    function: str
    inputs: list
    output: str
    ports: list
    area: float
    netlist: Path = None
    drive: float = 1.0
    early_rise: bool = True
    settle: float = SETTLE_LEAST

    @property
    def physical_only(self):
        return self.function is None

    def vectors(self):
        return [dict(zip(self.inputs, values)) for values in itertools.product((0, 1), repeat=len(self.inputs))]

    def arcs(self):
        """(pin, side state, sense) for every side state that lets the pin switch the output."""
        found = []
        for pin in self.inputs:
            others = [name for name in self.inputs if name != pin]
            for values in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, values))
                low = evaluate(self.function, {**side, pin: 0})
                high = evaluate(self.function, {**side, pin: 1})
                if low != high:
                    found.append((pin, side, "positive_unate" if high else "negative_unate"))
        return found


def load_cell(name, netlists):
    module = build.recipe(name)
    frame = template.load()
    width = module.SITES * frame.site["width"]
    area = round(width * frame.site["height"], 6)
    inputs = [pin for pin, kind in module.PINS.items() if kind == "INPUT"]
    outputs = [pin for pin, kind in module.PINS.items() if kind == "OUTPUT"]
    if module.FUNCTION is None:
        return Cell(name, None, [], None, list(module.PINS), area)
    if len(outputs) != 1:
        raise CharError(f"{name}: one output pin expected, found {outputs}")
    netlist = Path(netlists) / f"{name}.spice"
    if not netlist.is_file():
        raise CharError(f"{name}: no extracted netlist {netlist}; run signoff extract first")
    ports = subcircuit_ports(netlist, name)
    missing = set(module.PINS) - set(ports)
    if missing:
        raise CharError(f"{name}: extracted netlist lacks ports {sorted(missing)}")
    drive = recipe_figure(name, module, "DRIVE", 1.0, (0.5, 16), "INV_X1")
    # where an inner stage settles after Y, the rising output's window stays whole
    early_rise = not getattr(module, "INNER_STAGES", False)
    settle = recipe_figure(name, module, "SETTLE", SETTLE_LEAST, (SETTLE_LEAST, SETTLE_MOST), "s")
    return Cell(name, module.FUNCTION, inputs, outputs[0], ports, area, netlist.resolve(), drive, early_rise, settle)


def recipe_figure(name, module, key, default, limits, unit):
    value = getattr(module, key, default)
    low, high = limits
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high:
        raise CharError(f"{name}: {key} of {value!r} {unit} is not a number from {low:g} to {high:g}")
    return float(value)


def subcircuit_ports(netlist, name):
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CharError(f"{netlist}: no .subckt {name}")


# decks

def models(corner, options=()):
    return [f".lib cornerMOShv.lib {corner.section}", f".temp {corner.temperature:g}", *options]


def instance(cell, nodes):
    return f"xdut {' '.join(nodes.get(port, port.lower()) for port in cell.ports)} {cell.name}"


def step_limit(fanout, drive=1.0):
    """Step limit in whole picoseconds and 1 fs, for a load of fanout INV_X1 inputs on an output of
    drive INV_X1.

    The ramp needs no term of its own, because ngspice breaks at its corners. A flat stretch that
    ends on a breakpoint or the stop time after a whole number of steps can end in a last step of a
    few ulps, which ngspice reports as 'Timestep too small'. The extra femtosecond keeps the steps
    off the whole-picosecond times of the deck.
    """
    picoseconds = round(fanout * STEP_PER_FANOUT / drive * 1e12)
    return min(STEP_MOST, max(STEP_LEAST, picoseconds * 1e-12)) + 1e-15


def on_step(length, step):
    """Whether a stretch is within a thousandth of a whole number of steps."""
    steps = length / step
    return abs(steps - round(steps)) < 1e-3


def window_end(start, length, step):
    """End of a stretch in whole picoseconds, moved on by 1 ps while it lies on a whole number of steps."""
    end = round(start + length, 12)
    while on_step(end - start, step) or on_step(end, step):
        end = round(end + 1e-12, 12)
    return end


def settle_time(load, least=SETTLE_LEAST):
    return max(least, SETTLE_TAUS * SETTLE_OHMS * load)


@dataclass
class Point:
    slew: float
    fanout: int
    load: float
    first: float
    stop: float

    @property
    def ramp_end(self):
        return self.first + self.slew * 1e-9


def point(slew, fanout, unit_load, drive=1.0, least=SETTLE_LEAST):
    load = fanout * unit_load
    # whole picoseconds, so the deck's times and the stop check agree exactly
    stop = window_end(START + slew * 1e-9, settle_time(load, least), step_limit(fanout, drive))
    return Point(slew, fanout, load, START, stop)


def grid(unit_load, drive=1.0, least=SETTLE_LEAST):
    return [point(slew, fanout, unit_load, drive, least) for slew, fanout in itertools.product(SLEWS, FANOUTS)]


EDGES = ("r", "f")


def output_rises(cell, pin, side, edge):
    return evaluate(cell.function, {**side, pin: 1 if edge == "r" else 0})


def arc_deck(cell, pin, side, corner, points, options=()):
    """One arc at one corner: a transient for each input edge at every grid point, in one session.

    Each transient starts from the DC operating point of the vector before its edge, because the
    inner nodes of a series stack take microseconds to settle after an edge.
    """
    vdd = corner.vdd
    half, low, high = DELAY_THRESHOLD * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    first = points[0]
    lines = [f"* hitox.char {cell.name} {pin} {state_name(side)} at {corner.name} (written by {GENERATOR})",
             *models(corner, (*TRANSIENT_OPTIONS, *options)),
             f".include {cell.netlist}",
             f".param slew={first.slew}n load={first.load:.6g} first={first.first:.6g} before=0 after={vdd}",
             f"vdd vdd 0 {vdd}",
             f"vin {pin.lower()} 0 pwl(0 {{before}} {{first}} {{before}} {{first+slew}} {{after}})"]
    for name, level in side.items():
        lines.append(f"v{name.lower()} {name.lower()} 0 {vdd if level else 0}")
    lines += [instance(cell, {"VDD": "vdd", "VSS": "0"}), f"cload {cell.output.lower()} 0 {{load}}",
              ".control"]
    out = f"v({cell.output.lower()})"
    source = f"v({pin.lower()})"
    for index, point in enumerate(points):
        for edge in EDGES:
            before, after = (0, vdd) if edge == "r" else (vdd, 0)
            lines += [f"alterparam slew={point.slew}n", f"alterparam load={point.load:.6g}",
                      f"alterparam before={before:g}", f"alterparam after={after:g}", "reset", "delete all"]
            into = "rise" if output_rises(cell, pin, side, edge) else "fall"
            if into == "rise" and cell.early_rise:
                # a falling output's inner nodes go on drawing supply charge after it arrives, so only a rise ends early
                lines.append(f"stop when time > {rounded_up(point.ramp_end)} when {out} > {(1 - RISE_BAND) * vdd:.6g}")
            lines.append(f"tran {step_limit(point.fanout, cell.drive) * 1e15:.0f}f {point.stop:.6g}")
            trig = "rise" if edge == "r" else "fall"
            name = f"{edge}_{index}"
            lines.append(f"meas tran d{name} trig {source} val={half} {trig}=1 targ {out} val={half} {into}=1")
            begin, finish = (low, high) if into == "rise" else (high, low)
            lines.append(f"meas tran t{name} trig {out} val={begin} {into}=1 targ {out} val={finish} {into}=1")
            lines.append(f"meas tran q{name} integ i(vdd) from={point.first:.6g}")
            lines.append(f"meas tran c{name} integ i(vin) from={point.first:.6g}")
            lines += [f"let y{name} = {out}[length(time)-1]", f"print y{name}",
                      f"let tlast_{name} = time[length(time)-1]", f"print tlast_{name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def rounded_up(time, digits=6):
    """A time written to six significant digits, never below itself beyond float noise.

    A ramp whose slew has more digits would otherwise end after its stop condition's time, and a
    rising output could then halt on the ramp.
    """
    unit = 10.0 ** (math.floor(math.log10(time)) - digits + 1)
    return f"{math.ceil(time / unit - 1e-9) * unit:.{digits}g}"


def stop_times(cell, pin, side, points):
    """Stop times of the transients that run their whole window, and the span in which each rising output's
    may halt where the cell's rising outputs end early."""
    stops, halts = {}, {}
    for index, point in enumerate(points):
        for edge in EDGES:
            name = f"tlast_{edge}_{index}"
            if output_rises(cell, pin, side, edge) and cell.early_rise:
                halts[name] = (point.ramp_end, point.stop)
            else:
                stops[name] = point.stop
    return stops, halts


def leakage_deck(cell, corner, options=()):
    """Every input vector as a DC operating point at the default tolerances."""
    vdd = corner.vdd
    lines = [f"* hitox.char {cell.name} leakage at {corner.name} (written by {GENERATOR})",
             *models(corner, options),
             f".include {cell.netlist}",
             f"vdd vdd 0 {vdd}"]
    for name in cell.inputs:
        lines.append(f"v{name.lower()} {name.lower()} 0 dc 0")
    lines += [instance(cell, {"VDD": "vdd", "VSS": "0"}), ".control"]
    for index, vector in enumerate(cell.vectors()):
        for name, level in vector.items():
            lines.append(f"alter v{name.lower()} dc={vdd if level else 0}")
        lines += ["op", f"let leak_{index} = -i(vdd)*{vdd}", f"let out_{index} = v({cell.output.lower()})",
                  f"print leak_{index}", f"print out_{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def state_name(side):
    return "_".join(f"{name}{level}" for name, level in side.items()) or "alone"


def when(side):
    return "&".join(name if level else f"!{name}" for name, level in side.items())


# runs

@dataclass
class Task:
    kind: str
    cell: Cell
    corner: Corner
    folder: Path
    pin: str = None
    side: dict = field(default_factory=dict)
    points: list = None
    options: tuple = ()


def run_task(task):
    if task.kind == "leakage":
        deck = leakage_deck(task.cell, task.corner, task.options)
        vectors = task.cell.vectors()
        need = [f"leak_{index}" for index in range(len(vectors))] + [f"out_{index}" for index in range(len(vectors))]
        figures = spice.run(task.folder, deck, need=need)
        return leakage_result(task.cell, task.corner, vectors, figures, task.folder)
    deck = arc_deck(task.cell, task.pin, task.side, task.corner, task.points, task.options)
    stops, halts = stop_times(task.cell, task.pin, task.side, task.points)
    figures = spice.run(task.folder, deck, stops=stops, halts=halts)
    return arc_result(task, figures)


def leakage_result(cell, corner, vectors, figures, folder):
    states = []
    for index, vector in enumerate(vectors):
        names = [f"out_{index}", f"leak_{index}"]
        missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
        if missing:
            raise CharError(f"{cell.name} at {corner.name}: {', '.join(missing)} not measured ({folder})")
        expected = evaluate(cell.function, vector)
        level = figures[f"out_{index}"] / corner.vdd
        if abs(level - expected) > SETTLED:
            raise CharError(f"{cell.name} at {corner.name}: output reads {figures[f'out_{index}']:.4g} V for "
                            f"{when(vector) or 'no input'}, where the function gives {int(expected)} ({folder})")
        states.append((vector, figures[f"leak_{index}"]))
    return states


def arc_result(task, figures):
    cell, corner, vdd = task.cell, task.corner, task.corner.vdd
    where = f"{cell.name} {task.pin} at {corner.name}"
    table = []
    for index, point in enumerate(task.points):
        entry = {}
        for edge in EDGES:
            rises = output_rises(cell, task.pin, task.side, edge)
            names = [f"{prefix}{edge}_{index}" for prefix in "dtqcy"] + [f"tlast_{edge}_{index}"]
            missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
            if missing:
                raise CharError(f"{where}: {', '.join(missing)} not measured ({task.folder})")
            delay, transition, supply, charge, final, last = (figures[name] for name in names)
            at = f"at slew {point.slew} ns and load {point.load:.4g} F ({task.folder})"
            if abs(final / vdd - rises) > SETTLED:
                raise CharError(f"{where}: output at {final:.4g} V has not settled {at}")
            if last < point.stop * (1 - 1e-6) and not (rises and cell.early_rise and final >= (1 - RISE_BAND) * vdd):
                raise CharError(f"{where}: transient ended at {last:.6g} s with the output at {final:.4g} V, "
                                f"short of its window and of VDD {at}")
            if delay <= 0 or transition <= 0:
                raise CharError(f"{where}: non-positive delay or transition {at}")
            energy = -supply * vdd
            if rises:
                # the load's charge as delivered by the window's end
                energy -= point.load * final * vdd
            direction = "rise" if rises else "fall"
            entry[direction] = {"delay": delay * 1e9, "transition": transition / SLEW_DERATE * 1e9,
                                "energy": energy, "input_charge": abs(charge), "window": last - point.first,
                                "state": {**task.side, task.pin: 1 if edge == "r" else 0}}
        table.append(entry)
    return table


def pool_map(tasks, jobs):
    if jobs <= 1 or len(tasks) <= 1:
        return [run_task(task) for task in tasks]
    # fork from a process with threads (a pytest worker, say) can deadlock the child
    context = multiprocessing.get_context("forkserver")
    with ProcessPoolExecutor(min(jobs, len(tasks)), mp_context=context) as pool:
        return list(pool.map(run_task, tasks))


# unit load

def unit_load(cell, folder, options=()):
    """INV_X1's input charge over swing on the nominal ramp with its output unloaded, at tt."""
    corner = CORNERS["tt"]
    slew = NOMINAL[0] * 1e-9
    point = Point(NOMINAL[0], 0, 1e-18, START, window_end(START + slew, 2e-9 - slew, step_limit(0)))
    pin = cell.inputs[0]
    task = Task("arc", cell, corner, Path(folder), pin, {}, [point], options)
    result = run_task(task)[0]
    charges = [edge["input_charge"] for edge in result.values()]
    return round(sum(charges) / len(charges) / corner.vdd, 18)


# library

def characterise(cells, corner, folder, unit, jobs, options=()):
    points = grid(unit)
    tasks, owners = [], []
    for cell in cells:
        if cell.physical_only:
            continue
        tasks.append(Task("leakage", cell, corner, Path(folder) / corner.name / cell.name / "leakage",
                          options=options))
        owners.append((cell.name, "leakage", None))
        cell_points = grid(unit, cell.drive, cell.settle)
        for pin, side, sense in cell.arcs():
            run_folder = Path(folder) / corner.name / cell.name / f"{pin}_{state_name(side)}"
            tasks.append(Task("arc", cell, corner, run_folder, pin, side, cell_points, options))
            owners.append((cell.name, "arc", (pin, side, sense)))
    results = pool_map(tasks, jobs)
    measured = {cell.name: {"leakage": None, "arcs": []} for cell in cells}
    for (name, kind, arc), result in zip(owners, results):
        if kind == "leakage":
            measured[name]["leakage"] = result
        else:
            measured[name]["arcs"].append((arc, result))
    for data in measured.values():
        for _, table in data["arcs"]:
            subtract_leakage(table, data["leakage"])
    return points, measured


def subtract_leakage(table, states):
    """Take the leakage of the state that follows each edge out of that edge's supply energy."""
    for entry in table:
        for edge in entry.values():
            found = [power for vector, power in states if vector == edge["state"]]
            if len(found) != 1:
                raise CharError(f"{len(found)} leakage states match {when(edge['state'])}, where one must")
            edge["energy"] -= found[0] * edge["window"]


def nominal_index(points):
    best = min(range(len(points)), key=lambda index: (abs(math.log(points[index].slew / NOMINAL[0])),
                                                     abs(points[index].fanout - NOMINAL[1])))
    return best


def number(value):
    return f"{value:.6g}"


def table_lines(indent, group, template_name, points, values):
    slews = ", ".join(number(slew) for slew in SLEWS)
    loads = ", ".join(number(point.load * 1e12) for point in points[:len(FANOUTS)])
    rows = []
    for row in range(len(SLEWS)):
        cells = ", ".join(number(values[row * len(FANOUTS) + column]) for column in range(len(FANOUTS)))
        rows.append(f'{indent}    "{cells}"')
    return ([f"{indent}{group} ({template_name}) {{", f'{indent}  index_1 ("{slews}");',
             f'{indent}  index_2 ("{loads}");', f"{indent}  values ( \\"] +
            [row + (", \\" if index < len(rows) - 1 else " \\") for index, row in enumerate(rows)] +
            [f"{indent}  );", f"{indent}}}"])


def pin_capacitance(arcs, pin, nominal, vdd):
    """Greatest charge over swing of a pin over its side states, for each input edge, at the nominal point."""
    rise = fall = 0.0
    for (arc_pin, _, sense), table in arcs:
        if arc_pin != pin:
            continue
        entry = table[nominal]
        input_rise = entry["fall" if sense == "negative_unate" else "rise"]
        input_fall = entry["rise" if sense == "negative_unate" else "fall"]
        rise = max(rise, input_rise["input_charge"] / vdd)
        fall = max(fall, input_fall["input_charge"] / vdd)
    return rise, fall


def leakage_pw(states):
    return [(vector, watts * 1e12) for vector, watts in states]


def liberty(cells, measured, points, corner, command):
    name = corner.library
    nominal = nominal_index(points)
    lines = [f"/* generated by {command} */",
             f"library ({name}) {{",
             "  delay_model : table_lookup;",
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             "  capacitive_load_unit (1,pf);",
             '  pulling_resistance_unit : "1kohm";',
             "  default_cell_leakage_power : 0;",
             "  default_fanout_load : 1;",
             "  default_inout_pin_cap : 0;",
             "  default_input_pin_cap : 0;",
             "  default_output_pin_cap : 0;",
             f"  default_max_transition : {number(SLEWS[-1])};",
             f"  input_threshold_pct_rise : {DELAY_THRESHOLD * 100:g};",
             f"  input_threshold_pct_fall : {DELAY_THRESHOLD * 100:g};",
             f"  output_threshold_pct_rise : {DELAY_THRESHOLD * 100:g};",
             f"  output_threshold_pct_fall : {DELAY_THRESHOLD * 100:g};",
             f"  slew_lower_threshold_pct_rise : {SLEW_LOW * 100:g};",
             f"  slew_lower_threshold_pct_fall : {SLEW_LOW * 100:g};",
             f"  slew_upper_threshold_pct_rise : {SLEW_HIGH * 100:g};",
             f"  slew_upper_threshold_pct_fall : {SLEW_HIGH * 100:g};",
             f"  slew_derate_from_library : {SLEW_DERATE:g};",
             "  nom_process : 1;",
             f"  nom_temperature : {corner.temperature:g};",
             f"  nom_voltage : {corner.vdd:g};",
             f"  operating_conditions ({name}) {{",
             "    process : 1;",
             f"    temperature : {corner.temperature:g};",
             f"    voltage : {corner.vdd:g};",
             "  }",
             f"  default_operating_conditions : {name};"]
    slews = ", ".join(number(slew) for slew in SLEWS)
    loads = ", ".join(number(point.load * 1e12) for point in points[:len(FANOUTS)])
    for group, template_name in (("lu_table_template", DELAY_TEMPLATE), ("power_lut_template", ENERGY_TEMPLATE)):
        variable = "input_net_transition" if group == "lu_table_template" else "input_transition_time"
        lines += [f"  {group} ({template_name}) {{", f"    variable_1 : {variable};",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{slews}");', f'    index_2 ("{loads}");', "  }"]

    for cell in cells:
        lines += [f"  cell ({cell.name}) {{", f"    area : {number(cell.area)};"]
        if cell.physical_only:
            lines.append("  }")
            continue
        data = measured[cell.name]
        states = leakage_pw(data["leakage"])
        lines.append(f"    cell_leakage_power : {number(sum(watts for _, watts in states) / len(states))};")
        if cell.inputs:
            for vector, watts in states:
                lines += ["    leakage_power () {", f"      value : {number(watts)};",
                          f'      when : "{when(vector)}";', "    }"]
        for pin in cell.inputs:
            rise, fall = pin_capacitance(data["arcs"], pin, nominal, corner.vdd)
            lines += [f"    pin ({pin}) {{", '      direction : "input";',
                      f"      capacitance : {number((rise + fall) / 2 * 1e12)};",
                      f"      rise_capacitance : {number(rise * 1e12)};",
                      f"      fall_capacitance : {number(fall * 1e12)};",
                      f"      max_transition : {number(SLEWS[-1])};", "    }"]
        lines += [f"    pin ({cell.output}) {{", '      direction : "output";',
                  f'      function : "{liberty_function(cell.function)}";']
        if cell.inputs:
            lines.append(f"      max_capacitance : {number(points[-1].load * 1e12)};")
        lines += output_groups(cell, data["arcs"], points)
        lines += ["    }", "  }"]
    lines += ["}", ""]
    return "\n".join(lines)


def output_groups(cell, arcs, points):
    lines = []
    for pin in cell.inputs:
        mine = [(arc, table) for arc, table in arcs if arc[0] == pin]
        senses = {arc[2] for arc, _ in mine}
        sense = senses.pop() if len(senses) == 1 else "non_unate"
        groups = []
        if len(mine) == 1:
            groups.append((None, mine[0][1]))
        else:
            for (_, side, _), table in mine:
                groups.append((side, table))
            groups.append((None, [slowest([table[index] for _, table in mine]) for index in range(len(points))]))
        for side, table in groups:
            lines += ["      timing () {", f'        related_pin : "{pin}";', f"        timing_sense : {sense};",
                      "        timing_type : combinational;"]
            if side is not None:
                condition = " && ".join(f"({name} == 1'b{level})" for name, level in side.items())
                lines += [f'        when : "{when(side)}";', f'        sdf_cond : "{condition}";']
            for group, direction, key in (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "transition"),
                                          ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "transition")):
                values = [entry[direction][key] for entry in table]
                lines += table_lines("        ", group, DELAY_TEMPLATE, points, values)
            lines.append("      }")
        lines += ["      internal_power () {", f'        related_pin : "{pin}";']
        for group, direction in (("rise_power", "rise"), ("fall_power", "fall")):
            values = [sum(table[index][direction]["energy"] for _, table in mine) / len(mine) * 1e12
                      for index in range(len(points))]
            lines += table_lines("        ", group, ENERGY_TEMPLATE, points, values)
        lines.append("      }")
    return lines


def slowest(entries):
    """The slowest side state at one grid point, for each output edge, with its own transition."""
    merged = {}
    for direction in ("rise", "fall"):
        merged[direction] = max((entry[direction] for entry in entries), key=lambda item: item["delay"])
    return merged


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Liberty of the library's cells at one corner.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", choices=sorted(CORNERS), required=True)
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--dir", type=Path, default=Path("build/char"))
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    corner = CORNERS[args.corner]
    try:
        cells = [load_cell(name, args.netlists) for name in args.cells]
        if "INV_X1" not in args.cells:
            raise CharError("the grid's loads are INV_X1 inputs, so INV_X1 must be among the cells")
        unit = unit_load(next(cell for cell in cells if cell.name == "INV_X1"), args.dir / "unit_load")
        points, measured = characterise(cells, corner, args.dir, unit, args.jobs)
    except (CharError, spice.SpiceError, FileNotFoundError, ValueError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    command = f"{GENERATOR} --corner {args.corner} --out {args.out} {' '.join(args.cells)}"
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(liberty(cells, measured, points, corner, command))
    print(f"{args.out}: {len(cells)} cells at {corner.name}, unit load {unit * 1e15:.4g} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
