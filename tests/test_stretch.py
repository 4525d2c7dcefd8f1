import json
from pathlib import Path

import pytest

from hodac.backend import stretch

ROOT = Path(__file__).resolve().parents[1]
LIMITS = """
[[spec]]
name = "settling"
figure = "settling.settle_ns"
max = 22

[[spec]]
name = "width"
figure = "integrator1.width_um"
max = 40
unit = "um"
stretch = true

[[spec]]
name = "sndr_stretch"
figure = "sndr.sndr_db"
min = 66
unit = "dB"
stretch = true
"""


def project(tmp_path, figures, rows=(), status="open"):
    (tmp_path / "block.limits.toml").write_text(LIMITS)
    configuration = tmp_path / "block.toml"
    configuration.write_text(f'include = "{tmp_path / "block.limits.toml"}"\n')
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"spec": {"status": status}}, "figures": figures}))
    pending = tmp_path / "pending"
    pending.write_text("".join(f"{row}   tool: reason\n" for row in rows))
    return configuration, report, pending


def problems(tmp_path, figures, rows=()):
    return stretch.check(*project(tmp_path, figures, rows))[1]


BOTH = ("hodac:stretch:width", "hodac:stretch:sndr")


# MET AND MISSED
def test_missed_rows_listed_pass(tmp_path):
    assert problems(tmp_path, {"spec.width": 40.01, "spec.sndr_stretch": 65.99}, BOTH) == []


def test_rows_just_inside_their_limits_are_met(tmp_path):
    found = problems(tmp_path, {"spec.width": 40.0, "spec.sndr_stretch": 66.0}, BOTH)
    assert found == [f"{key}: the stretch row is met, so its pending row must go" for key in BOTH]


@pytest.mark.parametrize("figures,missing", [
    ({"spec.width": 40.01, "spec.sndr_stretch": 70.0}, "hodac:stretch:width"),
    ({"spec.width": 30.0, "spec.sndr_stretch": 65.99}, "hodac:stretch:sndr"),
])
def test_missed_row_without_pending_row_fails(tmp_path, figures, missing):
    assert problems(tmp_path, figures) == [f"{missing}: the stretch row is not met and has no pending row"]


def test_unmeasured_row_is_not_met(tmp_path):
    lines, found = stretch.check(*project(tmp_path, {"spec.width": 30.0}, ["hodac:stretch:sndr"]))
    assert found == []
    assert "sndr_stretch: not measured, listed as hodac:stretch:sndr" in lines


def test_binding_row_is_not_a_stretch_row(tmp_path):
    found = problems(tmp_path, {"spec.width": 30.0, "spec.sndr_stretch": 70.0, "spec.settling": 99.0},
                     ["hodac:stretch:settling"])
    assert found == [f"hodac:stretch:settling: names no stretch row of {tmp_path / 'block.toml'}"]


# INPUTS THAT CANNOT BE READ
def test_missing_report_fails(tmp_path):
    configuration, report, pending = project(tmp_path, {})
    report.unlink()
    with pytest.raises(stretch.StretchError, match="signoff has not run"):
        stretch.check(configuration, report, pending)


@pytest.mark.parametrize("text,message", [
    ("{\"checks\": ", "not valid JSON"),
    ("[]", "the spec check did not run"),
    (json.dumps({"checks": {}, "figures": {}}), "the spec check did not run"),
    (json.dumps({"checks": {"spec": {"status": "skipped"}}, "figures": {}}), "the spec check did not run"),
    (json.dumps({"checks": {"spec": {"status": "open"}}}), "no figures"),
    (json.dumps({"checks": {"spec": {"status": "open"}}, "figures": {"spec.width": "81 um"}}), "not a number"),
])
def test_garbled_report_fails(tmp_path, text, message):
    configuration, report, pending = project(tmp_path, {})
    report.write_text(text)
    with pytest.raises(stretch.StretchError, match=message):
        stretch.check(configuration, report, pending)


def test_missing_pending_list_fails(tmp_path):
    configuration, report, pending = project(tmp_path, {})
    pending.unlink()
    with pytest.raises(stretch.StretchError, match="no such file"):
        stretch.check(configuration, report, pending)


def test_stretch_row_without_bound_fails(tmp_path):
    configuration, report, pending = project(tmp_path, {})
    (tmp_path / "block.limits.toml").write_text('[[spec]]\nname = "width"\nstretch = true\n')
    with pytest.raises(stretch.StretchError, match="a min or max"):
        stretch.check(configuration, report, pending)


def test_command_exit_codes(tmp_path, capsys):
    configuration, report, pending = project(tmp_path, {"spec.width": 81.27}, BOTH)
    assert stretch.main([str(configuration), "--report", str(report), "--pending", str(pending)]) == 0
    assert "stretch width: 81.27 um (at most 40), missed, listed as hodac:stretch:width" in capsys.readouterr().out
    pending.write_text("hodac:stretch:sndr   tool: reason\n")
    assert stretch.main([str(configuration), "--report", str(report), "--pending", str(pending)]) == 1
    report.unlink()
    assert stretch.main([str(configuration), "--report", str(report), "--pending", str(pending)]) == 2


# THE PROJECT'S OWN ROWS
def test_project_lists_every_stretch_row_of_its_limits():
    _, rows = stretch.stretch_rows(ROOT / "signoff" / "integrator1.limits.toml")
    listed = stretch.listed_rows(ROOT / "signoff" / "pending")
    assert {stretch.row_key(row["name"]) for row in rows} == {"hodac:stretch:width", "hodac:stretch:sndr"}
    assert not any(listed[key].startswith("tool:") for key in listed)
