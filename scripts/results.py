"""The results table of the README or the datasheet, from a signoff run's report.json.

    python3 scripts/results.py CONFIG REPORT_JSON PENDING markdown|rst
    python3 scripts/results.py summary CONFIG REPORT_JSON PENDING MACRO_CONFIG MACRO_REPORT_JSON PENDING

The summary is the datasheet's first table: the locked rows of the first configuration and every row of the
second, as RST.
"""

import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts.margins import MarginError, rows  # noqa: E402

WHERE = re.compile(r"\) at (.+?)(?:;|$)")
STRETCH = re.compile(r"stretch row (\w+), (met|missed): (.*)")


def limit(row):
    parts = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
    return ", ".join(part for part in parts if part)


def pending_rows(path, name):
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path}: no such file")
    keys = [line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {key.split(":")[2] for key in keys if key.count(":") == 2 and key.startswith(f"{name}:spec:")}


def table(config, report, pending):
    """Rows of (name, limit, worst, unit, where, status) in the configuration's order."""
    report_path = Path(report)
    if not report_path.is_file():
        raise MarginError(f"{report_path}: no such report")
    data = json.loads(report_path.read_text())
    spec = data.get("checks", {}).get("spec")
    if not spec:
        raise MarginError(f"{report_path}: no spec check")
    items = {item["name"]: item for item in spec["items"]}
    # Stretch rows gate nothing and come as notes: "stretch row NAME, met: TEXT".
    for note in spec.get("notes", []):
        match = STRETCH.match(note)
        if match:
            items[match[1]] = {"name": match[1], "status": "pass" if match[2] == "met" else "fail", "text": match[3]}
    figures = spec.get("figures", {})
    lock = Path(config).parent / f"{data['name']}.limits.toml"
    locked = {row["name"] for row in rows(lock)} if lock.is_file() else set()
    waiting = pending_rows(pending, data["name"])
    found = []
    for row in rows(config):
        name = row["name"]
        item = items.get(name)
        if item is None or f"spec.{name}" not in figures:
            raise MarginError(f"the report has no figure for {name}")
        match = WHERE.search(item["text"])
        if item["status"] == "error":
            # The sign-off could not judge the row (an out_of_reach that names no record), so no corner is given.
            where, status = "not judged", "error"
        elif match is None:
            raise MarginError(f"{name}: no corner in {item['text']!r}")
        else:
            where, status = match[1], "met" if item["status"] == "pass" else "missed"
            if item["status"] != "pass" and item.get("may_stand"):
                status += ", out of reach"
        if row.get("stretch"):
            status += " (stretch)"
        if name in waiting:
            status += ", pending"
        label = name if name in locked else f"{name} (own)"
        found.append((label, limit(row), f"{figures[f'spec.{name}']['value']:.4g}", row.get("unit", ""),
                      where, status))
    return found


def markdown(found):
    lines = ["| Row | Limit | Worst | Unit | Where | Status |", "|---|---|---|---|---|---|"]
    return "\n".join(lines + ["| " + " | ".join(cells) + " |" for cells in found]) + "\n"


def rst(found):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit", "     - Worst", "     - Unit",
             "     - Where", "     - Status"]
    for cells in found:
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def summary(specification, macro):
    """The first table's rows, from two table() results."""
    return [cells for cells in specification if not cells[0].endswith("(own)")] + macro


def main(argv):
    try:
        if argv[:1] == ["summary"]:
            if len(argv) != 7:
                raise ValueError
            found, form = summary(table(*argv[1:4]), table(*argv[4:7])), "rst"
        else:
            config, report, pending, form = argv
            if form not in ("markdown", "rst"):
                raise ValueError
            found = table(config, report, pending)
    except ValueError:
        print("usage: results.py CONFIG REPORT_JSON PENDING markdown|rst")
        print("       results.py summary CONFIG REPORT_JSON PENDING MACRO_CONFIG MACRO_REPORT_JSON PENDING")
        return 2
    except (MarginError, KeyError, json.JSONDecodeError) as error:
        print(f"error: {error}")
        return 1
    print(markdown(found) if form == "markdown" else rst(found), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
