import contextlib
import csv
import dataclasses
import hashlib
import io
import math
import os
import signal
import tempfile
from dataclasses import dataclass
from pathlib import Path

from hodac import capacitors, modulator, power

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
    ("simulated_db", "simulated at OL (dB)", "{:.1f}"),
    ("simulated_peak_db", "simulated peak (dB)", "{:.1f}"),
    ("simulated_margin_db", "simulated margin (dB)", "{:+.1f}"),
)
STEP2_COLUMNS = COLUMNS + (
    ("ktc_ff", "kT/C (fF)", "{:.1f}"),
    ("eq10_ff", "eq. (10) (fF)", "{:.1f}"),
    ("matching_ff", "matching (fF)", "{:.3g}"),
    ("minimum_ff", "minimum (fF)", "{:.2f}"),
    ("unit_minimum_ff", "M x min unit (fF)", "{:.2f}"),
    ("binding", "binding", "{}"),
    ("unit_ff", "Cu (fF)", "{:.2f}"),
    ("cs1_ff", "Cs1 (fF)", "{:.1f}"),
    ("later_ff", "Cs,i (fF)", "{}"),
)
FEMTO = 1e15
PICO = 1e12
MICRO = 1e6
RECORD = "case.txt"
OUTPUTS = ("step1.csv", "step1_sweep.csv", "step2.csv", "step3.csv", "step3.md", "power.png", RECORD)


class EmptySolutionSpace(ValueError):
    pass


class OutputError(ValueError):
    pass


def step1(case):
    points = modulator.sweep(case)
    kept = [point for point in points if point.kept]
    if not kept:
        figure = "simulated_db" if case.keep == "simulated" else "sqnr_db"
        best = max((point for point in points if not math.isnan(getattr(point, figure))),
                   key=lambda point: getattr(point, figure), default=None)
        detail = "" if best is None else (
            f"; the best is {best.topology} N={best.order} B={best.bits} OSR={best.osr} "
            f"at {getattr(best, figure):.1f} dB")
        unstable = dict.fromkeys(point.reason for point in points
                                 if point.reason.startswith(modulator.NO_OVERLOAD))
        if unstable:
            detail += "; " + "; ".join(unstable)
        raise EmptySolutionSpace(
            f"{case.path}: no (topology, N, B, OSR) reaches {modulator.KEEP_FIGURES[case.keep]} "
            f"{case.sndr_db + modulator.CUT_MARGIN_DB:.1f} dB (SNDR + {modulator.CUT_MARGIN_DB:g} dB){detail}")
    return points, kept


def _scaled(part, name, factor):
    return property(lambda self: getattr(getattr(self, part), name) * factor)


def _from(part, name):
    return property(lambda self: getattr(getattr(self, part), name))


@dataclass(frozen=True)
class Sized:
    point: modulator.Point
    capacitors: capacitors.Capacitors

    def __getattr__(self, name):
        if name in ("point", "capacitors"):
            raise AttributeError(name)
        return getattr(self.point, name)

    ktc_ff = _scaled("capacitors", "ktc_f", FEMTO)
    eq10_ff = _scaled("capacitors", "eq10_f", FEMTO)
    matching_ff = _scaled("capacitors", "matching_f", FEMTO)
    minimum_ff = _scaled("capacitors", "minimum_f", FEMTO)
    unit_minimum_ff = _scaled("capacitors", "unit_minimum_f", FEMTO)
    binding = _from("capacitors", "binding")
    unit_ff = _scaled("capacitors", "unit_f", FEMTO)
    cs1_ff = _scaled("capacitors", "cs1_f", FEMTO)

    @property
    def later_ff(self):
        return "/".join(f"{value * FEMTO:.1f}" for value in self.capacitors.later_f)


def step2(case, kept):
    return [Sized(point, capacitors.size(case, point)) for point in kept]


def cells(points, columns):
    header = [title for _, title, _ in columns]
    return header, [[style.format(getattr(point, name)) for name, _, style in columns] for point in points]


def format_table(points, columns=COLUMNS):
    return format_rows(*cells(points, columns))


def format_rows(header, rows):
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


# OUTPUT FOLDER
def case_record(case):
    digest = hashlib.sha256(case.path.read_bytes()).hexdigest()
    return f"case {case.path.resolve()}\nsha256 {digest}\n"


def check_folder(folder, case, force=False):
    """Refuse a folder that can't take the outputs, or that holds the outputs of another case file."""
    folder = Path(folder)
    existing = next(path for path in (folder, *folder.parents) if path.exists())
    if not existing.is_dir():
        raise OutputError(f"{folder}: cannot write the outputs, {existing} is not a folder")
    if not os.access(existing, os.W_OK | os.X_OK):
        raise OutputError(f"{folder}: cannot write the outputs, {existing} is not writable")
    if force or existing != folder:
        return

    hint = "--force replaces them, or --out names another folder"
    record = folder / RECORD
    if not os.path.lexists(record):
        if any(os.path.lexists(folder / name) for name in OUTPUTS):
            raise OutputError(f"{folder}: holds outputs without a {RECORD}; {hint}")
        return
    try:
        fields = dict(line.partition(" ")[::2] for line in record.read_text().splitlines())
    except (OSError, UnicodeDecodeError):
        fields = {}
    made_by = fields.get("case")
    if made_by != str(case.path.resolve()):
        owner = f"the outputs of {made_by}" if made_by else f"a {RECORD} that names no case file"
        raise OutputError(f"{folder}: holds {owner}; {hint}")


@contextlib.contextmanager
def interrupts_held():
    """Hold Ctrl-C back until the block is done, then deliver it."""
    # A Python handler is swapped in rather than the signal blocked, because the
    # OpenBLAS threads do not block it and would take the signal instead.
    caught = []
    previous = signal.signal(signal.SIGINT, lambda number, frame: caught.append(number))
    try:
        yield
    finally:
        signal.signal(signal.SIGINT, previous)
    if caught:
        signal.raise_signal(signal.SIGINT)


def write_files(folder, files):
    """Replace the optimiser's outputs in folder by files as a whole, or leave the old ones."""
    folder = Path(folder)
    created = [path for path in (folder, *folder.parents) if not path.exists()]
    try:
        with interrupts_held():
            folder.mkdir(parents=True, exist_ok=True)
            with tempfile.TemporaryDirectory(dir=folder, prefix=".hodac-") as staging:
                staging = Path(staging)
                for name, content in files.items():
                    with open(staging / name, "wb" if isinstance(content, bytes) else "w") as stream:
                        stream.write(content)
                swap(folder, staging, files)
    except BaseException as error:
        for path in created:
            with contextlib.suppress(OSError):
                path.rmdir()
        if isinstance(error, OSError):
            raise OutputError(f"{folder}: cannot write the outputs, {error.strerror or error}") from None
        raise


def swap(folder, staging, names):
    # Old outputs go aside into the staging folder first, so that a failure part-way
    # can put them back; on success they are removed with it.
    old = staging / ".old"
    old.mkdir()
    aside, placed = [], []
    try:
        for name in dict.fromkeys((*OUTPUTS, *names)):
            if os.path.lexists(folder / name):
                os.replace(folder / name, old / name)
                aside.append(name)
        for name in names:
            os.replace(staging / name, folder / name)
            placed.append(name)
    except BaseException:
        for name in placed:
            os.unlink(folder / name)
        for name in aside:
            os.replace(old / name, folder / name)
        raise


# STEP 3
STEP3_COLUMNS = (
    ("topology", "topology", "{}"),
    ("order", "N", "{}"),
    ("bits", "B", "{}"),
    ("osr", "OSR", "{}"),
    ("overload", "OL", "{:.3f}"),
    ("cs1_ff", "Cs1 (fF)", "{:.1f}"),
    ("binding", "binding", "{}"),
    ("ota", "OTA", "{}"),
    ("quantiser", "quantiser", "{}"),
    ("static_uw", "static (uW)", "{:.4g}"),
    ("dynamic_uw", "dynamic (uW)", "{:.4g}"),
    ("quantiser_uw", "quantiser (uW)", "{:.4g}"),
    ("dwa_uw", "DWA (uW)", "{:.4g}"),
    ("total_uw", "total (uW)", "{:.4g}"),
    ("fom_pj", "FoM (pJ/step)", "{:.4g}"),
)


@dataclass(frozen=True)
class Powered:
    sized: Sized
    budget: power.Budget

    def __getattr__(self, name):
        if name in ("sized", "budget"):
            raise AttributeError(name)
        return getattr(self.sized, name)

    ota = _from("budget", "ota")
    quantiser = _from("budget", "quantiser")
    static_uw = _scaled("budget", "static_w", MICRO)
    dynamic_uw = _scaled("budget", "dynamic_w", MICRO)
    quantiser_uw = _scaled("budget", "quantiser_w", MICRO)
    dwa_uw = _scaled("budget", "dwa_w", MICRO)
    total_uw = _scaled("budget", "total_w", MICRO)
    fom_pj = _scaled("budget", "fom_j", PICO)


def step3(case, sized):
    return [Powered(row, power.budget(case, row.point, row.capacitors)) for row in sized]


def choose(rows):
    """Least total power; of equal totals the first row in sweep order wins."""
    if not rows:
        raise EmptySolutionSpace("no combination is left to choose from")
    return min(rows, key=lambda row: row.budget.total_w)


def choices(case, rows):
    """The overall choice and the choice of each topology that has rows."""
    chosen = {"overall": choose(rows)}
    for topology in case.topologies:
        mine = [row for row in rows if row.topology == topology]
        if mine:
            chosen[topology] = choose(mine)
    return chosen


def breakdown(case, row):
    total = row.budget.total_w
    terms = [
        (f"static, {row.ota} OTAs", row.budget.static_w),
        ("dynamic", row.budget.dynamic_w),
        (f"quantiser, {row.quantiser}", row.budget.quantiser_w),
        ("DWA", row.budget.dwa_w),
    ]
    lines = [f"{name}: {value * MICRO:.4g} uW ({100 * value / total:.1f} %)" for name, value in terms]
    lines.append(f"total: {total * MICRO:.4g} uW at fs = {row.budget.fs_hz / 1e3:.4g} kHz, "
                 f"FoM {row.budget.fom_j * PICO:.4g} pJ per conversion step (ENOB {power.enob(case):.2f})")
    return lines


def published_rows(case, rows):
    """The published point as the tool sizes it, and with the published Cs1, when Step 1 keeps it."""
    published = case.published
    key = (published.topology, published.order, published.bits, published.osr)
    row = next((row for row in rows if (row.topology, row.order, row.bits, row.osr) == key), None)
    if row is None:
        return None, None
    gains = row.capacitors.gains
    later = capacitors.later_capacitors(published.cs1_f, published.osr, gains[:-1], case.min_capacitor_f)
    levels = modulator.levels(published.bits)
    sizes = dataclasses.replace(row.capacitors, cs1_f=published.cs1_f, unit_f=published.cs1_f / levels,
                                later_f=later)
    return row, power.budget(case, row.point, sizes)


def comparison(case, chosen, rows):
    """The choice beside the published one, as rows of the same columns."""
    published = case.published
    header = ("", "topology", "N", "B", "OSR", "Cs1 (pF)", "power (uW)", "FoM (pJ/step)")

    def line(label, topology, order, bits, osr, cs1, total, fom):
        return (label, topology, str(order), str(bits), str(osr), f"{cs1 * PICO:.3g}", f"{total * MICRO:.3g}",
                f"{fom * PICO:.3g}")

    lines = [line("hodac choice", chosen.topology, chosen.order, chosen.bits, chosen.osr, chosen.capacitors.cs1_f,
                  chosen.budget.total_w, chosen.budget.fom_j)]
    row, forced = published_rows(case, rows)
    point = (published.topology, published.order, published.bits, published.osr)
    if row is None:
        swept = (published.topology in case.topologies and published.order in case.orders
                 and published.bits in case.bits and published.osr in case.osrs)
        lines.append(("hodac at the published point", *map(str, point),
                      "not kept by Step 1" if swept else "outside the sweep", "", ""))
    else:
        lines.append(line("hodac at the published point", *point, row.capacitors.cs1_f, row.budget.total_w,
                          row.budget.fom_j))
        lines.append(line("the same with the published Cs1", *point, published.cs1_f, forced.total_w,
                          forced.fom_j))
    lines.append(line("published", *point, published.cs1_f, published.power_w, published.fom_j))
    return header, lines


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "| " + " | ".join("---" for _ in header) + " |"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def report_markdown(case, rows, chosen):
    table = markdown_table(*cells(rows, STEP3_COLUMNS))
    winner = chosen["overall"]
    lines = [
        f"<!-- generated by hodac optimise {case.path} --step 3, do not edit -->",
        "",
        f"# Step 3 of {case.name}",
        "",
        f"The least total power is {winner.budget.total_w * MICRO:.4g} uW for {winner.topology} "
        f"N = {winner.order}, B = {winner.bits}, OSR = {winner.osr} with Cs1 = {winner.capacitors.cs1_f * PICO:.4g} pF.",
        "",
        "## Breakdown of the choice",
        "",
    ]
    lines += [f"- {line}" for line in breakdown(case, winner)]
    lines += ["", "## Choice of each topology", ""]
    lines.append(markdown_table(("topology", "N", "B", "OSR", "total (uW)"), [
        (topology, str(row.order), str(row.bits), str(row.osr), f"{row.total_uw:.4g}")
        for topology, row in chosen.items() if topology != "overall"]))
    if case.published is not None:
        header, compared = comparison(case, winner, rows)
        lines += ["", f"## Beside {case.published.source}", "", markdown_table(header, compared)]
    lines += ["", "## Every combination", "", table, ""]
    return "\n".join(lines)


# One colour, dash and marker size per loop order and one marker per quantiser
# resolution, so that every (N, B) of a panel is told apart and the legend holds
# for all panels. Where the comparator dominates, lines of one B and different N
# coincide, and the dashes and the nested hollow markers keep each one visible.
ORDER_COLOURS = ("#1b9e77", "#d95f02", "#7570b3", "#e7298a", "#66a61e", "#a6761d")
ORDER_DASHES = ("-", "--", ":", "-.", (0, (5, 1, 1, 1, 1, 1)), (0, (1, 3)))
BITS_MARKERS = ("o", "s", "^", "D", "v", "P", "X", "h")
LEGEND_ROWS = 16


def plot_style(order, bits):
    index = (order - 1) % len(ORDER_COLOURS)
    return {"color": ORDER_COLOURS[index], "linestyle": ORDER_DASHES[index], "markersize": 11 - 1.5 * index,
            "marker": BITS_MARKERS[(bits - 1) % len(BITS_MARKERS)]}


def power_figure(case, rows, winner=None):
    """Total power against OSR for each (N, B), one panel per topology, the choice starred."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker

    topologies = [topology for topology in case.topologies if any(row.topology == topology for row in rows)]
    columns = math.ceil(len({(row.order, row.bits) for row in rows}) / LEGEND_ROWS)
    figure, axes = pyplot.subplots(1, len(topologies), figsize=(4.8 * len(topologies) + 1.3 * columns, 4.4),
                                   squeeze=False, sharey=True)
    handles = {}
    for axis, topology in zip(axes[0], topologies):
        pairs = sorted({(row.order, row.bits) for row in rows if row.topology == topology})
        for order, bits in pairs:
            line = sorted((row.osr, row.total_uw) for row in rows
                          if row.topology == topology and (row.order, row.bits) == (order, bits))
            (handles[(order, bits)],) = axis.plot([osr for osr, _ in line], [total for _, total in line],
                                                  markerfacecolor="none", markeredgewidth=1.4,
                                                  label=f"N={order}, B={bits}",
                                                  **plot_style(order, bits))
        if winner is not None and winner.topology == topology:
            (handles["chosen"],) = axis.plot([winner.osr], [winner.total_uw], linestyle="none", marker="*",
                                             markersize=17, markerfacecolor="none", markeredgecolor="black",
                                             markeredgewidth=1.3, label="chosen", zorder=5)
            axis.annotate(f"N={winner.order}, B={winner.bits}\n{winner.total_uw:.3g} uW",
                          (winner.osr, winner.total_uw), xytext=(12, -4), textcoords="offset points",
                          ha="left", va="top", fontsize=8)
        axis.set_xscale("log", base=2)
        axis.set_yscale("log")
        axis.xaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
        axis.yaxis.set_major_locator(ticker.LogLocator(subs=(1, 2, 5)))
        axis.yaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
        axis.yaxis.set_minor_formatter(ticker.NullFormatter())
        axis.set_xlabel("OSR")
        axis.set_title(topology)
        axis.grid(True, which="both", alpha=0.3)
        axis.margins(x=0.12, y=0.12)
    axes[0][0].set_ylabel("total power (uW)")
    keys = sorted(key for key in handles if key != "chosen") + (["chosen"] if "chosen" in handles else [])
    figure.legend([handles[key] for key in keys], [handles[key].get_label() for key in keys], loc="center right",
                  ncol=columns, fontsize=8, frameon=False)
    figure.suptitle(f"{case.name}: Step 3 total power")
    figure.tight_layout(rect=(0, 0, 1 - 1.2 * columns / figure.get_figwidth(), 1))
    return figure


def power_plot(case, rows, winner=None):
    from matplotlib import pyplot

    figure = power_figure(case, rows, winner)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=110, metadata={"Software": None})
    pyplot.close(figure)
    return buffer.getvalue()
