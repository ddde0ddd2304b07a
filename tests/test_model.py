"""Known-answer tests for measure/model.py."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import model  # noqa: E402
from measure.drift import DriftError  # noqa: E402
from measure.tones import BadRecord  # noqa: E402

FIGURES = {
    "a0_db": 80.0, "f_unity_hz": 200e6, "out_low_v": 0.04, "out_high_v": 1.8, "beta": 0.3,
    "gain_1mhz_db": 20 * math.log10(2), "f_low_hz": 40e3, "vos_v": -0.3e-3, "lsb_v": 0.56e-3,
    "shift_lsb": 0.5, "tau_integrate_s": 2.5e-9, "tau_follow_s": 60e-9,
}


def one_pole_db(gain, corner, pole, frequency=model.TONE_HZ):
    ratio = frequency / corner
    return 20 * math.log10(gain * ratio / math.hypot(1, ratio) / math.hypot(1, frequency / pole))


def write_records(folder, sign=-1, gain=2.0):
    times = [(k + 0.5) * 1e-9 for k in range(3002)]
    emf = [model.TONE_V * math.sin(2 * math.pi * model.TONE_HZ * time) for time in times]
    (folder / "model_emf.txt").write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(times, emf)))
    (folder / "model_out.txt").write_text("".join(f"{t:.9e} {0.9 + sign * gain * v:.9e}\n" for t, v in zip(times, emf)))


def test_parameters_from_block_figures():
    found = model.parameters(FIGURES, 1.8)
    assert found["F_POLE_HZ"] == pytest.approx(60e6, rel=1e-12)
    assert found["A0"] == pytest.approx(1e4, rel=1e-9)
    assert found["VOS_V"] == -0.3e-3
    # Taking out the corner and the pole at 1 MHz raises the gain by 0.08% and 0.014%.
    expected = 2.0 * math.hypot(1, 40e3 / 1e6) * math.hypot(1, 1e6 / 60e6)
    assert found["GAIN"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    ({"beta": None}, "no figure for beta"),
    ({"f_low_hz": math.nan}, "f_low_hz is not a number"),
    ({"beta": 1.5}, "feedback factor"),
    ({"out_high_v": 0.8}, "do not straddle vref"),
    ({"lsb_v": -0.5e-3}, "lsb_v is"),
    ({"f_unity_hz": 2e6}, "do not bracket"),
])
def test_parameters_refuse_missing_or_garbled_figures(change, message):
    figures = {**FIGURES, **change}
    figures = {name: value for name, value in figures.items() if value is not None}
    with pytest.raises(DriftError, match=message):
        model.parameters(figures, 1.8)


def test_record_gain_of_an_inverting_gain_of_two(tmp_path):
    write_records(tmp_path)
    assert model.record_gain(tmp_path) == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_record_gain_refuses_an_output_in_phase(tmp_path):
    write_records(tmp_path, sign=1)
    with pytest.raises(BadRecord, match="inverts"):
        model.record_gain(tmp_path)


def test_record_gain_without_records_fails(tmp_path):
    with pytest.raises(BadRecord, match="no such record"):
        model.record_gain(tmp_path)


def test_record_gain_with_a_garbled_line_fails(tmp_path):
    write_records(tmp_path)
    lines = (tmp_path / "model_out.txt").read_text().splitlines()
    lines[100] = "1.005e-07 nan-ish"
    (tmp_path / "model_out.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(BadRecord, match="not a 'time value' line"):
        model.record_gain(tmp_path)


def test_model_follows_its_one_pole_equation(tmp_path):
    found = model.parameters(FIGURES, 1.8)
    model.simulate_model(tmp_path, found)
    expected = one_pole_db(found["GAIN"], found["F_LOW_HZ"], found["F_POLE_HZ"])
    assert model.record_gain(tmp_path) == pytest.approx(expected, abs=0.01)
