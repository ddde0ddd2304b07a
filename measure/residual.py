"""Trimmed residual with the untrimmed offset at both ends of the centre code step.

Run by signoff as a command bench. It finds the trim-mode offsets of codes 31 and 32, searches twice with a
bench offset in series with inp that puts the boundary just above and just below zero, and prints the worst
residual as a share of its budget (half an LSB plus the other budgeted errors).
"""

import sys
from pathlib import Path

from measure.drift import DriftError, command_setup, deck, logic_body, run, values

ROOT = Path(__file__).resolve().parent.parent
# How far past the boundary each search starts, and the budgeted errors besides the half-LSB residual
# (settling 0.1 mV, latch offset over the gain 0.01 mV, leakage through Rf 0.05 mV).
MARGIN_MV = 0.02
OTHER_ERRORS_MV = 0.16


def bench_offsets(trim32_mv, margin_mv=MARGIN_MV):
    """Bench offsets (mV) that leave code 32's trim-mode offset just above and just below zero."""
    return {"below": -trim32_mv + margin_mv, "above": -trim32_mv - margin_mv}


def budget_mv(lsb_mv):
    if not lsb_mv > 0:
        raise DriftError(f"the LSB is {lsb_mv} mV, so the DAC does not step up")
    return lsb_mv / 2 + OTHER_ERRORS_MV


def budget_share(residuals_mv, lsb_mv):
    """Largest residual magnitude over its budget."""
    if not residuals_mv:
        raise DriftError("no residual to judge")
    return max(abs(value) for value in residuals_mv) / budget_mv(lsb_mv)


def main():
    setup = command_setup()
    if setup is None:
        return 2
    header, netlist, folder = setup
    blocks = (ROOT / "bench/residual_blocks.inc").read_text()
    try:
        steps = values(run(folder, "steps", deck("residual steps", header, netlist,
                                                 blocks + (ROOT / "bench/residual_steps.inc").read_text(),
                                                 [".param offset=0"], point=None)))
        if not {"trim31_mv", "trim32_mv", "lsb_mv"} <= steps.keys():
            raise DriftError("the step run did not print trim31_mv, trim32_mv and lsb_mv")
        if not steps["trim32_mv"] > steps["trim31_mv"]:
            raise DriftError(f"code 32 does not raise the trim-mode offset above code 31's "
                             f"({steps['trim32_mv']} against {steps['trim31_mv']} mV)")
        search = logic_body() + "\n" + blocks + (ROOT / "bench/residual_search.inc").read_text()
        residuals = {}
        for end, offset_mv in bench_offsets(steps["trim32_mv"]).items():
            found = values(run(folder, f"search_{end}", deck(f"residual search, boundary {end} zero", header, netlist,
                                                             search, [f".param offset={offset_mv * 1e-3:.9g}"], point=None)))
            if found.get("done_found") != 1 or "residual_mv" not in found:
                raise DriftError(f"the search with the boundary {end} zero did not finish")
            residuals[end] = found["residual_mv"]
            print(f"code_{end} = {int(found['code_found'])}")
            print(f"residual_{end}_mv = {found['residual_mv']:.5f}")
        share = budget_share(list(residuals.values()), steps["lsb_mv"])
    except DriftError as error:
        print(f"error: {error}")
        return 1
    print(f"lsb_mv = {steps['lsb_mv']:.5f}")
    print(f"budget_mv = {budget_mv(steps['lsb_mv']):.5f}")
    print(f"budget_share = {share:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
