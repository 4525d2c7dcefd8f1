import math
from pathlib import Path

import pytest

from conftest import GATE_RESULTS, ROOT
from hodac import behavioural, capacitors, modulator
from hodac import case as case_file

CASE = ROOT / "tests" / "cases" / "ktc" / "thermal.toml"
POINT = ("feed-forward", 2, 5, 64)
SEED = 20261222
RUNS = ROOT / "build" / "tests" / "ktc_gate"


def sized_point():
    case = case_file.load_case(CASE)
    point = modulator.evaluate(case, *POINT)
    return case, point, capacitors.size(case, point)


# GATE
@pytest.fixture(scope="module")
def gate(request):
    # a planted fault must be judged in its own copy, so refuse a package from elsewhere
    assert Path(capacitors.__file__).resolve().parent == ROOT / "hodac"
    case, point, sizes = sized_point()
    topology, order, bits, osr = POINT
    amplitude = point.overload / 2.0
    per_source = math.sqrt(capacitors.BOLTZMANN * case.temperature_k / sizes.cs1_f)
    noise = per_source * modulator.levels(bits) / case.reference_v
    gate_point = behavioural.GatePoint(topology, order, bits, osr, point.hinf, amplitude, "ktc_ff_n2_b5_osr64",
                                       noise=noise, seed=SEED)
    result = behavioural.simulate_point(gate_point, RUNS / gate_point.label)
    ntf = modulator.synthesize(order, point.hinf)
    predicted = capacitors.predicted_snr_db(case, ntf, bits, osr, sizes.cs1_f, amplitude)
    outcome = behavioural.GateResult(gate_point, result.sndr_db, predicted, result.band_bins)
    request.config.stash[GATE_RESULTS].append(
        f"ktc {gate_point.label}: Cs1 {sizes.cs1_f * 1e15:.2f} fF, amplitude {20 * math.log10(amplitude):+.2f} dBFS, "
        f"simulated {outcome.simulated_db:.2f} dB, predicted {outcome.predicted_db:.2f} dB, "
        f"error {outcome.error_db:+.2f} dB")
    return outcome


def test_gate_case_is_thermal_limited():
    case, point, sizes = sized_point()
    ntf = modulator.synthesize(point.order, point.hinf)
    thermal = capacitors.thermal_noise(case, point.osr, sizes.cs1_f)
    quantisation = capacitors.quantisation_noise(case, ntf, point.bits, point.osr)
    assert sizes.binding == "kT/C"
    behavioural.check_thermal_limited(sizes, quantisation, thermal)


def test_ktc_gate(gate):
    behavioural.judge(gate, figure="SNDR")


# THERMAL-LIMITED CHECK
def bounds(ktc, matching, minimum, unit_minimum):
    return capacitors.Capacitors(ktc, ktc / 2, matching, minimum, unit_minimum, "kT/C", ktc / 31, ktc, (), ())


def test_thermal_limited_at_its_limits():
    behavioural.check_thermal_limited(bounds(3.0, 1.0, 1.0, 1.0), 0.01, 1.0)


@pytest.mark.parametrize("matching,minimum,unit_minimum,share,message", [
    (1.001, 0.5, 0.5, 0.001, "the matching bound"),
    (0.5, 1.001, 0.5, 0.001, "the minimum bound"),
    (0.5, 0.5, 1.001, 0.001, "the unit minimum bound"),
    (0.5, 0.5, 0.5, 0.0101, "quantisation"),
    (0.5, 0.5, 0.5, math.nan, "quantisation"),
])
def test_thermal_limited_fails_past_its_limits(matching, minimum, unit_minimum, share, message):
    with pytest.raises(behavioural.GateMiss, match=message):
        behavioural.check_thermal_limited(bounds(3.0, matching, minimum, unit_minimum), share, 1.0)
