import argparse
import csv
import math
import sys
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")


class TableError(RuntimeError):
    pass


def read_values(path):
    """signoff's spec/values.csv as {(row, where): (text, number, unit)}, in the file's order."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            records = list(reader)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror or error}") from None
    if header is None or tuple(header) != COLUMNS:
        raise TableError(f"{path}: header is {header}, expected {','.join(COLUMNS)}")

    values = {}
    for number, record in enumerate(records, 2):
        if len(record) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(record)} fields, expected {len(COLUMNS)}")
        row, where, text, unit, _ = record
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: value {text} is not finite")
        if (row, where) in values:
            raise TableError(f"{path}:{number}: {row} at {where} twice")
        values[(row, where)] = (text, value, unit)
    if not values:
        raise TableError(f"{path} holds no values")
    return values


def compare(before, after):
    missing = [key for key in before if key not in after] + [key for key in after if key not in before]
    if missing:
        row, where = missing[0]
        raise TableError(f"{len(missing)} values are in one run only, the first {row} at {where}")
    lines = ["| row | where | before | after | unit | after less before |", "|---|---|---|---|---|---|"]
    changed = 0
    for key, (text, value, unit) in before.items():
        after_text, after_value, _ = after[key]
        if after_value == value:
            difference = "equal"
        else:
            difference = f"{after_value - value:+.5g}"
            changed += 1
        lines.append(f"| {key[0]} | {key[1]} | {text} | {after_text} | {unit} | {difference} |")
    return lines, changed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sasprim.studies.values_table")
    parser.add_argument("before", help="spec/values.csv of the first run")
    parser.add_argument("after", help="spec/values.csv of the second run")
    arguments = parser.parse_args(argv)
    try:
        lines, changed = compare(read_values(arguments.before), read_values(arguments.after))
    except TableError as error:
        print(f"values_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"\n{changed} of {len(lines) - 2} values differ as printed.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
