import argparse
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from hitox.layers import kit_root

# rules that the frame depends on; a report without them did not run the deck we meant
REQUIRED = ("Cnt.e", "Gat.a3", "Gat.a4", "LU.a", "LU.b", "M1.b", "NW.c1", "NW.d1", "NW.e1", "NW.f1",
            "pSD.a", "pSD.b", "pSD.c", "pSD.d1", "pSD.i1", "pSD.j1", "TGO.a")


class DeckError(RuntimeError):
    pass


def violations(report):
    """Rule name to violation count from a KLayout report database of the kit's deck."""
    report = Path(report)
    if not report.is_file():
        raise DeckError(f"no DRC report at {report}")
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise DeckError(f"DRC report {report} cannot be read: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None:
        raise DeckError(f"{report} is not a report database")
    rules = {}
    for category in root.find("categories").iter("category"):
        name = category.findtext("name")
        if name:
            rules[name] = 0
    missing = [rule for rule in REQUIRED if rule not in rules]
    if missing:
        raise DeckError(f"{report} holds no result for {', '.join(missing)}")
    items = root.find("items")
    for item in items.iter("item") if items is not None else []:
        name = (item.findtext("category") or "").strip().strip("'")
        if name not in rules:
            raise DeckError(f"{report} has an item of unknown rule {name!r}")
        rules[name] += 1
    return rules


def run(gds, run_dir, parts=2):
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise DeckError(f"no layout at {gds}")
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    deck = kit_root() / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    python = os.environ.get("PYTHON_EXE", sys.executable)
    command = [python, str(deck), f"--path={gds}", f"--run_dir={run_dir}", "--no_density", f"--mp={parts}"]
    result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    (run_dir / "run.log").write_text(result.stdout + result.stderr)
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise DeckError(f"the kit's DRC left {len(reports)} full reports in {run_dir} (exit {result.returncode})")
    return " ".join(command), violations(reports[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hitox.kitdrc")
    parser.add_argument("gds")
    parser.add_argument("--run-dir", required=True)
    parser.add_argument("--parts", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        command, rules = run(args.gds, args.run_dir, args.parts)
    except DeckError as error:
        print(f"hitox.kitdrc: {error}", file=sys.stderr)
        return 1
    failed = {rule: count for rule, count in sorted(rules.items()) if count}
    print(f"kit DRC on {args.gds}: {len(rules)} rules, {sum(failed.values())} violations")
    for rule, count in failed.items():
        print(f"  {rule}: {count}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
