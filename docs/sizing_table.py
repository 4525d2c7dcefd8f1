"""Prints the predicted-against-measured table of docs/sizing.md from a sizing CSV and a signoff run."""
import argparse
import csv
import math
import sys
from pathlib import Path

SIZING = Path("design/integrator1/sizing.csv")
VALUES = Path("build/signoff/integrator1/spec/values.csv")
CORNERS = ("tt", "ss", "ff")
# signoff row, the prediction that stands for it, and where the row is read at each corner
ROWS = (
    ("loop_gain", "loop_gain_db", "{corner} vdd=1.2"),
    ("settling", "settle_ns", "{corner}"),
    ("ota_current", "current_ua", "{corner}"),
    ("phase_margin_2", "pm2_deg", "{corner}"),
    ("phase_margin_1", "pm1_deg", "{corner}"),
)
LIMIT = 0.25  # an error above this sends the model back for a correction


class TableError(Exception):
    pass


def read_sizing(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    predictions = {}
    for row in rows:
        for corner in CORNERS:
            try:
                value = float(row[corner])
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{path}: {row.get('figure')!r} has no number at {corner}") from None
            predictions[(row["figure"], corner)] = value
    return predictions


def read_values(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    values = {}
    for number, row in enumerate(rows, 2):
        try:
            value = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{path}, line {number}: no value") from None
        if row.get("netlist") != "layout":
            raise TableError(f"{path}, line {number}: {row['row']} comes from the {row.get('netlist')}, not the layout")
        values[(row["row"], row["where"])] = value
    return values


def table(predictions, values):
    """Markdown lines of every row at every corner, and the cells whose error exceeds the limit."""
    lines = ["| row | corner | predicted | measured | error |", "| --- | --- | --- | --- | --- |"]
    over = []
    for row, figure, where in ROWS:
        for corner in CORNERS:
            key = (figure, corner)
            place = where.format(corner=corner)
            if key not in predictions:
                raise TableError(f"the sizing has no {figure} at {corner}")
            if (row, place) not in values:
                raise TableError(f"the signoff run has no {row} at {place}")
            predicted, measured = predictions[key], values[(row, place)]
            if not (math.isfinite(measured) and measured != 0):
                raise TableError(f"{row} at {place} reads {measured}")
            error = predicted / measured - 1
            lines.append(f"| {row} | {corner} | {predicted:g} | {measured:g} | {100 * error:+.1f} % |")
            if abs(error) > LIMIT:
                over.append(f"{row} at {corner}")
    return lines, over


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python docs/sizing_table.py")
    parser.add_argument("--sizing", default=str(SIZING))
    parser.add_argument("--values", default=str(VALUES))
    args = parser.parse_args(argv)
    try:
        lines, over = table(read_sizing(args.sizing), read_values(args.values))
    except TableError as error:
        print(f"sizing_table: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if over:
        print(f"\nmore than {LIMIT:.0%} off: {', '.join(over)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
