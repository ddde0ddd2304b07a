"""Tests of scripts/results.py on a small report written here."""

import json
from pathlib import Path

import pytest

from scripts import results

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/results"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_rows_in_order_with_status_and_own_mark():
    found = results.table(CASE / "demo.toml", CASE / "report.json", CASE / "pending")
    assert found == [("gain", "at least 5, at most 7", "7.04", "dB", "ff_cold", "missed, pending"),
                     ("width", "at least 45", "52", "MHz", "ss_hot", "met (stretch)"),
                     ("decide (own)", "at most 1.5", "0.57", "us", "ss_cold sample 3", "met")]


def test_markdown_and_rst_carry_every_row():
    found = results.table(CASE / "demo.toml", CASE / "report.json", CASE / "pending")
    assert results.markdown(found).splitlines()[2] == "| gain | at least 5, at most 7 | 7.04 | dB | ff_cold | missed, pending |"
    assert results.rst(found).count("   * - ") == 4


def test_a_row_missing_from_the_report_fails(tmp_path):
    data = json.loads((CASE / "report.json").read_text())
    del data["checks"]["spec"]["figures"]["spec.decide"]
    (tmp_path / "report.json").write_text(json.dumps(data))
    with pytest.raises(results.MarginError, match="decide"):
        results.table(CASE / "demo.toml", tmp_path / "report.json", CASE / "pending")


def test_a_missing_report_fails(tmp_path, capsys):
    assert results.main([str(CASE / "demo.toml"), str(tmp_path / "none.json"), str(CASE / "pending"), "rst"]) == 1
    assert capsys.readouterr().out.startswith("error:")


def test_a_row_the_signoff_could_not_judge_is_printed_as_an_error(tmp_path):
    data = json.loads((CASE / "report.json").read_text())
    for item in data["checks"]["spec"]["items"]:
        if item["name"] == "gain":
            item["status"], item["text"] = "error", "out_of_reach of gain: there is no file attempt 1"
    (tmp_path / "report.json").write_text(json.dumps(data))
    found = results.table(CASE / "demo.toml", tmp_path / "report.json", CASE / "pending")
    assert found[0] == ("gain", "at least 5, at most 7", "7.04", "dB", "not judged", "error, pending")
    assert found[1][5] == "met (stretch)"


def test_a_row_recorded_as_out_of_reach_says_so(tmp_path):
    data = json.loads((CASE / "report.json").read_text())
    for item in data["checks"]["spec"]["items"]:
        if item["name"] == "gain":
            item["may_stand"] = True
    (tmp_path / "report.json").write_text(json.dumps(data))
    found = results.table(CASE / "demo.toml", tmp_path / "report.json", CASE / "pending")
    assert found[0] == ("gain", "at least 5, at most 7", "7.04", "dB", "ff_cold", "missed, out of reach, pending")


def test_summary_takes_the_locked_rows_and_every_row_of_the_macro():
    specification = results.table(CASE / "demo.toml", CASE / "report.json", CASE / "pending")
    macro = results.table(CASE / "demo_macro.toml", CASE / "demo_macro_report.json", CASE / "pending")
    found = results.summary(specification, macro)
    assert [cells[0] for cells in found] == ["gain", "width", "macro_noise (own)"]
    assert found[2] == ("macro_noise (own)", "at most 10", "5.6", "nV/rtHz", "tt", "met")


def test_summary_with_a_missing_pair_fails(capsys):
    assert results.main(["summary", str(CASE / "demo.toml"), str(CASE / "report.json"), str(CASE / "pending")]) == 2
    assert capsys.readouterr().out.startswith("usage:")
