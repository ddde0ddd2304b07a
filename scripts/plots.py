"""Datasheet plots from the records of signoff sim runs of the ac, noise and dac benches at every corner."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.tones import BadRecord, read_record  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
RUNS = Path("build/signoff")


def record(bench, corner, name):
    """(x, y) columns of a wrdata file of one vector from the bench's run at the corner."""
    path = RUNS / f"spelt_whip.sim.{bench}" / "spec" / bench / corner / name
    if not path.is_file():
        raise BadRecord(f"{path}: no such record; run signoff sim signoff/spelt_whip.toml {bench} first")
    return read_record(path)


def figure(title, xlabel, ylabel, curves, path, log_x=False, limits=None):
    fig, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, (x, y) in curves.items():
        axes.plot(x, y, label=corner)
    if log_x:
        axes.set_xscale("log")
    for value in limits or []:
        axes.axhline(value, color="grey", linestyle="--", linewidth=0.8)
    axes.set_title(title)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    try:
        gain = {corner: record("ac", corner, "ac_gain.txt") for corner in CORNERS}
        noise = {corner: record("noise", corner, "noise_spectrum.txt") for corner in CORNERS}
        offset = {corner: record("dac", corner, "dac_offset.txt") for corner in CORNERS}
    except BadRecord as error:
        print(f"error: {error}")
        return 1
    noise = {corner: (x, [value * 1e9 for value in y]) for corner, (x, y) in noise.items()}
    figure("Gain from the whip EMF", "Frequency (Hz)", "Gain (dB)", gain, "doc/plot_gain.png", log_x=True,
           limits=[5.0, 7.0])
    figure("Input noise referred to the EMF (.noise)", "Frequency (Hz)", "Noise (nV/rtHz)", noise,
           "doc/plot_noise.png", log_x=True, limits=[10.0])
    figure("Output offset against trim code, normal mode", "Code", "out - vref (mV)", offset, "doc/plot_offset.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
