"""Known-answer tests for measure/headroom.py."""

from pathlib import Path

import pytest

from measure import headroom
from measure.drift import DriftError

CASE = (Path(__file__).resolve().parent / "cases/tail_netlist.spice").read_text()


def test_the_tail_is_found_by_its_nets_in_either_orientation():
    assert headroom.tail_device(CASE) == "x7.msky130_fd_pr__nfet_01v8"
    flipped = CASE.replace("X7 vss ntail tail vss", "X7 tail ntail vss vss")
    assert headroom.tail_device(flipped) == "x7.msky130_fd_pr__nfet_01v8"


def test_a_tail_in_another_block_is_not_taken():
    with pytest.raises(DriftError):
        headroom.tail_device(CASE.replace("X7 vss ntail tail vss", "X7 vss ntail node vss"))


def test_two_tails_fail():
    extra = "X9 tail ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5\n.ends sw_opamp"
    with pytest.raises(DriftError):
        headroom.tail_device(CASE.replace(".ends sw_opamp", extra))


def test_headroom_is_vds_less_vdsat():
    assert headroom.headroom_mv({"tail_vds_mv": 182.5, "tail_vdsat_mv": 224.5}) == pytest.approx(-42.0)
    assert headroom.headroom_mv({"tail_vds_mv": 224.5, "tail_vdsat_mv": 182.5}) == pytest.approx(42.0)


@pytest.mark.parametrize("figures", [{"tail_vds_mv": 200.0}, {"tail_vdsat_mv": 100.0},
                                     {"tail_vds_mv": 200.0, "tail_vdsat_mv": 0.0}])
def test_a_missing_or_empty_figure_fails(figures):
    with pytest.raises(DriftError):
        headroom.headroom_mv(figures)
