"""Crossing tables"""

import argparse
import csv
import sys
from pathlib import Path

from ellna.reader import MeasurementError, finite_number

COLUMNS = ["row", "where", "value", "unit", "netlist"]


def read_values(path):
    """Rows of one run's spec/values.csv as {row: (value, unit, netlist)}."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not plain ASCII") from None

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != COLUMNS:
        raise MeasurementError(f"{path}: header is not {','.join(COLUMNS)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        row, _, value, unit, netlist = fields
        number_value = finite_number(value, f"{path}:{number}")
        if row in values:
            raise MeasurementError(f"{path}:{number}: row {row!r} appears twice")
        values[row] = (number_value, unit, netlist)
    if not values:
        raise MeasurementError(f"{path}: no rows")
    return values


def exit_status(path):
    """Exit status that a run left beside its values, or 'unknown'."""
    try:
        text = Path(path).read_text(encoding="ascii").strip()
    except (OSError, UnicodeDecodeError):
        return "unknown"
    return text if text.isdigit() else "unknown"


def bench_table(bench, folder, corners):
    """Markdown table of one bench over the corners, and the list of problems."""
    runs, problems = {}, []
    for corner in corners:
        try:
            runs[corner] = read_values(Path(folder) / bench / corner / "values.csv")
        except MeasurementError as error:
            problems.append(f"{bench} at {corner}: {error}")

    rows = []
    for values in runs.values():
        rows += [row for row in values if row not in rows]
    netlists = sorted({netlist for values in runs.values() for _, _, netlist in values.values()})

    lines = [f"### {bench}", ""]
    if netlists:
        lines += [f"Netlist: {', '.join(netlists)}.", ""]
    lines.append("| Row | Unit | " + " | ".join(corners) + " |")
    lines.append("|---|---|" + "---|" * len(corners))
    for row in rows:
        unit = next(values[row][1] for values in runs.values() if row in values)
        cells = []
        for corner in corners:
            if corner not in runs:
                cells.append("no run")
            elif row not in runs[corner]:
                cells.append("none")
            else:
                cells.append(f"{runs[corner][row][0]:.4g}")
        lines.append(f"| {row} | {unit} | " + " | ".join(cells) + " |")
    if not rows:
        lines.append("| (no values) | | " + " | ".join("no run" for _ in corners) + " |")
    lines.append("| signoff sim exit status | | " + " | ".join(
        exit_status(Path(folder) / bench / corner / "exit") for corner in corners) + " |")
    return "\n".join(lines) + "\n", problems


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ellna.crossings",
        description="Collect the spec/values.csv of each crossing run into one table per bench.")
    parser.add_argument("folder", help="folder holding BENCH/CORNER/values.csv")
    parser.add_argument("--benches", nargs="+", required=True, help="benches, in table order")
    parser.add_argument("--corners", nargs="+", required=True, help="crossings, in column order")
    args = parser.parse_args(argv)

    problems = []
    for bench in args.benches:
        print(f"collecting {bench}", file=sys.stderr)
        table, missing = bench_table(bench, args.folder, args.corners)
        print(table)
        problems += missing
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
