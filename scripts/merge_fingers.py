"""Merge the parallel fingers of Magic's flat extraction into multi-finger devices.

Magic writes a device a finger, and the whole-circuit benches spend most of their time evaluating them. With
capacitance-only extraction every finger of a device sits on the same four nets, so the fingers are merged into
one instance with nf, the summed width and the summed junction geometry. The models bin on w/nf, which keeps
each finger's width, and mismatch scales with the summed area as for the separate fingers. Transistors with all
four terminals on one net (dummies) are dropped. Every capacitor and resistor is kept as written.

    python3 scripts/merge_fingers.py EXTRACTED MERGED
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
GEOMETRY = ("ad", "as", "pd", "ps")


class BadNetlist(Exception):
    """The extraction holds a line that this merge does not understand."""


def parameters(words, number):
    found = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals:
            raise BadNetlist(f"line {number}: {word!r} is no name=value")
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise BadNetlist(f"line {number}: {word!r} has no number") from None
    return found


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
        values = parameters(words[6:], number)
        for name in ("w", "l", *GEOMETRY):
            if name not in values:
                raise BadNetlist(f"line {number}: {words[0]} has no {name}")
        fingers += 1
        if drain == gate == source == bulk:
            dummies += 1
            continue
        width = values["w"] / values.get("nf", 1)
        key = (model, gate, bulk, tuple(sorted((drain, source))), round(width, 4), round(values["l"], 4))
        if key not in devices:
            devices[key] = dict(name=words[0], drain=drain, source=source, w=0.0, nf=0,
                                **{name: 0.0 for name in GEOMETRY})
        device = devices[key]
        flipped = drain != device["drain"]
        device["w"] += values["w"]
        device["nf"] += int(values.get("nf", 1))
        device["ad"] += values["as" if flipped else "ad"]
        device["as"] += values["ad" if flipped else "as"]
        device["pd"] += values["ps" if flipped else "pd"]
        device["ps"] += values["pd" if flipped else "ps"]
    if not any(line.lower().startswith(".subckt") for line in head) or not any(
            line.lower().startswith(".ends") for line in tail):
        raise BadNetlist("no .subckt ... .ends block")
    body = []
    for (model, gate, bulk, _, _, length), device in devices.items():
        body.append(f"{device['name']} {device['drain']} {gate} {device['source']} {bulk} {model}"
                    f" ad={device['ad']:.6g} pd={device['pd']:.6g} as={device['as']:.6g} ps={device['ps']:.6g}"
                    f" w={device['w']:.6g} l={length:g} nf={device['nf']}")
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
