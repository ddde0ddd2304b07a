"""Known-answer tests for scripts/merge_fingers.py."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scripts.merge_fingers import BadNetlist, main, merge, parameters  # noqa: E402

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
    assert float(values["w"]) == 2 and float(values["l"]) == 0.5
    assert values["m"] == "4" and values["mult"] == "4" and "nf" not in values
    # The drain side follows the net a, whichever side Magic wrote it on, and is the mean of the fingers.
    assert float(values["ad"]) == pytest.approx(0.55) and float(values["as"]) == pytest.approx(0.25)
    assert float(values["pd"]) == pytest.approx(3.25) and float(values["ps"]) == pytest.approx(2)
    assert counts == (7, 3, 1)


def test_other_width_dummy_and_mos_capacitor():
    text, _ = merge(CASE)
    merged = devices(text)
    assert "X4" not in merged
    assert merged["X5"][0][:4] == ["vss", "b", "vss", "vss"]
    assert merged["X6"][1] == {"ad": "0.5", "pd": "3", "as": "0.25", "ps": "2", "w": "1", "l": "0.5"}
    assert "nf=" not in text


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


@pytest.mark.parametrize("extra", ["nf=2", "m=2", "mult=2", "m=1", "sa=0.2"])
def test_a_device_that_is_already_several_fingers_or_unknown_fails(extra):
    with pytest.raises(BadNetlist):
        merge(CASE.replace("w=1 l=0.5", f"w=1 l=0.5 {extra}"))


def test_one_finger_written_with_nf_1_is_merged():
    text, counts = merge(CASE.replace("w=1 l=0.5", "w=1 l=0.5 nf=1"))
    assert counts == (7, 3, 1) and "nf=" not in text


def test_scale_letters_are_read():
    values = parameters(["ps=1.28694k", "ad=182.8", "w=2.5u", "l=1meg", "as=3m"], 1)
    assert values["ps"] == pytest.approx(1286.94) and values["ad"] == pytest.approx(182.8)
    assert values["w"] == pytest.approx(2.5e-6) and values["l"] == pytest.approx(1e6) and values["as"] == pytest.approx(3e-3)
    with pytest.raises(BadNetlist):
        parameters(["ps=1.2kk"], 1)
