"""Figures of the merged extraction against Magic's finger-by-finger one, from two signoff sim folders."""

import re
import sys
from pathlib import Path

CORNERS = ["ss_hot", "ff_cold"]

# bench, figure, unit, tolerance, relative (a share of the finger-by-finger figure) or absolute
FIGURES = [
    ("dac", "range_pos_mv", "mV", 0.01, True),
    ("dac", "range_neg_mv", "mV", 0.01, True),
    ("dac", "min_step_lsb", "LSB", 0.01, True),
    ("dac", "centre_step_lsb", "LSB", 0.01, True),
    ("ac", "gain_1mhz_db", "dB", 0.01, False),
    ("stb", "pm_normal_deg", "deg", 0.01, True),
    ("stb", "pm_follower_deg", "deg", 0.01, True),
]

PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class MissingFigure(Exception):
    """A run or one of its figures is not there."""


def figure(folder, bench, corner, name):
    """The last value that the run printed under the name."""
    log = Path(folder) / "spec" / bench / corner / "run.log"
    if not log.is_file():
        raise MissingFigure(f"{log}: no such log")
    values = [float(found[2]) for found in map(PRINTED.match, log.read_text().splitlines())
              if found and found[1] == name]
    if not values:
        raise MissingFigure(f"{log}: no {name}")
    return values[-1]


def main(argv):
    if len(argv) != 2:
        print("usage: fingers.py FINGER_BY_FINGER_FOLDER MERGED_FOLDER")
        return 2
    unmerged, merged = argv
    failed = 0
    print(f"{'figure':<17} {'corner':<8} {'fingers':>10} {'merged':>10} {'difference':>12}")
    for bench, name, unit, tolerance, relative in FIGURES:
        for corner in CORNERS:
            try:
                reference, value = (figure(folder, bench, corner, name) for folder in (unmerged, merged))
            except MissingFigure as error:
                print(f"error: {error}")
                return 1
            if relative:
                difference = (value - reference) / abs(reference)
                shown = f"{100 * difference:+.3f} %"
            else:
                difference = value - reference
                shown = f"{difference:+.4f} {unit}"
            outside = abs(difference) > tolerance
            failed += outside
            print(f"{name:<17} {corner:<8} {reference:>10.5g} {value:>10.5g} {shown:>12}"
                  f"{'  outside' if outside else ''}")
    print(f"{failed} figures outside 1% (0.01 dB for the gain)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
