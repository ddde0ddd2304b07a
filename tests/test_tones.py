"""Known-answer tests for measure/tones.py."""

import math
import random
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.tones import BadRecord, im3_dbc, lowband, main, read_record, tone  # noqa: E402

LOW, HIGH = 9.9e6, 10.1e6
START, STOP = 2e-6, 12e-6


def sines(times, parts, offset=0.0):
    return [offset + sum(amplitude * math.sin(2 * math.pi * frequency * time + phase)
                         for amplitude, frequency, phase in parts) for time in times]


def uneven_times(stop=13e-6, seed=1):
    generator = random.Random(seed)
    times = [0.0]
    while times[-1] < stop:
        times.append(times[-1] + generator.uniform(0.2e-9, 1.8e-9))
    return times


def exact_times(count=8192):
    # The record holds the resampling instants themselves, so the im3 arithmetic
    # is checked without interpolation error.
    return [START + (STOP - START) * k / count for k in range(-100, count + 100)]


def two_tone(low=0.2, high=0.2, lower=0.0, upper=0.0):
    times = exact_times()
    parts = [(low, LOW, 0.3), (high, HIGH, 1.1), (lower, 2 * LOW - HIGH, 0.7), (upper, 2 * HIGH - LOW, 2.0)]
    return times, sines(times, parts, offset=0.9)


def write(path, times, values):
    path.write_text("".join(f" {time:.17e}  {value:.17e}\n" for time, value in zip(times, values)))
    return path


def record(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    return path


# tone

def test_tone_uneven_steps_with_offset_and_second_tone():
    times = uneven_times()
    values = sines(times, [(0.3, 1e6, 0.4), (0.1, 3.7e6, 1.3)], offset=0.9)
    values = [value + (0.5 * math.sin(2 * math.pi * 1e6 * time) if time < 1.9e-6 or time > 12.1e-6 else 0)
              for time, value in zip(times, values)]
    assert tone(times, values, 1e6, START, STOP) == pytest.approx(0.3, rel=0.005)
    assert tone(times, values, 3.7e6, START, STOP) == pytest.approx(0.1, rel=0.005)


def test_tone_absent_frequency_is_near_zero():
    times = uneven_times()
    values = sines(times, [(0.3, 1e6, 0.4), (0.1, 3.7e6, 1.3)], offset=0.9)
    assert tone(times, values, 2e6, START, STOP) < 1e-4


# im3

@pytest.mark.parametrize("lower, upper", [(1e-3, 10 ** -3.5), (10 ** -3.5, 1e-3)])
def test_im3_larger_product_over_equal_tones(lower, upper):
    times, values = two_tone(lower=0.2 * lower, upper=0.2 * upper)
    assert im3_dbc(times, values, LOW, HIGH, START, STOP) == pytest.approx(-60, abs=0.2)


@pytest.mark.parametrize("low, high", [(0.2, 0.1), (0.1, 0.2)])
def test_im3_weaker_tone_is_reference(low, high):
    times, values = two_tone(low, high, lower=1e-4, upper=2e-5)
    assert im3_dbc(times, values, LOW, HIGH, START, STOP) == pytest.approx(-60, abs=0.2)


def test_im3_without_products_is_very_low():
    times, values = two_tone()
    assert im3_dbc(times, values, LOW, HIGH, START, STOP) < -120


# main

def test_main_prints_one_im3_line(tmp_path, capsys):
    path = write(tmp_path / "im3_out.txt", *two_tone(lower=2e-4))
    assert main(["im3", str(path), "9.9e6", "10.1e6", "2e-6", "12e-6"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1
    match = re.fullmatch(r"im3_dbc = (-?\d+\.\d+)", lines[0])
    assert match and float(match.group(1)) == pytest.approx(-60, abs=0.2)


def test_main_prints_named_tone(tmp_path, capsys):
    times = uneven_times()
    path = write(tmp_path / "whole_out.txt", times, sines(times, [(0.25, 1e6, 0.0)]))
    assert main(["tone", str(path), "1e6", "2e-6", "12e-6", "gain_1m"]) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "gain_1m" and float(value) == pytest.approx(0.25, rel=0.005)


# faults

def test_missing_record_fails(tmp_path, capsys):
    assert main(["im3", str(tmp_path / "absent.txt"), "9.9e6", "10.1e6", "2e-6", "12e-6"]) != 0
    assert re.match(r"error: .*no such record", capsys.readouterr().out)


@pytest.mark.parametrize("text, message", [
    ("0 0.1\n1e-9 volts\n", "not a 'time value' line"),
    ("0 0.1\n1e-9\n", "not a 'time value' line"),
    ("0 0.1\n1e-9 nan\n", "not finite"),
    ("0 0.1\ninf 0.2\n", "not finite"),
    ("0 0.1\n2e-9 0.2\n1e-9 0.3\n", "backwards"),
    ("0 0.1\n", "fewer than two points"),
    ("", "fewer than two points"),
])
def test_bad_record_fails(tmp_path, text, message):
    with pytest.raises(BadRecord, match=message):
        read_record(record(tmp_path, text))


def test_bad_record_gives_error_line(tmp_path, capsys):
    path = record(tmp_path, "0 0.1\n1e-9 nan\n")
    assert main(["tone", str(path), "1e6", "0", "1e-9", "gain_1m"]) == 1
    assert capsys.readouterr().out.startswith("error: ")


@pytest.mark.parametrize("start, stop", [(1e-6, 11e-6), (3e-6, 13e-6), (12e-6, 2e-6)])
def test_window_outside_record_fails(start, stop):
    times, values = two_tone()
    with pytest.raises(BadRecord, match="not inside the record"):
        im3_dbc(times, values, LOW, HIGH, start, stop)


def test_fractional_cycles_fail():
    times, values = two_tone()
    with pytest.raises(BadRecord, match="not a whole number"):
        tone(times, values, 1.05e6, START, STOP)
    with pytest.raises(BadRecord, match="not a whole number"):
        im3_dbc(times, values, 9.95e6, HIGH, START, STOP)


def test_above_nyquist_fails():
    times, values = two_tone()
    with pytest.raises(BadRecord, match="Nyquist"):
        tone(times, values, 300e6, START, STOP)
    with pytest.raises(BadRecord, match="Nyquist"):
        im3_dbc(times, values, LOW, HIGH, START, STOP, count=128)


@pytest.mark.parametrize("arguments", [[], ["im3", "out.txt", "9.9e6"], ["tone", "out.txt", "1e6", "0", "1e-6"]])
def test_usage_error(arguments, capsys):
    assert main(arguments) == 2
    assert capsys.readouterr().out.startswith("error: usage:")


# lowband

def lowband_record(shift, second, third, stop=80e-6, step=5e-9):
    """A quiet output at 2 mV, then from 10 us a 150 kHz tone of 0.1 V with its harmonics and a mean moved by shift."""
    times = [k * step for k in range(int(stop / step) + 1)]
    values = []
    for time in times:
        value = 2e-3
        if time >= 10e-6:
            phase = 2 * math.pi * 150e3 * time
            value += shift + 0.1 * math.sin(phase) + second * math.sin(2 * phase + 0.4) + third * math.sin(3 * phase + 1.0)
        values.append(value)
    return times, values


@pytest.mark.parametrize("shift", [-0.3e-3, 0.5e-3])
def test_lowband_shift_sign_and_harmonics(shift):
    times, values = lowband_record(shift, 1e-4, 1e-5)
    moved, hd2, hd3 = lowband(times, values, 150e3, 3.3333e-6, 10e-6, 50e-6, 50e-6 + 4 / 150e3)
    assert moved == pytest.approx(shift, abs=2e-6)
    assert hd2 == pytest.approx(-60, abs=0.1)
    assert hd3 == pytest.approx(-80, abs=0.2)


def test_lowband_harmonics_in_both_orders():
    times, values = lowband_record(0, 1e-5, 1e-4)
    _, hd2, hd3 = lowband(times, values, 150e3, 3.3333e-6, 10e-6, 50e-6, 50e-6 + 4 / 150e3)
    assert hd2 == pytest.approx(-80, abs=0.2)
    assert hd3 == pytest.approx(-60, abs=0.1)


def test_lowband_rejects_a_window_of_broken_cycles():
    times, values = lowband_record(0, 0, 0)
    with pytest.raises(BadRecord):
        lowband(times, values, 150e3, 3.3333e-6, 10e-6, 50e-6, 75e-6)


def test_lowband_rejects_a_window_past_the_record():
    times, values = lowband_record(0, 0, 0, stop=60e-6)
    with pytest.raises(BadRecord):
        lowband(times, values, 150e3, 3.3333e-6, 10e-6, 50e-6, 50e-6 + 4 / 150e3)


def test_lowband_main_fails_on_a_garbled_record(tmp_path, capsys):
    path = record(tmp_path, "0 0\n1e-6 nonsense\n")
    assert main(["lowband", str(path), "150e3", "0", "1e-6", "1e-6", "2e-6"]) == 1
    assert capsys.readouterr().out.startswith("error:")
