import csv
import io
import math
import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

from hodac import capacitors, modulator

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
STEP2_COLUMNS = COLUMNS + (
    ("ktc_ff", "kT/C (fF)", "{:.1f}"),
    ("eq10_ff", "eq. (10) (fF)", "{:.1f}"),
    ("matching_ff", "matching (fF)", "{:.3g}"),
    ("minimum_ff", "minimum (fF)", "{:.1f}"),
    ("binding", "binding", "{}"),
    ("unit_ff", "Cu (fF)", "{:.2f}"),
    ("cs1_ff", "Cs1 (fF)", "{:.1f}"),
    ("later_ff", "Cs,i (fF)", "{}"),
)
FEMTO = 1e15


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


@dataclass(frozen=True)
class Sized:
    point: modulator.Point
    capacitors: capacitors.Capacitors

    def __getattr__(self, name):
        if name in ("point", "capacitors"):
            raise AttributeError(name)
        return getattr(self.point, name)

    @property
    def ktc_ff(self):
        return self.capacitors.ktc_f * FEMTO

    @property
    def eq10_ff(self):
        return self.capacitors.eq10_f * FEMTO

    @property
    def matching_ff(self):
        return self.capacitors.matching_f * FEMTO

    @property
    def minimum_ff(self):
        return self.capacitors.minimum_f * FEMTO

    @property
    def binding(self):
        return self.capacitors.binding

    @property
    def unit_ff(self):
        return self.capacitors.unit_f * FEMTO

    @property
    def cs1_ff(self):
        return self.capacitors.cs1_f * FEMTO

    @property
    def later_ff(self):
        return "/".join(f"{value * FEMTO:.1f}" for value in self.capacitors.later_f)


def step2(case, kept):
    return [Sized(point, capacitors.size(case, point)) for point in kept]


def format_table(points, columns=COLUMNS):
    header = [title for _, title, _ in columns]
    rows = [[style.format(getattr(point, name)) for name, _, style in columns] for point in points]
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    lines = ["  ".join(cell.rjust(width) for cell, width in zip(header, widths))]
    lines += ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines)


def csv_text(points, with_reason=False, columns=COLUMNS):
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    names = [name for name, _, _ in columns] + (["kept", "reason"] if with_reason else [])
    writer.writerow(names)
    for point in points:
        row = [getattr(point, name) for name, _, _ in columns]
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
