import importlib.util
import json
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
CONFIG = CASES / "crossings.toml"
PARAMS = CASES / "params.toml"

script = importlib.util.spec_from_file_location("crossings_table", ROOT / "docs" / "crossings_table.py")
crossings = importlib.util.module_from_spec(script)
script.loader.exec_module(crossings)

PROBED = ("ss_cold_1v08", "ss_cold_1v32", "ff_hot_1v32", "ff_hot_1v08")
EVERY = ("tt", *PROBED, "tt_vcm+0.1", "tt_vcm-0.1")
UNITS = {"settling": "ns", "settling_step": "V", "loop_gain": "dB", "loop_gain_supply": "dB", "settling_to_zero": "ns"}
FROM_PLUS, FROM_MINUS = "ss_cold_1v08 v_end=0.0 v_hold=0.3", "ss_cold_1v08 v_end=0.0 v_hold=-0.3"

# Every point more than 10 % inside its limit
VALUES = {
    **{("settling", where): value for where, value in zip(EVERY, (9.0, 15.0, 11.0, 9.5, 9.7, 9.9, 8.0))},
    **{("settling_step", where): value for where, value in zip(EVERY, (0.298, 0.296, 0.294, 0.299, 0.297, 0.300, 0.301))},
    **{("loop_gain", f"{where} vdd=1.2"): value for where, value in zip(PROBED, (55.0, 56.0, 52.0, 53.0))},
    **{("loop_gain_supply", where): value for where, value in zip(PROBED, (50.0, 53.0, 48.0, 40.0))},
    ("settling_to_zero", FROM_PLUS): 16.0,
    ("settling_to_zero", FROM_MINUS): 17.0,
}
REPORT = {
    "version": "1.6c",
    "name": "integrator1-crossings",
    "verdict": "PASS",
    "not_run": [],
    "checks": {"spec": {"seconds": 12.0, "items": [], "notes": []}},
}


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "design" / "integrator1").mkdir(parents=True)
    (tmp_path / "signoff" / "integrator1-crossings.toml").write_text(CONFIG.read_text())
    (tmp_path / "design" / "integrator1" / "params.toml").write_text(PARAMS.read_text())
    monkeypatch.chdir(tmp_path)
    return tmp_path


def make_run(folder, values=VALUES, **changes):
    run = folder / "run"
    (run / "spec").mkdir(parents=True, exist_ok=True)
    (run / "report.json").write_text(json.dumps({**REPORT, **changes}))
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value!r},{UNITS[row]},layout" for (row, where), value in values.items()]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return run


def document(folder, values=VALUES, **changes):
    out = folder / "crossings.md"
    missing = crossings.write(make_run(folder, values, **changes), out)
    return out.read_text(), missing


def block(text, first):
    """The lines from first up to the next blank line."""
    lines = text.splitlines()
    start = lines.index(first)
    return lines[start:lines.index("", start)]


def cells(text, name):
    """Cells of the row's line in the crossings table."""
    line = next(line for line in text.splitlines() if line.startswith(f"| `{name}`"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def setting():
    config = tomllib.loads(CONFIG.read_text())
    return config["spec"], {corner["name"]: corner for corner in config["corner"]}


def fails(run, message, out=None):
    out = out or run.parent / "crossings.md"
    with pytest.raises(crossings.CrossingsError, match=re.escape(message)):
        crossings.write(run, out)
    assert not out.exists()


# LIMITS
@pytest.mark.parametrize("name,where,value,missed", [
    ("settling", "ff_hot_1v32", 21.99, False),
    ("settling", "ff_hot_1v32", 22.01, True),
    ("loop_gain", "ff_hot_1v32 vdd=1.2", 45.01, False),
    ("loop_gain", "ff_hot_1v32 vdd=1.2", 44.99, True),
    ("settling_step", "ff_hot_1v32", 0.2851, False),
    ("settling_step", "ff_hot_1v32", 0.2849, True),
    ("settling_step", "ff_hot_1v32", 0.3149, False),
    ("settling_step", "ff_hot_1v32", 0.3151, True),
])
def test_point_just_past_its_limit_is_missed(project, name, where, value, missed):
    text, _ = document(project, {**VALUES, (name, where): value})

    assert cells(text, name)[4] == f"{value:.4g}" + ", missed" * missed
    line = f"Missed: `{name}` {value:.4g} {UNITS[name]} at {where} ("
    assert (line in text) == missed
    assert ("Missed:" in text) == missed


@pytest.mark.parametrize("name,where,value,narrow", [
    ("settling", "ff_hot_1v32", 19.81, True),
    ("settling", "ff_hot_1v32", 19.79, False),
    ("loop_gain", "ff_hot_1v32 vdd=1.2", 49.49, True),
    ("loop_gain", "ff_hot_1v32 vdd=1.2", 49.51, False),
    ("settling_step", "ff_hot_1v32", 0.2864, True),
    ("settling_step", "ff_hot_1v32", 0.2866, False),
    ("settling_step", "ff_hot_1v32", 0.3136, True),
    ("settling_step", "ff_hot_1v32", 0.3134, False),
])
def test_point_within_a_tenth_of_its_limit_is_narrow(project, name, where, value, narrow):
    text, _ = document(project, {**VALUES, (name, where): value})

    within = [line for line in text.splitlines() if line.startswith("Within 10% of the limit")]
    if narrow:
        assert len(within) == 1
        assert f"`{name}` {value:.4g} {UNITS[name]} at {where}, " in within[0]
    else:
        assert within == []
        assert "Every row holds its limit at every point with more than 10% to spare." in text
    assert "Missed:" not in text


# NEAREST POINT
@pytest.mark.parametrize("name,near,far,distance", [
    ("settling", 18.0, 17.0, 4.0),
    ("loop_gain", 47.0, 48.0, 2.0),
    ("settling_step", 0.312, 0.289, 0.003),
    ("settling_step", 0.288, 0.311, 0.003),
])
@pytest.mark.parametrize("near_first", [True, False], ids=["near first", "near second"])
def test_nearest_point_is_the_one_closest_to_the_limit(name, near, far, distance, near_first):
    rows, corners = setting()
    suffix = " vdd=1.2" if name == "loop_gain" else ""
    first, second = (where + suffix for where in PROBED[:2])
    near_at = first if near_first else second
    values = {**VALUES, (name, first): near if near_first else far, (name, second): far if near_first else near}

    nearest = {row["name"]: (value, where, inside) for _, row, value, where, inside in crossings.closest(rows, corners, values)}

    assert nearest[name][:2] == (near, near_at)
    assert nearest[name][2] == pytest.approx(distance, rel=1e-9, abs=0)
    assert "loop_gain_supply" not in nearest


@pytest.mark.parametrize("low_at,high_at", [("ss_cold_1v08", "ff_hot_1v08"), ("ff_hot_1v08", "ss_cold_1v08")])
def test_recorded_row_runs_from_least_to_greatest(low_at, high_at):
    rows, corners = setting()
    values = {**VALUES, ("loop_gain_supply", low_at): 30.0, ("loop_gain_supply", high_at): 60.0}

    lines = crossings.recorded(rows, corners, values)

    assert lines == [f"`loop_gain_supply` runs from 30 dB at {low_at} to 60 dB at {high_at}.", ""]


# ROWS AT SEVERAL CONDITIONS
def test_each_combination_of_a_row_is_a_point():
    rows, corners = setting()
    row = next(row for row in rows if row["name"] == "settling_to_zero")

    assert crossings.combinations(row) == [(("v_end", 0.0), ("v_hold", 0.3)), (("v_end", 0.0), ("v_hold", -0.3))]
    assert [where for _, _, where in crossings.places(row, list(corners))] == [FROM_PLUS, FROM_MINUS]
    assert crossings.combinations({"name": "plain"}) == [()]


@pytest.mark.parametrize("where,other", [(FROM_PLUS, FROM_MINUS), (FROM_MINUS, FROM_PLUS)])
@pytest.mark.parametrize("value,missed", [(21.99, False), (22.01, True)])
def test_combination_just_past_its_limit_is_missed(project, where, other, value, missed):
    text, _ = document(project, {**VALUES, ("settling_to_zero", where): value, ("settling_to_zero", other): 15.0})

    label = "`settling_to_zero` (at v_end=0, v_hold=" + where.rsplit("=", 1)[1] + ")"
    line = next(line for line in text.splitlines() if line.startswith(f"| {label} |"))
    assert line.split("|")[3].strip() == f"{value:.4g}" + ", missed" * missed
    assert (f"Missed: `settling_to_zero` {value:.4g} ns at {where} (<= 22 ns)." in text) == missed
    nearest = block(text, "| row | nearest point | value | inside the limit by |")
    assert any(line.startswith(f"| `settling_to_zero` | {where} | {value:.4g} ns |") for line in nearest)


@pytest.mark.parametrize("where", [FROM_PLUS, FROM_MINUS])
def test_combination_without_a_figure_is_listed_and_fails(project, capsys, where):
    values = {key: value for key, value in VALUES.items() if key != ("settling_to_zero", where)}
    run = make_run(project, values)
    out = project / "crossings.md"

    assert crossings.main(["crossings_table.py", str(run), str(out)]) == 1
    assert capsys.readouterr().err == f"crossings: 1 points have no figure: settling_to_zero at {where}\n"
    assert out.read_text().endswith(f"- `settling_to_zero` at {where}: no value in values.csv\n")


# INPUTS THAT CANNOT BE USED
def test_missing_report_fails(project, capsys):
    run = make_run(project)
    (run / "report.json").unlink()

    assert crossings.main(["crossings_table.py", str(run), str(project / "crossings.md")]) == 1
    assert capsys.readouterr().err.startswith(f"crossings: {run / 'report.json'}: ")
    assert not (project / "crossings.md").exists()


@pytest.mark.parametrize("changes,message", [
    ({"name": "integrator1"}, "is the report of 'integrator1', not integrator1-crossings"),
    ({"verdict": "ERROR"}, "the run's verdict is 'ERROR', so its figures are not a whole run's"),
    ({"not_run": ["spec"]}, "the run left out spec: run it without --only"),
])
def test_report_of_another_or_partial_run_fails(project, changes, message):
    fails(make_run(project, **changes), message)


def test_missing_values_fail(project):
    run = make_run(project)
    (run / "spec" / "values.csv").unlink()

    fails(run, f"{run / 'spec' / 'values.csv'}: ")


@pytest.mark.parametrize("line", [
    "settling,ss_cold_1v08,fast,ns,layout",
    "settling,ss_cold_1v08,,ns,layout",
    "settling,ss_cold_1v08,nan,ns,layout",
    "settling,ss_cold_1v08,15.0",
])
def test_unreadable_values_line_fails(project, line):
    run = make_run(project)
    path = run / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    lines[2] = line
    path.write_text("\n".join(lines) + "\n")

    fails(run, f"{path}, line 3: not a row, a place, a number and a netlist")


def test_value_given_twice_fails(project):
    run = make_run(project)
    path = run / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + [lines[2].replace(",15.0,", ",14.0,")]) + "\n")

    fails(run, f"{path}, line {len(lines) + 1}: settling at ss_cold_1v08 is given twice")


def test_limit_of_zero_has_a_nearest_point():
    row = {"name": "offset", "max": 0.0, "unit": "mV"}
    assert crossings.margin(row, -0.25) == (0.25, 0.25)
    assert crossings.margin(row, 0.5) == (-0.5, -0.5)


def test_figure_from_the_schematic_fails(project):
    run = make_run(project)
    path = run / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace(",layout", ",schematic")
    path.write_text("\n".join(lines) + "\n")

    fails(run, f"{path}, line 4: settling at ss_cold_1v32 comes from the schematic, not the extracted layout")


@pytest.mark.parametrize("file,old,new,message", [
    ("config", "p_vcm = 0.7}", "p_vcm = 0.71}", "corner tt_vcm+0.1 sets p_vcm = 0.71, not operating.vcm +0.1 V = 0.7 V"),
    ("config", "p_vcm = 0.7}", "p_vcm = 0.69}", "corner tt_vcm+0.1 sets p_vcm = 0.69, not operating.vcm +0.1 V = 0.7 V"),
    ("config", "p_vcm = 0.5}", "p_vcm = 0.51}", "corner tt_vcm-0.1 sets p_vcm = 0.51, not operating.vcm -0.1 V = 0.5 V"),
    ("config", "params = {p_vcm = 0.5}", "", "corner tt_vcm-0.1 sets p_vcm = None, not operating.vcm -0.1 V = 0.5 V"),
    ("params", "vcm = 0.6", "vcm = 0.65", "corner tt_vcm-0.1 sets p_vcm = 0.5, not operating.vcm -0.1 V = 0.55 V"),
    ("params", "vcm = 0.6", "", "design/integrator1/params.toml has no operating.vcm"),
    ("config", 'name = "ff_hot_1v08"', 'name = "ff_hot_1v10"', "signoff/integrator1-crossings.toml has no corner ff_hot_1v08"),
])
def test_common_mode_and_corners_must_match(project, file, old, new, message):
    path = project / ("signoff/integrator1-crossings.toml" if file == "config" else "design/integrator1/params.toml")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))

    fails(make_run(project), message)


@pytest.mark.parametrize("name,where,fault", [
    ("loop_gain", "ff_hot_1v08 vdd=1.2", "no loop gain at ff_hot_1v08"),
    ("loop_gain_supply", "ff_hot_1v08", "stretch row loop_gain_supply, measured at 3 of 4 points"),
    ("settling", "tt_vcm+0.1", "no value in values.csv"),
])
def test_point_without_a_figure_is_listed_and_fails(project, capsys, name, where, fault):
    values = {key: value for key, value in VALUES.items() if key != (name, where)}
    spec = {"seconds": 12.0, "items": [{"name": "loop_gain", "status": "fail", "text": "no loop gain at ff_hot_1v08"}],
            "notes": ["stretch row loop_gain_supply, measured at 3 of 4 points"]}
    run = make_run(project, values, checks={"spec": spec})
    out = project / "crossings.md"

    assert crossings.main(["crossings_table.py", str(run), str(out)]) == 1
    assert capsys.readouterr().err == f"crossings: 1 points have no figure: {name} at {where}\n"
    text = out.read_text()
    assert any("| no figure |" in line for line in text.splitlines() if line.startswith(f"| `{name}`"))
    assert text.endswith(f"## Points without a figure\n\n- `{name}` at {where}: {fault}\n")


# WHOLE RUN
def test_whole_run_writes_tables_and_margins(project):
    values = {**VALUES, ("settling", "ss_cold_1v08"): 22.5, ("loop_gain", "ff_hot_1v32 vdd=1.2"): 46.0}

    text, missing = document(project, values, verdict="FAIL")

    assert missing == []
    assert text.startswith("<!-- generated by docs/crossings_table.py")
    assert block(text, "| corner | process | resistors, capacitors | VDD | temperature |")[2:] == [
        "| ss_cold_1v08 | ss | wcs, wcs | 1.08 V | -20 C |",
        "| ss_cold_1v32 | ss | wcs, wcs | 1.32 V | -20 C |",
        "| ff_hot_1v32 | ff | bcs, bcs | 1.32 V | 85 C |",
        "| ff_hot_1v08 | ff | bcs, bcs | 1.08 V | 85 C |",
    ]
    assert "(signoff 1.6c, verdict FAIL, 12 s for the benches)." in text
    assert block(text, "| row | limit | ss, -20 C, 1.08 V | ss, -20 C, 1.32 V | ff, 85 C, 1.32 V | ff, 85 C, 1.08 V |")[1:] == [
        "| --- | --- | --- | --- | --- | --- |",
        "| `settling` | <= 22 ns | 22.5, missed | 11 | 9.5 | 9.7 |",
        "| `settling_step` | 0.285 to 0.315 V | 0.296 | 0.294 | 0.299 | 0.297 |",
        "| `loop_gain` (at 1.2 V) | >= 45 dB | 55 | 56 | 46 | 53 |",
        "| `loop_gain_supply` | none (dB) | 50 | 53 | 48 | 40 |",
        "| `settling_to_zero` (at v_end=0, v_hold=0.3) | <= 22 ns | 16 |  |  |  |",
        "| `settling_to_zero` (at v_end=0, v_hold=-0.3) | <= 22 ns | 17 |  |  |  |",
    ]
    assert "`loop_gain_supply` runs from 40 dB at ff_hot_1v08 to 53 dB at ss_cold_1v32." in text.splitlines()
    assert "Missed: `settling` 22.5 ns at ss_cold_1v08 (<= 22 ns)." in text.splitlines()
    assert ("Within 10% of the limit (of half the band for a two-sided row): "
            "`loop_gain` 46 dB at ff_hot_1v32 vdd=1.2, 1 dB inside >= 45 dB.") in text.splitlines()
    assert block(text, "| row | nearest point | value | inside the limit by |")[2:] == [
        "| `settling` | ss_cold_1v08 | 22.5 ns | -0.5 ns |",
        "| `loop_gain` | ff_hot_1v32 vdd=1.2 | 46 dB | 1 dB |",
        f"| `settling_to_zero` | {FROM_MINUS} | 17 ns | 5 ns |",
        "| `settling_step` | ss_cold_1v32 | 0.294 V | 0.009 V |",
    ]
    assert "operating.vcm (0.6 V)" in text
    assert block(text, "| row | limit | VCM = 0.6 V | VCM = 0.5 V | VCM = 0.7 V |")[2:] == [
        "| `settling` | <= 22 ns | 9 | 8 | 9.9 |",
        "| `settling_step` | 0.285 to 0.315 V | 0.298 | 0.301 | 0.3 |",
    ]
    assert "## Points without a figure" not in text


@pytest.mark.parametrize("first, says", [
    ("# generated by hodac size from cases/column.toml, do not edit", "the tool's sizing of `cases/column.toml`"),
    ("# Hand sizing of the first cut", "a sizing not written by `hodac size`"),
    ("", "a sizing not written by `hodac size`"),
])
def test_the_page_names_the_sizing(tmp_path, first, says):
    path = tmp_path / "params.toml"
    path.write_text(first + "\n[operating]\nvcm = 0.6\n" if first else "")
    assert crossings.sizing_text(path) == says
