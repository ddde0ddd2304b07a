"""Known-answer tests for scripts/merge_fingers.py."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scripts.merge_fingers import BadNetlist, main, merge  # noqa: E402

CASE = (ROOT / "tests/cases/fingers.spice").read_text()


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "fet" in line:
            found[words[0]] = (words[1:6], dict(word.split("=") for word in words[6:]))
    return found


def test_fingers_of_both_orientations_become_one_device():
    text, counts = merge(CASE)
    merged = devices(text)
    nets, values = merged["X0"]
    assert nets == ["a", "g", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    assert float(values["w"]) == pytest.approx(8) and values["nf"] == "4" and float(values["l"]) == 0.5
    # The drain area follows the net a, whichever side Magic wrote it on.
    assert float(values["ad"]) == pytest.approx(2.0) and float(values["as"]) == pytest.approx(1.0)
    assert float(values["pd"]) == pytest.approx(12) and float(values["ps"]) == pytest.approx(8)
    assert counts == (7, 3, 1)


def test_other_width_dummy_and_mos_capacitor():
    text, _ = merge(CASE)
    merged = devices(text)
    assert "X4" not in merged
    assert merged["X5"][0][:4] == ["vss", "b", "vss", "vss"]
    assert float(merged["X6"][1]["w"]) == pytest.approx(1) and merged["X6"][1]["nf"] == "1"


def test_capacitors_and_ports_are_kept():
    text, _ = merge(CASE)
    assert "X7 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in text
    assert "Cw0 a b 1.5e-15" in text
    assert text.splitlines()[1] == ".subckt sw_pair vdd vss a b"
    assert text.rstrip().endswith(".ends sw_pair")


def test_a_device_without_geometry_fails():
    with pytest.raises(BadNetlist):
        merge(CASE.replace(" ad=0.5 pd=3 as=0.25 ps=2 w=2 l=0.5", " w=2 l=0.5", 1))


def test_garbled_parameter_fails():
    with pytest.raises(BadNetlist):
        merge(CASE.replace("w=1 l=1", "w=one l=1"))


def test_no_subcircuit_fails(tmp_path, capsys):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing here\n")
    assert main([str(source), str(tmp_path / "out.spice")]) == 1
    assert capsys.readouterr().out.startswith("error:")
