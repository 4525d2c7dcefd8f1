import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

ROW_PREFIX = "hodac:stretch:"


class StretchError(ValueError):
    pass


def _toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise StretchError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise StretchError(f"{path}: not valid TOML: {error}") from None


def stretch_rows(configuration):
    """The stretch rows of a sign-off configuration and of the files it includes."""
    document = _toml(configuration)
    includes = document.get("include", [])
    rows = [row for row in document.get("spec", []) if row.get("stretch") is True]
    for include in [includes] if isinstance(includes, str) else includes:
        rows += [row for row in _toml(include).get("spec", []) if row.get("stretch") is True]
    for row in rows:
        if "name" not in row or ("min" not in row and "max" not in row):
            raise StretchError(f"{configuration}: a stretch row needs a name and a min or max: {row}")
    return document.get("name", Path(configuration).stem), rows


def row_key(name):
    return ROW_PREFIX + name.removesuffix("_stretch")


def listed_rows(pending):
    try:
        lines = Path(pending).read_text().splitlines()
    except FileNotFoundError:
        raise StretchError(f"{pending}: no such file") from None
    rows = {}
    for line in lines:
        key, _, reason = line.strip().partition(" ")
        if key.startswith(ROW_PREFIX):
            rows[key] = reason.strip()
    return rows


def report_figures(report):
    try:
        document = json.loads(Path(report).read_text())
    except FileNotFoundError:
        raise StretchError(f"{report}: no such file, so signoff has not run") from None
    except json.JSONDecodeError as error:
        raise StretchError(f"{report}: not valid JSON: {error}") from None
    spec = document.get("checks", {}).get("spec") if isinstance(document, dict) else None
    if not isinstance(spec, dict) or spec.get("status") not in ("pass", "open", "fail"):
        raise StretchError(f"{report}: the spec check did not run")
    figures = document.get("figures")
    if not isinstance(figures, dict):
        raise StretchError(f"{report}: no figures")
    return figures


def judge(row, figures):
    """(met, text) of one stretch row; a row whose figure is absent is not measured, so not met."""
    unit = row.get("unit", "")
    value = figures.get(f"spec.{row['name']}")
    if value is None:
        return False, "not measured"
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StretchError(f"spec.{row['name']}: the report's figure is not a number: {value!r}")
    bounds = []
    met = True
    if "min" in row:
        bounds.append(f"at least {row['min']:g}")
        met = met and value >= row["min"]
    if "max" in row:
        bounds.append(f"at most {row['max']:g}")
        met = met and value <= row["max"]
    return met, f"{value:g} {unit} ({', '.join(bounds)}), {'met' if met else 'missed'}"


def check(configuration, report=None, pending="signoff/pending"):
    """Lines to print and the problems found: every missed stretch row is listed, and no met one."""
    name, rows = stretch_rows(configuration)
    report = report or Path("build") / "signoff" / name / "report.json"
    figures = report_figures(report)
    listed = listed_rows(pending)
    lines, problems = [], []
    for row in rows:
        met, text = judge(row, figures)
        key = row_key(row["name"])
        lines.append(f"{row['name']}: {text}" + (f", listed as {key}" if key in listed else ""))
        if met and key in listed:
            problems.append(f"{key}: the stretch row is met, so its pending row must go")
        if not met and key not in listed:
            problems.append(f"{key}: the stretch row is not met and has no pending row")
    known = {row_key(row["name"]) for row in rows}
    problems += [f"{key}: names no stretch row of {configuration}" for key in sorted(set(listed) - known)]
    return lines, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hodac.backend.stretch",
                                     description="hold the hodac:stretch rows of the pending list to signoff's report")
    parser.add_argument("configuration", help="sign-off configuration, such as signoff/integrator1.toml")
    parser.add_argument("--report", help="default build/signoff/NAME/report.json")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)
    try:
        lines, problems = check(args.configuration, args.report, args.pending)
    except StretchError as error:
        print(f"stretch: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(f"stretch {line}")
    for problem in problems:
        print(f"stretch: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
