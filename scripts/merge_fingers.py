"""Merge the parallel fingers of Magic's flat extraction into one instance a device.

Magic writes a device a finger, and the whole-circuit benches spend most of their time evaluating them. With
capacitance-only extraction every finger of a device sits on the same four nets, so identical fingers (same
model, nets, w and l) are written as one instance of the finger's own w and l with m=N mult=N and the mean
junction geometry of its fingers, drain and source sides kept with their nets. ngspice multiplies the instance
by m, and the kit scales the mismatch draw by 1/sqrt(mult), as for N separate fingers. A summed width with nf
is not the same device: the kit takes the corner threshold shift from the instance's whole w. Transistors with
all four terminals on one net (dummies) are dropped, and every capacitor and resistor is kept as written.

    python3 scripts/merge_fingers.py EXTRACTED MERGED
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
GEOMETRY = ("ad", "as", "pd", "ps")
# Magic writes large perimeters with SPICE's scale letters (ps=1.28694k).
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf]?)", re.IGNORECASE)
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
KNOWN = ("w", "l", *GEOMETRY)


class BadNetlist(Exception):
    """The extraction holds a line that this merge does not understand."""


def parameters(words, number):
    found = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals:
            raise BadNetlist(f"line {number}: {word!r} is no name=value")
        match = NUMBER.fullmatch(value)
        if not match:
            raise BadNetlist(f"line {number}: {word!r} has no number")
        found[name.lower()] = float(match[1]) * SCALE[match[2].lower()]
    return found


def finger(words, number):
    """The parameters of one finger, refusing a device that is already several."""
    values = parameters(words[6:], number)
    if values.pop("nf", 1) != 1 or "m" in values or "mult" in values:
        raise BadNetlist(f"line {number}: {words[0]} is already several fingers (nf, m or mult)")
    for name in KNOWN:
        if name not in values:
            raise BadNetlist(f"line {number}: {words[0]} has no {name}")
    for name in values:
        if name not in KNOWN:
            raise BadNetlist(f"line {number}: {words[0]} has {name}, which the merge would lose")
    return values


def merge(text):
    """The merged netlist, and (fingers read, devices written, dummies dropped)."""
    head, devices, tail = [], OrderedDict(), []
    inside = False
    fingers = dummies = 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
            head.append(line)
            continue
        if words and words[0].lower() == ".ends":
            inside = False
            tail.append(line)
            continue
        if not inside or not words or not words[0].upper().startswith("X") or len(words) < 6 or not MOS.match(words[5]):
            (tail if devices else head).append(line)
            continue

        drain, gate, source, bulk, model = words[1:6]
        values = finger(words, number)
        fingers += 1
        if drain == gate == source == bulk:
            dummies += 1
            continue

        key = (model, gate, bulk, tuple(sorted((drain, source))), round(values["w"], 4), round(values["l"], 4))
        if key not in devices:
            devices[key] = dict(name=words[0], drain=drain, source=source, count=0,
                                **{name: 0.0 for name in GEOMETRY})
        device = devices[key]
        flipped = drain != device["drain"]
        device["count"] += 1
        device["ad"] += values["as" if flipped else "ad"]
        device["as"] += values["ad" if flipped else "as"]
        device["pd"] += values["ps" if flipped else "pd"]
        device["ps"] += values["pd" if flipped else "ps"]

    if not any(line.lower().startswith(".subckt") for line in head) or not any(
            line.lower().startswith(".ends") for line in tail):
        raise BadNetlist("no .subckt ... .ends block")

    body = []
    for (model, gate, bulk, _, width, length), device in devices.items():
        count = device["count"]
        mean = {name: device[name] / count for name in GEOMETRY}
        copies = f" m={count} mult={count}" if count > 1 else ""
        body.append(f"{device['name']} {device['drain']} {gate} {device['source']} {bulk} {model}"
                    f" ad={mean['ad']:.6g} pd={mean['pd']:.6g} as={mean['as']:.6g} ps={mean['ps']:.6g}"
                    f" w={width:g} l={length:g}{copies}")
    return "\n".join(head + body + tail) + "\n", (fingers, len(devices), dummies)


def main(argv):
    if len(argv) != 2:
        print("usage: merge_fingers.py EXTRACTED MERGED")
        return 2
    source, target = map(Path, argv)
    try:
        text, (fingers, devices, dummies) = merge(source.read_text())
    except (OSError, BadNetlist) as error:
        print(f"error: {source}: {error}")
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* merged from {source} by scripts/merge_fingers.py\n" + text)
    print(f"{target}: {fingers} fingers into {devices} devices, {dummies} dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
