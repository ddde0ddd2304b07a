"""Trim search logic in Icarus: the testbench around the real-number model and the reset test.

Run by signoff as a command bench with SIGNOFF_DIR set. It prints failures and reset_unknowns.
"""

import os
import re
import sys
from pathlib import Path

from measure.drift import DriftError, values
from measure.icarus import IcarusError, compile_and_run

ROOT = Path(__file__).resolve().parent.parent
BENCHES = {
    "trim_search_model_tb": ["rtl/trim_search.sv", "model/spelt_whip_model.sv", "tb/trim_search_model_tb.sv"],
    "trim_search_reset_tb": ["rtl/trim_search.sv", "tb/trim_search_reset_tb.sv"],
}
CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
TIMEOUT_S = 120


class LogicError(Exception):
    """A bench did not build or run, or its log does not show its figures."""


def read(log, name, wanted):
    """The integer figures wanted from a bench's log, and the failed count of its closing line."""
    try:
        found = values(log)
    except DriftError as error:
        raise LogicError(f"{name}: {error}") from None
    figures = {}
    for figure in wanted:
        if figure not in found:
            raise LogicError(f"{name} printed no {figure}")
        number = found[figure]
        if number != int(number) or number < 0:
            raise LogicError(f"{name} printed {figure} = {number}, which is no count")
        figures[figure] = int(number)
    closing = CLOSING.findall(log)
    if len(closing) != 1:
        raise LogicError(f"{name} printed {len(closing)} closing lines instead of one")
    return figures, int(closing[0][1])


def figures(model_log, reset_log):
    """failures and reset_unknowns from the two logs.

    A reset output that is known but off its reset value counts as a failure of the logic.
    """
    model, model_failed = read(model_log, "trim_search_model_tb", ["failures"])
    if model_failed != model["failures"]:
        raise LogicError(f"trim_search_model_tb counts {model['failures']} failures but closes on {model_failed}")
    reset, reset_failed = read(reset_log, "trim_search_reset_tb", ["reset_unknowns", "reset_mismatches"])
    if reset_failed != reset["reset_unknowns"] + reset["reset_mismatches"]:
        raise LogicError(f"trim_search_reset_tb closes on {reset_failed} failed, not on its unknowns and mismatches")
    return {"failures": model["failures"] + reset["reset_mismatches"], "reset_unknowns": reset["reset_unknowns"]}


def simulate(folder, name, sources):
    """Compile one bench from source into folder, run it and return its output."""
    try:
        return compile_and_run(folder, name, [ROOT / path for path in sources], top=name, timeout=TIMEOUT_S)
    except IcarusError as error:
        raise LogicError(str(error)) from None


def main():
    if "SIGNOFF_DIR" not in os.environ:
        print("error: SIGNOFF_DIR is not set; signoff runs this as a command bench")
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        logs = {name: simulate(folder, name, sources) for name, sources in BENCHES.items()}
        result = figures(logs["trim_search_model_tb"], logs["trim_search_reset_tb"])
    except LogicError as error:
        print(f"error: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
