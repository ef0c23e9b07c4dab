import math
import re

from hitox import build

MACRO = re.compile(r"^\s*MACRO\s+(\S+)")
PIN = re.compile(r"^\s*PIN\s+(\S+)")
CLOSE = re.compile(r"^\s*(?:END\s+\S+|OBS)\s*$")
LAYER = re.compile(r"^\s*LAYER\s+(\S+)\s*;")
RECT = re.compile(r"^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;")
PIN_LAYER = "Metal1"
SUPPLIES = ("VDD", "VSS")

# statements of a pin that carry no geometry
PIN_WORDS = ("DIRECTION", "USE", "SHAPE", "PORT", "END")


def pin_rectangles(text):
    """Metal1 rectangles of each pin of each macro of a LEF text: {macro: {pin: [(x0, y0, x1, y1)]}}.

    Rectangles on other layers are read and checked, then left out.
    """
    macros, macro, pin, layer = {}, None, None, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if match := MACRO.match(line):
            macro, pin = match.group(1), None
            if macro in macros:
                raise ValueError(f"line {number}: MACRO {macro} again")
            macros[macro] = {}
        elif match := PIN.match(line):
            if macro is None:
                raise ValueError(f"line {number}: PIN outside a MACRO")
            pin, layer = match.group(1), None
            if pin in macros[macro]:
                raise ValueError(f"line {number}: PIN {pin} of {macro} again")
            macros[macro][pin] = []
        elif CLOSE.match(line) and words[-1] in (pin, "OBS"):
            pin = None
        elif pin is None or not words:
            continue
        elif words[0] == "LAYER":
            match = LAYER.match(line)
            if not match:
                raise ValueError(f"line {number}: cannot read {line.strip()!r}")
            layer = match.group(1)
        elif words[0] == "RECT":
            match = RECT.match(line)
            if not match:
                raise ValueError(f"line {number}: cannot read {line.strip()!r}")
            if layer is None:
                raise ValueError(f"line {number}: RECT of pin {pin} before any LAYER of its PORT")
            x0, y0, x1, y1 = (float(value) for value in match.groups())
            if not (x0 < x1 and y0 < y1):
                raise ValueError(f"line {number}: empty rectangle {line.strip()!r}")
            if layer == PIN_LAYER:
                macros[macro][pin].append((x0, y0, x1, y1))
        elif words[0] not in PIN_WORDS or (words[0] == "END" and len(words) > 1):
            raise ValueError(f"line {number}: cannot read {line.strip()!r} in PIN {pin} of {macro}")
        elif words[0] in ("PORT", "END"):
            layer = None
    if not macros:
        raise ValueError("no MACRO in the LEF text")
    return macros


def tracks(low, high, pitch, offset):
    first = math.ceil((low - offset) / pitch - 1e-9)
    last = math.floor((high - offset) / pitch + 1e-9)
    return [round(offset + index * pitch, 6) for index in range(first, last + 1)]


def obstructions(text, layer="Metal2"):
    """Rectangles of one layer in each macro's OBS of a LEF text: {macro: [(x0, y0, x1, y1)]}."""
    found, macro, inside, current = {}, None, False, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if match := MACRO.match(line):
            macro, inside = match.group(1), False
            found.setdefault(macro, [])
        elif words == ["OBS"]:
            if macro is None:
                raise ValueError(f"line {number}: OBS outside a MACRO")
            inside, current = True, None
        elif inside and words == ["END"]:
            inside = False
        elif inside and words and words[0] == "LAYER":
            match = LAYER.match(line)
            if not match:
                raise ValueError(f"line {number}: cannot read {line.strip()!r}")
            current = match.group(1)
        elif inside and words and words[0] == "RECT":
            match = RECT.match(line)
            if not match or current is None:
                raise ValueError(f"line {number}: cannot read {line.strip()!r} in the OBS of {macro}")
            box = tuple(float(value) for value in match.groups())
            if not (box[0] < box[2] and box[1] < box[3]):
                raise ValueError(f"line {number}: empty rectangle {line.strip()!r}")
            if current == layer:
                found[macro].append(box)
        elif inside and words:
            raise ValueError(f"line {number}: cannot read {line.strip()!r} in the OBS of {macro}")
    return found


def blocked(x, y, obstacles, frame):
    """Whether the Metal2 landing of a Via1 at x, y comes within Metal2 spacing of an obstruction."""
    half = frame.rule("v1_a") / 2
    landing = (half + frame.rule("m2_c"), half + frame.rule("m2_c1"))
    space = frame.rule("m2_b")
    for x0, y0, x1, y1 in obstacles:
        dx = max(x0 - (x + landing[0]), (x - landing[0]) - x1, 0)
        dy = max(y0 - (y + landing[1]), (y - landing[1]) - y1, 0)
        if (dx * dx + dy * dy) ** 0.5 < space - 1e-9:
            return True
    return False


def access_points(rects, frame, obstacles=()):
    """Crossings of Metal1 and Metal2 tracks where a Via1 fits inside one of the rectangles and its
    Metal2 keeps clear of the cell's Metal2 obstructions."""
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
                if blocked(x, y, obstacles, frame):
                    continue
                if min(left, right) >= cap - 1e-9 or min(bottom, top) >= cap - 1e-9:
                    points.add((x, y))
    return sorted(points)


def unreachable(text, frame, supplies=SUPPLIES):
    """Faults of the signal pins of every macro of a LEF text, against the pins of the macro's recipe.

    A signal pin of the recipe must be in the LEF with a Metal1 rectangle that holds an access point,
    and the LEF must have no signal pin that the recipe lacks.
    """
    faults = []
    obstacles = obstructions(text)
    for macro, pins in pin_rectangles(text).items():
        try:
            expected = [pin for pin in build.recipe(macro).PINS if pin not in supplies]
        except (OSError, ValueError) as error:
            faults.append(f"{macro}: {error}")
            continue
        for pin in expected:
            if pin not in pins:
                faults.append(f"{macro} {pin}: in the recipe, missing from the LEF")
            elif not pins[pin]:
                faults.append(f"{macro} {pin}: no {PIN_LAYER} rectangle")
            elif not access_points(pins[pin], frame, obstacles.get(macro, ())):
                faults.append(f"{macro} {pin}: no Metal1 and Metal2 track crossing holds a Via1")
        for pin in pins:
            if pin not in supplies and pin not in expected:
                faults.append(f"{macro} {pin}: in the LEF, not a pin of the recipe")
    return faults
