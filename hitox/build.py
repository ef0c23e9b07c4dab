import argparse
import importlib.util
import sys
from pathlib import Path

from hitox import template
from hitox.schematic import subcircuit, write_cdl

ROOT = template.ROOT
CELLS = ROOT / "cells"
LIBRARY = ["INV_X1", "TAP", "TIEL", "FILL1", "AOI221_X1", "AOI221_SPLIT_X1", "AOI221_NAND_X1", "AOI221_HARD_X1"]
VIEWS = ("gds", "cdl", "lef")
GENERATOR = "python -m hitox.build"


def recipe(name):
    path = CELLS / f"{name}.py"
    if not path.is_file():
        raise FileNotFoundError(f"no recipe for cell {name}: {path}")
    spec = importlib.util.spec_from_file_location(f"cells.{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if module.NAME != name:
        raise ValueError(f"{path} describes {module.NAME}, not {name}")
    return module


def build(names, out, views, frame):
    from hitox.views import lef

    for view in views:
        (out / view).mkdir(parents=True, exist_ok=True)
    for name in names:
        module = recipe(name)
        if "gds" in views:
            module.draw(frame).write(out / "gds" / f"{name}.gds")
        if "cdl" in views:
            text = subcircuit(name, list(module.PINS), module.devices(frame), frame)
            write_cdl(out / "cdl" / f"{name}.cdl", text, GENERATOR)
        if "lef" in views:
            text = lef.cell_lef(out / "gds" / f"{name}.gds", name, module.PINS, module.CLASS, frame.site["name"],
                                getattr(module, "OBSTRUCTIONS", ()))
            lef.write_lef(out / "lef" / f"{name}.lef", text, GENERATOR)
    if "lef" in views:
        text = lef.site_lef(frame.site["name"], frame.site["width"], frame.site["height"])
        lef.write_lef(out / "lef" / f"{frame.site['name']}.lef", text, GENERATOR)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("cells", nargs="*", default=LIBRARY)
    parser.add_argument("--views", default=",".join(VIEWS))
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    views = [view for view in VIEWS if view in args.views.split(",")]
    unknown = set(args.views.split(",")) - set(VIEWS)
    if unknown:
        parser.error(f"unknown view {sorted(unknown)[0]}")
    try:
        frame = template.load()
        build(args.cells, Path(args.out), views, frame)
    except (OSError, ValueError) as error:
        print(f"hitox.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
