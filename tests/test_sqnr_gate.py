import dataclasses
import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from conftest import GATE_RESULTS, ROOT
from hodac import behavioural, modulator, spectrum
from hodac import case as case_file
from hodac.spice import SpiceError, run_ngspice

RUNS = ROOT / "build" / "tests" / "sqnr_gate"

# GATE POINTS
# Each (topology, N, B, OSR) runs with its tone at OL and 6 dB below it.
COMBINATIONS = [
    ("feed-forward", 2, 3, 32),
    ("feedback", 2, 1, 64),
    ("feedback", 3, 2, 32),
    ("feedback", 2, 5, 64),
]
LEVELS = {"at_ol": 1.0, "ol_minus_6db": 0.5}


def point_id(topology, order, bits, osr, level):
    prefix = "ff" if topology == "feed-forward" else "fb"
    return f"{prefix}_n{order}_b{bits}_osr{osr}_{level}"


def gate_points():
    case = case_file.load_case(ROOT / "cases" / "hrlb.toml")
    points = {}
    for topology, order, bits, osr in COMBINATIONS:
        hinf = case.hinf[(order, bits)]
        overload = modulator.overload_level(order, bits, hinf).level
        for level, scale in LEVELS.items():
            label = point_id(topology, order, bits, osr, level)
            points[label] = behavioural.GatePoint(topology, order, bits, osr, hinf, overload * scale, label)
    return points


IDS = [point_id(*combination, level) for combination in COMBINATIONS for level in LEVELS]


@pytest.fixture(scope="module")
def gate_results(request):
    points = gate_points()
    workers = max(1, min(len(points), os.cpu_count() or 1))
    with ThreadPoolExecutor(workers) as pool:
        futures = {label: pool.submit(behavioural.run_point, point, RUNS / label) for label, point in points.items()}
    results = {label: future.result() for label, future in futures.items()}
    summary = request.config.stash[GATE_RESULTS]
    for label, result in results.items():
        summary.append(
            f"sqnr {label}: amplitude {20 * math.log10(result.point.amplitude):+.2f} dBFS, "
            f"simulated {result.simulated_db:.2f} dB, predicted {result.predicted_db:.2f} dB, "
            f"error {result.error_db:+.2f} dB")
    return results


@pytest.mark.parametrize("label", IDS)
def test_sqnr_gate(gate_results, label):
    behavioural.judge(gate_results[label])


def test_gate_catches_3db(gate_results):
    result = gate_results["ff_n2_b3_osr32_ol_minus_6db"]
    behavioural.judge(result)
    for offset in (3.0, -3.0):
        shifted = dataclasses.replace(result, predicted_db=result.predicted_db + offset)
        with pytest.raises(behavioural.GateMiss):
            behavioural.judge(shifted)


# SECOND SIMULATION
# The difference equations of the same loop, with the input sampled at another
# phase, must read within the gate tolerance of the deck. Where the formula
# misses, this places the miss on the formula and not on the deck.
@pytest.mark.parametrize("label", [label for label in IDS if label.endswith("ol_minus_6db")])
def test_deck_agrees_with_the_difference_equations(gate_results, label):
    point = gate_results[label].point
    ntf = modulator.synthesize(point.order, point.hinf)
    coefficients = modulator.loop_coefficients(ntf, point.topology)
    phase = 2 * math.pi * point.tone_bin / point.samples * np.arange(point.samples + behavioural.WARMUP)
    tone = point.amplitude * modulator.levels(point.bits) * np.sin(phase)
    codes = modulator.simulate_loop(tone, coefficients, point.topology, point.bits)[behavioural.WARMUP:]
    loop = spectrum.analyse(codes, 1.0, point.tone_bin / point.samples, 1 / (2 * point.osr), window="hann")
    assert loop.sndr_db == pytest.approx(gate_results[label].simulated_db, abs=behavioural.TOLERANCE_DB)


# JUDGE LIMITS
def synthetic(error_db, band_bins=256):
    point = behavioural.GatePoint("feedback", 2, 3, 32, 3.5, 0.5, "synthetic")
    return behavioural.GateResult(point, 80.0 + error_db, 80.0, band_bins)


@pytest.mark.parametrize("error_db", [1.49, -1.49])
def test_judge_passes_inside_tolerance(error_db):
    behavioural.judge(synthetic(error_db))


@pytest.mark.parametrize("error_db", [1.51, -1.51, math.nan])
def test_judge_fails_outside_tolerance(error_db):
    with pytest.raises(behavioural.GateMiss):
        behavioural.judge(synthetic(error_db))


def test_judge_needs_256_bins():
    behavioural.judge(synthetic(0.0, band_bins=256))
    with pytest.raises(behavioural.GateMiss, match="255 in-band bins"):
        behavioural.judge(synthetic(0.0, band_bins=255))


# DECK AGAINST THE DIFFERENCE EQUATIONS
@pytest.mark.parametrize("topology,order,bits,hinf", [
    ("feed-forward", 2, 3, 3.5),
    ("feedback", 3, 2, 2.0),
    ("feedback", 2, 1, 1.5),
])
def test_deck_follows_the_loop(tmp_path, topology, order, bits, hinf):
    ntf = modulator.synthesize(order, hinf)
    coefficients = modulator.loop_coefficients(ntf, topology)
    level = 0.37 * modulator.levels(bits)
    behavioural.write_deck(tmp_path / "dc.sp", coefficients, topology, bits, 64, 0, f"dc {level!r}", "dc input")
    run_ngspice(tmp_path, "dc.sp")
    codes = behavioural.read_codes(tmp_path / "codes.txt", 64, bits)
    # the input hold starts empty, so the first sample sees zero
    expected = modulator.simulate_loop([0.0] + [level] * 63, coefficients, topology, bits)
    assert np.array_equal(codes, expected)


# BROKEN RUNS
def test_broken_deck_fails(tmp_path):
    (tmp_path / "bad.sp").write_text("* broken\nr1 a 0 1k\n.control\ntran 1n 10n\nlet x = v(nosuch)\n.endc\n.end\n")
    with pytest.raises(SpiceError):
        run_ngspice(tmp_path, "bad.sp")


def test_missing_codes_fail(tmp_path):
    with pytest.raises(spectrum.SpectrumError, match="not found"):
        behavioural.read_codes(tmp_path / "codes.txt", 64, 3)


def test_short_codes_fail(tmp_path):
    (tmp_path / "codes.txt").write_text("".join(f"{k} 1\n" for k in range(63)))
    with pytest.raises(spectrum.SpectrumError, match="63 codes, expected 64"):
        behavioural.read_codes(tmp_path / "codes.txt", 64, 3)


@pytest.mark.parametrize("bad", ["2", "9", "1.5", "abc"])
def test_codes_off_the_levels_fail(tmp_path, bad):
    lines = [f"{k} 1" for k in range(64)]
    lines[10] = f"10 {bad}"
    (tmp_path / "codes.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(spectrum.SpectrumError):
        behavioural.read_codes(tmp_path / "codes.txt", 64, 3)


# SIMULATED SQNR OF STEP 1
# The deck runs the record of the overload search (bin 43 of 16384 after 512
# samples of warm-up) at OL and is read in the band of the point's own OSR, as
# Step 1 reads simulateDSM. The gate's own record moves the figure at OL by
# several dB, because the loop sits on its overload cliff there. simulateDSM
# runs the NTF in its own feed-forward form, so a feedback point carries the
# figure of its feed-forward twin, and the feedback point below is a listed miss.
STEP1_POINTS = {
    "ff_n2_b3_osr32": ("feed-forward", 2, 3, 32),
    "fb_n3_b5_osr32": ("feedback", 3, 5, 32),
}


@pytest.mark.parametrize("name", list(STEP1_POINTS))
def test_step1_simulated_sqnr_against_the_deck(request, name):
    case = case_file.load_case(ROOT / "cases" / "hrlb.toml")
    topology, order, bits, osr = STEP1_POINTS[name]
    point = modulator.evaluate(case, topology, order, bits, osr)
    ntf = modulator.synthesize(order, point.hinf)
    frequency = modulator.SEARCH_TONE_BIN / (modulator.SEARCH_SAMPLES * behavioural.PERIOD)
    source = f"sin(0 {point.overload * modulator.levels(bits)!r} {frequency!r})"
    folder = RUNS / f"step1_{name}_at_ol"
    folder.mkdir(parents=True, exist_ok=True)
    behavioural.write_deck(folder / "modulator.sp", modulator.loop_coefficients(ntf, topology), topology, bits,
                           modulator.SEARCH_SAMPLES, modulator.SEARCH_WARMUP, source,
                           f"ideal {topology} modulator N={order} B={bits} on the Step 1 search record at OL")
    run_ngspice(folder, "modulator.sp")
    codes = behavioural.read_codes(folder / "codes.txt", modulator.SEARCH_SAMPLES, bits)
    deck = spectrum.analyse(codes, 1 / behavioural.PERIOD, frequency, 1 / (2 * osr * behavioural.PERIOD),
                            window="hann", check_tone=False).sndr_db
    request.config.stash[GATE_RESULTS].append(
        f"step 1 {name} at OL: simulateDSM {point.simulated_db:.2f} dB, deck {deck:.2f} dB, "
        f"formula {point.sqnr_db:.2f} dB")
    assert deck == pytest.approx(point.simulated_db, abs=1.0)
