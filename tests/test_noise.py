import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hodac import spectrum
from hodac.backend import noise, otabench
from hodac.backend.loopgain import Device, LoopGainError

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests" / "cases" / "loopgain"
WIRED = ROOT / "build" / "integrator1" / "integrator1_wired.spice"

FREQUENCY = np.logspace(0, 10, 201)
BAND = (20e6 / 4096, 312.5e3)
WHITE = 6e-16  # V^2/Hz
POLE = 100e6  # Hz
FLICKER = 2.5e-10  # V^2
LEAKAGE = 3.5e-6  # V^2 Hz
FIGURES = ("ota_thermal_var_uv2", "ota_flicker_k_uv2", "ota_output_rms_uv", "closed_loop_bw_mhz",
           "inband_output_uv", "ota_leakage_a_uv2hz")


def one_pole(white=WHITE, pole=POLE, flicker=0.0, leakage=0.0, frequency=FREQUENCY):
    return white / (1 + (frequency / pole) ** 2) + flicker / frequency + leakage / frequency ** 2


# KNOWN SPECTRA
@pytest.mark.parametrize("flicker, leakage", [(0.0, 0.0), (FLICKER, 0.0), (FLICKER, LEAKAGE)],
                         ids=["white", "flicker", "flicker_and_leakage"])
def test_one_pole_is_read_back(flicker, leakage):
    figures, thermal = noise.analyse(FREQUENCY, one_pole(flicker=flicker, leakage=leakage), BAND)
    assert list(figures) == list(FIGURES)
    assert figures["ota_thermal_var_uv2"] == pytest.approx(WHITE * math.pi * POLE / 2 * 1e12, rel=0.01, abs=0)
    assert figures["ota_flicker_k_uv2"] == pytest.approx(flicker * 1e12, rel=0.01, abs=1e-6)
    assert figures["ota_leakage_a_uv2hz"] == pytest.approx(leakage * 1e12, rel=0.01, abs=1e-3)
    assert figures["closed_loop_bw_mhz"] == pytest.approx(POLE / 1e6, rel=0.01, abs=0)
    assert np.allclose(thermal, one_pole(), rtol=0.01, atol=0)

    # The sweep's part of the whole integral, which has no closed form with both low terms
    total = WHITE * POLE * math.atan(FREQUENCY[-1] / POLE) + flicker * math.log(1e10) + leakage * (1 - 1e-10)
    assert figures["ota_output_rms_uv"] == pytest.approx(math.sqrt(total) * 1e6, rel=0.01, abs=0)
    low, high = BAND
    in_band = WHITE * (high - low) + flicker * math.log(high / low) + leakage * (1 / low - 1 / high)
    assert figures["inband_output_uv"] == pytest.approx(math.sqrt(in_band) * 1e6, rel=0.01, abs=0)


@pytest.mark.parametrize("fall_db, passed", [(20.1, True), (19.9, False)])
def test_fall_at_the_top_of_the_sweep(fall_db, passed):
    pole = FREQUENCY[-1] / math.sqrt(10 ** (fall_db / 10) - 1)
    density = one_pole(pole=pole, flicker=FLICKER)
    if passed:
        figures, _ = noise.analyse(FREQUENCY, density, BAND)
        assert figures["closed_loop_bw_mhz"] == pytest.approx(pole / 1e6, rel=0.01, abs=0)
    else:
        with pytest.raises(LoopGainError, match=r"19\.9 dB under its plateau at 1e\+10 Hz, less than 20 dB"):
            noise.analyse(FREQUENCY, density, BAND)


def test_spectrum_that_has_not_fallen_fails():
    with pytest.raises(LoopGainError, match="does not hold its bandwidth"):
        noise.analyse(FREQUENCY, one_pole(pole=5e9), BAND)


@pytest.mark.parametrize("value, message", [(math.nan, "not finite"), (math.inf, "not finite"),
                                            (0.0, "zero or negative"), (-1e-16, "zero or negative")])
def test_bad_value_fails(value, message):
    density = one_pole(flicker=FLICKER)
    density[150] = value
    with pytest.raises(LoopGainError, match=message):
        noise.analyse(FREQUENCY, density, BAND)


def test_nan_frequency_fails():
    frequency = FREQUENCY.copy()
    frequency[3] = math.nan
    with pytest.raises(LoopGainError, match="not finite"):
        noise.analyse(frequency, one_pole(), BAND)


def test_sweep_without_the_fit_band_fails():
    with pytest.raises(LoopGainError, match="does not hold the fit band"):
        noise.analyse(FREQUENCY[60:], one_pole()[60:], BAND)


def test_columns_of_unequal_length_fail():
    with pytest.raises(LoopGainError, match="two columns of one length"):
        noise.analyse(FREQUENCY, one_pole()[:-1], BAND)


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_fit_names_its_largest_miss(order):
    # Single points 10 % and 6 % high, inside the fit band
    density = one_pole(flicker=FLICKER, leakage=LEAKAGE)
    larger, smaller = (50, 90) if order == "larger first" else (90, 50)
    density[larger] *= 1.10
    density[smaller] *= 1.06
    with pytest.raises(LoopGainError, match=re.escape(f"(at {FREQUENCY[larger]:.4g} Hz, 3 % allowed)")):
        noise.analyse(FREQUENCY, density, BAND)


@pytest.mark.parametrize("margin, passed", [(1.01, True), (0.99, False)])
def test_fit_tolerance_edge(monkeypatch, margin, passed):
    density = one_pole(flicker=FLICKER, leakage=LEAKAGE)
    density[70] *= 1.02
    missed = abs(noise.fit(FREQUENCY, density)[3])
    monkeypatch.setattr(noise, "FIT_TOLERANCE", margin * missed)
    if passed:
        noise.analyse(FREQUENCY, density, BAND)
    else:
        with pytest.raises(LoopGainError, match="cannot be told apart"):
            noise.analyse(FREQUENCY, density, BAND)


def test_flicker_that_rolls_off_early_fails():
    # The flicker term falls away above 1 MHz, so K/f is more than the whole spectrum at the top.
    density = one_pole(white=1e-16) + FLICKER * 4 / FREQUENCY / (1 + (FREQUENCY / 1e6) ** 4)
    with pytest.raises(LoopGainError, match="exceed the output spectrum"):
        noise.analyse(FREQUENCY, density, BAND)


# FOLDING
def test_held_white_sequence_folds_into_the_band():
    # A held sequence of variance s^2 at fs puts s^2/OSR in the band, 1/32 here.
    fs, osr, sigma, count = 20e6, 32, 1e-3, 2 ** 20
    band = fs / (2 * osr)
    sequence = sigma * np.random.default_rng(1).standard_normal(count)
    tone = 10 * sigma * np.sin(2 * np.pi * 101 * np.arange(count) / count)
    result = spectrum.analyse(sequence + tone, fs, 101 * fs / count, band)
    assert result.noise_power * osr / sigma ** 2 == pytest.approx(1, rel=0.03, abs=0)

    bins = np.abs(np.fft.rfft(sequence)) ** 2 * 2 / count ** 2
    assert bins[1:count // (2 * osr) + 1].sum() * osr / sigma ** 2 == pytest.approx(1, rel=0.03, abs=0)


# RAW FILE
def write_raw(path, names, columns, flags="real", cut=0):
    head = ["Title: * test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    body = np.column_stack(columns).astype("<f8").tobytes()
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


def test_raw_file_is_read(tmp_path):
    path = write_raw(tmp_path / "noise.raw", ["frequency", "onoise_spectrum", "onoise_spectrum"],
                     [FREQUENCY, np.sqrt(one_pole()), FREQUENCY])
    names, table = noise.read_raw(path)
    assert names == ["frequency", "onoise_spectrum", "onoise_spectrum"]
    assert np.array_equal(table[:, 0], FREQUENCY) and np.array_equal(table[:, 1], np.sqrt(one_pole()))


@pytest.mark.parametrize("options, message", [
    ({"cut": 8}, "bytes of values for 201 points"),
    ({"flags": "complex"}, "not real"),
], ids=["short", "complex"])
def test_garbled_raw_fails(tmp_path, options, message):
    path = write_raw(tmp_path / "noise.raw", ["frequency", "onoise_spectrum"], [FREQUENCY, FREQUENCY], **options)
    with pytest.raises(LoopGainError, match=message):
        noise.read_raw(path)


def test_ascii_raw_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("Title: * test\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n"
                    "\t0\tfrequency\tfrequency\nValues:\n 0\t1.0\n")
    with pytest.raises(LoopGainError, match="not a binary raw file"):
        noise.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(LoopGainError, match="ngspice wrote no noise.raw"):
        noise.read_raw(tmp_path / "noise.raw")


# PER-DEVICE SPLIT
@pytest.mark.parametrize("device, group", [
    (Device("XXOTA_XM1", ["FN", "VIP", "TAIL", "VSS"], ["sg13_lv_nmos", "w=18.1u", "l=0.35u"]), "ota"),
    (Device("XMT4", ["TP", "PH2EB", "XP", "VDD"], ["sg13_lv_pmos", "w=4u", "l=0.13u"]), "switches"),
    (Device("X12", ["a", "b", "c", "d"], ["sg13_lv_nmos", "ad=1p", "w=2u", "l=130n"]), "switches"),
    (Device("XCIP", ["XP", "OUTP"], ["cap_cmim", "w=3.35u", "l=3.35u"]), "capacitors"),
    (Device("R5", ["a", "b"], ["12.5"]), "wiring"),
    (Device("XMT9", ["a", "b", "c", "d"], ["sg13_lv_nmos", "w=2u"]), "other"),
], ids=["ota", "switch", "nanometres", "capacitor", "resistor", "no_length"])
def test_device_groups(device, group):
    assert noise.device_group(device.name.lower(), device) == group


def test_load_switches_are_their_own_group():
    assert noise.device_group("x_lg_tspn", None) == "load switches"


def split_plot(skew=1.0, ota=0.75):
    names = ["frequency", "onoise_n.xm1.nsg13_lv_nmos", "onoise_n.xm1.nsg13_lv_nmos_flicker",
             "onoise_n.xm1.nsg13_lv_nmos_flicker", "onoise_n.xm1.nsg13_lv_nmos_idid",
             "onoise_r5", "onoise_r5_thermal", "onoise_spectrum"]
    flicker, white = FLICKER / FREQUENCY, one_pole()
    columns = [FREQUENCY, np.sqrt(flicker + ota * white), np.sqrt(flicker), 0 * FREQUENCY, np.sqrt(ota * white),
               np.sqrt((1 - ota) * white), np.sqrt((1 - ota) * white), np.sqrt((flicker + white) * skew)]
    devices = [Device("XM1", ["d", "g", "s", "b"], ["sg13_lv_nmos", "w=1u", "l=1u"]), Device("R5", ["a", "b"], ["1k"])]
    return names, np.column_stack(columns), devices


@pytest.mark.parametrize("ota", [0.75, 0.25])
def test_split_by_group(ota):
    thermal, flicker = noise.device_split(*split_plot(ota=ota))
    assert thermal["ota"] / (thermal["ota"] + thermal["wiring"]) == pytest.approx(ota, rel=1e-9, abs=0)
    assert flicker == pytest.approx({"ota": FLICKER}, rel=1e-9, abs=0)
    notes = noise.split_notes((thermal, flicker), FLICKER)
    shares = [f"{group} {100 * share:.1f} % ({thermal[group] * 1e12:.4g} uV2)"
              for group, share in sorted((("ota", ota), ("wiring", 1 - ota)), key=lambda item: -item[1])]
    assert notes[0] == f"thermal noise above 100000 Hz by group: {', '.join(shares)}"


@pytest.mark.parametrize("skew", [1.003, 0.997])
def test_split_that_misses_the_total_is_not_given(skew):
    split = noise.device_split(*split_plot(skew))
    assert split is None
    assert "not given" in noise.split_notes(split, FLICKER)[0]


# BENCH RUNS
def run_bench(folder, netlist, header, environment=None):
    done = subprocess.run([sys.executable, "-m", "hodac.backend.noise", "--netlist", str(netlist),
                           "--header", str(header), "--dir", str(folder / "run")],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


def stand_in_environment(folder):
    # An empty start-up file keeps the kit's models out of these runs.
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return otabench.environment(folder) | {"SIGNOFF_VDD": "1.2"}


def test_stand_in_whose_spectrum_has_not_fallen_fails(tmp_path):
    # The stand-in's switches are 1 kohm resistors, whose noise on the output wiring
    # alone is still flat at 10 GHz.
    done, figures = run_bench(tmp_path, STAND_IN / "ideal.spice", STAND_IN / "header.spice",
                              stand_in_environment(tmp_path))
    assert done.returncode == 1
    assert "noise: the output spectrum is" in done.stderr and "does not hold its bandwidth" in done.stderr
    assert not figures


def test_ngspice_failure_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text((STAND_IN / "ideal.spice").read_text().replace("CIP XP OUTP 1p", "CIP XP OUTP one_pico"))
    done, figures = run_bench(tmp_path, netlist, STAND_IN / "header.spice", stand_in_environment(tmp_path))
    assert done.returncode == 1
    assert "ngspice failed" in done.stderr
    assert not figures


def test_missing_netlist_fails(tmp_path):
    done, figures = run_bench(tmp_path, tmp_path / "absent.spice", STAND_IN / "header.spice",
                              stand_in_environment(tmp_path))
    assert done.returncode == 1
    assert "cannot read the netlist" in done.stderr
    assert not figures


# WIRED SCHEMATIC AT TT
# Hand figure of the differential output variance of a one-pole closed loop,
# 2 gamma kT nf / (beta Ceff) with gamma = 2/3, at 27 C:
#   unit = 1.5 fF/um^2 * 3.35^2 + 0.04 fF/um * 4 * 3.35 = 17.4 fF, so Ci = 243 fF and Cs = 122 fF
#   Cp = 54.5 fF of summing wiring + 19.1 fF gate (cgg of M1) = 73.6 fF, beta = Ci / (Ci + Cs + Cp) = 0.555
#   CL = 100 + 50 + 10 + 128 fF (next stage, adder, wiring, output wiring) = 288 fF
#   Ceff = CL + (1 - beta) Ci = 396 fF
#   nf = 1 + gm3/gm1 + gm9/gm1 = 1 + 0.742/0.650 + 0.357/0.650 = 2.69, gm in mS at the bench's operating point
#   4/3 kT nf / (beta Ceff) = 6.8e-8 V^2 = 67600 uV^2
# One run gave 117400 uV^2, 1.7 times the hand figure; the pmos sources' noise is
# about twice what gamma = 2/3 gives them.
HAND_THERMAL_UV2 = 4 / 3 * 1.380649e-23 * 300.15 * 2.69 / (0.555 * 396e-15) * 1e12


@pytest.fixture(scope="module")
def wired_tt(tmp_path_factory):
    assert WIRED.is_file(), f"{WIRED} is missing: make netlists builds it"
    folder = tmp_path_factory.mktemp("noise_tt")
    header = otabench.header(folder, "tt")
    otabench.spice_init(folder)
    return run_bench(folder, WIRED, header, otabench.environment(folder))


def test_wired_schematic_figures(wired_tt):
    done, figures = wired_tt
    assert done.returncode == 0, done.stderr
    assert list(figures) == list(FIGURES)
    assert all(math.isfinite(value) and value > 0 for value in figures.values()), figures
    assert 1 / 3 < figures["ota_thermal_var_uv2"] / HAND_THERMAL_UV2 < 3
    assert 30 < figures["closed_loop_bw_mhz"] < 300
    assert "noise: note: thermal noise above 100000 Hz by group: ota" in done.stderr
