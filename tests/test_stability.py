import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hodac.backend import loopgain, stability
from hodac.backend.loopgain import LoopGainError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stability"
TWO_POLE = CASES / "two_pole.spice"
HEADER = CASES / "header.spice"
FIRST_POLE = 1e6  # Hz


def frequencies(sweep=stability.SWEEP):
    start, stop, points = sweep
    count = round(points * math.log10(stop / start))
    return start * 10 ** (np.arange(count + 1) / points)


def sampled(ratio, sweep=stability.SWEEP):
    return [(frequency, ratio(frequency)) for frequency in frequencies(sweep)]


def poles(gain, *frequencies):
    return lambda f: gain / np.prod([1 + 1j * f / pole for pole in frequencies])


def second_pole(gain, first, margin):
    """Second pole and unity-gain frequency (Hz) of a two-pole loop with this DC gain and phase margin (deg)."""
    # The phase lags of the two poles at unity gain sum to 180 deg less the
    # margin, and the product of their cosines is 1/gain.
    total = math.radians(180 - margin)
    spread = math.acos(2 / gain - math.cos(total))
    unity = first * math.tan((total + spread) / 2)
    return unity / math.tan((total - spread) / 2), unity


def unity_crossing(ratio, low=1e3, high=1e11):
    """Phase margin (deg) and frequency (Hz) where a falling |ratio| crosses 1, by bisection in log f."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(ratio(middle)) > 1 else (low, middle)
    return 180 + math.degrees(np.angle(ratio(low))), low


# MARGINS OF ANALYTIC LOOPS
def piecewise_sweep(gain_knots, phase_knots):
    """A return ratio whose gain (dB) and phase (deg) are straight lines in log f between the knots."""
    sweep = []
    for frequency in frequencies():
        gain = np.interp(math.log10(frequency), *gain_knots)
        phase = np.interp(math.log10(frequency), *phase_knots)
        sweep.append((frequency, 10 ** (gain / 20) * np.exp(1j * math.radians(phase))))
    return sweep


@pytest.mark.parametrize("margin", [30, 60])
@pytest.mark.parametrize("gain", [100, 3000])
def test_two_pole_margin(margin, gain):
    second, unity = second_pole(gain, FIRST_POLE, margin)
    ratio = poles(gain, FIRST_POLE, second)
    assert abs(ratio(unity)) == pytest.approx(1, abs=1e-9)
    assert 180 + math.degrees(np.angle(ratio(unity))) == pytest.approx(margin, abs=1e-6)

    phase_margin, unity_gain, gain_margin = stability.margins(sampled(ratio))
    assert phase_margin == pytest.approx(margin, abs=2)
    assert unity_gain == pytest.approx(unity, rel=0.03, abs=0)
    assert gain_margin == pytest.approx(-20 * math.log10(abs(ratio(stability.SWEEP[1]))), abs=0.01)


@pytest.mark.parametrize("gain", [4, 16])
def test_three_pole_gain_margin(gain):
    # Three poles at 10 MHz lag 180 deg at 10 MHz times sqrt(3), where the loop
    # gain is gain/8 and the crossing of unity gain lies where (1 + x^2)^3 = gain^2.
    phase_margin, unity_gain, gain_margin = stability.margins(sampled(poles(gain, 1e7, 1e7, 1e7)))
    lag = math.sqrt(gain ** (2 / 3) - 1)
    assert gain_margin == pytest.approx(20 * math.log10(8 / gain), abs=0.05)
    assert phase_margin == pytest.approx(180 - 3 * math.degrees(math.atan(lag)), abs=2)
    assert unity_gain == pytest.approx(1e7 * lag, rel=0.03, abs=0)


@pytest.mark.parametrize("order", ["worst_first", "worst_second"])
def test_worst_of_three_unity_crossings(order):
    # Gain and phase drawn as straight lines in log f cross unity gain at 398 kHz,
    # 3.16 MHz and 17.8 MHz. The phase margin is 10 deg at the first of them and
    # 90 deg at the others, or 10 deg at the last and 90 deg at the others.
    gain_knots = ([4, 6, 7, 8, 10], [40, -10, 10, -30, -70])
    phase_knots = {"worst_first": ([4, 5, 6, 6.2, 10], [0, -170, -170, -90, -90]),
                   "worst_second": ([4, 5, 6.8, 7, 10], [0, -90, -90, -170, -170])}[order]
    phase_margin, _, _ = stability.margins(piecewise_sweep(gain_knots, phase_knots))
    assert phase_margin == pytest.approx(10, abs=2)


@pytest.mark.parametrize("order", ["least_first", "least_second"])
def test_least_gain_margin_of_two_phase_crossings(order):
    # The phase falls through -180 deg at 9.2 MHz and comes back at 112 MHz, where
    # the gain lies flat at -10 dB at one of them and -30 dB at the other.
    levels = {"least_first": (-10, -30), "least_second": (-30, -10)}[order]
    gain_knots = ([4, 6.7, 7.1, 7.9, 8.3, 10], [40, levels[0], levels[0], levels[1], levels[1], -80])
    phase_knots = ([4, 5, 6.8, 7, 8, 8.2, 10], [0, -90, -90, -200, -200, -120, -120])
    _, _, gain_margin = stability.margins(piecewise_sweep(gain_knots, phase_knots))
    assert gain_margin == pytest.approx(10, abs=0.01)


@pytest.mark.parametrize("lag, passes", [(44, True), (46, False)], ids=["44_deg", "46_deg"])
def test_start_phase_limit(lag, passes):
    start = stability.SWEEP[0]
    sweep = sampled(poles(1000, start / math.tan(math.radians(lag))))
    if passes:
        assert stability.margins(sweep)[0] == pytest.approx(90, abs=2)
    else:
        with pytest.raises(LoopGainError, match=r"the loop's phase is -46\.0 deg at 1e\+04 Hz, not near 0"):
            stability.margins(sweep)


def test_positive_feedback_fails():
    sweep = sampled(lambda f: -poles(1000, FIRST_POLE, 1e9)(f))
    with pytest.raises(LoopGainError, match=r"phase is 179\.4 deg at 1e\+04 Hz, not near 0, so it is not a negative"):
        stability.margins(sweep)


@pytest.mark.parametrize("gain, passes", [(1.02, True), (0.98, False)], ids=["above", "below"])
def test_start_below_unity_gain(gain, passes):
    sweep = sampled(poles(gain, FIRST_POLE))
    if passes:
        assert stability.margins(sweep)[1] == pytest.approx(FIRST_POLE * math.sqrt(gain ** 2 - 1), rel=0.03, abs=0)
    else:
        with pytest.raises(LoopGainError, match=r"the loop gain is -0\.18 dB at 1e\+04 Hz, already below 0 dB"):
            stability.margins(sweep)


def test_no_unity_crossing_fails():
    # one pole at 1 MHz and a DC gain of 1e5 cross unity gain at 100 GHz
    with pytest.raises(LoopGainError, match=r"does not cross 0 dB up to 1e\+10 Hz \(20\.00 dB there\)"):
        stability.margins(sampled(poles(1e5, FIRST_POLE)))


def garbled(kind):
    sweep = sampled(poles(1000, FIRST_POLE, 1e9))
    if kind == "single":
        return sweep[:1]
    if kind == "empty":
        return []
    frequency, value = sweep[100]
    sweep[100] = {
        "nan": (frequency, complex(math.nan, 0)), "infinite": (frequency, complex(math.inf, 0)),
        "zero": (frequency, 0j), "nan_frequency": (math.nan, value),
    }[kind]
    return sweep


@pytest.mark.parametrize("kind", ["nan", "infinite", "zero", "single", "empty", "nan_frequency"])
def test_garbled_sweep_fails(kind):
    with pytest.raises(LoopGainError, match="^the sweep of the return ratio"):
        stability.margins(garbled(kind))


# BENCH ON A STAND-IN
def stand_in_values():
    return {name: float(value) for name, value in re.findall(r"(?m)^\.param (\w+)=(\S+)$", TWO_POLE.read_text())}


def bench_params():
    params, _ = loopgain.read_params(ROOT / loopgain.PARAMS)
    return params


def series(first, second):
    return first * second / (first + second)


def input_ground(values, phase):
    """Capacitance from each OTA input to ground beside Ci."""
    return values["cin"] + (values["cs"] if phase == "2" else 0)


def cmfb_ground(values):
    return values["cground"] + values["ccm"]


def output_capacitance(values, load, phase, mode):
    """Capacitance on each output of the stand-in, as its second pole sees it."""
    # For the differential mode the CMFB net is a virtual ground, for the common
    # mode it follows the outputs through the sense capacitors.
    sense = values["csense"] if mode == "dm" else series(values["csense"], cmfb_ground(values) / 2)
    total = values["c2"] + load["wiring"] + sense + series(values["ci"], input_ground(values, phase))
    if phase == "2":
        total += load["next_stage"] + load["adder"] + values["cl"]
    return total


def dc_gain(values, phase, mode):
    if mode == "dm":
        return values["a1"] * values["a2"] * values["ci"] / (values["ci"] + input_ground(values, phase))
    sense = 2 * values["csense"]
    return values["acm"] * values["a2"] * sense / (sense + cmfb_ground(values))


def first_pole(values):
    return 1 / (2 * math.pi * values["r1"] * values["c1"])


def output_pole(values, load, phase, mode):
    return 1 / (2 * math.pi * values["r2"] * output_capacitance(values, load, phase, mode))


def stand_in_ratio(values, load, phase, mode):
    """Return ratio of the stand-in's differential (dm) or common-mode (cm) loop in a clock phase."""
    return poles(dc_gain(values, phase, mode), first_pole(values), output_pole(values, load, phase, mode))


def stand_in(folder, name, margin, old=None, new=None):
    """The stand-in with r2 set for this phase margin of its differential loop in phase 2, and its values."""
    values, load = stand_in_values(), bench_params()
    second, _ = second_pole(dc_gain(values, "2", "dm"), first_pole(values), margin)
    values["r2"] = 1 / (2 * math.pi * second * output_capacitance(values, load, "2", "dm"))
    text = re.sub(r"(?m)^\.param r2=\S+$", f".param r2={values['r2']:.9g}", TWO_POLE.read_text())
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = folder / name
    path.write_text(text)
    return path, values


def run_bench(folder, netlist_path):
    # An empty start-up file keeps the kit's models out of these runs.
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = os.environ | {
        "SIGNOFF_NETLIST": str(netlist_path), "SIGNOFF_HEADER": str(HEADER), "SIGNOFF_DIR": str(folder / "run"),
        "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt", "SPICE_USERINIT_DIR": str(folder),
    }
    done = subprocess.run([sys.executable, "-m", "hodac.backend.stability"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


@pytest.mark.parametrize("margin", [30, 60])
def test_stand_in_margins_in_both_phases(tmp_path, margin):
    path, values = stand_in(tmp_path, "two_pole.spice", margin)
    load = bench_params()
    done, figures = run_bench(tmp_path, path)
    assert done.returncode == 0, done.stderr

    expected = {}
    for phase in "21":
        for mode, prefix in (("dm", ""), ("cm", "cm_")):
            ratio = stand_in_ratio(values, load, phase, mode)
            phase_margin, unity = unity_crossing(ratio)
            expected[f"{prefix}pm{phase}_deg"] = phase_margin
            expected[f"{prefix}ugf{phase}_mhz"] = unity / 1e6
            expected[f"{prefix}gm{phase}_db"] = -20 * math.log10(abs(ratio(stability.SWEEP[1])))
    assert expected["pm2_deg"] == pytest.approx(margin, abs=1e-6)
    # the phases must differ by more than the tolerances for a swapped drive to show
    for prefix in ("", "cm_"):
        assert abs(expected[f"{prefix}pm1_deg"] - expected[f"{prefix}pm2_deg"]) > 4
        assert expected[f"{prefix}ugf1_mhz"] / expected[f"{prefix}ugf2_mhz"] > 1.1

    assert set(figures) == set(expected)
    for name, value in expected.items():
        if name.startswith(("pm", "cm_pm")):
            assert figures[name] == pytest.approx(value, abs=2), name
        elif "ugf" in name:
            assert figures[name] == pytest.approx(value, rel=0.03, abs=0), name
        else:
            assert figures[name] == pytest.approx(value, abs=0.5), name


def test_stand_in_without_cmfb_net_fails(tmp_path):
    path, _ = stand_in(tmp_path, "no_cmfb.spice", 60, old="CMFB", new="CMX")
    done, figures = run_bench(tmp_path, path)
    assert done.returncode == 1
    assert "stability: the cell has no CMFB net, so its common-mode loop cannot be probed" in done.stderr
    assert not figures


def test_stand_in_without_unity_crossing_fails(tmp_path):
    # Without c1 the first pole is gone, and the second alone keeps the loop above
    # unity gain to the top of the sweep.
    path, values = stand_in(tmp_path, "one_pole.spice", 60, old=".param c1=1e-12", new=".param c1=0")
    done, figures = run_bench(tmp_path, path)
    assert done.returncode == 1
    found = re.search(r"stability: phase 2, differential loop: the loop gain does not cross 0 dB up to 1e\+10 Hz "
                      r"\((\S+) dB there\)", done.stderr)
    assert found, done.stderr
    top = poles(dc_gain(values, "2", "dm"), output_pole(values, bench_params(), "2", "dm"))(stability.SWEEP[1])
    assert float(found[1]) == pytest.approx(20 * math.log10(abs(top)), abs=0.1)
    assert not figures
