"""Writes docs/crossings.md from the signoff run of signoff/integrator1-crossings.toml."""
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/integrator1-crossings.toml")
PARAMS = Path("design/integrator1/params.toml")
CROSSINGS = ("ss_cold_1v08", "ss_cold_1v32", "ff_hot_1v32", "ff_hot_1v08")
COMMON_MODE = ("tt", "tt_vcm-0.1", "tt_vcm+0.1")
VCM_OFFSET = 0.1  # V, the column hand-off tolerance of DR-4
NARROW = 0.1  # of the limit, or of half the band of a two-sided row
VERDICTS = ("PASS", "OPEN", "FAIL")


class CrossingsError(Exception):
    pass


def read_json(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CrossingsError(f"{path}: {error}") from None


def read_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CrossingsError(f"{path}: {error}") from None


def read_values(path):
    """{(row, where): value} of the run's values.csv, which must all come from the extracted layout."""
    try:
        with path.open(newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise CrossingsError(f"{path}: {error}") from None
    values = {}
    for number, line in enumerate(lines, 2):
        try:
            key, value, netlist = (line["row"], line["where"]), float(line["value"]), line["netlist"]
            if None in line or netlist is None or not math.isfinite(value):
                raise ValueError
        except (KeyError, TypeError, ValueError):
            raise CrossingsError(f"{path}, line {number}: not a row, a place, a number and a netlist") from None
        if key in values:
            raise CrossingsError(f"{path}, line {number}: {key[0]} at {key[1]} is given twice")
        if netlist != "layout":
            raise CrossingsError(f"{path}, line {number}: {key[0]} at {key[1]} comes from the {netlist}, not the extracted layout")
        values[key] = value
    return values


def combinations(row):
    """Each combination of the row's conditions, as sorted (name, value) pairs; a list in at gives one a value."""
    combos = [()]
    for name, given in sorted(row.get("at", {}).items()):
        choices = given if isinstance(given, list) else [given]
        combos = [combo + ((name.lower(), value),) for combo in combos for value in choices]
    return combos


def places(row, corners):
    """(corner, combination, the run's name of the point) for each point of the row, named as signoff writes it:
    the corner, then the row's conditions."""
    return [(corner, combo, corner + "".join(f" {name}={value}" for name, value in combo))
            for combo in combinations(row) for corner in row.get("corners", corners)]


def row_label(row, combo):
    """The row's name in a table, with the conditions that set it apart from its other lines."""
    unit = {"vdd": "V", "temp": "C"}
    label = f"`{row['name']}`"
    if combo:
        label += " (at " + ", ".join(f"{value:g} {unit[name]}" if name in unit else f"{name}={value:g}"
                                     for name, value in combo) + ")"
    return label


def limit_text(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}"
    if low is not None:
        return f">= {low:g} {unit}"
    if high is not None:
        return f"<= {high:g} {unit}"
    return f"none ({unit})"


def margin(row, value):
    """Distance inside the limit (negative outside), and the same as a share of the limit."""
    low, high = row.get("min"), row.get("max")
    sides = ([value - low] if low is not None else []) + ([high - value] if high is not None else [])
    if not sides:
        return None, None
    scale = (high - low) / 2 if low is not None and high is not None else abs(low if low is not None else high)
    # a limit of zero has no scale, so its distance stands for the share
    return min(sides), min(sides) / scale if scale else min(sides)


def check_common_mode(corners, params):
    nominal = params.get("operating", {}).get("vcm")
    if not isinstance(nominal, (int, float)):
        raise CrossingsError(f"{PARAMS} has no operating.vcm")
    for name, offset in (("tt_vcm-0.1", -VCM_OFFSET), ("tt_vcm+0.1", VCM_OFFSET)):
        given = corners[name].get("params", {}).get("p_vcm")
        if not isinstance(given, (int, float)) or abs(given - (nominal + offset)) > 1e-9:
            raise CrossingsError(f"corner {name} sets p_vcm = {given!r}, not operating.vcm {offset:+g} V = {nominal + offset:g} V")
    return nominal


def describe(corner):
    passive = f"{corner['res']}, {corner['cap']}" if "res" in corner else "typical"
    return f"| {corner['name']} | {corner['process']} | {passive} | {corner['vdd']:g} V | {corner['temp']:g} C |"


def table(rows, corners, names, values, missing, heading):
    lines = [f"| row | limit | {' | '.join(heading)} |", "| --- | --- |" + " --- |" * len(names)]
    for row in rows:
        points = places(row, list(corners))
        for combo in combinations(row):
            where = {corner: name for corner, given, name in points if given == combo}
            if not any(name in where for name in names):
                continue
            cells = []
            for name in names:
                if name not in where:
                    cells.append("")
                elif (row["name"], where[name]) not in values:
                    cells.append("no figure")
                    missing.append((row["name"], where[name]))
                else:
                    value = values[row["name"], where[name]]
                    inside, _ = margin(row, value)
                    cells.append(f"{value:.4g}" + ", missed" * (inside is not None and inside < 0))
            lines.append(f"| {row_label(row, combo)} | {limit_text(row)} | {' | '.join(cells)} |")
    return lines


def closest(rows, corners, values):
    """Each binding row's point nearest its limit: (share, row, value, place, distance)."""
    found = []
    for row in rows:
        if row.get("stretch"):
            continue
        points = [(values[row["name"], where], where) for _, _, where in places(row, list(corners))
                  if (row["name"], where) in values]
        if points:
            value, where = min(points, key=lambda point: margin(row, point[0])[0])
            distance, share = margin(row, value)
            found.append((share, row, value, where, distance))
    return sorted(found, key=lambda item: item[0])


def recorded(rows, corners, values):
    """A sentence on the range of each row that has no limit."""
    lines = []
    for row in rows:
        points = sorted((values[row["name"], where], where) for _, _, where in places(row, list(corners))
                        if (row["name"], where) in values)
        if margin(row, 0)[0] is None and len(points) > 1:
            (low, low_at), (high, high_at) = points[0], points[-1]
            unit = row.get("unit", "")
            lines += [f"`{row['name']}` runs from {low:.4g} {unit} at {low_at} to {high:.4g} {unit} at {high_at}.", ""]
    return lines


def fault_text(report, name):
    spec = report.get("checks", {}).get("spec", {})
    for item in spec.get("items", []):
        if item.get("name") == name:
            return item.get("text", "")
    return next((note for note in spec.get("notes", []) if note.startswith(f"stretch row {name},")), "")


def sizing_text(path):
    """Whose sizing a params file holds, from the first line that hodac size writes."""
    lines = path.read_text().splitlines()
    first = lines[0] if lines else ""
    prefix = "# generated by hodac size from "
    if first.startswith(prefix):
        source = first[len(prefix):].split(",")[0]
        return f"the tool's sizing of `{source}`"
    return "a sizing not written by `hodac size`"


def write(run, out):
    config, params = read_toml(CONFIG), read_toml(PARAMS)
    report = read_json(run / "report.json")
    if report.get("name") != CONFIG.stem:
        raise CrossingsError(f"{run / 'report.json'} is the report of {report.get('name')!r}, not {CONFIG.stem}")
    if report.get("verdict") not in VERDICTS:
        raise CrossingsError(f"the run's verdict is {report.get('verdict')!r}, so its figures are not a whole run's")
    if report.get("not_run"):
        raise CrossingsError(f"the run left out {', '.join(report['not_run'])}: run it without --only")
    values = read_values(run / "spec" / "values.csv")
    corners = {corner.get("name"): corner for corner in config.get("corner", [])}
    if absent := [name for name in (*CROSSINGS, *COMMON_MODE) if name not in corners]:
        raise CrossingsError(f"{CONFIG} has no corner {', '.join(absent)}")
    nominal = check_common_mode(corners, params)
    rows = config.get("spec", [])
    missing = []

    crossing_names = [f"{corners[name]['process']}, {corners[name]['temp']:g} C, {corners[name]['vdd']:g} V" for name in CROSSINGS]
    figures = table(rows, corners, CROSSINGS, values, missing, crossing_names)
    common = table(rows, corners, COMMON_MODE, values, missing,
                   [f"VCM = {nominal + offset:g} V" for offset in (0, -VCM_OFFSET, VCM_OFFSET)])
    nearest = closest(rows, corners, values)
    narrow = [item for item in nearest if item[0] is not None and 0 <= item[0] < NARROW]
    missed = [item for item in nearest if item[4] < 0]
    spec_seconds = report.get("checks", {}).get("spec", {}).get("seconds")

    lines = [
        "<!-- generated by docs/crossings_table.py from the run of make crossings, do not edit -->",
        "",
        "# integrator1 at the crossings of the specification ranges",
        "",
        "The sign-off corners pair ss with 1.08 V and 85 C and ff with 1.32 V and -20 C. The specification range is "
        "1.08 V to 1.32 V and -20 C to 85 C, and `make crossings` runs the sign-off benches (current, settling, "
        "loopgain and stability) on the RC-extracted layout at its four crossings, outside CI, and the settling bench "
        "from other held states at ss, -20 C and 1.08 V. The configuration is "
        f"`{CONFIG}`, and its rows restate the limits of `signoff/integrator1.limits.toml`. The block is the one "
        f"drawn from `{PARAMS}`, {sizing_text(PARAMS)}.",
        "",
        "| corner | process | resistors, capacitors | VDD | temperature |",
        "| --- | --- | --- | --- | --- |",
        *(describe(corners[name]) for name in CROSSINGS),
        "",
        "We pair the slow devices with the cold end and the fast devices with the hot end. Cold slow devices have the "
        "highest thresholds, so the input pair's tail and the cascodes have the least headroom and the switches their "
        "highest resistance (DR-10: ss at -20 C and 1.08 V is the worst headroom case). Hot fast devices have the "
        "lowest output resistance, so the OTA has its lowest gain there. Together with the sign-off corners six of the "
        "eight pairings of a process extreme with a crossing are run. The two left out, ff at 1.08 V and -20 C and ss "
        "at 1.32 V and 85 C, differ from a sign-off corner in the supply alone. Resistors and capacitors follow the "
        "devices as in the sign-off corners (wcs with ss, bcs with ff).",
        "",
        "## Figures",
        "",
        "`make crossings` ran `signoff run signoff/integrator1-crossings.toml` and this script"
        + (f" (signoff {report['version']}, verdict {report['verdict']}" if "version" in report else f" (verdict {report['verdict']}")
        + (f", {spec_seconds:.0f} s for the benches)." if isinstance(spec_seconds, (int, float)) else ")."),
        "",
        *figures,
        "",
        "The loop-gain row is judged at 1.2 V, so it is the same point at both supplies of each temperature. "
        "`loop_gain_supply` is the same probe at the corner's own supply and is recorded only. `settling_step` is "
        "the step that the settling time is read on, and the bench gives no settle time when the step is more "
        "than 15 mV from 0.3 V. The rows at v_hold and v_end step 0.3 V from the state v_hold, which 15 clock "
        "cycles hold, to v_end (V), and the bench gives no settle time when the held state is more than 60 mV "
        "from v_hold or the step more than 15 mV from its target.",
        "",
        *recorded(rows, corners, values),
        "## Margins",
        "",
    ]
    if missed:
        lines += ["Missed: " + "; ".join(f"`{row['name']}` {value:.4g} {row.get('unit', '')} at {where} ({limit_text(row)})"
                                         for _, row, value, where, _ in missed) + ".", ""]
    if narrow:
        lines += [f"Within {NARROW:.0%} of the limit (of half the band for a two-sided row): "
                  + "; ".join(f"`{row['name']}` {value:.4g} {row.get('unit', '')} at {where}, "
                              f"{distance:.3g} {row.get('unit', '')} inside {limit_text(row)}"
                              for _, row, value, where, distance in narrow) + ".", ""]
    if not missed and not narrow:
        lines += [f"Every row holds its limit at every point with more than {NARROW:.0%} to spare.", ""]
    lines += [
        "| row | nearest point | value | inside the limit by |",
        "| --- | --- | --- | --- |",
        *(f"| `{row['name']}` | {where} | {value:.4g} {row.get('unit', '')} | {distance:.3g} {row.get('unit', '')} |"
          for _, row, value, where, distance in nearest),
        "",
        "## Input common mode",
        "",
        f"The column hands its signal over differentially around VCM, within {VCM_OFFSET:g} V of nominal (DR-4). "
        f"The corners `tt_vcm-0.1` and `tt_vcm+0.1` run the deck benches at tt with p_vcm {VCM_OFFSET:g} V either "
        f"side of operating.vcm ({nominal:g} V), with REFP and REFN left centred on the nominal. Charge conservation "
        "puts the phase-2 input common mode of the OTA at VCMI + (REFP + REFN)/2 - Vin,cm, so a column "
        f"{VCM_OFFSET:g} V high lowers it by {VCM_OFFSET:g} V, which takes that much from the tail's headroom.",
        "",
        *common,
        "",
        "The loopgain and stability benches hold the OTA inputs at VCMI through their DC paths and never read p_vcm, "
        "so they are not run at these two corners.",
    ]
    if missing:
        lines += ["", "## Points without a figure", ""]
        lines += [f"- `{name}` at {where}: {fault_text(report, name) or 'no value in values.csv'}" for name, where in missing]
    out.write_text("\n".join(lines) + "\n")
    return missing


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else Path("build/signoff") / CONFIG.stem
    out = Path(argv[2]) if len(argv) > 2 else Path("docs/crossings.md")
    try:
        missing = write(run, out)
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    if missing:
        print(f"crossings: {len(missing)} points have no figure: "
              + ", ".join(f"{name} at {where}" for name, where in missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
