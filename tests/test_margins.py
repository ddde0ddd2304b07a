import pytest

from scripts import margins

ROWS = [{"name": "gain", "min": 5.0, "max": 7.0}, {"name": "noise", "max": 10.0}, {"name": "range", "min": 12.0}]


def test_margin_to_the_nearer_limit():
    assert margins.margin(ROWS[0], 5.5) == pytest.approx(0.5)
    assert margins.margin(ROWS[0], 6.8) == pytest.approx(0.2)
    assert margins.margin(ROWS[1], 7.0) == pytest.approx(3.0)
    assert margins.margin(ROWS[2], 11.0) == pytest.approx(-1.0)


def test_worst_sample_wins_in_either_order():
    records = [("range", "tt sample 1", "14"), ("range", "tt sample 2", "13"), ("range", "ss_hot", "20")]
    assert margins.worst_margins(ROWS, records) == {"range": {"tt": pytest.approx(1.0), "ss_hot": pytest.approx(8.0)}}
    assert margins.worst_margins(ROWS, records[::-1])["range"]["tt"] == pytest.approx(1.0)


def test_unknown_row_or_garbled_value_fails():
    with pytest.raises(margins.MarginError):
        margins.worst_margins(ROWS, [("other", "tt", "1")])
    with pytest.raises(margins.MarginError):
        margins.worst_margins(ROWS, [("gain", "tt", "")])


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(margins.MarginError):
        margins.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("a,b\n1,2\n")
    with pytest.raises(margins.MarginError):
        margins.read_values(tmp_path / "values.csv")
