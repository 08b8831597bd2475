#!/usr/bin/env python3
import sys
from pathlib import Path

METALS = ["li1", "met1", "met2", "met3", "met4", "met5"]
HALO = 0.5          # um of open metal allowed round a pin, where the writer cuts its spacing out
RING_SPAN = 0.9     # a supply ring reaches at least this share of the macro each way


class LefError(Exception):
    pass


def numbers(words, count, line):
    if len(words) != count:
        raise LefError(f"line {line}: expected {count} numbers, found {' '.join(words)}")
    try:
        return [float(word) for word in words]
    except ValueError:
        raise LefError(f"line {line}: not a number in {' '.join(words)}") from None


def parse(text):
    """The first macro of a LEF: its size, pins (direction, use, rectangles) and obstructions."""
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if line:
            statements.append((number, line.rstrip(";").split()))

    macro = None
    pins, obstructions = {}, {}
    current, layer, in_port, in_obs = None, None, False, False
    for number, words in statements:
        key = words[0]
        if key == "MACRO":
            if macro is not None:
                break
            macro = {"name": words[1], "size": None}
        elif macro is None:
            continue
        elif key == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                raise LefError(f"line {number}: SIZE is not 'SIZE w BY h'")
            macro["size"] = numbers([words[1], words[3]], 2, number)
        elif key == "PIN":
            current = pins.setdefault(words[1], {"direction": None, "use": None, "rects": []})
        elif key == "DIRECTION" and current is not None:
            current["direction"] = words[1]
        elif key == "USE" and current is not None:
            current["use"] = words[1]
        elif key == "PORT":
            in_port, layer = True, None
        elif key == "OBS":
            in_obs, layer = True, None
        elif key == "LAYER":
            layer = words[1]
        elif key == "RECT":
            if layer is None:
                raise LefError(f"line {number}: RECT before any LAYER")
            box = tuple(numbers(words[1:], 4, number))
            if box[2] < box[0] or box[3] < box[1]:
                raise LefError(f"line {number}: RECT with its corners swapped")
            if in_port:
                current["rects"].append((layer, box))
            elif in_obs:
                obstructions.setdefault(layer, []).append(box)
            else:
                raise LefError(f"line {number}: RECT outside any PORT or OBS")
        elif key == "END":
            if len(words) == 1:
                in_port = in_obs = False
            elif words[1] == macro["name"]:
                macro["ended"] = True
                break
            elif words[1] in pins:
                current = None
    if macro is None:
        raise LefError("no MACRO")
    if macro["size"] is None or not macro.get("ended"):
        raise LefError(f"macro {macro['name']} has no SIZE or no END")
    macro["pins"], macro["obstructions"] = pins, obstructions
    return macro


def uncovered(area, boxes):
    """Rectangles of area (x0, y0, x1, y1) that no box covers, on the grid of their edges."""
    xs = sorted({area[0], area[2]} | {min(max(v, area[0]), area[2]) for box in boxes for v in (box[0], box[2])})
    ys = sorted({area[1], area[3]} | {min(max(v, area[1]), area[3]) for box in boxes for v in (box[1], box[3])})
    left = []
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            if x1 - x0 < 1e-6 or y1 - y0 < 1e-6:
                continue
            xm, ym = (x0 + x1) / 2, (y0 + y1) / 2
            if not any(b[0] <= xm <= b[2] and b[1] <= ym <= b[3] for b in boxes):
                left.append((x0, y0, x1, y1))
    return left


def ring_gaps(rects, width, height):
    """Where a supply pin's rectangles fail to close a ring round the macro."""
    if not rects:
        return ["no rectangles"]
    layers = {layer for layer, _ in rects}
    if len(layers) != 1:
        return [f"rectangles on {', '.join(sorted(layers))}, not on one metal"]
    boxes = [box for _, box in rects]
    x0, y0 = min(b[0] for b in boxes), min(b[1] for b in boxes)
    x1, y1 = max(b[2] for b in boxes), max(b[3] for b in boxes)
    if x1 - x0 < RING_SPAN * width or y1 - y0 < RING_SPAN * height:
        return [f"spans {x1 - x0:.2f} x {y1 - y0:.2f} um of a {width:.2f} x {height:.2f} um macro"]
    inset = min(min(b[2] - b[0], b[3] - b[1]) for b in boxes) / 2
    thin = 1e-3
    sides = {"bottom": (x0, y0 + inset - thin, x1, y0 + inset + thin), "top": (x0, y1 - inset - thin, x1, y1 - inset + thin),
             "left": (x0 + inset - thin, y0, x0 + inset + thin, y1), "right": (x1 - inset - thin, y0, x1 - inset + thin, y1)}
    gaps = []
    for side, line in sides.items():
        for hole in uncovered(line, boxes):
            gaps.append(f"{side} side open from ({hole[0]:.3f}, {hole[1]:.3f}) to ({hole[2]:.3f}, {hole[3]:.3f})")
    return gaps


def problems(macro, halo=HALO):
    width, height = macro["size"]
    found = []
    pins = macro["pins"]
    if not pins:
        found.append("no pins")
    for name, pin in pins.items():
        if not pin["direction"]:
            found.append(f"pin {name} has no DIRECTION")
        if not pin["use"]:
            found.append(f"pin {name} has no USE")
        if not pin["rects"]:
            found.append(f"pin {name} has no geometry")
    for use in ("POWER", "GROUND"):
        supplies = [name for name, pin in pins.items() if pin["use"] == use]
        if not supplies:
            found.append(f"no pin of USE {use}")
        for name in supplies:
            found += [f"pin {name}: {gap}" for gap in ring_gaps(pins[name]["rects"], width, height)]
    for layer in METALS:
        grown = [(b[0] - halo, b[1] - halo, b[2] + halo, b[3] + halo)
                 for pin in pins.values() for pin_layer, b in pin["rects"] if pin_layer == layer]
        holes = uncovered((0.0, 0.0, width, height), macro["obstructions"].get(layer, []) + grown)
        if holes:
            area = sum((h[2] - h[0]) * (h[3] - h[1]) for h in holes)
            worst = max(holes, key=lambda h: (h[2] - h[0]) * (h[3] - h[1]))
            found.append(f"{layer} open over {area:.3f} um2, largest from ({worst[0]:.3f}, {worst[1]:.3f}) "
                         f"to ({worst[2]:.3f}, {worst[3]:.3f})")
    return found


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: tools/lef_check.py MACRO.lef")
    try:
        macro = parse(Path(arguments[0]).read_text())
    except (OSError, LefError) as error:
        print(f"{arguments[0]}: {error}")
        return 1
    found = problems(macro)
    for problem in found:
        print(f"{macro['name']}: {problem}")
    if found:
        return 1
    print(f"{macro['name']}: {len(macro['pins'])} pins with direction and use, supplies on whole rings, "
          f"{', '.join(METALS)} obstructed apart from the pins")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
