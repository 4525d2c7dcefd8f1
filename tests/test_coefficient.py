import math

import numpy as np
import pytest

from conftest import ROOT
from hodac import case as case_file
from hodac import modulator
from hodac.backend import coefficient
from hodac.backend.coefficient import CoefficientError

COLUMN = ROOT / "cases" / "column.toml"
HRLB = ROOT / "cases" / "hrlb.toml"
MATCHING = 1e-8  # 1 %um
DENSITY = 1.5e-3  # 1.5 fF/um2


@pytest.fixture(scope="module")
def column():
    return case_file.load_case(COLUMN)


@pytest.fixture(scope="module")
def sized(column):
    return coefficient.size_capacitors(column)


def edited(tmp_path, *changes):
    text = COLUMN.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "column.toml"
    path.write_text(text)
    return case_file.load_case(path)


def femto(value):
    return value * 1e15


# COLUMN CASE
def test_column_first_coefficient(sized):
    assert sized.swing_bound == pytest.approx(2.707, abs=0.001)
    assert sized.step_share == pytest.approx(0.517, abs=0.001)
    assert sized.step_bound == pytest.approx(1.451, abs=0.001)
    assert sized.bound_binding == "step"
    assert sized.a1 == 0.5
    assert (sized.sampling_units, sized.integrating_units) == (7, 14)


def test_column_unit_side(sized):
    assert sized.unit_side_um == 3.35
    assert sized.unit_binding == "coefficient"
    assert sized.three_sigma <= 0.0042
    assert coefficient.three_sigma(3.30, 7, 2, MATCHING) > 0.0042
    assert femto(sized.unit_f) == pytest.approx(17.36975, abs=1e-9)
    assert sized.sampling_f >= sized.cs1_f
    assert (sized.minimum_side_um, sized.cs1_side_um) == (1.15, 1.15)


def test_hand_unit_by_the_kit_model():
    # 1.5 fF/um2 * 16 um2 + 40 aF/um * 16 um
    assert femto(coefficient.cmim_capacitance(4.0, DENSITY)) == pytest.approx(24.64, abs=1e-9)
    assert coefficient.three_sigma(4.0, 7, 2, MATCHING) == pytest.approx(0.003472, abs=1e-6)


def test_three_sigma_target_is_an_argument():
    assert coefficient.coefficient_side(7, 2, MATCHING, 0.005) == 2.8
    assert coefficient.three_sigma(2.75, 7, 2, MATCHING) > 0.005
    with pytest.raises(CoefficientError, match="above 0"):
        coefficient.coefficient_side(7, 2, MATCHING, 0.0)


def test_four_columns_allow_a_smaller_unit():
    assert coefficient.coefficient_side(7, 4, MATCHING) == 3.05
    assert coefficient.three_sigma(3.05, 7, 4, MATCHING) <= 0.0042 < coefficient.three_sigma(3.0, 7, 4, MATCHING)


def test_column_feed_forward_coefficients(sized):
    c1, c2 = sized.coefficients
    a1, g2 = sized.gains
    assert a1 == 0.5
    assert g2 == pytest.approx(sized.swing / (a1 * sized.unscaled_peaks[1]), rel=1e-12, abs=0)
    assert sized.feed_forward == pytest.approx((c1 / a1, c2 / (a1 * g2)), rel=1e-12, abs=0)


def test_column_state_peaks(sized):
    assert sized.state_peaks[0] == pytest.approx(sized.a1 * sized.unscaled_peaks[0], rel=1e-9, abs=0)
    assert sized.state_peaks[1] == pytest.approx(sized.swing, rel=1e-9, abs=0)
    assert max(sized.state_peaks) <= sized.swing * (1 + 1e-9)


def test_column_overload_of_the_scaled_loop(sized):
    assert abs(20 * math.log10(sized.scaled_overload / sized.overload)) <= coefficient.OVERLOAD_RESOLUTION_DB


# SCALED LOOP
@pytest.mark.parametrize("amplitude", [0.3, 0.9, 1.05])
def test_scaled_loop_codes_equal_the_unscaled_loop(sized, amplitude):
    inputs = coefficient.tone(amplitude, 3, 4096)
    unscaled = modulator.simulate_loop(inputs, sized.coefficients, "feed-forward", 3)
    scaled = coefficient.simulate_scaled(inputs, sized.gains, sized.feed_forward, 3)
    assert np.array_equal(scaled, unscaled)


def test_unit_gains_are_the_plain_loop():
    ntf = modulator.synthesize(3, 4.0)
    coefficients = modulator.loop_coefficients(ntf, "feed-forward")
    inputs = np.random.default_rng(16).uniform(-4.0, 4.0, 2048)
    plain = modulator.simulate_loop(inputs, coefficients, "feed-forward", 3)
    assert np.array_equal(coefficient.simulate_scaled(inputs, (1.0, 1.0, 1.0), coefficients, 3), plain)


def test_realise_scales_every_later_state_to_the_swing():
    gains, feed_forward = coefficient.realise((2.0, 1.0, 0.5), (0.3, 0.5, 0.25), 0.25, 0.6)
    assert gains == pytest.approx((0.25, 1.2 / 0.25, 2.4 / 1.2), rel=1e-12, abs=0)
    assert feed_forward == pytest.approx((2.0 / 0.25, 1.0 / 1.2, 0.5 / 2.4), rel=1e-12, abs=0)


def test_codes_that_differ_fail(column, monkeypatch):
    plain = coefficient.realise

    def wrong(coefficients, peaks, a1, swing):
        gains, feed_forward = plain(coefficients, peaks, a1, swing)
        return gains, (feed_forward[0] * 1.2,) + feed_forward[1:]

    monkeypatch.setattr(coefficient, "realise", wrong)
    with pytest.raises(CoefficientError, match="codes differ from the unscaled loop's"):
        coefficient.size_capacitors(column)


def test_state_above_the_swing_fails(column, monkeypatch):
    plain = coefficient.realise

    def tall(coefficients, peaks, a1, swing):
        gains, feed_forward = plain(coefficients, peaks, a1, swing)
        return (gains[0], gains[1] * 1.01), (feed_forward[0], feed_forward[1] / 1.01)

    monkeypatch.setattr(coefficient, "realise", tall)
    with pytest.raises(CoefficientError, match="state 2 of the scaled loop peaks at 0.7575"):
        coefficient.size_capacitors(column)


@pytest.mark.parametrize("share, fails", [(1.01, True), (-1.01, True), (0.99, False), (-0.99, False)])
def test_overload_just_past_the_resolution_fails(column, sized, monkeypatch, share, fails):
    level = sized.overload * 10 ** (share * coefficient.OVERLOAD_RESOLUTION_DB / 20)
    monkeypatch.setattr(coefficient, "scaled_overload", lambda gains, feed_forward, bits: level)
    if fails:
        with pytest.raises(CoefficientError, match="the scaled loop overloads at"):
            coefficient.size_capacitors(column)
    else:
        assert coefficient.size_capacitors(column).scaled_overload == level


# ROUNDING
@pytest.mark.parametrize(
    "bound, columns, expected",
    [
        (1.451, (2, 4), (0.5, 2)),
        (1.451, (4, 2), (0.5, 2)),
        (0.5, (2, 4), (0.5, 2)),
        (0.4999, (2, 4), (0.25, 4)),
        (0.4, (2, 4), (0.25, 4)),
        (0.4, (4, 2), (0.25, 4)),
        (0.25, (4, 2), (0.25, 4)),
        (0.4, (2, 3, 4), (1 / 3, 3)),
        (0.4, (4, 3, 2), (1 / 3, 3)),
        (1.0, (1, 2), (1.0, 1)),
    ],
)
def test_round_coefficient(bound, columns, expected):
    assert coefficient.round_coefficient(bound, columns) == expected


def test_bound_below_every_ratio_fails():
    with pytest.raises(CoefficientError, match=r"at most 0.2499, below every ratio the array draws \(1/2, 1/4\)"):
        coefficient.round_coefficient(0.2499, (4, 2))


@pytest.mark.parametrize("columns", [(), (0,), (2.0, 4), ("2",), (True,), (2, -4)])
def test_garbled_columns_fail(columns):
    with pytest.raises(CoefficientError, match="whole Ci/Cs ratios"):
        coefficient.round_coefficient(1.0, columns)


def test_bound_of_04_rounds_to_a_quarter(tmp_path):
    # TR-2: a realised 0.4 asked for Ci of 17.5 units, which the array cannot draw
    case = edited(tmp_path, ('swing = "75 %"', 'swing = "20.6 %"'))
    sized = coefficient.size_capacitors(case)
    assert sized.step_bound == pytest.approx(0.3986, abs=0.001)
    assert sized.a1 == 0.25
    assert sized.integrating_units == 28
    assert sized.unit_side_um == 3.05
    assert sized.state_peaks[1] == pytest.approx(0.206, rel=1e-9, abs=0)
    assert abs(20 * math.log10(sized.scaled_overload / sized.overload)) <= coefficient.OVERLOAD_RESOLUTION_DB


def test_case_below_every_ratio_fails(tmp_path):
    case = edited(tmp_path, ('swing = "75 %"', 'swing = "12 %"'))
    with pytest.raises(CoefficientError, match="at most 0.2322, below every ratio"):
        coefficient.size_capacitors(case)


# LEAST AND LARGEST
@pytest.mark.parametrize(
    "bounds, expected",
    [
        ({"swing": 2.7, "step": 1.45}, ("step", 1.45)),
        ({"swing": 1.2, "step": 1.45}, ("swing", 1.2)),
        ({"swing": 1.45, "step": 1.45}, ("swing", 1.45)),
    ],
)
def test_least_bound(bounds, expected):
    assert coefficient.least_bound(bounds, coefficient.COEFFICIENT_BOUNDS) == expected


@pytest.mark.parametrize(
    "sides, expected",
    [
        ((3.35, 1.15, 1.15), ("coefficient", 3.35)),
        ((1.0, 4.0, 2.0), ("unit minimum", 4.0)),
        ((1.0, 2.0, 4.0), ("Step 2 Cs1", 4.0)),
        ((2.0, 1.0, 4.0), ("Step 2 Cs1", 4.0)),
        ((1.15, 1.15, 1.15), ("coefficient", 1.15)),
    ],
)
def test_largest_bound(sides, expected):
    bounds = dict(zip(coefficient.UNIT_BOUNDS, sides))
    assert coefficient.largest_bound(bounds, coefficient.UNIT_BOUNDS) == expected


def test_unit_minimum_binds(tmp_path):
    case = edited(tmp_path, ('min_unit = "2.15 fF"', 'min_unit = "30 fF"'))
    sized = coefficient.size_capacitors(case)
    assert sized.unit_binding == "unit minimum"
    assert sized.unit_side_um == sized.minimum_side_um == 4.45
    assert femto(sized.unit_f) >= 30.0 > femto(coefficient.cmim_capacitance(4.4, DENSITY))


def test_step2_cs1_binds(tmp_path):
    case = edited(tmp_path, ('min_capacitor = "2.15 fF"', 'min_capacitor = "300 fF"'))
    sized = coefficient.size_capacitors(case)
    assert sized.cs1_f == pytest.approx(300e-15, rel=1e-12, abs=0)
    assert sized.unit_binding == "Step 2 Cs1"
    assert sized.sampling_f >= sized.cs1_f > 7 * coefficient.cmim_capacitance(sized.unit_side_um - 0.05, DENSITY)


# GRID
def test_side_of_the_smallest_capacitor():
    assert coefficient.side_for_capacitance(2.15e-15, DENSITY) == 1.15
    assert femto(coefficient.cmim_capacitance(1.10, DENSITY)) < 2.15


@pytest.mark.parametrize("estimate", [0.0, 1.0, 3.35, 9.0])
def test_grid_side_from_either_side(estimate):
    assert coefficient.grid_side(estimate, lambda side: side >= 3.35) == 3.35


def test_grid_side_needs_a_finite_estimate():
    with pytest.raises(CoefficientError, match="estimate"):
        coefficient.side_for_capacitance(math.nan, DENSITY)


# CMFB
def test_cmfb_of_the_default_gate(column, sized):
    assert coefficient.cmfb_sides(column) == (7.7, 5.45)
    assert (sized.cmfb_sense_side_um, sized.cmfb_switched_side_um) == (7.7, 5.45)
    assert femto(sized.cmfb_sense_f) >= 90.0 > femto(coefficient.cmim_capacitance(7.65, DENSITY))
    assert 5.45**2 >= 7.7**2 / 2 > 5.4**2


def test_cmfb_smallest_capacitor_binds(column):
    assert coefficient.cmfb_sides(column, 0.1e-15) == (1.15, 1.15)


def test_cmfb_bounds_in_both_orders(tmp_path):
    case = edited(tmp_path, ('min_capacitor = "2.15 fF"', 'min_capacitor = "100 fF"'))
    smallest = coefficient.side_for_capacitance(100e-15, DENSITY)
    assert coefficient.cmfb_sides(case, 17e-15) == (smallest, smallest)
    sense, switched = coefficient.cmfb_sides(case, 400e-15)
    assert sense == coefficient.side_for_capacitance(400e-15, DENSITY) > smallest
    assert switched == coefficient.grid_side(1.0, lambda side: side**2 >= sense**2 / 2) > smallest


@pytest.mark.parametrize("gate", [0.0, -17e-15, math.nan])
def test_cmfb_gate_must_be_positive(column, gate):
    with pytest.raises(CoefficientError, match="gate capacitance"):
        coefficient.cmfb_sides(column, gate)


# REFUSALS
def test_case_without_target_fails():
    case = case_file.load_case(HRLB)
    with pytest.raises(CoefficientError, match=r"hrlb.toml: the case has no \[target\] table"):
        coefficient.size_capacitors(case)


def test_target_not_kept_fails(tmp_path):
    case = edited(tmp_path, ("bits = 3\nosr = 32", "bits = 3\nosr = 4"))
    with pytest.raises(CoefficientError, match=r"N=2 B=3 OSR=4 is not kept by Step 1, SQNR .* below 70.0 dB"):
        coefficient.size_capacitors(case)


def test_feed_forward_target_with_too_few_bits_fails(tmp_path):
    case = edited(tmp_path, ("order = 2\nbits = 3\nosr = 32", "order = 3\nbits = 2\nosr = 32"))
    with pytest.raises(CoefficientError, match="N=3 B=2 OSR=32 is not kept by Step 1, feed-forward needs B >= N"):
        coefficient.size_capacitors(case)


def test_feedback_target_fails(tmp_path):
    case = edited(tmp_path, ('topology = "feed-forward"', 'topology = "feedback"'))
    with pytest.raises(CoefficientError, match="only the feed-forward loop is re-realised"):
        coefficient.size_capacitors(case)


# REPORT
def test_rows_and_dict(sized):
    values = sized.as_dict()
    assert values["a1"] == 0.5 and values["integrating_units"] == 14
    rows = dict(sized.rows())
    assert rows["a1"].startswith("0.5 (step binds")
    assert rows["unit side"].startswith("3.35 um (coefficient binds")
    assert {"g2", "c1'", "c2'", "state 2 peak", "OL of the scaled loop", "CMFB sense"} <= set(rows)
