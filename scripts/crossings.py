"""The crossings table of doc/crossings.rst, from the values.csv of each crossing's run of make crossings.

    python3 scripts/crossings.py CONFIG FOLDER CROSSING [CROSSING ...]
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts.margins import MarginError, read_values, rows, worst_values  # noqa: E402


def table(config, folder, crossings):
    """Rows of (name, unit, [cell for each crossing]) in the configuration's order, worst value of each run."""
    spec_rows = rows(config)
    worst = {}
    for crossing in crossings:
        records = read_values(Path(folder) / crossing / "spec" / "values.csv")
        for name, where, _ in records:
            if where.split()[0].rstrip(",") != crossing:
                raise MarginError(f"{crossing}: values.csv holds {name} at {where}")
        for name, cells in worst_values(spec_rows, records).items():
            worst.setdefault(name, {}).update(cells)
    lines = []
    for row in spec_rows:
        name = row["name"]
        if name not in worst:
            continue
        cells = []
        for crossing in crossings:
            if crossing not in worst[name]:
                raise MarginError(f"{crossing} has no value for {name}")
            found, number = worst[name][crossing]
            cells.append(f"{number:.4g}" + (" (missed)" if found < 0 else ""))
        lines.append((name, row.get("unit", ""), cells))
    return lines


def rst(lines, crossings):
    text = [".. list-table::", "   :header-rows: 1", "", "   * - Row"] + [f"     - {name}" for name in crossings]
    for name, unit, cells in lines:
        text += [f"   * - {name} ({unit})" if unit else f"   * - {name}"] + [f"     - {cell}" for cell in cells]
    return "\n".join(text) + "\n"


def main(argv):
    if len(argv) < 3:
        print("usage: crossings.py CONFIG FOLDER CROSSING [CROSSING ...]")
        return 2
    try:
        print(rst(table(argv[0], argv[1], argv[2:]), argv[2:]), end="")
    except MarginError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
