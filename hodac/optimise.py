import csv
import io
import math
import os
import tempfile
from pathlib import Path

from hodac import modulator

COLUMNS = (
    ("topology", "topology", "{}"),
    ("order", "N", "{}"),
    ("bits", "B", "{}"),
    ("osr", "OSR", "{}"),
    ("hinf", "Hinf", "{:g}"),
    ("overload", "OL", "{:.3f}"),
    ("overload_bound", "OL bound", "{:.3f}"),
    ("sqnr_db", "SQNR at OL (dB)", "{:.1f}"),
    ("eq12_db", "eq. (12) (dB)", "{:.1f}"),
    ("margin_db", "margin (dB)", "{:+.1f}"),
)


class EmptySolutionSpace(ValueError):
    pass


def step1(case):
    points = modulator.sweep(case)
    kept = [point for point in points if point.kept]
    if not kept:
        best = max((point for point in points if not math.isnan(point.sqnr_db)),
                   key=lambda point: point.sqnr_db, default=None)
        detail = "" if best is None else (
            f"; the best is {best.topology} N={best.order} B={best.bits} OSR={best.osr} "
            f"at {best.sqnr_db:.1f} dB")
        raise EmptySolutionSpace(
            f"{case.path}: no (topology, N, B, OSR) reaches SQNR {case.sndr_db + modulator.CUT_MARGIN_DB:.1f} dB"
            f" (SNDR + {modulator.CUT_MARGIN_DB:g} dB){detail}")
    return points, kept


def format_table(points):
    header = [title for _, title, _ in COLUMNS]
    rows = [[style.format(getattr(point, name)) for name, _, style in COLUMNS] for point in points]
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    lines = ["  ".join(cell.rjust(width) for cell, width in zip(header, widths))]
    lines += ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines)


def csv_text(points, with_reason=False):
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    names = [name for name, _, _ in COLUMNS] + (["kept", "reason"] if with_reason else [])
    writer.writerow(names)
    for point in points:
        row = [getattr(point, name) for name, _, _ in COLUMNS]
        row = [f"{value:.6g}" if isinstance(value, float) else value for value in row]
        if with_reason:
            row += [point.kept, point.reason]
        writer.writerow(row)
    return buffer.getvalue()


def write_files(folder, files):
    """Write every file or none: each goes to a temporary name first and is renamed at the end."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    staged = []
    try:
        for name, text in files.items():
            handle, temporary = tempfile.mkstemp(dir=folder, prefix=f".{name}.")
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
            staged.append((temporary, folder / name))
        for temporary, final in staged:
            os.replace(temporary, final)
    finally:
        for temporary, _ in staged:
            if os.path.exists(temporary):
                os.unlink(temporary)
