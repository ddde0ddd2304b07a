import pytest

from measure import residual
from measure.drift import DriftError


def test_bench_offsets_straddle_the_boundary():
    offsets = residual.bench_offsets(0.3, margin_mv=0.02)
    assert offsets["below"] == pytest.approx(-0.28)
    assert offsets["above"] == pytest.approx(-0.32)
    assert 0.3 + offsets["below"] > 0 > 0.3 + offsets["above"]


def test_budget_is_half_an_lsb_and_the_other_errors():
    assert residual.budget_mv(0.6) == pytest.approx(0.46)


def test_share_takes_the_larger_magnitude_in_either_order():
    assert residual.budget_share([0.1, -0.23], 0.6) == pytest.approx(0.5)
    assert residual.budget_share([-0.23, 0.1], 0.6) == pytest.approx(0.5)
    assert residual.budget_share([0.23, -0.1], 0.6) == pytest.approx(0.5)


@pytest.mark.parametrize("lsb", [0.0, -0.5, float("nan")])
def test_a_dac_that_does_not_step_up_fails(lsb):
    with pytest.raises(DriftError):
        residual.budget_share([0.1], lsb)


def test_no_residual_fails():
    with pytest.raises(DriftError):
        residual.budget_share([], 0.5)
