"""Tone amplitudes from a transient record, for the im3 and whole benches."""

import math
import sys
from pathlib import Path


class BadRecord(Exception):
    """The record is missing, garbled or too short for the window asked for."""


def read_record(path):
    """(times, values) from an ngspice wrdata file of one vector: lines of 'time value'."""
    path = Path(path)
    if not path.is_file():
        raise BadRecord(f"{path}: no such record")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            time, value = float(words[0]), float(words[1])
        except (IndexError, ValueError):
            raise BadRecord(f"{path}:{number}: not a 'time value' line: {line.strip()[:60]!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise BadRecord(f"{path}:{number}: a value is not finite")
        if times and time < times[-1]:
            raise BadRecord(f"{path}:{number}: time runs backwards")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise BadRecord(f"{path}: fewer than two points")
    return times, values


def resample(times, values, start, stop, count):
    """count evenly spaced samples over [start, stop), by linear interpolation."""
    if start < times[0] or stop > times[-1] or stop <= start:
        raise BadRecord(f"the window {start:g} to {stop:g} s is not inside the record ({times[0]:g} to {times[-1]:g} s)")
    samples, index = [], 0
    for k in range(count):
        time = start + (stop - start) * k / count
        while times[index + 1] < time:
            index += 1
        left, right = times[index], times[index + 1]
        share = 0 if right == left else (time - left) / (right - left)
        samples.append(values[index] + share * (values[index + 1] - values[index]))
    return samples


def amplitude(samples, cycles):
    """Peak amplitude of the component that makes exactly this many cycles over the samples."""
    count = len(samples)
    real = sum(value * math.cos(2 * math.pi * cycles * k / count) for k, value in enumerate(samples))
    imag = sum(value * math.sin(2 * math.pi * cycles * k / count) for k, value in enumerate(samples))
    return 2 * math.hypot(real, imag) / count


def whole_cycles(frequency, span, count):
    """The number of cycles that frequency makes in span, which must be whole and below count's Nyquist limit."""
    cycles = frequency * span
    if abs(cycles - round(cycles)) > 1e-6 * max(1, cycles) or round(cycles) < 1:
        raise BadRecord(f"{frequency:g} Hz makes {cycles:g} cycles in the window, not a whole number")
    if round(cycles) >= count / 2:
        raise BadRecord(f"{frequency:g} Hz is above the Nyquist frequency of {count} samples")
    return round(cycles)


def tone(times, values, frequency, start, stop, count=4096):
    """Peak amplitude at frequency over the window, which must hold a whole number of its cycles."""
    cycles = whole_cycles(frequency, stop - start, count)
    return amplitude(resample(times, values, start, stop, count), cycles)


def im3_dbc(times, values, low, high, start, stop, count=8192):
    """Third-order intermodulation of two tones at low and high: the larger product over the weaker tone, in dBc."""
    samples = resample(times, values, start, stop, count)
    span = stop - start

    def at(frequency):
        return amplitude(samples, whole_cycles(frequency, span, count))

    tones = min(at(low), at(high))
    products = max(at(2 * low - high), at(2 * high - low))
    if tones <= 0:
        raise BadRecord("the tones are absent")
    return 20 * math.log10(max(products, 1e-30) / tones)


def gain_db(output, source, frequency, start, stop):
    """Gain in dB from the source record's tone to the output record's, at one frequency over one window."""
    drive = tone(*source, frequency, start, stop)
    if drive <= 0:
        raise BadRecord("the source tone is absent")
    return 20 * math.log10(max(tone(*output, frequency, start, stop), 1e-30) / drive)


def mean(samples):
    return sum(samples) / len(samples)


def lowband(times, values, frequency, quiet_start, quiet_stop, start, stop, count=4096):
    """Shift of the mean from the quiet window to the tone window, in the record's unit, and HD2, HD3 in dBc."""
    quiet = mean(resample(times, values, quiet_start, quiet_stop, count))
    cycles = whole_cycles(frequency, stop - start, count)
    samples = resample(times, values, start, stop, count)
    fundamental = amplitude(samples, cycles)
    if fundamental <= 0:
        raise BadRecord("the tone is absent")
    harmonics = [20 * math.log10(max(amplitude(samples, order * cycles), 1e-30) / fundamental) for order in (2, 3)]
    return mean(samples) - quiet, harmonics[0], harmonics[1]


def main(argv):
    """im3 RECORD LOW HIGH START STOP, tone RECORD FREQUENCY START STOP NAME,
    lowband RECORD FREQUENCY QUIET_START QUIET_STOP START STOP, or
    gain OUTPUT SOURCE FREQUENCY START STOP NAME: prints 'name = value'."""
    try:
        kind, path, *numbers = argv
        if kind == "gain":
            source, (frequency, start, stop), name = read_record(numbers[0]), map(float, numbers[1:4]), numbers[4]
            print(f"{name} = {gain_db(read_record(path), source, frequency, start, stop):.4f}")
        elif kind == "im3":
            low, high, start, stop = map(float, numbers)
            print(f"im3_dbc = {im3_dbc(*read_record(path), low, high, start, stop):.4f}")
        elif kind == "lowband":
            frequency, quiet_start, quiet_stop, start, stop = map(float, numbers)
            shift, hd2, hd3 = lowband(*read_record(path), frequency, quiet_start, quiet_stop, start, stop)
            print(f"shift_mv = {abs(shift) * 1e3:.4f}")
            print(f"shift_signed_mv = {shift * 1e3:.4f}")
            print(f"hd2_dbc = {hd2:.4f}")
            print(f"hd3_dbc = {hd3:.4f}")
        elif kind == "tone":
            frequency, start, stop = map(float, numbers[:3])
            print(f"{numbers[3]} = {tone(*read_record(path), frequency, start, stop):.6e}")
        else:
            raise ValueError
    except BadRecord as error:
        print(f"error: {error}")
        return 1
    except (ValueError, IndexError):
        print("error: usage: im3 RECORD LOW HIGH START STOP | tone RECORD FREQUENCY START STOP NAME"
              " | lowband RECORD FREQUENCY QUIET_START QUIET_STOP START STOP"
              " | gain OUTPUT SOURCE FREQUENCY START STOP NAME")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
