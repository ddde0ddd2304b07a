import pytest

from measure import logic

MODEL_LOG = """FAIL at 1200 ns: search from 3.3000 mV ends on code 25, expected 26
cases = 80
failures = 1
241 passed, 1 failed
tb/trim_search_model_tb.sv:235: $finish called at 3105501000 (1ps)
"""

RESET_LOG = """UNKNOWN at 5001 ns: floating done just after release is x
reset_unknowns = 1
reset_mismatches = 2
37 passed, 3 failed
"""


def test_known_output():
    assert logic.figures(MODEL_LOG, RESET_LOG) == {"failures": 3, "reset_unknowns": 1}


def test_clean_output():
    model = "cases = 80\nfailures = 0\n242 passed, 0 failed\n"
    reset = "reset_unknowns = 0\nreset_mismatches = 0\n40 passed, 0 failed\n"
    assert logic.figures(model, reset) == {"failures": 0, "reset_unknowns": 0}


@pytest.mark.parametrize("model, reset", [
    (MODEL_LOG.replace("failures = 1\n", ""), RESET_LOG),
    (MODEL_LOG, RESET_LOG.replace("reset_unknowns = 1\n", "")),
    (MODEL_LOG.replace("241 passed, 1 failed\n", ""), RESET_LOG),
    ("", ""),
])
def test_missing_figure_fails(model, reset):
    with pytest.raises(logic.LogicError):
        logic.figures(model, reset)


@pytest.mark.parametrize("model, reset", [
    (MODEL_LOG.replace("failures = 1", "failures = one"), RESET_LOG),
    (MODEL_LOG.replace("failures = 1", "failures = 1.5"), RESET_LOG),
    (MODEL_LOG.replace("failures = 1", "failures = -1"), RESET_LOG),
    (MODEL_LOG.replace("failures = 1", "failures ="), RESET_LOG),
    (MODEL_LOG + "failures = 1\n", RESET_LOG),
    (MODEL_LOG + "241 passed, 1 failed\n", RESET_LOG),
    (MODEL_LOG.replace("failures = 1", "failures = 0"), RESET_LOG),
    (MODEL_LOG, RESET_LOG.replace("37 passed, 3 failed", "37 passed, 1 failed")),
])
def test_garbled_figure_fails(model, reset):
    with pytest.raises(logic.LogicError):
        logic.figures(model, reset)


def test_main_without_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().out


def test_failed_compile_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="compile"):
        logic.simulate(tmp_path, "trim_search_model_tb", ["tb/no_such_bench.sv"])
