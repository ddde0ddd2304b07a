"""Compile a SystemVerilog bench with Icarus and run it, with a log of each step."""

import re
import subprocess
from pathlib import Path


class IcarusError(Exception):
    """A step did not run, failed, or printed what counts as a failure."""


def compile_and_run(folder, name, sources, top=None, timeout=300, fails=None):
    """Build folder/NAME.vvp from sources, run it there and return what it printed.

    Each step leaves folder/NAME.compile.log or NAME.run.log. Icarus says "sorry" for a construct that it
    skips and still exits 0, so that fails the compile; fails is a further pattern that fails either step.
    """
    folder = Path(folder)
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    chosen = ["-s", top] if top else []
    steps = [("compile", ["iverilog", "-g2012", *chosen, "-o", image.name, *map(str, sources)]),
             ("run", ["vvp", "-n", image.name])]
    for step, command in steps:
        log = folder / f"{name}.{step}.log"
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
        except FileNotFoundError:
            raise IcarusError(f"{command[0]} is not installed") from None
        except subprocess.TimeoutExpired:
            raise IcarusError(f"{name} did not {step} within {timeout} s") from None
        text = done.stdout + done.stderr
        log.write_text(text)
        failed = done.returncode != 0 or (step == "compile" and re.search(r"(?i)\bsorry\b", text))
        if failed or (fails and re.search(fails, text)):
            raise IcarusError(f"{name} failed to {step} (exit {done.returncode}); see {log}")
    return done.stdout
