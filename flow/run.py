#!/usr/bin/env python3
"""Trim search logic through the stock OpenROAD flow on sky130hd, with its routing violations and worst slack."""

import fcntl
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
WORK = ROOT / "build" / "flow"
DESIGN = "trim_search"
CORES = 4
FLOW_MINUTES = 20
STA_MINUTES = 5
DERATE = (0.95, 1.05)
RCX_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"
# Slow with maximum RC and fast with minimum RC, as at sign-off
CORNERS = {"slow": "max", "fast": "min"}

# Slack is not taken from the flow's reports, which time both corners in one session with nominal RC.
# Each corner is timed on its own here, on the final ODB with parasitics extracted afresh and the
# committed SDC read, so the derate and the propagated clock are the same as in the flow.
SLACK_TCL = """\
read_liberty $::env(SLACK_LIBERTY)
read_db $::env(SLACK_ODB)
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SLACK_RULES)
write_spef $::env(SLACK_SPEF)
read_spef $::env(SLACK_SPEF)

# CTS leaves its dummy loads with no net on the output, so those drivers are listed apart
set annotation $::env(SLACK_FOLDER)/annotation.rpt
report_parasitic_annotation -report_unannotated > $annotation
set stream [open $annotation]
foreach line [split [read $stream] "\\n"] {
  puts $line
  if {[regexp {^\\s+(\\S+)$} $line -> name]} {
    puts "unannotated $name [expr {[[get_pins $name] net] eq "NULL" ? "floating" : "connected"}]"
  }
}
close $stream

# Endpoints that pd reaches, as wired, whatever the constraints say of them
foreach pin [get_fanout -from [get_ports pd] -flat -endpoints_only -trace_arcs all] {
  if {[catch {get_property [get_cells -of_objects $pin] ref_name} cell]} {
    puts "pd_endpoint [get_full_name $pin] port -"
  } else {
    puts "pd_endpoint [get_full_name $pin] $cell [get_property $pin lib_pin_name]"
  }
}
puts "pd_endpoints_end"

# Constraints as read
write_sdc $::env(SLACK_FOLDER)/constraints.sdc

# Paths
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $::env(SLACK_FOLDER)/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded > $::env(SLACK_FOLDER)/hold.rpt
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Die
set block [ord::get_db_block]
set box [$block getDieArea]
set unit [expr {double([$block getDbUnitsPerMicron])}]
puts "die [expr {[$box dx] / $unit}] [expr {[$box dy] / $unit}]"
"""


class FlowError(Exception):
    """The flow or a timing run failed, or a report does not hold what a figure needs."""


def count_violations(text):
    """Entries of the detailed router's DRC report; an empty report has none."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"line {number} of the DRC report is no part of a violation: {line.strip()[:80]!r}")
    return count


def router_count(text):
    """The router's own count of violations after its last iteration, from the stage's metrics."""
    try:
        found = json.loads(text)["detailedroute__route__drc_errors"]
    except (ValueError, TypeError, KeyError):
        raise FlowError("the route metrics hold no detailedroute__route__drc_errors") from None
    if not isinstance(found, int) or found < 0:
        raise FlowError(f"the route metrics give {found!r} violations")
    return found


def violations(report, metrics):
    """Routing violations, where the DRC report and the router's metrics must agree."""
    counted, told = count_violations(report), router_count(metrics)
    if counted != told:
        raise FlowError(f"the DRC report lists {counted} violations but the router counted {told}")
    return counted


def cell_count(text):
    """Standard cells in the final layout, taps included and fillers left out."""
    try:
        found = json.loads(text)["finish__design__instance__count__stdcell"]
    except (ValueError, TypeError, KeyError):
        raise FlowError("the final metrics hold no finish__design__instance__count__stdcell") from None
    if not isinstance(found, int) or found <= 0:
        raise FlowError(f"the final metrics give {found!r} cells")
    return found


def worst_slacks(text):
    """(setup, hold) in ns from the report_worst_slack lines of a timing log."""
    found = {}
    for side, word in re.findall(r"(?m)^worst slack (max|min) (\S+)\s*$", text):
        if side in found:
            raise FlowError(f"worst slack {side} was printed twice")
        try:
            found[side] = float(word)
        except ValueError:
            raise FlowError(f"worst slack {side} is not a number: {word!r}") from None
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"the timing log has no worst slack {side}")
        if not math.isfinite(found[side]):
            raise FlowError(f"worst slack {side} is {found[side]}, so no path is constrained")
    return found["max"], found["min"]


def pd_endpoints(text):
    """Timing endpoints that pd reaches other than the set or reset pin of the one set-reset flop, the flag.

    The flag is the only dfbbp of the design, so every other endpoint, and a second set-reset flop, counts.
    """
    listed = re.findall(r"(?m)^pd_endpoint (\S+) (\S+) (\S+)$", text)
    if len(re.findall(r"(?m)^pd_endpoints_end$", text)) != 1:
        raise FlowError("the timing log does not close the list of pd's endpoints")
    if len(listed) != len(re.findall(r"(?m)^pd_endpoint\b", text)):
        raise FlowError("a line of pd's endpoints has no pin, cell and port")
    flags, others = set(), 0
    for name, cell, pin in listed:
        if cell.startswith("sky130_fd_sc_hd__dfbbp_") and pin in ("SET_B", "RESET_B"):
            flags.add(name.rsplit("/", 1)[0])
        else:
            others += 1
    if not flags:
        raise FlowError("pd reaches no set or reset pin of a set-reset flop, so its flag is missing")
    return others + len(flags) - 1


def check_annotation(text):
    """Every driver with a net must have its parasitics; a driver with no net is excused."""
    counts = {}
    for number, kind in re.findall(r"(?m)^Found (\d+) (unannotated|partially unannotated) drivers\.", text):
        counts[kind] = int(number)
    if set(counts) != {"unannotated", "partially unannotated"}:
        raise FlowError("the timing log has no parasitic annotation report")
    if counts["partially unannotated"]:
        raise FlowError(f"{counts['partially unannotated']} drivers are partly without parasitics")
    listed = re.findall(r"(?m)^unannotated (\S+) (floating|connected)$", text)
    connected = [name for name, state in listed if state == "connected"]
    if connected:
        raise FlowError(f"{len(connected)} connected drivers have no parasitics, such as {connected[0]}")
    if len(listed) != counts["unannotated"]:
        raise FlowError(f"{counts['unannotated']} drivers have no parasitics but {len(listed)} were checked")


def check_derate(text):
    """The derate in the constraints as the timer read them must be at least the sign-off one."""
    early = re.findall(r"(?m)^set_timing_derate -early (\S+)$", text)
    late = re.findall(r"(?m)^set_timing_derate -late (\S+)$", text)
    if len(early) != 1 or len(late) != 1:
        raise FlowError("the constraints as read have no single early and late derate for cells and nets")
    if float(early[0]) > DERATE[0] or float(late[0]) < DERATE[1]:
        raise FlowError(f"the derate is {early[0]} early and {late[0]} late, short of {DERATE[0]} and {DERATE[1]}")


def worst(slacks):
    """(corner, slack) of the smallest slack."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(slacks.items(), key=lambda item: item[1])


def die(text):
    """(width, height) in um from the timing log."""
    match = re.search(r"(?m)^die (\S+) (\S+)$", text)
    if not match:
        raise FlowError("the timing log gives no die size")
    return float(match[1]), float(match[2])


def read(path, what):
    try:
        return Path(path).read_text(errors="replace")
    except OSError:
        raise FlowError(f"{what} is missing: {path}") from None


def run(argv, log, minutes, environment=None, cwd=WORK):
    """Run a tool with its output in log; a failure or a time-out raises FlowError."""
    with open(log, "w") as stream:
        process = subprocess.Popen(argv, cwd=cwd, env=environment, stdin=subprocess.DEVNULL, stdout=stream,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{Path(argv[0]).name} had not finished after {minutes} minutes; see {log}") from None
    if code:
        tail = "".join(read(log, "the log").splitlines(keepends=True)[-15:])
        raise FlowError(f"{Path(argv[0]).name} exited with {code}; see {log}. Its last lines:\n{tail}")


def flow_variables(make, names, environment):
    """The flow's own values of some variables, such as the Liberty files of each corner."""
    done = subprocess.run(make + [f"print-{name}" for name in names], cwd=WORK, env=environment,
                          capture_output=True, text=True, timeout=120)
    if done.returncode:
        raise FlowError(f"the flow's make cannot read the configuration: {done.stderr.strip()[-300:]}")
    found = dict(re.findall(r"(?m)^(\w+): (.*)$", done.stdout))
    missing = [name for name in names if not found.get(name, "").strip()]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return found


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {flow_home}")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on the path")
    started = time.monotonic()

    # Fresh run
    # The previous results are removed first, because the flow's make rules do not track this configuration.
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    environment = os.environ | {"TMPDIR": "/tmp", "FLOW_HOME": str(flow_home), "PDK_ROOT": str(pdk_root)}
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
            f"NUM_CORES={CORES}"]
    libraries = flow_variables(make, ["SLOW_LIB_FILES", "FAST_LIB_FILES"], environment)
    run(make + ["finish"], WORK / "flow.log", FLOW_MINUTES, environment)
    flow_minutes = (time.monotonic() - started) / 60

    # Routing
    reports = WORK / "reports" / "sky130hd" / DESIGN / "base"
    logs = WORK / "logs" / "sky130hd" / DESIGN / "base"
    results = WORK / "results" / "sky130hd" / DESIGN / "base"
    routed = violations(read(reports / "5_route_drc.rpt", "the DRC report of detailed routing"),
                        read(logs / "5_2_route.json", "the route metrics"))
    cells = cell_count(read(logs / "6_report.json", "the final metrics"))
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")

    # Timing, one corner at a time
    setup, hold = {}, {}
    sizes = set()
    reached = set()
    script = WORK / "sta" / "slack.tcl"
    script.parent.mkdir()
    script.write_text(SLACK_TCL)
    for corner, rc in CORNERS.items():
        liberty = libraries[f"{corner.upper()}_LIB_FILES"].split()
        rules = pdk_root / RCX_RULES.format(rc)
        if len(liberty) != 1 or not Path(liberty[0]).is_file() or not rules.is_file():
            raise FlowError(f"the {corner} corner needs one Liberty file and the {rc} RC rules: {liberty}, {rules}")
        folder = WORK / "sta" / corner
        folder.mkdir()
        log = folder / "slack.log"
        run(["openroad", "-exit", "-no_init", "-no_splash", str(script)], log, STA_MINUTES, environment | {
            "SLACK_LIBERTY": liberty[0], "SLACK_ODB": str(results / "6_final.odb"), "SLACK_SDC": str(SDC),
            "SLACK_RULES": str(rules), "SLACK_SPEF": str(folder / f"{DESIGN}.spef"), "SLACK_FOLDER": str(folder)})
        text = read(log, f"the {corner} timing log")
        check_annotation(text)
        check_derate(read(folder / "constraints.sdc", f"the {corner} constraints as read"))
        setup[corner], hold[corner] = worst_slacks(text)
        reached.add(pd_endpoints(text))
        sizes.add(die(text))
    if len(sizes) != 1:
        raise FlowError(f"the corners saw different dies: {sorted(sizes)}")
    width, height = sizes.pop()
    if len(reached) != 1:
        raise FlowError(f"the corners saw pd reach different endpoints: {sorted(reached)}")

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"cells = {cells}")
    print(f"die_width_um = {width:.2f}")
    print(f"die_height_um = {height:.2f}")
    print(f"flow_minutes = {flow_minutes:.2f}")
    print(f"violations = {routed}")
    print(f"setup_slack_ns = {worst(setup)[1]:.4f}")
    print(f"hold_slack_ns = {worst(hold)[1]:.4f}")
    print(f"pd_endpoints = {reached.pop()}")


if __name__ == "__main__":
    WORK.parent.mkdir(parents=True, exist_ok=True)
    # Two runs at once would share the work folder, so the second waits
    with open(WORK.parent / "flow.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            main()
        except FlowError as error:
            print(f"flow/run.py: {error}", file=sys.stderr)
            sys.exit(1)
