import math
import re

MACRO = re.compile(r"^\s*MACRO\s+(\S+)")
PIN = re.compile(r"^\s*PIN\s+(\S+)")
CLOSE = re.compile(r"^\s*(?:END\s+\S+|OBS)\s*$")
RECT = re.compile(r"^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;")


def pin_rectangles(text):
    """Metal1 rectangles of each pin of each macro of a LEF text: {macro: {pin: [(x0, y0, x1, y1)]}}."""
    macros, macro, pin = {}, None, None
    for number, line in enumerate(text.splitlines(), 1):
        if match := MACRO.match(line):
            macro, pin = match.group(1), None
            macros[macro] = {}
        elif match := PIN.match(line):
            if macro is None:
                raise ValueError(f"line {number}: PIN outside a MACRO")
            pin = match.group(1)
            macros[macro][pin] = []
        elif CLOSE.match(line) and line.split()[-1] in (pin, "OBS"):
            pin = None
        elif line.strip().startswith("RECT") and pin is not None:
            match = RECT.match(line)
            if not match:
                raise ValueError(f"line {number}: cannot read {line.strip()!r}")
            x0, y0, x1, y1 = (float(value) for value in match.groups())
            if not (x0 < x1 and y0 < y1):
                raise ValueError(f"line {number}: empty rectangle {line.strip()!r}")
            macros[macro][pin].append((x0, y0, x1, y1))
    if not macros:
        raise ValueError("no MACRO in the LEF text")
    return macros


def tracks(low, high, pitch, offset):
    first = math.ceil((low - offset) / pitch - 1e-9)
    last = math.floor((high - offset) / pitch + 1e-9)
    return [round(offset + index * pitch, 6) for index in range(first, last + 1)]


def access_points(rects, frame):
    """Crossings of Metal1 and Metal2 tracks where a Via1 fits inside one of the rectangles."""
    half = frame.rule("v1_a") / 2
    side, cap = frame.rule("v1_c"), frame.rule("v1_c1")
    grid = frame.tracks
    points = set()
    for x0, y0, x1, y1 in rects:
        for x in tracks(x0, x1, grid["metal2_pitch"], grid["metal2_offset"]):
            for y in tracks(y0, y1, grid["metal1_pitch"], grid["metal1_offset"]):
                left, right = x - half - x0, x1 - x - half
                bottom, top = y - half - y0, y1 - y - half
                if min(left, right, bottom, top) < side - 1e-9:
                    continue
                if min(left, right) >= cap - 1e-9 or min(bottom, top) >= cap - 1e-9:
                    points.add((x, y))
    return sorted(points)


def unreachable(text, frame, supplies=("VDD", "VSS")):
    """Signal pins of a LEF text with no track crossing that a Via1 can reach."""
    faults = []
    for macro, pins in pin_rectangles(text).items():
        for pin, rects in pins.items():
            if pin in supplies:
                continue
            if not rects:
                faults.append(f"{macro} {pin}: no rectangle")
            elif not access_points(rects, frame):
                faults.append(f"{macro} {pin}: no Metal1 and Metal2 track crossing holds a Via1")
    return faults

