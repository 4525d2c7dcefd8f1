import dataclasses
import math
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import ROOT
from hodac import capacitors, modulator, optimise, power
from hodac import case as case_file

HRLB = ROOT / "cases" / "hrlb.toml"


@pytest.fixture(scope="module")
def hrlb():
    return case_file.load_case(HRLB)


def ota(name):
    return next(item for item in power.otas() if item.name == name)


# OTA COEFFICIENTS
def test_coefficients_from_branch_currents():
    mirror = ota("current-mirror")
    assert (mirror.alpha, mirror.beta, mirror.theta, mirror.zeta) == (1.5, 3.0, 2.0, 1.0)
    folded = ota("folded-cascode")
    assert (folded.alpha, folded.beta, folded.theta, folded.zeta) == (2.0, 4.0, 2.0, 1.0)
    class_ab = ota("class-AB F=0.5")
    assert (class_ab.alpha, class_ab.beta, class_ab.theta, class_ab.zeta) == (1.5, 4.0, 1.0, 1.0)


# STATIC POWER BY HAND
# 1 MHz, Cs 1 pF, Ci 2 pF, load 0.5 pF, charge 0.2 Cs Vref, 1 V supply and reference, 300 K:
# large signal alpha theta 0.2 * 1e-12 * 1e6; Ceq = 1 + 0.5 (1 + 0.5) = 1.75 pF;
# settling current 5 * 1e6 * 2 pi * 1.4 * 0.0258520 * 1.75e-12 = 1.98995e-6 A.
def test_effective_load_by_hand():
    assert power.effective_load(1e-12, 2e-12, 0.5e-12) == pytest.approx(1.75e-12, abs=0)


def test_settling_current_by_hand(hrlb):
    assert power.settling_current(hrlb, 1e6, 1.75e-12) == pytest.approx(1.98995e-6, rel=1e-4, abs=0)


@pytest.mark.parametrize("name,expected", [
    ("current-mirror", 1.5 * 2 * 0.2e-6 + 3 * 1.98995e-6),
    ("folded-cascode", 2 * 2 * 0.2e-6 + 4 * 1.98995e-6),
    ("class-AB F=0.25", 1.5 * 1 * 0.2e-6 + 3.5 * 1.98995e-6),
])
def test_ota_power_by_hand(hrlb, name, expected):
    assert power.ota_power(hrlb, ota(name), 0.2, 1e6, 1e-12, 2e-12, 0.5e-12) == pytest.approx(expected, rel=1e-4, abs=0)


# LARGE-SIGNAL CHARGE
def test_first_stage_charge_is_input_minus_feedback(hrlb):
    point = modulator.evaluate(hrlb, "feedback", 2, 3, 128)
    amplitude = modulator.scaling_amplitude(point.overload)
    ntf = modulator.synthesize(2, point.hinf)
    coefficients = modulator.loop_coefficients(ntf, "feedback")
    n = np.arange(modulator.SCALING_SAMPLES + modulator.SEARCH_WARMUP)
    tone = amplitude * 7 * np.sin(2 * math.pi * modulator.SEARCH_TONE_BIN / modulator.SEARCH_SAMPLES * n)
    codes = modulator.simulate_loop(tone, coefficients, "feedback", 3)
    # the state update of sample n is the charge of period n, seen in the difference of states n and n + 1
    moved = np.abs(tone - codes)[modulator.SEARCH_WARMUP:-1] / 7
    charges = power.stage_charges(point, hrlb.swing, capacitors.size(hrlb, point).gains)
    assert charges.largest[0] == pytest.approx(moved.max())
    assert charges.mean[0] == pytest.approx(moved.mean())


def test_second_feed_forward_stage_moves_its_swing(hrlb):
    # in feed-forward integrator 2 integrates the scaled output of integrator 1 alone
    point = modulator.evaluate(hrlb, "feed-forward", 2, 5, 64)
    charges = power.stage_charges(point, hrlb.swing, capacitors.size(hrlb, point).gains)
    assert charges.largest[1] == pytest.approx(hrlb.swing)
    assert charges.mean[1] < charges.largest[1]


# With 1 uA of settling current, Cs 1 pF, Ci 2 pF, no load, 1 MHz and 1 V, and charges
# of 0.4 (largest) and 0.1 (mean): current mirror 1.5 * 2 * 0.4 + 3 = 4.2 uA, folded
# cascode 2 * 2 * 0.4 + 4 = 5.6 uA, class AB with F = 0.25 1.5 * 0.1 + 3.5 = 3.65 uA.
@pytest.mark.parametrize("name,expected_uw", [("current-mirror", 4.2), ("folded-cascode", 5.6),
                                              ("class-AB F=0.25", 3.65)])
def test_class_a_carries_the_largest_charge_and_class_ab_the_mean(hrlb, monkeypatch, name, expected_uw):
    monkeypatch.setattr(power, "settling_current", lambda *args: 1e-6)
    charges = power.Charges(largest=(0.4,), mean=(0.1,))
    value = power.static_power(hrlb, ota(name), charges, (1e-12,), (0.5,), 1e6)
    assert value * 1e6 == pytest.approx(expected_uw, rel=1e-9, abs=0)


# DYNAMIC POWER BY HAND
# Cs (1, 0.1) pF and gains (0.5, 2): feedback 2 (1 (1 + 2) + 0.1 (1 + 0.5)) = 6.3 pF,
# feed-forward 2 * 1 (1 + 2) = 6 pF, at 1 V and 1 MHz.
@pytest.mark.parametrize("topology,expected", [("feedback", 6.3e-6), ("feed-forward", 6.0e-6)])
def test_dynamic_power_by_hand(hrlb, topology, expected):
    assert power.dynamic_power(hrlb, topology, (1e-12, 0.1e-12), (0.5, 2.0), 1e6) == pytest.approx(expected, abs=0)


# QUANTISER BY HAND
# Veff = 0.6 * 1 - 0.3 * 0.45 = 0.465 V; 1 * 180e-9 * 32768 * 0.465^2 / (32100 * 1) = 3.9729e-8 W
def test_comparator_by_hand(hrlb):
    assert power.comparator_power(hrlb, 32768) == pytest.approx(3.9729e-8, rel=1e-4, abs=0)


# The flash's level shifter and the SAR's array unit are the case's smallest
# unit, 36 fF, not its 50 fF minimum capacitor.
def test_flash_by_hand(hrlb):
    # 7 comparators and a ladder of 16384 * 36e-15 * 4 * ln 2 = 1.6353e-9 W
    assert power.flash_power(hrlb, 3, 32768) == pytest.approx(7 * 3.9729e-8 + 1.6353e-9, rel=1e-4, abs=0)


def test_sar_by_hand(hrlb):
    # 3 comparisons and 2 * 1.5 * 8 * 36e-15 * 32768 = 2.8312e-8 W
    assert power.sar_power(hrlb, 3, 32768) == pytest.approx(3 * 3.9729e-8 + 2.8312e-8, rel=1e-4, abs=0)


def test_quantiser_takes_the_lesser():
    assert power.quantiser_power(case_file.load_case(HRLB), 3, 32768)[0] == "SAR"
    assert power.quantiser_power(case_file.load_case(HRLB), 1, 32768)[0] == "comparator"


# DWA BY HAND
def test_dwa_by_hand(hrlb):
    # B = 3: 7 * 4 + (8 - 1) + (8 - 2) + (8 - 4) + 8 * 3 = 69 gates, 2 * 5 fJ each at 32768 Hz
    assert power.dwa_gates(3) == 69
    assert power.dwa_power(hrlb, 3, 32768) == pytest.approx(2 * 5e-15 * 32768 * 69, abs=0)
    assert power.dwa_power(hrlb, 1, 32768) == 0.0


def test_figure_of_merit_by_hand(hrlb):
    # 1 uW / (2 * 256 Hz * 2^16) with ENOB 16 from 98.08 dB
    assert power.enob(hrlb) == pytest.approx(16.0)
    assert power.figure_of_merit(hrlb, 1e-6) == pytest.approx(2.9802e-14, rel=1e-4, abs=0)


# BUDGET
def test_budget_adds_its_terms(hrlb):
    point = modulator.evaluate(hrlb, "feed-forward", 2, 5, 64)
    sizes = capacitors.size(hrlb, point)
    budget = power.budget(hrlb, point, sizes)
    # total_w is the sum of the four fields by construction, so each term is held to its own function
    fs = 2 * 256 * 64
    sampling = (sizes.cs1_f,) + sizes.later_f
    charges = power.stage_charges(point, hrlb.swing, sizes.gains)
    static = min(power.static_power(hrlb, ota, charges, sampling, sizes.gains, fs) for ota in power.otas())
    terms = (static, power.dynamic_power(hrlb, "feed-forward", sampling, sizes.gains, fs),
             power.quantiser_power(hrlb, 5, fs)[1], power.dwa_power(hrlb, 5, fs))
    assert (budget.static_w, budget.dynamic_w, budget.quantiser_w, budget.dwa_w) == pytest.approx(terms, abs=0)
    assert budget.fs_hz == fs
    assert budget.fom_j == pytest.approx(power.figure_of_merit(hrlb, budget.total_w), abs=0)


@pytest.mark.parametrize("names", [("current-mirror", "folded-cascode"), ("folded-cascode", "current-mirror")],
                         ids=["least_first", "least_second"])
def test_budget_takes_the_ota_of_least_static_power(hrlb, monkeypatch, names):
    point = modulator.evaluate(hrlb, "feed-forward", 2, 5, 64)
    sizes = capacitors.size(hrlb, point)
    candidates = tuple(ota(name) for name in names)
    charges = power.stage_charges(point, hrlb.swing, sizes.gains)
    sampling = (sizes.cs1_f,) + sizes.later_f
    statics = {item.name: power.static_power(hrlb, item, charges, sampling, sizes.gains, 2 * 256 * 64)
               for item in candidates}
    assert statics["current-mirror"] < 0.9 * statics["folded-cascode"] < math.inf
    monkeypatch.setattr(power, "otas", lambda: candidates)
    budget = power.budget(hrlb, point, sizes)
    assert budget.ota == "current-mirror"
    assert budget.static_w == statics["current-mirror"]


# CHOICE
def row(total, label):
    return SimpleNamespace(budget=SimpleNamespace(total_w=total), label=label, topology="feedback")


@pytest.mark.parametrize("first,second,expected", [(1.0, 2.0, "a"), (2.0, 1.0, "b")])
def test_choice_takes_the_least(first, second, expected):
    assert optimise.choose([row(first, "a"), row(second, "b")]).label == expected


def test_tie_goes_to_the_first_in_sweep_order():
    assert optimise.choose([row(1.0, "a"), row(1.0, "b")]).label == "a"
    assert optimise.choose([row(2.0, "c"), row(1.0, "a"), row(1.0, "b")]).label == "a"


def test_empty_solution_space_fails():
    with pytest.raises(optimise.EmptySolutionSpace, match="no combination"):
        optimise.choose([])


def test_bad_term_is_refused(hrlb, monkeypatch):
    point = modulator.evaluate(hrlb, "feed-forward", 2, 5, 64)
    sizes = capacitors.size(hrlb, point)
    monkeypatch.setattr(power, "dwa_power", lambda *args: math.nan)
    with pytest.raises(power.PowerError, match="dwa power is nan"):
        power.budget(hrlb, point, sizes)


# COMPARISON WITH THE PUBLISHED POINT
def test_published_point_outside_step1_is_named(hrlb):
    points, kept = optimise.step1(hrlb)
    rows = optimise.step3(hrlb, optimise.step2(hrlb, kept))
    moved = dataclasses.replace(hrlb, published=dataclasses.replace(hrlb.published, osr=16))
    _, lines = optimise.comparison(moved, optimise.choose(rows), rows)
    assert lines[1][:5] == ("hodac at the published point", "feed-forward", "2", "5", "16")
    assert lines[1][5] == "not kept by Step 1"
    assert [line[0] for line in lines] == ["hodac choice", "hodac at the published point", "published"]


def test_published_cs1_row_scales_the_dynamic_power(hrlb):
    # feed-forward switches Cs1 and Ci1 alone, so the dynamic power goes as Cs1
    point = modulator.evaluate(hrlb, "feed-forward", 2, 5, 64)
    row, forced = optimise.published_rows(hrlb, optimise.step3(hrlb, optimise.step2(hrlb, [point])))
    ratio = hrlb.published.cs1_f / row.capacitors.cs1_f
    assert ratio > 8
    assert forced.dynamic_w / row.budget.dynamic_w == pytest.approx(ratio, rel=1e-9, abs=0)


# CURRENT FLOOR
# The current mirror's tail equals its settling current (M = 2); a class-AB OTA with
# F = 0.25 needs a tail of 200 nA for its 50 nA output bias.
@pytest.mark.parametrize("settling,expected", [(49e-9, 3 * 50e-9), (51e-9, 3 * 51e-9)])
def test_tail_is_held_at_50_na(hrlb, monkeypatch, settling, expected):
    monkeypatch.setattr(power, "settling_current", lambda *args: settling)
    assert power.ota_power(hrlb, ota("current-mirror"), 0.0, 1e6, 1e-12, 2e-12, 0.0) == pytest.approx(expected, abs=0)


@pytest.mark.parametrize("settling,usable", [(199e-9, False), (201e-9, True)])
def test_class_ab_needs_50_na_of_output_bias(hrlb, monkeypatch, settling, usable):
    monkeypatch.setattr(power, "settling_current", lambda *args: settling)
    value = power.ota_power(hrlb, ota("class-AB F=0.25"), 0.0, 1e6, 1e-12, 2e-12, 0.0)
    assert math.isfinite(value) == usable
    if usable:
        assert value == pytest.approx(3.5 * 201e-9, abs=0)


# On the floor: beta (3.5, 4 and 5 for F = 0.25, 0.5 and 1) times a tail of 200, 100 and
# 50 nA, the last also where settling needs only 10 nA and the tail is held at 50 nA.
@pytest.mark.parametrize("name,settling,expected_uw", [
    ("class-AB F=0.25", 200e-9, 0.7),
    ("class-AB F=0.5", 100e-9, 0.4),
    ("class-AB F=1", 50e-9, 0.25),
    ("class-AB F=1", 10e-9, 0.25),
], ids=["F=0.25", "F=0.5", "F=1", "F=1_held_tail"])
def test_class_ab_bias_on_the_floor_is_used(hrlb, monkeypatch, name, settling, expected_uw):
    monkeypatch.setattr(power, "settling_current", lambda *args: settling)
    class_ab = ota(name)
    assert class_ab.bias * max(settling, power.MIN_CURRENT) == power.MIN_CURRENT
    value = power.ota_power(hrlb, class_ab, 0.0, 1e6, 1e-12, 2e-12, 0.0)
    assert value * 1e6 == pytest.approx(expected_uw, rel=1e-9, abs=0)
