import dataclasses
import math

import numpy as np
import pytest

from conftest import ROOT
from hodac import capacitors, modulator
from hodac import case as case_file

COLUMN = ROOT / "cases" / "column.toml"
HRLB = ROOT / "cases" / "hrlb.toml"


@pytest.fixture(scope="module")
def column():
    return case_file.load_case(COLUMN)


@pytest.fixture(scope="module")
def column_point(column):
    return modulator.evaluate(column, "feed-forward", 2, 3, 32)


# THE COLUMN CASE
def test_column_keeps_its_modulator(column_point):
    assert column_point.kept
    assert column_point.overload == pytest.approx(0.958, abs=0.001)


# KT/C BOUND BY HAND
# 8 k T SNR / (OSR (OL Vref)^2) with T = 358.15 K, SNR = 1e6, OSR = 32, Vref = 0.4 V:
# 8 * 1.380649e-23 * 358.15 * 1e6 = 3.95584e-14, and 32 * (0.958 * 0.4)^2 = 4.69895,
# so 8.4185e-15 F at OL = 0.958, and 3.09050e-14 F at OL = 0.5.
@pytest.mark.parametrize("overload,expected", [(0.958, 8.4185e-15), (0.5, 3.0905e-14)])
def test_ktc_bound_by_hand(column, overload, expected):
    assert capacitors.ktc_bound(column, 32, overload) == pytest.approx(expected, rel=1e-4, abs=0)
    assert capacitors.eq10_bound(column, 32, overload) == pytest.approx(expected / 2, rel=1e-4, abs=0)


def test_thermal_noise_by_hand(column):
    # 4 k T / (OSR Cs1) at 358.15 K, OSR 32 and 15 fF: 1.97792e-20 / 4.8e-13
    assert capacitors.thermal_noise(column, 32, 15e-15) == pytest.approx(4.1207e-8, rel=1e-4, abs=0)


def test_prediction_adds_thermal_and_quantisation_noise(column, column_point):
    ntf = modulator.synthesize(2, column_point.hinf)
    amplitude = 0.5
    quantisation_only = capacitors.predicted_snr_db(column, ntf, 3, 32, 1.0, amplitude)
    assert quantisation_only == pytest.approx(modulator.predicted_sqnr_db(ntf, 3, 32, amplitude), abs=1e-6)

    # with Cs1 chosen so that thermal noise equals the quantisation noise, the SNR drops 3.01 dB
    equal = 4 * capacitors.BOLTZMANN * column.temperature_k / (32 * capacitors.quantisation_noise(column, ntf, 3, 32))
    both = capacitors.predicted_snr_db(column, ntf, 3, 32, equal, amplitude)
    assert both == pytest.approx(quantisation_only - 10 * math.log10(2), abs=1e-6)


# MATCHING BOUND BY HAND
# 2 pi^2 SNR K^2 C_A (M^2 - 1) / (9 M^2 OSR^3 OL^2) with SNR = 1e6, K = 1e-8 m,
# C_A = 1.5e-3 F/m^2, M = 7, OSR = 32, OL = 1: 19.7392 * 1e6 * 1.5e-19 * 48 / 14450688
def test_matching_bound_by_hand(column):
    assert capacitors.matching_bound(column, 3, 32, 1.0) == pytest.approx(9.835e-18, rel=1e-3, abs=0)
    assert capacitors.matching_bound(column, 3, 32, 0.5) == pytest.approx(4 * 9.835e-18, rel=1e-3, abs=0)


def test_single_bit_dac_needs_no_matching(column):
    assert capacitors.matching_bound(column, 1, 32, 0.9) == 0.0


# DWA AGAINST A MONTE CARLO
# The bound takes the DWA pointer error as white before its first-order
# shaping. On the codes of a busy loop the pointer moves by about M/2 a
# sample, so most of the error lies near fs/2 and the model reads high.
def dwa_inband_error(codes, bits, osr, sigma, draws, seed):
    levels = modulator.levels(bits)
    counts = np.rint((codes + levels) / 2).astype(int)
    selected = np.zeros((codes.size, levels))
    pointer = 0
    for n, count in enumerate(counts):
        selected[n, (pointer + np.arange(count)) % levels] = 1.0
        pointer = (pointer + count) % levels
    generator = np.random.default_rng(seed)
    positive, negative = (generator.normal(0.0, sigma, (levels, draws)) for _ in range(2))
    element = (positive - positive.mean(axis=0) + negative - negative.mean(axis=0)) / 2
    error = 2.0 / levels * selected @ element
    window = np.hanning(codes.size)
    spectrum = np.fft.rfft(error * window[:, None], axis=0)
    band = codes.size // (2 * osr)
    power = 2 * np.sum(np.abs(spectrum[1:band + 1]) ** 2, axis=0) / (codes.size * np.sum(window**2))
    return float(power.mean())


def test_dwa_model_against_monte_carlo(column_point):
    ntf = modulator.synthesize(2, column_point.hinf)
    coefficients = modulator.loop_coefficients(ntf, "feed-forward")
    samples, warmup = 16384, 256
    phase = 2 * math.pi * 85 / samples * np.arange(samples + warmup)
    tone = column_point.overload / 2 * modulator.levels(3) * np.sin(phase)
    codes = modulator.simulate_loop(tone, coefficients, "feed-forward", 3)[warmup:]
    simulated = dwa_inband_error(codes, 3, 32, 0.01, draws=400, seed=7)
    ratio = simulated / capacitors.dwa_error_power(3, 32, 0.01)
    # measured 0.21; a factor of 2 either way leaves the window
    assert 0.15 <= ratio <= 0.30


# BINDING BOUND
@pytest.mark.parametrize("values,expected", [
    ({"kT/C": 2.0, "matching": 1.0, "minimum": 0.5, "unit minimum": 0.25}, "kT/C"),
    ({"kT/C": 0.5, "matching": 1.0, "minimum": 2.0, "unit minimum": 0.25}, "minimum"),
    ({"kT/C": 1.0, "matching": 2.0, "minimum": 0.5, "unit minimum": 0.25}, "matching"),
    ({"kT/C": 0.5, "matching": 2.0, "minimum": 1.0, "unit minimum": 0.25}, "matching"),
    ({"kT/C": 0.5, "matching": 0.25, "minimum": 1.0, "unit minimum": 2.0}, "unit minimum"),
    ({"kT/C": 0.5, "matching": 0.25, "minimum": 2.0, "unit minimum": 1.0}, "minimum"),
    ({"kT/C": 1.0, "matching": 0.25, "minimum": 0.5, "unit minimum": 2.0}, "unit minimum"),
    ({"kT/C": 2.0, "matching": 0.25, "minimum": 0.5, "unit minimum": 1.0}, "kT/C"),
])
def test_binding_is_the_largest(values, expected):
    assert capacitors.binding_bound(values) == expected


@pytest.mark.parametrize("values,expected", [
    ((1.0, 0.5, 1.0, 1.0), "kT/C"),
    ((0.5, 1.0, 1.0, 1.0), "matching"),
    ((0.5, 0.5, 1.0, 1.0), "minimum"),
])
def test_tie_goes_to_the_first_listed(values, expected):
    assert capacitors.binding_bound(dict(zip(capacitors.BOUNDS, values))) == expected


def femto(value):
    return round(value * 1e15, 9)


# Each crossing is approached from both sides at 0.1 % in the column case at
# (feed-forward, 2, 3, 32), whose kT/C bound is 8.42 fF (M = 7). The bounds
# that are not crossing sit far below. The matching bound goes as the square
# of cap_matching, which is scaled to move it.
def crossed(case, point, pair, x):
    """The case with the second bound of pair at x times the first."""
    thermal = capacitors.ktc_bound(case, point.osr, point.overload)
    if pair == ("kT/C", "minimum"):
        return dataclasses.replace(case, min_capacitor_f=x * thermal, min_unit_f=0.1e-15)
    if pair == ("kT/C", "unit minimum"):
        return dataclasses.replace(case, min_capacitor_f=1e-15, min_unit_f=x * thermal / 7)
    if pair == ("minimum", "unit minimum"):
        return dataclasses.replace(case, min_capacitor_f=20e-15, min_unit_f=x * 20e-15 / 7)
    matching = capacitors.matching_bound(case, point.bits, point.osr, point.overload)
    return dataclasses.replace(case, min_capacitor_f=1e-15, min_unit_f=0.1e-15,
                               cap_matching_m=case.cap_matching_m * math.sqrt(x * thermal / matching))


@pytest.mark.parametrize("pair", [("kT/C", "minimum"), ("kT/C", "unit minimum"), ("minimum", "unit minimum"),
                                  ("kT/C", "matching")],
                         ids=["ktc-minimum", "ktc-unit", "minimum-unit", "ktc-matching"])
@pytest.mark.parametrize("side", [0.999, 1.001])
def test_binding_changes_where_the_bounds_cross(column, column_point, pair, side):
    sizes = capacitors.size(crossed(column, column_point, pair, side), column_point)
    bounds = {"kT/C": sizes.ktc_f, "matching": sizes.matching_f, "minimum": sizes.minimum_f,
              "unit minimum": sizes.unit_minimum_f}
    lower, upper = pair
    others = [value for name, value in bounds.items() if name not in pair]
    assert max(others) < 0.9 * min(bounds[lower], bounds[upper])
    assert 0.998 < bounds[upper] / bounds[lower] < 1.002
    assert sizes.binding == (upper if side > 1 else lower)
    assert femto(sizes.cs1_f) == femto(bounds[sizes.binding])
    assert femto(sizes.unit_f) == femto(bounds[sizes.binding] / 7)


# CS1 AND THE LATER INTEGRATORS
def test_column_is_set_by_the_unit_minimum(column, column_point):
    sizes = capacitors.size(column, column_point)
    assert sizes.binding == "unit minimum"
    assert femto(sizes.minimum_f) == 2.15
    assert femto(sizes.unit_minimum_f) == 15.05
    assert femto(sizes.unit_f) == 2.15
    assert femto(sizes.cs1_f) == 15.05
    assert [femto(value) for value in sizes.later_f] == [2.15]


def test_unit_minimum_binds_cs1_but_not_later_capacitors(column, column_point):
    # 7 units of 3 fF make Cs1 21 fF, while Cs,2 (0.19 fF by equation (18)) stops at the 1 fF whole minimum
    sizes = capacitors.size(dataclasses.replace(column, min_capacitor_f=1e-15, min_unit_f=3e-15), column_point)
    assert sizes.binding == "unit minimum"
    assert femto(sizes.cs1_f) == 21.0
    assert femto(sizes.unit_f) == 3.0
    assert [femto(value) for value in sizes.later_f] == [1.0]


def test_whole_minimum_binds_cs1_and_later_capacitors(column, column_point):
    # a 30 fF whole minimum is above 7 units of 0.5 fF and above kT/C, and holds Cs,2 as well
    sizes = capacitors.size(dataclasses.replace(column, min_capacitor_f=30e-15, min_unit_f=0.5e-15), column_point)
    assert sizes.binding == "minimum"
    assert femto(sizes.cs1_f) == 30.0
    assert femto(sizes.unit_f) == femto(30e-15 / 7)
    assert [femto(value) for value in sizes.later_f] == [30.0]


def test_matching_binds_at_the_largest_mismatch(column, column_point):
    # 10 %um on 100 fF/um2, the largest that a case file takes: 2 pi^2 SNR K^2 C_A (M^2 - 1) / (9 M^2 OSR^3 OL^2)
    # is 19.7392 * 1e6 * 1e-15 * 48 / (14450688 OL^2), 71.5 fF at OL = 0.9575, over 8.4 fF of kT/C and 7 x 2.15 fF
    sizes = capacitors.size(dataclasses.replace(column, cap_matching_m=1e-7, cap_density_f_m2=0.1), column_point)
    expected = 2 * math.pi**2 * 1e6 * 1e-15 * 48 / (9 * 49 * 32**3 * column_point.overload**2) * 1e15
    assert sizes.binding == "matching"
    assert 71.4 < expected < 71.6
    assert sizes.cs1_f * 1e15 == pytest.approx(expected, rel=1e-9, abs=0)
    assert sizes.unit_f * 1e15 == pytest.approx(expected / 7, rel=1e-9, abs=0)


def test_later_capacitor_uses_the_scaled_gain():
    case = case_file.load_case(HRLB)
    point = modulator.evaluate(case, "feedback", 2, 5, 64)
    sizes = capacitors.size(case, point)
    amplitude = modulator.scaling_amplitude(point.overload)
    gain = modulator.integrator_gains(2, 5, point.hinf, "feedback", amplitude, case.swing)[0]
    expected = sizes.cs1_f * math.pi**2 / (3 * 64**2 * gain**2)
    assert expected > case.min_capacitor_f
    assert sizes.later_f == (pytest.approx(expected, abs=0),)


def test_hrlb_is_set_by_kt_over_c():
    case = case_file.load_case(HRLB)
    point = modulator.evaluate(case, "feed-forward", 2, 5, 64)
    sizes = capacitors.size(case, point)
    assert sizes.binding == "kT/C"
    assert sizes.cs1_f == pytest.approx(sizes.ktc_f, abs=0)
    assert sizes.unit_f == pytest.approx(sizes.ktc_f / 31, abs=0)


def test_later_capacitor_by_hand():
    # equation (18) for i = 2: Cs1 pi^2 / (3 OSR^2 a1^2), 15 fF at OSR 32 and a1 = 0.5 gives 0.19277 fF
    assert capacitors.later_capacitors(15e-15, 32, (0.5,), 0.0) == (pytest.approx(1.92766e-16, rel=1e-4, abs=0),)
    assert capacitors.later_capacitors(15e-15, 32, (0.5,), 2e-16) == (pytest.approx(2e-16, abs=0),)


def test_third_integrator_by_hand():
    # i = 3: Cs1 pi^4 / (5 OSR^4 (a1 a2)^2) = 1e-12 * 97.409 / (5 * 65536 * 0.25) = 1.18907e-15
    values = capacitors.later_capacitors(1e-12, 16, (0.5, 1.0), 0.0)
    assert values[1] == pytest.approx(1.18907e-15, rel=1e-4, abs=0)


def test_gains_scale_each_state_to_the_swing():
    ntf = modulator.synthesize(2, 3.5)
    for topology, weight in (("feed-forward", 1.0), ("feedback", modulator.loop_coefficients(ntf, "feedback")[0])):
        peaks = modulator.state_peaks(2, 3, 3.5, topology, 0.9)
        gains = modulator.integrator_gains(2, 3, 3.5, topology, 0.9, 0.3)
        assert gains[0] == pytest.approx(0.3 / peaks[0] * weight)
        assert gains[1] == pytest.approx(peaks[0] / peaks[1])


def test_loop_that_diverges_is_refused():
    # this loop runs away at its OL, and stays within 3 times full scale 0.5 dB lower
    overload = modulator.overload_level(3, 4, 6.0).level
    with pytest.raises(modulator.ModulatorError, match="diverges"):
        modulator.state_peaks(3, 4, 6.0, "feedback", overload)
    assert max(modulator.state_peaks(3, 4, 6.0, "feedback", modulator.scaling_amplitude(overload))) < 3.0


def test_state_that_never_moves_is_refused(monkeypatch):
    monkeypatch.setattr(modulator, "state_peaks", lambda *args: (0.5, 0.0))
    with pytest.raises(modulator.ModulatorError, match="never moves"):
        modulator.integrator_gains(2, 3, 3.5, "feed-forward", 0.9, 0.3)


# BAD INPUT
def test_point_that_step1_drops_is_refused(column):
    point = modulator.evaluate(column, "feed-forward", 2, 1, 32)
    with pytest.raises(capacitors.CapacitorError, match="not kept"):
        capacitors.size(column, point)


def test_garbled_overload_is_refused(column, column_point):
    point = dataclasses.replace(column_point, overload=math.nan)
    with pytest.raises(capacitors.CapacitorError, match="kT/C bound is nan"):
        capacitors.size(column, point)
