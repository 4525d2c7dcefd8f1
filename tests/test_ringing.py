import math
import re

import numpy as np
import pytest

from hodac.backend import ringing


def two_pole_step(zeta, natural_hz, edge=50e-9, stop=80e-9, step=10e-12):
    """Closed-loop step of L = wn^2 / (s (s + 2 zeta wn)), from the edge on."""
    time = np.arange(0, stop, step)
    natural = 2 * math.pi * natural_hz
    damped = natural * math.sqrt(1 - zeta**2)
    after = np.clip(time - edge, 0, None)
    value = 1 - np.exp(-zeta * natural * after) * (np.cos(damped * after)
                                                    + zeta / math.sqrt(1 - zeta**2) * np.sin(damped * after))
    return time, np.where(time >= edge, value, 0.0)


def loop_margin(zeta, natural_hz):
    """Phase margin and crossover of the same loop, found by solving |L| = 1 numerically."""
    natural = 2 * math.pi * natural_hz
    omegas = np.logspace(math.log10(natural) - 2, math.log10(natural) + 2, 400001)
    gain = natural**2 / (omegas * np.sqrt(omegas**2 + (2 * zeta * natural) ** 2))
    crossover = omegas[np.argmin(np.abs(gain - 1))]
    return 180 - 90 - math.degrees(math.atan(crossover / (2 * zeta * natural))), crossover


@pytest.mark.parametrize("zeta", [0.2, 0.33, 0.5])
def test_fit_of_a_two_pole_step_gives_its_margin(zeta):
    time, value = two_pole_step(zeta, 350e6)
    found = ringing.fit(time, value, 50e-9)
    fitted_zeta, natural, phase_margin, crossover = ringing.margin(found["decay"], found["omega"])
    expected_margin, expected_crossover = loop_margin(zeta, 350e6)
    assert fitted_zeta == pytest.approx(zeta, abs=1e-3)
    assert phase_margin == pytest.approx(expected_margin, abs=0.05)
    assert crossover == pytest.approx(expected_crossover, rel=1e-3, abs=0)


def test_wrong_sign_of_the_margin_formula_is_caught():
    # PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)); with +2 zeta^2 it reads 5 deg low at zeta 0.33
    zeta, _, phase_margin, _ = ringing.margin(0.33 * 2 * math.pi * 350e6,
                                              math.sqrt(1 - 0.33**2) * 2 * math.pi * 350e6)
    assert phase_margin == pytest.approx(loop_margin(0.33, 350e6)[0], abs=0.05)


def test_printed_frequencies_of_a_two_pole_step(tmp_path, capsys):
    # At zeta 0.5 the loop crosses unity gain where x^4 + x^2 = 1 with x = omega / wn,
    # at 0.7862 wn (275.15 MHz for wn at 350 MHz), and it rings at 0.8660 wn (303.11 MHz).
    time, value = two_pole_step(0.5, 350e6)
    path = tmp_path / "vod.txt"
    path.write_text("time vod\n" + "".join(f"{at:.9e} {level:.9e}\n" for at, level in zip(time, value)))
    assert ringing.main([str(path), "50"]) == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert float(printed["crossover_mhz"]) == pytest.approx(275.15, rel=0.01, abs=0)
    assert float(printed["ringing_mhz"]) == pytest.approx(303.11, rel=0.01, abs=0)


def test_window_past_the_record_fails():
    time, value = two_pole_step(0.3, 350e6, stop=55e-9)
    with pytest.raises(ringing.RingingError, match="does not cover"):
        ringing.fit(time, value, 50e-9)


def test_record_without_ringing_fails():
    time = np.arange(0, 80e-9, 10e-12)
    with pytest.raises(ringing.RingingError, match="fewer than three crossings"):
        ringing.fit(time, 1 - np.exp(-np.clip(time - 50e-9, 0, None) / 1e-9), 50e-9)


@pytest.mark.parametrize("text,message", [
    ("time vod\n0 1\n1e-9 x\n", "not a number"),
    ("0 1 2\n1e-9 1 2\n", "not a table of time and one vector"),
    ("0 1\n1e-9 nan\n", "not finite"),
])
def test_garbled_wrdata_fails(tmp_path, text, message):
    path = tmp_path / "vod.txt"
    path.write_text(text)
    with pytest.raises(ringing.RingingError, match=message):
        ringing.read_wrdata(path)


def test_missing_wrdata_fails(tmp_path, capsys):
    assert ringing.main([str(tmp_path / "absent.txt"), "400.5"]) == 1
    assert "cannot read" in capsys.readouterr().err
