"""The benches' view of the macro wires the blocks exactly as spice/spelt_whip.spice does."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def subcircuit(path, name):
    lines, inside = [], False
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and words[1] == name:
            inside, ports = True, words[2:]
            continue
        if inside and words[:1] == [".ends"]:
            return ports, lines
        if inside and words and not words[0].startswith("*"):
            lines.append(words)
    raise AssertionError(f"{path} has no subcircuit {name}")


def test_benches_wire_the_blocks_as_the_macro():
    ports, blocks = subcircuit("spice/spelt_whip.spice", "spelt_whip")
    wired_ports, wired = subcircuit("bench/wiring.inc", "spelt_whip_wired")
    assert wired_ports == ports
    assert [line for line in wired if line[-1] != "sw_wiring"] == blocks
    assert [line[-1] for line in wired if line[-1] == "sw_wiring"] == ["sw_wiring"]


def test_the_macro_holds_no_estimated_wiring():
    _, blocks = subcircuit("spice/spelt_whip.spice", "spelt_whip")
    assert all(line[-1].startswith("sw_") and line[-1] != "sw_wiring" for line in blocks)
