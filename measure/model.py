"""Real-number model against the transistors: the gain from the whip EMF at 10 MHz at one corner."""

import math
import os
import sys
from pathlib import Path

from measure.drift import DriftError, deck, run, values
from measure.icarus import IcarusError, compile_and_run
from measure.tones import BadRecord, gain_db, read_record, resample

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model/spelt_whip_model.sv"
TONE_HZ = 10e6
TONE_V = 10e-3
WINDOW_S = (1e-6, 3e-6)
# The gain is taken at 1 MHz, where the Rf Cf corner and the pole cost well under 0.01 dB.
GAIN_AT_HZ = 1e6

# block decks: the surroundings each needs, and what it must print
BLOCKS = {
    "opamp": ((), ("a0_db", "f_unity_hz")),
    "rails": ((), ("out_low_v", "out_high_v")),
    "beta": (("normal.inc", "code_reset.inc"), ("beta",)),
    "lowband": (("normal.inc", "code_reset.inc"), ("gain_1mhz_db", "f_low_hz")),
    "code": (("normal.inc",), ("vos_v", "lsb_v", "shift_lsb")),
    "trim": (("code_reset.inc",), ("tau_integrate_s", "tau_follow_s")),
}

TOP = """`timescale 1ns/1ps

// {tone_mhz:g} MHz tone into the model in normal mode, emf and out recorded between the model's steps
module model_top;

  localparam real PI = 3.141592653589793;

  real emf = 0.0;
  real out, vref;
  logic dec;
  integer emf_file, out_file;

  spelt_whip_model #(
{overrides}
  ) dut (.emf, .offset(0.0), .clk(1'b0), .trim(1'b0), .zero(1'b0), .code(6'd32), .out, .vref, .dec);

  initial begin
    #0.05;
    forever begin
      emf = {amplitude:.9e} * $sin(2.0 * PI * {tone_hz:.9e} * $realtime * 1.0e-9);
      #0.1;
    end
  end

  initial begin
    emf_file = $fopen("model_emf.txt", "w");
    out_file = $fopen("model_out.txt", "w");
    #0.5;
    repeat ({samples}) begin
      $fwrite(emf_file, "%.9e %.9e\\n", $realtime * 1.0e-9, emf);
      $fwrite(out_file, "%.9e %.9e\\n", $realtime * 1.0e-9, out);
      #1.0;
    end
    $fclose(emf_file);
    $fclose(out_file);
    $finish;
  end

endmodule
"""


def block_deck(name, header, netlist):
    surroundings, _ = BLOCKS[name]
    body = "".join((ROOT / "bench" / part).read_text() for part in surroundings)
    body += (ROOT / f"bench/model_{name}.inc").read_text()
    return deck(f"spelt_whip model, {name}", header, netlist, body, point=None)


def block_figures(folder, header, netlist):
    """Every figure that the block decks print, each deck checked for its own."""
    figures = {}
    for name, (_, wanted) in BLOCKS.items():
        found = values(run(folder, name, block_deck(name, header, netlist)))
        missing = [figure for figure in wanted if figure not in found]
        if missing:
            raise DriftError(f"the {name} run printed no {', '.join(missing)}; see {folder / (name + '.log')}")
        figures.update({figure: found[figure] for figure in wanted})
    return figures


def highpass(frequency, corner):
    ratio = frequency / corner
    return ratio / math.hypot(1, ratio)


def lowpass(frequency, pole):
    return 1 / math.hypot(1, frequency / pole)


def parameters(figures, vdd):
    """The model's parameters from the block figures."""
    wanted = [figure for _, names in BLOCKS.values() for figure in names]
    missing = [figure for figure in wanted if figure not in figures]
    if missing:
        raise DriftError(f"no figure for {', '.join(missing)}")
    bad = [figure for figure in wanted if not math.isfinite(figures[figure])]
    if bad:
        raise DriftError(f"{', '.join(bad)} is not a number")
    get = figures.get

    if not 0 < get("beta") < 1:
        raise DriftError(f"the feedback factor is {get('beta')}, outside 0 to 1")
    if not get("out_low_v") < vdd / 2 < get("out_high_v"):
        raise DriftError(f"the rails {get('out_low_v')} and {get('out_high_v')} V do not straddle vref")
    for figure in ("f_unity_hz", "lsb_v", "tau_integrate_s", "tau_follow_s"):
        if not get(figure) > 0:
            raise DriftError(f"{figure} is {get(figure)}, not positive")
    pole = get("beta") * get("f_unity_hz")
    if not 0 < get("f_low_hz") < GAIN_AT_HZ < pole:
        raise DriftError(f"the corner {get('f_low_hz')} Hz and the pole {pole} Hz do not bracket {GAIN_AT_HZ:g} Hz")

    # The 1 MHz gain, with the model's own corner and pole taken out, is Ca over Cf reduced by the loop gain.
    measured = 10 ** (get("gain_1mhz_db") / 20)
    gain = measured / (highpass(GAIN_AT_HZ, get("f_low_hz")) * lowpass(GAIN_AT_HZ, pole))
    return {
        "VDD": vdd,
        "GAIN": gain,
        "F_POLE_HZ": pole,
        "F_LOW_HZ": get("f_low_hz"),
        "OUT_LOW": get("out_low_v"),
        "OUT_HIGH": get("out_high_v"),
        "VOS_V": get("vos_v"),
        "LSB_V": get("lsb_v"),
        "SHIFT_LSB": get("shift_lsb"),
        "TAU_FOLLOW_S": get("tau_follow_s"),
        "TAU_INTEGRATE_S": get("tau_integrate_s"),
        "A0": 10 ** (get("a0_db") / 20),
    }


def model_top(parameters):
    overrides = ",\n".join(f"    .{name}({value:.9e})" for name, value in parameters.items())
    samples = round(WINDOW_S[1] * 1e9) + 2
    return TOP.format(tone_mhz=TONE_HZ / 1e6, overrides=overrides, amplitude=TONE_V, tone_hz=TONE_HZ,
                      samples=samples)


def simulate_model(folder, parameters):
    """Compile the model with a top carrying the parameters, and run it; it leaves its records in folder."""
    for name in ("model_top.sv", "model_top.vvp", "model_emf.txt", "model_out.txt"):
        (folder / name).unlink(missing_ok=True)
    (folder / "model_top.sv").write_text(model_top(parameters))
    try:
        compile_and_run(folder, "model_top", [MODEL, "model_top.sv"], fails=r"(?i)\berror\b")
    except IcarusError as error:
        raise DriftError(f"the model: {error}") from None


def inverting(output, source, start, stop, count=4096):
    """True when the output moves against the source over the window."""
    outputs = resample(*output, start, stop, count)
    sources = resample(*source, start, stop, count)
    out_mean, source_mean = sum(outputs) / count, sum(sources) / count
    return sum((out - out_mean) * (emf - source_mean) for out, emf in zip(outputs, sources)) < 0


def record_gain(folder):
    """Gain in dB from the model's emf record to its out record at the tone, which must come out inverted."""
    output, source = read_record(folder / "model_out.txt"), read_record(folder / "model_emf.txt")
    if not inverting(output, source, *WINDOW_S):
        raise BadRecord("the model's out follows its emf, but the amplifier inverts")
    return gain_db(output, source, TONE_HZ, *WINDOW_S)


def transistor_gain(folder, header, netlist):
    body = "".join((ROOT / "bench" / part).read_text() for part in ("normal.inc", "code_reset.inc", "model_gain10.inc"))
    found = values(run(folder, "gain10", deck("spelt_whip model, transistors at 10 MHz", header, netlist, body, point=None)))
    if "transistor_gain_10mhz_db" not in found:
        raise DriftError(f"the gain10 run printed no transistor_gain_10mhz_db; see {folder / 'gain10.log'}")
    return found["transistor_gain_10mhz_db"]


def main():
    try:
        header, netlist, folder, vdd = (os.environ[name] for name in
                                        ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"))
    except KeyError as missing:
        print(f"error: {missing} is not set; signoff runs this as a command bench")
        return 2
    folder = Path(folder)
    try:
        vdd = float(vdd)
    except ValueError:
        print(f"error: SIGNOFF_VDD is {vdd!r}, not a number")
        return 2
    try:
        model = parameters(block_figures(folder, header, netlist), vdd)
        simulate_model(folder, model)
        model_db = record_gain(folder)
        transistor_db = transistor_gain(folder, header, netlist)
    except (DriftError, BadRecord) as error:
        print(f"error: {error}")
        return 1

    for name, value in model.items():
        print(f"{name.lower()} = {value:.6g}")
    print(f"model_gain_10mhz_db = {model_db:.4f}")
    print(f"transistor_gain_10mhz_db = {transistor_db:.4f}")
    print(f"gain_error_db = {abs(model_db - transistor_db):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
