import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from hodac import behavioural, modulator
from hodac import case as case_file
from hodac.backend import sndrpost

FS = 20e6
SAMPLES = 4096
TONE_BIN = 9
BAND_BINS = 64
WARMUP = 256
AMPLITUDE = 0.708  # -3 dBFS
RUNS = ROOT / "build" / "tests" / "sndrpost"


# SCALED LOOP
def loop_codes(tones, samples=SAMPLES):
    index = np.arange(samples + WARMUP)
    inputs = sum(share * 7 * np.sin(2 * np.pi * tone_bin * index / samples) for tone_bin, share in tones)
    x1 = x2 = 0.0
    codes = []
    for u in inputs:
        v = modulator.quantise(u + 3.7728 * x1 + 0.4088 * x2, 3)
        codes.append(v)
        x1, x2 = x1 + 0.5 * (u - v), x2 + 4.4797 * x1
    return np.array(codes[WARMUP:])


@pytest.fixture(scope="module")
def clean():
    return loop_codes([(TONE_BIN, AMPLITUDE)])


# RUN FOLDERS
def write_run(folder, codes, log=None, fs=FS):
    folder.mkdir(parents=True, exist_ok=True)
    times = (WARMUP + 0.25 + np.arange(len(codes))) / fs
    (folder / "codes.txt").write_text("".join(f" {t:.8e}  {code:.8e} \n" for t, code in zip(times, codes)))
    if log is None:
        log = [f"record_samples = {len(codes):e}", f"tone_bin = {TONE_BIN:e}", "warmup_periods = 0"]
    (folder / "run.log").write_text("Circuit: sndr bench\n" + "\n".join(log) + "\n")
    return folder


def post(folder, monkeypatch, capsys, *args):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = sndrpost.main(list(args))
    out, err = capsys.readouterr()
    return status, figures(out), err


def figures(text):
    found = {}
    for line in text.splitlines():
        name, sign, value = line.partition(" = ")
        if sign:
            found[name.strip()] = float(value)
    return found


# TONE BIN
@pytest.mark.parametrize("tone_bin, message", [
    (8, "tone bin 8 shares a factor with the 4096-sample record"),
    (11, "tone bin 11 puts harmonic 7 at bin 77, above the 64 band bins at OSR 32"),
    (9, None),
])
def test_bin_rule(tmp_path, monkeypatch, capsys, clean, tone_bin, message):
    folder = write_run(tmp_path, clean, [f"record_samples = {SAMPLES:e}", f"tone_bin = {tone_bin:e}", "warmup_periods = 0"])
    status, found, err = post(folder, monkeypatch, capsys)
    if message is None:
        assert status == 0 and err == ""
        assert found["tone_bin"] == tone_bin
    else:
        assert status == 1 and message in err
        assert found == {}


# BAD INPUTS
def garble(line):
    def change(folder):
        lines = (folder / "codes.txt").read_text().splitlines()
        lines[99] = line
        (folder / "codes.txt").write_text("\n".join(lines) + "\n")
    return change


def drop_last(folder):
    lines = (folder / "codes.txt").read_text().splitlines(keepends=True)
    (folder / "codes.txt").write_text("".join(lines[:-1]))


def append(line):
    def change(folder):
        with (folder / "codes.txt").open("a") as codes:
            codes.write(line + "\n")
    return change


def rewrite(name, text):
    return lambda folder: (folder / name).write_text(text)


BAD = {
    "no_codes": (lambda folder: (folder / "codes.txt").unlink(), "codes.txt: file not found"),
    "no_log": (lambda folder: (folder / "run.log").unlink(), "run.log: file not found"),
    "short": (drop_last, "4095 codes, but run.log gives warmup_periods = 0 and record_samples = 4096"),
    "long": (append(f" {4352.25 / FS:.8e}  1.0"), "4097 codes, but run.log gives warmup_periods = 0 and record_samples = 4096"),
    "garbled": (garble(" 1.28e-05  x3"), "codes.txt:100: expected two numbers (time, code), got '1.28e-05  x3'"),
    "one_column": (garble(" 1.28e-05"), "codes.txt:100: expected two numbers"),
    "code_0": (garble(f" {355.25 / FS:.8e}  0.0"), "code 0.0 at sample 99 is not a level of the 3-bit quantiser"),
    "code_9": (garble(f" {355.25 / FS:.8e}  9.0"), "code 9.0 at sample 99 is not a level"),
    "code_off_level": (garble(f" {355.25 / FS:.8e}  5.000002"), "code 5.000002 at sample 99 is not a level"),
    "no_tone_bin": (rewrite("run.log", "record_samples = 4.096000e+03\nwarmup_periods = 0\n"), "no line 'tone_bin = N'"),
    "no_record_samples": (rewrite("run.log", "tone_bin = 9\nwarmup_periods = 0\n"), "no line 'record_samples = N'"),
    "two_lengths": (rewrite("run.log", "record_samples = 4.096000e+03\ntone_bin = 9\nrecord_samples = 4000\nwarmup_periods = 0\n"),
                    "run.log:3: record_samples = 4000, but an earlier line gives 4096"),
    "fractional_bin": (rewrite("run.log", "record_samples = 4096\ntone_bin = 9.500000e+00\nwarmup_periods = 0\n"),
                       "tone_bin = 9.500000e+00 is not a whole number of at least 1"),
    "no_warmup": (rewrite("run.log", "record_samples = 4096\ntone_bin = 9\n"), "no line 'warmup_periods = N'"),
    "warmup_not_in_codes": (rewrite("run.log", "record_samples = 4096\ntone_bin = 9\nwarmup_periods = 1\n"),
                            "4096 codes, but run.log gives warmup_periods = 1 and record_samples = 4096"),
    "garbled_setting": (rewrite("run.log", "record_samples = 4096\ntone_bin = nine\nwarmup_periods = 0\n"),
                        "run.log:2: tone_bin is not a number: 'nine'"),
}


@pytest.mark.parametrize("case", BAD)
def test_bad_input_fails(tmp_path, monkeypatch, capsys, clean, case):
    change, message = BAD[case]
    folder = write_run(tmp_path, clean)
    change(folder)
    status, found, err = post(folder, monkeypatch, capsys)
    assert status == 1 and message in err
    assert err.count("\n") == 1
    assert found == {}


def test_clock_rate_checked(tmp_path, monkeypatch, capsys, clean):
    status, found, err = post(write_run(tmp_path, clean), monkeypatch, capsys, "--fs", "10e6")
    assert status == 1
    assert "time step 5e-08 s before code 2, expected one clock period of 1e-07 s" in err


def test_no_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sndrpost.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_repeated_setting_and_level_tolerance(tmp_path, monkeypatch, capsys, clean):
    # The post step's own tone_bin line lands in run.log after the deck's.
    codes = clean.copy()
    codes[99] += 5e-7
    log = [f"record_samples = {SAMPLES:e}", f"tone_bin = {TONE_BIN:e}", "warmup_periods = 0", "sndr_db = 79.1641",
           f"tone_bin = {TONE_BIN}"]
    status, found, err = post(write_run(tmp_path, codes, log), monkeypatch, capsys)
    assert status == 0 and err == ""
    assert found["tone_bin"] == TONE_BIN


# SECOND COMPUTATION
def rectangular_sndr_db(codes, tone_bin, band_bins):
    power = np.abs(np.fft.rfft(codes)) ** 2
    in_band = power[1:band_bins + 1]
    return 10 * math.log10(power[tone_bin] / (in_band.sum() - power[tone_bin]))


@pytest.fixture(scope="module")
def command_figures(clean, tmp_path_factory):
    folder = write_run(tmp_path_factory.mktemp("loop"), clean)
    completed = subprocess.run([sys.executable, "-m", "hodac.backend.sndrpost", "--osr", "32", "--fs", "20e6"],
                               cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(folder)},
                               capture_output=True, text=True, timeout=60)
    assert completed.returncode == 0, completed.stderr
    return figures(completed.stdout)


def test_loop_sndr(clean, command_figures, monkeypatch):
    assert set(command_figures) == {"sndr_db", "snr_db", "tone_bin"}
    assert command_figures["tone_bin"] == TONE_BIN

    # band_sqnr_db reads the tone of the overload search, so it is pointed at this record.
    monkeypatch.setattr(modulator, "SEARCH_TONE_BIN", TONE_BIN)
    monkeypatch.setattr(modulator, "SEARCH_SAMPLES", SAMPLES)
    assert abs(command_figures["sndr_db"] - modulator.band_sqnr_db(clean, 32)) <= 1.0
    assert abs(command_figures["sndr_db"] - rectangular_sndr_db(clean, TONE_BIN, BAND_BINS)) <= 1.0


@pytest.fixture(scope="module")
def gate_deck():
    case = case_file.load_case(ROOT / "cases" / "column.toml")
    point = behavioural.GatePoint("feed-forward", 2, 3, 32, case.hinf[(2, 3)], AMPLITUDE, "ff_n2_b3_osr32_minus_3db")
    folder = RUNS / point.label
    result = behavioural.simulate_point(point, folder)
    return point, folder, result


def test_loop_sndr_matches_gate_deck(command_figures, gate_deck):
    point, folder, result = gate_deck
    assert abs(command_figures["sndr_db"] - result.sndr_db) <= 1.0


def test_reads_the_gate_deck_codes(gate_deck, monkeypatch, capsys):
    # The gate record is 16384 codes with the tone in bin 85, so only harmonics up to the third fall in band.
    point, folder, result = gate_deck
    (folder / "run.log").write_text(f"record_samples = {point.samples:e}\ntone_bin = {point.tone_bin:e}\n"
                                    "warmup_periods = 0\n")
    status, found, err = post(folder, monkeypatch, capsys, "--fs", str(1 / behavioural.PERIOD), "--harmonics", "3")
    assert status == 0, err
    assert found["sndr_db"] == pytest.approx(result.sndr_db, abs=1e-4)
    assert found["snr_db"] == pytest.approx(result.snr_db, abs=1e-4)


# SENSE AND SECOND TONE
def test_negated_codes_read_the_same(tmp_path, monkeypatch, capsys, clean):
    _, upright, _ = post(write_run(tmp_path / "upright", clean), monkeypatch, capsys)
    _, negated, _ = post(write_run(tmp_path / "negated", -clean), monkeypatch, capsys)
    assert negated == upright


def test_second_tone_reads_lower(tmp_path, monkeypatch, capsys, clean):
    _, single, _ = post(write_run(tmp_path / "single", clean), monkeypatch, capsys)
    codes = loop_codes([(TONE_BIN, AMPLITUDE), (21, 0.01)])
    status, double, err = post(write_run(tmp_path / "double", codes), monkeypatch, capsys)
    assert status == 0, err
    assert double["sndr_db"] < 60 < single["sndr_db"]
    assert double["sndr_db"] < single["sndr_db"] - 20


def test_warmup_codes_are_dropped(tmp_path, monkeypatch, capsys, clean):
    # 128 codes of another tone ahead of the record must not reach the spectrum
    warmup = np.full(128, 7.0)
    whole = np.concatenate([warmup, clean])
    folder = write_run(tmp_path, whole, [f"record_samples = {SAMPLES:e}", f"tone_bin = {TONE_BIN:e}",
                                         "warmup_periods = 1.280000e+02"])
    status, found, err = post(folder, monkeypatch, capsys)
    assert status == 0, err
    reference = write_run(tmp_path / "reference", clean)
    status, expected, err = post(reference, monkeypatch, capsys)
    assert found["sndr_db"] == expected["sndr_db"]
