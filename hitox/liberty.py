import math
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

# the nominal point: pin capacitance, specify delays and the datasheet tables
NOMINAL_SLEW = 0.1
NOMINAL_FANOUT = 4
UNIT_CELL, UNIT_PIN = "INV_X1", "A"

PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def unquoted(value):
    return str(value).strip().strip('"')


def scale(text, base, what, path):
    """SI factor of a Liberty unit such as '1ns', '1pW' or (1,pf)."""
    match = re.fullmatch(rf"([0-9]+\.?[0-9]*|\.[0-9]+)\s*([fpnum]?){base}", text.strip(), re.IGNORECASE)
    if not match or float(match.group(1)) <= 0:
        raise ValueError(f"{path}: {what} {text!r} is not understood")
    return float(match.group(1)) * PREFIXES[match.group(2).lower()]


def nearest(index, target):
    """Position of the grid point nearest the target on a log scale, in either order of the index."""
    if target <= 0 or min(index) <= 0:
        raise ValueError(f"grid {list(index)} and target {target} must be positive for a log-scale nearest point")
    return min(range(len(index)), key=lambda position: abs(math.log(index[position] / target)))


def grid(table, where):
    """A table's slew index, load index and values, with index_1 taken as the slew."""
    if table.get("index_1") is None or table.get("index_2") is None or table.get("values") is None:
        raise ValueError(f"{where}: the table lacks index_1, index_2 or values")
    slews = [float(value) for value in table.get_array("index_1")[0]]
    loads = [float(value) for value in table.get_array("index_2")[0]]
    values = table.get_array("values")
    if values.shape != (len(slews), len(loads)):
        raise ValueError(f"{where}: {values.shape[0]} by {values.shape[1]} values on a "
                         f"{len(slews)} by {len(loads)} grid")
    return slews, loads, values


def lookup(table, slew, load, where):
    """Value of a table at the grid point nearest the slew and load, with that point's slew and load.

    Slew and load are in the library's own units.
    """
    slews, loads, values = grid(table, where)
    row, column = nearest(slews, slew), nearest(loads, load)
    return float(values[row][column]), slews[row], loads[column]


def bracket(index, target, what, where):
    """Position of the lower of the two index points around the target, and the target's fraction of the way up."""
    if len(index) < 2 or any(high <= low for low, high in zip(index, index[1:])):
        raise ValueError(f"{where}: {what} index {index} is not rising with two points or more")
    if not index[0] <= target <= index[-1]:
        raise ValueError(f"{where}: {what} {target:g} lies outside the index from {index[0]:g} to {index[-1]:g}")
    lower = min(len(index) - 2, max(position for position, value in enumerate(index) if value <= target))
    return lower, (target - index[lower]) / (index[lower + 1] - index[lower])


def interpolate(table, slew, load, where):
    """Bilinear reading of a table between its grid points, as a timing tool reads it inside the index.

    Slew and load are in the library's own units. A point outside the index fails, because the
    reading would then be an extrapolation.
    """
    slews, loads, values = grid(table, where)
    row, x = bracket(slews, slew, "slew", where)
    column, y = bracket(loads, load, "load", where)
    corners = [[float(values[row + i][column + j]) for j in (0, 1)] for i in (0, 1)]
    return ((1 - x) * (1 - y) * corners[0][0] + x * (1 - y) * corners[1][0]
            + (1 - x) * y * corners[0][1] + x * y * corners[1][1])


@dataclass
class Library:
    path: Path
    cells: dict
    time: float
    capacitance: float
    power: float
    voltage: float
    temperature: float

    def cell(self, name):
        if name not in self.cells:
            raise ValueError(f"{self.path}: no cell {name}")
        return self.cells[name]

    def pins(self, name):
        return {unquoted(pin.args[0]): pin for pin in self.cell(name).get_groups("pin")}

    @property
    def nominal_slew(self):
        return NOMINAL_SLEW * 1e-9 / self.time

    def nominal_load(self):
        """NOMINAL_FANOUT inputs of INV_X1, in the library's capacitance unit."""
        if UNIT_CELL not in self.cells:
            raise ValueError(f"{self.path}: no {UNIT_CELL}, whose input is the unit load")
        pin = self.pins(UNIT_CELL).get(UNIT_PIN)
        if pin is None or pin.get("capacitance") is None:
            raise ValueError(f"{self.path}: {UNIT_CELL} pin {UNIT_PIN} has no capacitance")
        return NOMINAL_FANOUT * float(pin["capacitance"])


def attribute(library, name, path):
    value = library.get(name)
    if value is None:
        raise ValueError(f"{path}: no {name}")
    return value


def number(library, name, path):
    value = attribute(library, name, path)
    try:
        return float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{path}: {name} {value!r} is not a number") from None


def read(path):
    """A Liberty file's cells by name, with its units in SI and its nominal conditions."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no Liberty file {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise ValueError(f"{path}: cannot read the Liberty file ({error})") from None

    time = scale(unquoted(attribute(library, "time_unit", path)), "s", "time_unit", path)
    power = scale(unquoted(attribute(library, "leakage_power_unit", path)), "W", "leakage_power_unit", path)
    load_unit = attribute(library, "capacitive_load_unit", path)
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise ValueError(f"{path}: no capacitive_load_unit of the form (1,pf)")
    capacitance = scale(f"{unquoted(load_unit[0])}{unquoted(load_unit[1])}", "f", "capacitive_load_unit", path)

    cells = {unquoted(cell.args[0]): cell for cell in library.get_groups("cell")}
    return Library(path, cells, time, capacitance, power, number(library, "nom_voltage", path),
                   number(library, "nom_temperature", path))


def input_capacitance(library, cell):
    """Capacitance of each input pin of a cell in farad."""
    found = {}
    for name, pin in library.pins(cell).items():
        if unquoted(pin.get("direction", "")) != "input":
            continue
        value = pin.get("capacitance")
        try:
            found[name] = float(value) * library.capacitance
        except (TypeError, ValueError):
            raise ValueError(f"{library.path}: pin {name} of {cell} has capacitance {value!r}") from None
        if not math.isfinite(found[name]) or found[name] <= 0:
            raise ValueError(f"{library.path}: pin {name} of {cell} has capacitance {value!r}")
    if not found:
        raise ValueError(f"{library.path}: {cell} has no input pin with a capacitance")
    return found


def matched(library, cell, reference, limit):
    """Each input pin's capacitance beside the same pin of the reference cell, as (pin, capacitance,
    reference capacitance, relative difference), and the pins whose difference exceeds the limit."""
    own, other = input_capacitance(library, cell), input_capacitance(library, reference)
    if set(own) != set(other):
        raise ValueError(f"{library.path}: {cell} has inputs {sorted(own)} and {reference} {sorted(other)}")
    rows = [(pin, own[pin], other[pin], own[pin] / other[pin] - 1) for pin in sorted(own)]
    return rows, [row[0] for row in rows if abs(row[3]) > limit + 1e-12]
