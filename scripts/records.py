"""Long records on the model at every corner, with the parameters that the model bench wrote in its run folders.

For each corner it writes build/records/CORNER/offset.txt (out - vref against code in normal mode) and a two-tone
record whose IM3 it prints, then a summary for doc/records.rst.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.icarus import IcarusError, compile_and_run  # noqa: E402
from measure.tones import BadRecord, im3_dbc, read_record  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
RUNS = ROOT / "build/signoff/spelt_whip/spec/model"
OVERRIDE = re.compile(r"^\s*\.([A-Z_0-9]+)\(([-+0-9.eE]+)\)", re.M)
# two 50 mV EMF tones, a 100 us window after 5 us to settle
LOW_HZ, HIGH_HZ, TONE_V = 9.9e6, 10.1e6, 0.05
START_S, STOP_S = 5e-6, 105e-6

TOP = """`timescale 1ns/1ps
module records_top;
  localparam real PI = 3.141592653589793;
  real emf = 0.0;
  real out, vref;
  logic dec;
  logic [5:0] code = 6'd0;
  logic tones = 1'b0;
  integer file;

  spelt_whip_model #(
{overrides}
  ) dut (.emf, .offset(0.0), .clk(1'b0), .trim(1'b0), .zero(1'b0), .code, .out, .vref, .dec);

  always #0.1 emf = tones ? {amplitude:.6e} * ($sin(2.0 * PI * {low:.6e} * $realtime * 1.0e-9)
                                            + $sin(2.0 * PI * {high:.6e} * $realtime * 1.0e-9)) : 0.0;

  initial begin
    file = $fopen("offset.txt", "w");
    repeat (64) begin
      #2000;
      $fwrite(file, "%0d %.9e\\n", code, (out - vref) * 1.0e3);
      code = code + 1;
    end
    $fclose(file);

    code = 6'd32;
    #2000;
    tones = 1'b1;
    file = $fopen("tones.txt", "w");
    repeat ({samples}) begin
      $fwrite(file, "%.9e %.9e\\n", $realtime * 1.0e-9 - 130.0e-6, out);
      #1.0;
    end
    $fclose(file);
    $finish;
  end
endmodule
"""


class RecordError(Exception):
    """A parameter file is missing, or a run failed."""


def overrides(corner, runs=RUNS):
    top = runs / corner / "model_top.sv"
    if not top.is_file():
        raise RecordError(f"{top}: no such file; run the model bench at {corner} first (signoff run or sim)")
    found = OVERRIDE.findall(top.read_text())
    if not found:
        raise RecordError(f"{top}: no parameter overrides found")
    return found


def run_corner(corner, runs=RUNS):
    folder = ROOT / "build/records" / corner
    folder.mkdir(parents=True, exist_ok=True)
    lines = ",\n".join(f"    .{name}({value})" for name, value in overrides(corner, runs))
    (folder / "records_top.sv").write_text(TOP.format(overrides=lines, amplitude=TONE_V, low=LOW_HZ, high=HIGH_HZ,
                                                      samples=round((STOP_S + 1e-6) * 1e9)))
    try:
        compile_and_run(folder, "records", [ROOT / "model/spelt_whip_model.sv", "records_top.sv"], timeout=600)
    except IcarusError as error:
        raise RecordError(f"{corner}: {error}") from None
    codes = [line.split() for line in (folder / "offset.txt").read_text().splitlines() if line.strip()]
    if len(codes) != 64:
        raise RecordError(f"{corner}: {len(codes)} codes recorded, not 64")
    offsets = [float(value) for _, value in codes]
    steps = [later - earlier for earlier, later in zip(offsets, offsets[1:])]
    mean = (offsets[-1] - offsets[0]) / 63
    return {"offset_code0_mv": offsets[0], "offset_code63_mv": offsets[-1], "lsb_mv": mean,
            "min_step_lsb": min(steps) / mean, "max_step_lsb": max(steps) / mean,
            "im3_dbc": im3_dbc(*read_record(folder / "tones.txt"), LOW_HZ, HIGH_HZ, START_S, STOP_S)}


def main(argv):
    runs = Path(argv[0]) if argv else RUNS
    status = 0
    for corner in CORNERS:
        try:
            figures = run_corner(corner, runs)
        except (RecordError, BadRecord) as error:
            print(f"{corner}: error: {error}")
            status = 1
            continue
        print(corner + ": " + ", ".join(f"{name} = {value:.4g}" for name, value in figures.items()))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
