import contextlib
import csv
import io
import itertools
import math
from pathlib import Path

import pytest

from hodac import cli
from hodac.case import load_case

SWEEP_CASE = Path(__file__).resolve().parent / "cases" / "sweep.toml"
KEPT_COLUMNS = ["topology", "order", "bits", "osr", "hinf", "overload", "overload_bound",
                "sqnr_db", "eq12_db", "margin_db"]
SWEEP_COLUMNS = KEPT_COLUMNS + ["kept", "reason"]
STEP2_COLUMNS = KEPT_COLUMNS + ["ktc_ff", "eq10_ff", "matching_ff", "minimum_ff", "binding", "unit_ff",
                                "cs1_ff", "later_ff"]


def optimise(case, out, *extra):
    return cli.main(["optimise", str(case), "--out", str(out), *extra])


def edited_case(folder, old, new):
    text = SWEEP_CASE.read_text()
    assert old in text
    path = folder / "edited.toml"
    path.write_text(text.replace(old, new))
    return path


def read_rows(path):
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader)
        return header, [dict(zip(header, row)) for row in reader]


@pytest.fixture(scope="module")
def good_run(tmp_path_factory):
    # The sweep simulates every modulator, so it runs once for the module.
    out = tmp_path_factory.mktemp("good") / "out"
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        code = optimise(SWEEP_CASE, out, "--step", "2")
    return code, out, stdout.getvalue(), stderr.getvalue()


# GOOD CASE

def test_good_case_writes_every_file(good_run):
    code, out, _, stderr = good_run
    assert code == 0, stderr
    assert sorted(path.name for path in out.iterdir()) == ["step1.csv", "step1_sweep.csv", "step2.csv"]
    assert read_rows(out / "step1.csv")[0] == KEPT_COLUMNS
    assert read_rows(out / "step1_sweep.csv")[0] == SWEEP_COLUMNS
    assert read_rows(out / "step2.csv")[0] == STEP2_COLUMNS


def test_step2_sizes_every_kept_row(good_run):
    _, out, stdout, _ = good_run
    case = load_case(SWEEP_CASE)
    _, kept = read_rows(out / "step1.csv")
    _, sized = read_rows(out / "step2.csv")
    assert [{name: row[name] for name in KEPT_COLUMNS} for row in sized] == kept
    for row in sized:
        bounds = {"kT/C": float(row["ktc_ff"]), "matching": float(row["matching_ff"]),
                  "minimum": float(row["minimum_ff"])}
        assert bounds[row["binding"]] == max(bounds.values()), row
        assert float(row["eq10_ff"]) == pytest.approx(bounds["kT/C"] / 2, rel=1e-5)
        levels = 2 ** int(row["bits"]) - 1
        assert float(row["cs1_ff"]) == pytest.approx(levels * float(row["unit_ff"]), rel=1e-5)
        assert float(row["unit_ff"]) >= case.min_capacitor_f * 1e15 * (1 - 1e-9)
        assert len(row["later_ff"].split("/")) == int(row["order"]) - 1
    assert "binding" in stdout and "Cs1 (fF)" in stdout


def test_kept_rows_clear_the_cut(good_run):
    _, out, _, _ = good_run
    case = load_case(SWEEP_CASE)
    _, kept = read_rows(out / "step1.csv")
    assert kept
    for row in kept:
        assert float(row["sqnr_db"]) >= case.sndr_db + 10.0, row


def test_sweep_file_holds_every_combination(good_run):
    _, out, _, _ = good_run
    case = load_case(SWEEP_CASE)
    _, rows = read_rows(out / "step1_sweep.csv")
    _, kept = read_rows(out / "step1.csv")

    combinations = [(row["topology"], int(row["order"]), int(row["bits"]), int(row["osr"])) for row in rows]
    expected = itertools.product(case.topologies, case.orders, case.bits, case.osrs)
    assert len(rows) == 16
    assert sorted(combinations) == sorted(expected)
    assert [row for row in rows if row["kept"] == "True"] == [
        {**row, "kept": "True", "reason": ""} for row in kept]

    for row in rows:
        if row["topology"] == "feed-forward" and int(row["bits"]) < int(row["order"]):
            assert row["kept"] == "False"
            assert row["reason"] == "feed-forward needs B >= N"


def test_good_case_prints_kept_count(good_run):
    _, out, stdout, _ = good_run
    _, kept = read_rows(out / "step1.csv")
    assert f"keeps {len(kept)} of 16 combinations" in stdout
    assert "SQNR at OL (dB)" in stdout


# BAD CASES

def test_missing_case_writes_nothing(tmp_path, capsys):
    case = tmp_path / "absent.toml"
    out = tmp_path / "out"

    assert optimise(case, out) == 2
    stderr = capsys.readouterr().err
    assert stderr.startswith("hodac:")
    assert str(case) in stderr
    assert not out.exists()


def test_invalid_toml_writes_nothing(tmp_path, capsys):
    case = edited_case(tmp_path, "osr = [32, 64]", "osr = [32, 64")
    out = tmp_path / "out"

    assert optimise(case, out) == 2
    stderr = capsys.readouterr().err
    assert stderr.startswith(f"hodac: {case}: invalid TOML")
    assert not out.exists()


def test_wrong_unit_names_key(tmp_path, capsys):
    case = edited_case(tmp_path, '"312.5 kHz"', '"312.5 kV"')
    out = tmp_path / "out"

    assert optimise(case, out) == 2
    stderr = capsys.readouterr().err
    assert stderr.startswith("hodac:")
    assert "spec.bandwidth" in stderr and "312.5 kV" in stderr
    assert not out.exists()


def test_impossible_target_names_best(good_run, tmp_path, capsys):
    case = edited_case(tmp_path, 'sndr = "60 dB"', 'sndr = "200 dB"')
    out = tmp_path / "out"

    assert optimise(case, out) == 2
    stderr = capsys.readouterr().err
    assert stderr.startswith("hodac:")
    assert "no (topology, N, B, OSR) reaches SQNR 210.0 dB" in stderr

    # The SQNR does not depend on the target, so the best row of the good run applies.
    _, rows = read_rows(good_run[1] / "step1_sweep.csv")
    best = max((row for row in rows if not math.isnan(float(row["sqnr_db"]))),
               key=lambda row: float(row["sqnr_db"]))
    assert (f"the best is {best['topology']} N={best['order']} B={best['bits']} "
            f"OSR={best['osr']} at {float(best['sqnr_db']):.1f} dB") in stderr
    assert not out.exists()


def test_unbuilt_step_writes_nothing(tmp_path, capsys):
    out = tmp_path / "out"

    assert optimise(SWEEP_CASE, out, "--step", "3") == 2
    captured = capsys.readouterr()
    assert captured.err.startswith("hodac: Step 3 is not built yet")
    assert captured.out == ""
    assert not out.exists()


@pytest.mark.parametrize("old,new,key", [
    ('cap_density = "1.5 fF/um2"', 'cap_density = "1.5 fF"', "spec.cap_density"),
    ('cap_matching = "1 %um"', 'cap_matching = "-1 %um"', "spec.cap_matching"),
    ('min_capacitor = "50 fF"', 'min_capacitor = "50 fV"', "spec.min_capacitor"),
    ('temperature = "300 K"', 'temperature = "0 K"', "spec.temperature"),
])
def test_step2_bad_case_names_key_and_writes_nothing(tmp_path, capsys, old, new, key):
    case = edited_case(tmp_path, old, new)
    out = tmp_path / "out"

    assert optimise(case, out, "--step", "2") == 2
    stderr = capsys.readouterr().err
    assert stderr.startswith("hodac:") and key in stderr
    assert not out.exists()


# EXISTING OUTPUT

def test_failed_run_keeps_older_output(tmp_path, capsys):
    out = tmp_path / "out"
    out.mkdir()
    older = "topology,order\nfeedback,2\n"
    (out / "step1.csv").write_text(older)
    case = edited_case(tmp_path, '"312.5 kHz"', '"312.5 kV"')

    assert optimise(case, out) == 2
    assert "spec.bandwidth" in capsys.readouterr().err
    assert (out / "step1.csv").read_text() == older
    assert [path.name for path in out.iterdir()] == ["step1.csv"]
