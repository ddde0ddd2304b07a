"""Offset drift after trim: search at 27 C and 1.8 V, then hold the code at the four corners of supply and temperature.

Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. It prints
offset_mv, the worst magnitude of the four held offsets, and the figures it was computed from.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HOLD_POINTS = {"m40c_1v62": (-40, 1.62), "m40c_1v98": (-40, 1.98), "85c_1v62": (85, 1.62), "85c_1v98": (85, 1.98)}
SEARCH_POINT = (27, 1.8)
# The search's settled offset and the held one at 27 C and 1.8 V are the same circuit, code and sample.
SAME_SAMPLE_MV = 0.02
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")


class DriftError(Exception):
    """A run failed, or its log does not show what the figure needs."""


def values(text):
    """{name: float} of the log's 'name = number' lines; a name printed twice or not a number is an error."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name, word = match[1].lower(), match[2]
        try:
            number = float(word)
        except ValueError:
            raise DriftError(f"{name} has no number: {line.strip()!r}") from None
        if name in found:
            raise DriftError(f"{name} was printed twice")
        found[name] = number
    return found


def temperatures(text):
    """The temperatures that ngspice reported, analysis by analysis."""
    return [float(word) for word in re.findall(r"Doing analysis at TEMP = (\S+)", text)]


def check_temperatures(text, meant, what):
    seen = temperatures(text)
    if len(seen) != len(meant) or any(abs(got - want) > 0.01 for got, want in zip(seen, meant)):
        raise DriftError(f"{what} ran at {seen or 'no temperature'} C, not at {list(meant)} C")


def worst(offsets):
    """(name, value) of the largest offset magnitude."""
    if not offsets:
        raise DriftError("no held offset to judge")
    return max(offsets.items(), key=lambda item: abs(item[1]))


def code_bits(code):
    if code != int(code) or not 0 <= code <= 63:
        raise DriftError(f"the search ended on {code}, which is no 6-bit code")
    return {f"bit{k}": (int(code) >> k) & 1 for k in range(6)}


def deck(title, header, netlist, body, extra=(), point=SEARCH_POINT):
    """A deck at the header's corner, moved to point (temperature, supply) unless point is None."""
    moved = [f".temp {point[0]}", f".param vdd={point[1]}"] if point else []
    lines = [f"* {title}", f'.include "{header}"', *moved, *extra,
             f'.include "{netlist}"', f'.include "{ROOT}/bench/wiring.inc"', body, ".end", ""]
    return "\n".join(lines)


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small", log):
        raise DriftError(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    return log


def command_setup():
    """(header, netlist, folder) that signoff gives a command bench, with the logic's image linked into the folder;
    None, after saying why, outside signoff."""
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"error: {missing} is not set; signoff runs this as a command bench")
        return None
    folder = Path(folder)
    image = folder / "trim_search.vvp"
    image.unlink(missing_ok=True)
    image.symlink_to(ROOT / "build/trim_search.vvp")
    return header, netlist, folder


def logic_body():
    """The trim logic's subcircuit, with its Icarus image taken from the run folder."""
    return (ROOT / "bench/trim_logic.inc").read_text().replace("$ROOT/build/trim_search.vvp", "./trim_search.vvp")


def main():
    setup = command_setup()
    if setup is None:
        return 2
    header, netlist, folder = setup
    try:
        search_body = (ROOT / "bench/drift_search.inc").read_text()
        logic = logic_body()
        log = run(folder, "search", deck("drift search", header, netlist, logic + "\n" + search_body))
        check_temperatures(log, [SEARCH_POINT[0]], "the search")
        found = values(log)
        if "code_found" not in found or "offset_search_mv" not in found:
            raise DriftError("the search printed no code_found or offset_search_mv")
        bits = code_bits(found["code_found"])
        hold_body = (ROOT / "bench/trim_hold.inc").read_text() + "\n" + (ROOT / "bench/drift_hold.inc").read_text()
        log = run(folder, "hold", deck("drift hold", header, netlist, hold_body, [f".param {k}={v}" for k, v in bits.items()]))
        check_temperatures(log, [SEARCH_POINT[0]] + [point[0] for point in HOLD_POINTS.values()], "the hold")
        held = values(log)
        offsets = {name: held.get(f"offset_{name}_mv") for name in HOLD_POINTS}
        if None in offsets.values() or "offset_27c_1v80_mv" not in held:
            raise DriftError("the hold did not print every offset")
        if abs(held["offset_27c_1v80_mv"] - found["offset_search_mv"]) > SAME_SAMPLE_MV:
            raise DriftError(f"the held offset at 27 C and 1.8 V ({held['offset_27c_1v80_mv']:.4f} mV) is not the searched one "
                             f"({found['offset_search_mv']:.4f} mV), so the two runs did not simulate the same sample")
    except DriftError as error:
        print(f"error: {error}")
        return 1
    name, value = worst(offsets)
    print(f"code_found = {int(found['code_found'])}")
    print(f"offset_search_mv = {found['offset_search_mv']:.5f}")
    for point, offset in offsets.items():
        print(f"offset_{point}_mv = {offset:.5f}")
    print(f"worst_at = {list(HOLD_POINTS).index(name)}")
    print(f"offset_mv = {abs(value):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
