"""Tests of scripts/crossings.py on two small runs written here."""

from pathlib import Path

import pytest

from scripts import crossings
from scripts.margins import MarginError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "tests/cases/results/demo.toml"
RUNS = ROOT / "tests/cases/crossings"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_worst_value_of_each_crossing_with_misses_marked():
    found = crossings.table(CONFIG, RUNS, ["hot", "cold"])
    assert found == [("gain", "dB", ["5.99", "7.03 (missed)"]), ("decide", "us", ["0.4", "0.2"])]
    assert crossings.rst(found, ["hot", "cold"]).count("   * - ") == 3


def test_a_crossing_without_a_run_fails():
    with pytest.raises(MarginError):
        crossings.table(CONFIG, RUNS, ["hot", "warm"])


def test_a_value_at_another_corner_fails(tmp_path):
    (tmp_path / "hot" / "spec").mkdir(parents=True)
    (tmp_path / "hot" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\ngain,hot,6.0,dB,configured\ngain,cold,6.1,dB,configured\n")
    with pytest.raises(MarginError, match="hot: values.csv holds gain at cold"):
        crossings.table(CONFIG, tmp_path, ["hot"])


def test_a_row_missing_at_one_crossing_fails(tmp_path):
    for name, text in (("hot", "gain,hot,6.0,dB,configured\ndecide,hot,0.3,us,configured\n"),
                       ("cold", "gain,cold,6.0,dB,configured\n")):
        (tmp_path / name / "spec").mkdir(parents=True)
        (tmp_path / name / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + text)
    with pytest.raises(MarginError, match="cold has no value for decide"):
        crossings.table(CONFIG, tmp_path, ["hot", "cold"])


def test_a_row_of_a_bench_run_with_no_value_at_any_crossing_fails():
    assert len(crossings.table(CONFIG, RUNS, ["hot", "cold"], ["trimstep"])) == 2
    with pytest.raises(MarginError, match="width has no value at any crossing"):
        crossings.table(CONFIG, RUNS, ["hot", "cold"], ["ac", "trimstep"])
