import dataclasses
import math

import numpy as np
import pytest

from hodac import case as case_file
from hodac import modulator

DIFFERENTIATOR_1 = ((1.0 + 0j,), (0j,), 1.0)
DIFFERENTIATOR_2 = ((1.0 + 0j, 1.0 + 0j), (0j, 0j), 1.0)


# QUANTISATION NOISE AGAINST HAND CALCULATION
def test_noise_gain_first_order_differentiator():
    # |1 - exp(-jw)|^2 = 2 - 2 cos w, so the integral to W is 2 (W - sin W)
    width = math.pi / 32
    expected = 2.0 * (width - math.sin(width)) / math.pi
    assert modulator.inband_noise_gain(DIFFERENTIATOR_1, 32) == pytest.approx(expected, rel=1e-9, abs=0)


def test_noise_gain_second_order_differentiator():
    # 16 sin^4(w/2) = 6 - 8 cos w + 2 cos 2w
    width = math.pi / 64
    expected = (6.0 * width - 8.0 * math.sin(width) + math.sin(2.0 * width)) / math.pi
    assert modulator.inband_noise_gain(DIFFERENTIATOR_2, 64) == pytest.approx(expected, rel=1e-8, abs=0)


def test_predicted_sqnr_by_hand():
    # N = 2, B = 3, OSR = 64, full-scale tone: signal 49/2, noise (4/12) times the gain above
    width = math.pi / 64
    gain = (6.0 * width - 8.0 * math.sin(width) + math.sin(2.0 * width)) / math.pi
    expected = 10.0 * math.log10((49.0 / 2.0) / (gain / 3.0))
    assert modulator.predicted_sqnr_db(DIFFERENTIATOR_2, 3, 64, 1.0) == pytest.approx(expected, abs=1e-6)
    assert modulator.predicted_sqnr_db(DIFFERENTIATOR_2, 3, 64, 0.5) == pytest.approx(expected - 6.0206, abs=1e-3)


def test_eq12_by_hand():
    # 1.5 * 5 * 32^5 * 49 / pi^4 = 1.2660e8
    assert modulator.eq12_sqnr_db(2, 3, 32) == pytest.approx(81.024, abs=0.01)


def test_eq12_agrees_with_integral_for_the_differentiator():
    for order, ntf in ((1, DIFFERENTIATOR_1), (2, DIFFERENTIATOR_2)):
        integral = modulator.predicted_sqnr_db(ntf, 4, 128, 1.0)
        assert integral == pytest.approx(modulator.eq12_sqnr_db(order, 4, 128), abs=0.01)


# OVERLOAD BOUND
def test_overload_bound_by_hand():
    # |h|1 is 2 for the first-order and 4 for the second-order differentiator
    assert modulator.overload_bound(DIFFERENTIATOR_1, 1) == pytest.approx(1.0)
    assert modulator.overload_bound(DIFFERENTIATOR_2, 3) == pytest.approx(5.0 / 7.0)


# OVERLOAD SEARCH
def curve_from(points):
    levels_db, values = zip(*points)

    def sqnr_at(amplitude):
        return float(np.interp(20.0 * math.log10(amplitude), levels_db, values))

    return sqnr_at


def test_overload_on_a_cliff():
    sqnr_at = curve_from([(-30, 50), (-2, 78), (-1, 78), (0, 18), (2, 0)])
    level, peak, peak_level = modulator.find_overload(sqnr_at)
    # 72 dB, six below the peak, is reached a tenth of the way from -1 to 0 dBFS
    assert 20.0 * math.log10(level) == pytest.approx(-0.9, abs=0.02)
    assert peak == pytest.approx(78.0)


def test_overload_on_a_slope():
    # 1 dB a dB up to 76 dB at -4 dBFS, then down 20 dB a dB: 70 dB at -3.7 dBFS
    sqnr_at = curve_from([(-40, 40), (-4, 76), (2, -44)])
    level, peak, peak_level = modulator.find_overload(sqnr_at)
    assert peak == pytest.approx(76.0)
    assert peak_level == pytest.approx(10.0 ** (-4.0 / 20.0))

    # The result is at or below the crossing, within the last bracket. -3.7 dBFS lies in
    # the upper half of the bracket left after seven halvings, so the eighth must count.
    step = modulator.SEARCH_GRID_DB[1] - modulator.SEARCH_GRID_DB[0]
    bracket = step / 2**modulator.SEARCH_BISECTIONS
    assert 0.0 <= -3.7 - 20.0 * math.log10(level) <= bracket


def test_overload_after_the_higher_of_two_peaks():
    early_high = curve_from([(-30, 50), (-10, 80), (-8, 70), (-3, 78), (0, 10), (2, 0)])
    late_high = curve_from([(-30, 50), (-10, 78), (-8, 70), (-3, 80), (0, 10), (2, 0)])
    early, early_peak, _ = modulator.find_overload(early_high)
    late, late_peak, _ = modulator.find_overload(late_high)
    assert early_peak == pytest.approx(80.0) and late_peak == pytest.approx(80.0)
    assert -10.0 < 20.0 * math.log10(early) < -8.0
    assert -3.0 < 20.0 * math.log10(late) < 0.0


def test_overload_that_never_falls_fails():
    with pytest.raises(modulator.ModulatorError, match="does not fall"):
        modulator.find_overload(curve_from([(-30, 50), (2, 90)]))


def test_overload_with_nan_fails():
    with pytest.raises(modulator.ModulatorError, match="not a number"):
        modulator.find_overload(lambda amplitude: math.nan)


# LOOP COEFFICIENTS
@pytest.mark.parametrize("topology", modulator.TOPOLOGIES)
@pytest.mark.parametrize("order,hinf", [(2, 1.5), (3, 2.0), (4, 3.0)])
def test_loop_realises_the_ntf(topology, order, hinf):
    ntf = modulator.synthesize(order, hinf)
    coefficients = modulator.loop_coefficients(ntf, topology)
    impulse = np.zeros(64)
    impulse[0] = 1.0

    def linear(y, n):
        return y + impulse[n]

    response = modulator.simulate_loop(np.zeros(64), coefficients, topology, 3, quantiser=linear)
    assert response == pytest.approx(modulator.impulse_response(ntf, 64), abs=1e-9)


@pytest.mark.parametrize("topology", modulator.TOPOLOGIES)
def test_signal_transfer_has_unit_dc_gain(topology):
    ntf = modulator.synthesize(3, 2.0)
    coefficients = modulator.loop_coefficients(ntf, topology)
    response = modulator.simulate_loop(np.r_[1.0, np.zeros(255)], coefficients, topology, 3,
                                       quantiser=lambda y, n: y)
    assert response.sum() == pytest.approx(1.0, abs=1e-9)
    if topology == "feed-forward":
        assert response[0] == pytest.approx(1.0)


def test_feed_forward_loop_matches_pydsm():
    from pydsm.delsig import simulateDSM

    ntf = modulator.synthesize(2, 3.5)
    coefficients = modulator.loop_coefficients(ntf, "feed-forward")
    tone = 0.5 * 7 * np.sin(2 * math.pi * 13 / 1024 * np.arange(1024))
    expected = simulateDSM(tone, (np.array(ntf[0]), np.array(ntf[1]), ntf[2]), 8)[0]
    assert np.array_equal(modulator.simulate_loop(tone, coefficients, "feed-forward", 3), expected)


def test_coefficients_need_zeros_at_dc():
    with pytest.raises(modulator.ModulatorError, match="z = 1"):
        modulator.loop_coefficients(((0.9 + 0j, 0.9 + 0j), (0j, 0j), 1.0), "feedback")


def test_norm_outside_range_fails():
    with pytest.raises(modulator.ModulatorError, match="infinity norm"):
        modulator.synthesize(2, 4.0)


# SWEEP AND CUT
@pytest.fixture(scope="module")
def small_case():
    return case_file.load_case("tests/cases/sweep.toml")


def test_cut_on_each_side(small_case):
    point = modulator.evaluate(small_case, "feedback", 2, 3, 32)
    target = point.sqnr_db - modulator.CUT_MARGIN_DB
    just_met = dataclasses.replace(small_case, sndr_db=target - 0.01)
    just_missed = dataclasses.replace(small_case, sndr_db=target + 0.01)
    assert modulator.evaluate(just_met, "feedback", 2, 3, 32).kept
    missed = modulator.evaluate(just_missed, "feedback", 2, 3, 32)
    assert not missed.kept and "below" in missed.reason


def test_feed_forward_needs_as_many_bits_as_order(small_case):
    points = {(p.topology, p.order, p.bits, p.osr): p for p in modulator.sweep(small_case)}
    assert not points[("feed-forward", 3, 2, 64)].kept
    assert points[("feed-forward", 3, 2, 64)].reason == "feed-forward needs B >= N"
    assert points[("feedback", 3, 2, 64)].kept
    assert points[("feed-forward", 2, 3, 64)].kept


def test_sqnr_grows_with_osr(small_case):
    low = modulator.evaluate(small_case, "feedback", 2, 3, 32)
    high = modulator.evaluate(small_case, "feedback", 2, 3, 64)
    # about 15 dB an octave for a second-order loop
    assert high.sqnr_db - low.sqnr_db == pytest.approx(15.05, abs=0.3)


def test_overload_level_against_second_simulation():
    # The Python loop is a second simulator of the same NTF: 10 % under OL the SQNR
    # must still be within 6 dB of the peak, 10 % over it must have fallen further.
    from hodac import spectrum

    hinf, bits = 3.5, 3
    ntf = modulator.synthesize(2, hinf)
    overload = modulator.overload_level(2, bits, hinf)
    coefficients = modulator.loop_coefficients(ntf, "feed-forward")
    samples, warmup, tone = modulator.SEARCH_SAMPLES, modulator.SEARCH_WARMUP, modulator.SEARCH_TONE_BIN
    phase = 2 * math.pi * tone / samples * np.arange(samples + warmup)

    def sqnr(amplitude):
        codes = modulator.simulate_loop(amplitude * modulator.levels(bits) * np.sin(phase), coefficients,
                                      "feed-forward", bits)
        try:
            return spectrum.analyse(codes[warmup:], 1.0, tone / samples, 1 / (2 * modulator.SEARCH_OSR),
                                    window="hann").sndr_db
        except spectrum.SpectrumError:
            return -math.inf

    assert sqnr(overload.level / 1.1) >= overload.peak_db - 6.0
    assert sqnr(overload.level * 1.1) < overload.peak_db - 6.0


# SIMULATED SQNR
def test_simulated_figures_come_from_the_search(small_case):
    overload = modulator.overload_level(2, 3, 3.5)
    at_search = modulator.evaluate(small_case, "feedback", 2, 3, modulator.SEARCH_OSR)
    assert at_search.simulated_db >= overload.peak_db - modulator.OVERLOAD_DROP_DB
    assert at_search.simulated_peak_db >= overload.peak_db

    # another band, from a fresh run at OL
    point = modulator.evaluate(small_case, "feed-forward", 2, 3, 32)
    fresh = modulator.simulated_sqnr_db(modulator.synthesize(2, 3.5), 3, overload.level, osr=32)
    assert point.simulated_db == fresh
    assert point.simulated_peak_db >= point.simulated_db


def test_simulated_rule_drops_what_the_formula_keeps(small_case):
    # feedback N=2 B=2 OSR=32 reads 72.0 dB by the formula and 66.0 dB simulated at OL
    formula = modulator.evaluate(small_case, "feedback", 2, 2, 32)
    assert formula.kept and formula.simulated_db < formula.target_db < formula.sqnr_db
    simulated = modulator.evaluate(dataclasses.replace(small_case, keep="simulated"), "feedback", 2, 2, 32)
    assert not simulated.kept
    assert simulated.reason == f"simulated SQNR {simulated.simulated_db:.1f} dB below 70.0 dB"
    assert (simulated.sqnr_db, simulated.simulated_db) == (formula.sqnr_db, formula.simulated_db)


def test_simulated_cut_on_each_side(small_case):
    simulated = dataclasses.replace(small_case, keep="simulated")
    point = modulator.evaluate(simulated, "feedback", 2, 3, 32)
    target = point.simulated_db - modulator.CUT_MARGIN_DB
    assert modulator.evaluate(dataclasses.replace(simulated, sndr_db=target - 0.01), "feedback", 2, 3, 32).kept
    assert not modulator.evaluate(dataclasses.replace(simulated, sndr_db=target + 0.01), "feedback", 2, 3, 32).kept


def test_sweep_reuses_the_search_records(small_case, monkeypatch):
    runs = []
    record = modulator.tone_record

    def counted(ntf, bits, amplitude):
        runs.append((ntf, bits))
        return record(ntf, bits, amplitude)

    monkeypatch.setattr(modulator, "tone_record", counted)
    modulator.overload_search.cache_clear()
    modulator.simulated_curve.cache_clear()
    modulator.sweep(small_case)
    searched = sum(len(modulator.overload_search(order, bits, small_case.hinf[(order, bits)])[1])
                   for order in small_case.orders for bits in small_case.bits)
    assert len(runs) == searched
    modulator.sweep(dataclasses.replace(small_case, osrs=(8, 16, 32, 64, 128)))
    assert len(runs) == searched


def test_search_records_serve_osr_128_and_not_256(small_case):
    assert math.isfinite(modulator.evaluate(small_case, "feedback", 2, 3, 128).simulated_db)
    with pytest.raises(modulator.ModulatorError, match=r"^feedback N=2 B=3 OSR=256: .*bin 43 of 16384.*outside"):
        modulator.evaluate(small_case, "feedback", 2, 3, 256)


# UNSTABLE NTF ROWS
@pytest.fixture(scope="module")
def unstable_case():
    return case_file.load_case("tests/cases/unstable.toml")


def test_unstable_row_is_dropped_with_its_reason(unstable_case):
    point = modulator.evaluate(unstable_case, "feedback", 5, 2, 32)
    assert not point.kept and math.isnan(point.overload) and math.isnan(point.simulated_db)
    assert point.reason == ("no overload level for ntf[2] (N=5, B=2, Hinf 8), SQNR does not fall 6 dB below "
                            "its peak of -30.9 dB up to +2 dBFS")
    assert modulator.evaluate(unstable_case, "feedback", 4, 2, 32).kept


def test_unstable_row_stays_an_error_for_a_direct_caller():
    with pytest.raises(modulator.ModulatorError, match="does not fall 6 dB below its peak of -29.0 dB"):
        modulator.overload_level(5, 3, 8.0)


# INTEGRATOR SCALING
def test_scaling_reads_half_a_db_below_overload():
    # 10^(-0.5/20) = 0.944061
    assert modulator.scaling_amplitude(1.0) == pytest.approx(0.944061, rel=1e-6, abs=0)
    assert modulator.scaling_amplitude(0.958) == pytest.approx(0.958 * 0.944061, rel=1e-6, abs=0)
