"""The crossings table of doc/crossings.rst, from the values.csv of each crossing's run of make crossings.

    python3 scripts/crossings.py [--benches "BENCH ..."] CONFIG FOLDER CROSSING [CROSSING ...]

With --benches, every row measured by one of those benches without mismatch samples (the runs take none) must
have a value, so a bench that failed at every crossing fails the table instead of leaving its rows out.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts.margins import MarginError, read_values, rows, worst_values  # noqa: E402


def expected(spec_rows, benches):
    """Names of the rows that the benches measure without mismatch samples."""
    return [row["name"] for row in spec_rows
            if row.get("figure", "").split(".")[0] in benches and not row.get("samples")]


def table(config, folder, crossings, benches=()):
    """Rows of (name, unit, [cell for each crossing]) in the configuration's order, worst value of each run."""
    spec_rows = rows(config)
    worst = {}
    for crossing in crossings:
        records = read_values(Path(folder) / crossing / "spec" / "values.csv")
        for name, cells in worst_values(spec_rows, records).items():
            others = sorted(set(cells) - {crossing})
            if others:
                raise MarginError(f"{crossing}: values.csv holds {name} at {', '.join(others)}")
            worst.setdefault(name, {}).update(cells)
    for name in expected(spec_rows, benches):
        if name not in worst:
            raise MarginError(f"{name} has no value at any crossing")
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
    benches = []
    if argv[:1] == ["--benches"] and len(argv) > 1:
        benches, argv = argv[1].split(), argv[2:]
    if len(argv) < 3:
        print('usage: crossings.py [--benches "BENCH ..."] CONFIG FOLDER CROSSING [CROSSING ...]')
        return 2
    try:
        print(rst(table(argv[0], argv[1], argv[2:], benches), argv[2:]), end="")
    except MarginError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
