import argparse
import math
import re
import sys
from pathlib import Path

from hitox import build

# specify delays come from the typical corner at the grid point nearest this slew and load
NOMINAL_SLEW = 0.1
NOMINAL_FANOUT = 4
UNIT_CELL, UNIT_PIN = "INV_X1", "A"

TOKEN = re.compile(r"\s*([A-Z][A-Z0-9_]*|[!&|()01])")


def expression(function):
    """A Liberty-style function (!, &, |, parentheses, 0, 1) in Verilog form."""
    text = function.strip()
    position, out = 0, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ValueError(f"cannot read function {function!r} at {text[position:]!r}")
        token = match.group(1)
        out.append({"!": "~", "0": "1'b0", "1": "1'b1"}.get(token, token))
        position = match.end()
    if out.count("(") != out.count(")"):
        raise ValueError(f"unbalanced parentheses in function {function!r}")
    return " ".join(out).replace("~ ", "~").replace("( ", "(").replace(" )", ")")


def unquoted(value):
    return str(value).strip().strip('"')


def nearest(index, target):
    """Position of the grid point nearest the target on a log scale, in either order of the index."""
    if target <= 0 or min(index) <= 0:
        raise ValueError(f"grid {list(index)} and target {target} must be positive for a log-scale nearest point")
    return min(range(len(index)), key=lambda position: abs(math.log(index[position] / target)))


def read_liberty(path):
    """The library group of a Liberty file and its cells by name."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no Liberty file {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise ValueError(f"{path}: cannot read the Liberty file ({error})") from None
    return library, {unquoted(cell.args[0]): cell for cell in library.get_groups("cell")}


def nominal_load(cells, path):
    """NOMINAL_FANOUT inputs of INV_X1, in the Liberty's capacitance unit."""
    if UNIT_CELL not in cells:
        raise ValueError(f"{path}: no {UNIT_CELL}, whose input is the unit load")
    unit_pin = [pin for pin in cells[UNIT_CELL].get_groups("pin") if unquoted(pin.args[0]) == UNIT_PIN]
    if not unit_pin or unit_pin[0].get("capacitance") is None:
        raise ValueError(f"{path}: {UNIT_CELL} pin {UNIT_PIN} has no capacitance")
    return NOMINAL_FANOUT * float(unit_pin[0]["capacitance"])


def nominal_point(table, load, slew=NOMINAL_SLEW):
    """Row and column of a table's grid point nearest the nominal slew and load."""
    slews = table.get_array("index_1")[0]
    loads = table.get_array("index_2")[0]
    return nearest(slews, slew), nearest(loads, load)


def specify_delays(path):
    """Rise and fall delay of every timing arc in a Liberty file, by cell, at the nominal grid point.

    Returns {cell: [(related pin, output pin, when or None, rise ns, fall ns)]}.
    """
    _, cells = read_liberty(path)
    load = nominal_load(cells, path)

    delays = {}
    for name, cell in cells.items():
        arcs = []
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                values = []
                for table_name in ("cell_rise", "cell_fall"):
                    table = timing.get_group(table_name)
                    row, column = nominal_point(table, load)
                    values.append(float(table.get_array("values")[row][column]))
                condition = timing.get("when")
                arcs.append((unquoted(timing["related_pin"]), unquoted(pin.args[0]),
                             unquoted(condition) if condition is not None else None, *values))
        delays[name] = arcs
    return delays


def condition(when):
    """A Liberty when in Verilog form."""
    return expression(when).replace("&", "&&").replace("|", "||")


def specify(arcs):
    lines = ["  specify"]
    conditional = any(when is not None for _, _, when, _, _ in arcs)
    for related, output, when, rise, fall in arcs:
        path = f"({related} => {output}) = ({rise:.3f}, {fall:.3f});"
        if when is not None:
            lines.append(f"    if ({condition(when)}) {path}")
        elif conditional:
            lines.append(f"    ifnone {path}")
        else:
            lines.append(f"    {path}")
    lines.append("  endspecify")
    return lines


def module(name, pins, function, arcs=()):
    signals = [pin for pin, direction in pins.items() if pin not in ("VDD", "VSS")]
    lines = [f"module {name} ({', '.join(signals)});"]
    for pin in signals:
        direction = pins[pin].lower()
        if direction not in ("input", "output"):
            raise ValueError(f"{name}: pin {pin} has direction {pins[pin]}")
        lines.append(f"  {direction} {pin};")
    outputs = [pin for pin in signals if pins[pin] == "OUTPUT"]
    if function is None:
        if outputs:
            raise ValueError(f"{name}: output {outputs[0]} has no function")
    else:
        if len(outputs) != 1:
            raise ValueError(f"{name}: a function needs exactly one output, not {outputs}")
        lines.append(f"  assign {outputs[0]} = {expression(function)};")
    if arcs:
        lines += specify(arcs)
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def library(names, generator, delays):
    parts = [f"// generated by {generator}", "`timescale 1ns / 1ps", ""]
    for name in names:
        recipe = build.recipe(name)
        inputs = [pin for pin, direction in recipe.PINS.items() if direction == "INPUT"]
        if inputs and recipe.FUNCTION is not None and not delays.get(name):
            raise ValueError(f"{name} has no timing arc in the Liberty file")
        parts.append("`celldefine")
        parts.append(module(name, recipe.PINS, recipe.FUNCTION, delays.get(name, ())).rstrip())
        parts.append("`endcelldefine")
        parts.append("")
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hitox.views.verilog")
    parser.add_argument("cells", nargs="*", default=build.LIBRARY)
    parser.add_argument("--liberty", required=True, help="typical-corner Liberty that the specify delays come from")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    command = "python -m hitox.views.verilog " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        text = library(args.cells, command, specify_delays(args.liberty))
    except (OSError, ValueError) as error:
        print(f"hitox.views.verilog: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
