"""Tests of measure/icarus.py on small benches written here."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.icarus import IcarusError, compile_and_run  # noqa: E402

COUNTER = """module count_tb;
  integer k;
  initial begin
    for (k = 0; k < 3; k = k + 1) $display("step = %0d", k);
    $finish;
  end
endmodule
"""


def test_a_bench_runs_and_its_output_returns(tmp_path):
    (tmp_path / "count_tb.sv").write_text(COUNTER)
    out = compile_and_run(tmp_path, "count_tb", ["count_tb.sv"], top="count_tb")
    assert [line for line in out.splitlines() if line.startswith("step")] == ["step = 0", "step = 1", "step = 2"]
    assert (tmp_path / "count_tb.compile.log").is_file() and (tmp_path / "count_tb.run.log").is_file()


def test_a_missing_source_fails_the_compile(tmp_path):
    with pytest.raises(IcarusError, match="compile"):
        compile_and_run(tmp_path, "count_tb", ["no_such.sv"])


def test_a_printed_failure_pattern_fails_the_run(tmp_path):
    (tmp_path / "count_tb.sv").write_text(COUNTER.replace('"step = %0d"', '"error at %0d"'))
    with pytest.raises(IcarusError, match="run"):
        compile_and_run(tmp_path, "count_tb", ["count_tb.sv"], fails=r"(?i)\berror\b")
