import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hodac.backend import otabench
from hodac.backend.otabench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "otabench"
FIXTURES = ROOT / "tests" / "fixtures" / "otabench"
PARAMS = ROOT / "design" / "integrator1" / "first_cut.toml"

# docs/integrator1.md, schematic with the extracted wiring at tt, and the tt row of make char
DOCUMENTED = {"crossover2_hz": 107.5e6, "margin2_deg": 73.0, "crossover1_hz": 234e6, "margin1_deg": 39.2}
GM1 = 0.86e-3  # S
A0 = 55.7  # dB


# COMPARISON
@pytest.mark.parametrize("ratio,passed", [(1.2501, False), (1.2499, True), (0.7501, True), (0.7499, False)])
def test_ratio_at_the_tolerance(ratio, passed):
    result = otabench.compare({"crossover2_hz": 100e6}, {"crossover2_hz": ratio * 100e6})["crossover2_hz"]
    assert result.ratio == pytest.approx(ratio, rel=1e-12)
    assert result.passed is passed


@pytest.mark.parametrize("order", ["pass first", "miss first"])
def test_each_figure_keeps_its_own_verdict(order):
    predicted = {"margin2_deg": 75.0, "noise_v2": 2e-10}
    simulated = {"margin2_deg": 76.0, "noise_v2": 3e-10}
    if order == "miss first":
        predicted = dict(reversed(predicted.items()))
    results = otabench.compare(predicted, simulated)
    assert results["margin2_deg"].passed and results["margin2_deg"].ratio == pytest.approx(76 / 75)
    assert not results["noise_v2"].passed and results["noise_v2"].ratio == pytest.approx(1.5)


def test_tolerance_is_an_argument():
    assert otabench.compare({"a0_db": 50.0}, {"a0_db": 54.0})["a0_db"].passed
    assert not otabench.compare({"a0_db": 50.0}, {"a0_db": 54.0}, tolerance=0.05)["a0_db"].passed


def test_missing_simulated_figure_fails():
    with pytest.raises(BenchError, match="no simulated crossover1_hz"):
        otabench.compare({"crossover1_hz": 246e6}, {"crossover2_hz": 109e6})


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -109e6, "109 MHz", "1.09e8", None, True, [109e6]])
def test_bad_simulated_figure_fails(value):
    with pytest.raises(BenchError, match="simulated crossover2_hz"):
        otabench.compare({"crossover2_hz": 109e6}, {"crossover2_hz": value})


@pytest.mark.parametrize("value", [math.nan, 0.0, "fast"])
def test_bad_predicted_figure_fails(value):
    with pytest.raises(BenchError, match="predicted crossover2_hz"):
        otabench.compare({"crossover2_hz": value}, {"crossover2_hz": 109e6})


# HEADER
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_header_holds_what_signoff_writes(tmp_path, corner):
    # The fixtures are the headers of `signoff sim signoff/integrator1.toml loopgain --schematic`.
    expected = (FIXTURES / f"signoff_header_{corner}.spice").read_text()
    expected = expected.replace("/opt/pdk/", f"{os.environ['PDK_ROOT'].rstrip('/')}/")
    path = otabench.header(tmp_path, corner)
    assert path.read_text() == expected


def test_header_values(tmp_path):
    assert otabench.header_values(otabench.header(tmp_path, "ss")) == ("ss", 85.0, 1.08)


@pytest.mark.parametrize("limits,corner,message", [
    (otabench.LIMITS, "typical", "no corner 'typical', the corners are tt, ss, ff"),
    (CASES / "nokit.limits.toml", "tt", "the kit is 'nokit'"),
    (CASES / "novdd.limits.toml", "tt", "corner tt: no vdd"),
    (CASES / "absent.limits.toml", "tt", "no such file"),
])
def test_bad_corner_fails(tmp_path, limits, corner, message):
    with pytest.raises(BenchError, match=re.escape(message)):
        otabench.header(tmp_path, corner, limits)


def test_header_without_temperature_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(otabench.header(tmp_path, "tt").read_text().replace(".temp 27\n", ""))
    with pytest.raises(BenchError, match="sets no temperature"):
        otabench.header_values(path)


# NETLIST
def test_netlist_with_a_missing_symbol_fails():
    with pytest.raises(BenchError, match="nmos_bias IS MISSING"):
        otabench.check_netlist((CASES / "missing.spice").read_text(), "missing.spice")


def test_netlist_without_the_cell_fails():
    text = (CASES / "missing.spice").read_text().replace(".subckt integrator1", ".subckt other")
    with pytest.raises(BenchError, match="no integrator1 subcircuit"):
        otabench.check_netlist(text, "other.spice")


def test_netlist_without_xschem_fails(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(BenchError, match="xschem is not on the PATH"):
        otabench.netlist(PARAMS, tmp_path / "out")


def test_netlist_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match="PDK_ROOT is not set"):
        otabench.netlist(PARAMS, tmp_path / "out")


def test_params_without_the_wiring_fails(tmp_path):
    params = tmp_path / "params.toml"
    params.write_text(PARAMS.read_text().replace("output_wiring", "output_wire"))
    with pytest.raises(BenchError, match="load.output_wiring: missing"):
        otabench.netlist(params, tmp_path / "out")


# NOISE PLOT
def raw_text(names, columns, flags="real"):
    lines = ["Title: * test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(columns[0])):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
    return "\n".join(lines) + "\n"


GAIN = 600.0
FREQUENCY = np.logspace(3, 9, 241)
THERMAL = 1e-16  # V^2/Hz at the input
CORNER_HZ = 2e6


def noise_plot(thermal=THERMAL, flicker_name="onoise_m1_flicker", skew=1.0):
    """A plot of one device with a white and a flicker source, the second written twice as PSP does."""
    flicker = THERMAL * CORNER_HZ / FREQUENCY
    white = np.full_like(FREQUENCY, thermal)
    total = white + flicker
    names = ["frequency", "inoise_spectrum", "onoise_m1", flicker_name, flicker_name, "onoise_m1_idid",
             "onoise_spectrum"]
    columns = [FREQUENCY, np.sqrt(total), GAIN * np.sqrt(total), GAIN * np.sqrt(flicker), 0 * FREQUENCY,
               GAIN * np.sqrt(white), GAIN * np.sqrt(total * skew)]
    return names, columns


def write_raw(tmp_path, names, columns, **options):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(names, columns, **options))
    return path


def test_noise_plot_is_split_into_thermal_and_flicker(tmp_path):
    frequency, total, flicker = otabench.split_noise(*otabench.read_raw(write_raw(tmp_path, *noise_plot())))
    low, high = 20e6 / 4096, 312.5e3
    assert otabench.integrate(frequency, flicker, low, high) == pytest.approx(
        THERMAL * CORNER_HZ * math.log(high / low), rel=1e-9, abs=0)
    assert otabench.integrate(frequency, total - flicker, low, high) == pytest.approx(
        THERMAL * (high - low), rel=1e-3, abs=0)


def test_resistor_flicker_name_is_taken(tmp_path):
    names, columns = noise_plot(flicker_name="onoise_m1_1overf")
    _, _, flicker = otabench.split_noise(*otabench.read_raw(write_raw(tmp_path, names, columns)))
    assert flicker[0] == pytest.approx(THERMAL * CORNER_HZ / 1e3, rel=1e-9, abs=0)


def test_noise_plot_without_flicker_fails(tmp_path):
    names, columns = noise_plot(flicker_name="onoise_m1_other")
    with pytest.raises(BenchError, match="no flicker source"):
        otabench.split_noise(*otabench.read_raw(write_raw(tmp_path, names, columns)))


@pytest.mark.parametrize("skew", [1.002, 0.998])
def test_sources_that_miss_the_total_fail(tmp_path, skew):
    with pytest.raises(BenchError, match="add up to the total only within 0.2"):
        otabench.split_noise(*otabench.read_raw(write_raw(tmp_path, *noise_plot(skew=skew))))


def test_noise_plot_without_the_output_total_fails(tmp_path):
    names, columns = noise_plot()
    with pytest.raises(BenchError, match="no onoise_spectrum"):
        otabench.split_noise(*otabench.read_raw(write_raw(tmp_path, names[:-1], columns[:-1])))


@pytest.mark.parametrize("edit,message", [
    (lambda text: text.replace("Values:\n 0\t1.0", "Values:\n 0\t1.x"), "a value is not a number"),
    (lambda text: text.rsplit("\n\t", 1)[0] + "\n", "values for 241 points"),
    (lambda text: text.replace("Values:", "Data:"), "not an ASCII raw file"),
    (lambda text: text.replace("No. Variables: 7", "No. Variables: 8"), "does not hold 8 numbered variables"),
    (lambda text: text.replace("Flags: real", "Flags: complex"), "not real"),
])
def test_garbled_raw_fails(tmp_path, edit, message):
    path = write_raw(tmp_path, *noise_plot())
    path.write_text(edit(path.read_text()))
    with pytest.raises(BenchError, match=message):
        otabench.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(BenchError, match="ngspice wrote no noise.raw"):
        otabench.read_raw(tmp_path / "noise.raw")


@pytest.mark.parametrize("low,high", [(500.0, 312.5e3), (4882.8125, 2e9)])
def test_band_outside_the_sweep_fails(low, high):
    with pytest.raises(BenchError, match="does not hold"):
        otabench.integrate(FREQUENCY, np.full_like(FREQUENCY, THERMAL), low, high)


def test_band_of_the_sndr_bench():
    assert otabench.band({"fs": 20e6}) == (4882.8125, 312.5e3)


# TOOL FAILURES
def test_stability_bench_failure_is_reported(tmp_path):
    with pytest.raises(BenchError, match="the stability bench failed: stability: there is no header"):
        otabench.loop(CASES / "missing.spice", tmp_path / "absent.spice", tmp_path / "run")


def test_noise_run_without_the_ota_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text(".subckt integrator1 VDD VSS\n.ends\n")
    with pytest.raises(BenchError, match="ngspice failed"):
        otabench.noise(netlist, otabench.header(tmp_path, "tt"), PARAMS, tmp_path / "run")


def test_command_with_a_bad_params_file_fails(tmp_path):
    params = tmp_path / "params.toml"
    params.write_text(PARAMS.read_text().replace("[load]", "[loads]"))
    done = subprocess.run([sys.executable, "-m", "hodac.backend.otabench", str(params), "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "otabench:" in done.stderr and "loads: unknown section" in done.stderr
    assert not done.stdout


# SCHEMATIC AT TT
@pytest.fixture(scope="module")
def hand_sizing(tmp_path_factory):
    out = tmp_path_factory.mktemp("otabench")
    done = subprocess.run([sys.executable, "-m", "hodac.backend.otabench", str(PARAMS), "--corner", "tt",
                           "--out", str(out), "--hand", "--tables", str(ROOT / "build" / "devices")],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return {name: float(value) for name, value in figures.items()}, out / "tt"


def test_hand_sizing_prints_every_figure(hand_sizing):
    figures, _ = hand_sizing
    assert list(figures) == [*otabench.LOOP_FIGURES, *otabench.NOISE_FIGURES, *otabench.HAND_FIGURES]
    assert all(math.isfinite(value) and value > 0 for value in figures.values())


def test_hand_sizing_crossovers_are_the_documented_ones(hand_sizing):
    figures, _ = hand_sizing
    for name, value in DOCUMENTED.items():
        if name.startswith("crossover"):
            assert figures[name] == pytest.approx(value, rel=0.03, abs=0), name
        else:
            assert figures[name] == pytest.approx(value, abs=1.0), name


def test_hand_sizing_gain_and_transconductance(hand_sizing):
    figures, _ = hand_sizing
    assert figures["gm1_s"] == pytest.approx(GM1, rel=0.02, abs=0)
    assert figures["a0_db"] == pytest.approx(A0, abs=0.2)


def test_hand_sizing_noise_adds_up(hand_sizing):
    figures, out = hand_sizing
    assert figures["noise_thermal_v2"] + figures["noise_flicker_v2"] == pytest.approx(
        figures["noise_v2"], rel=1e-4, abs=0)
    table = np.loadtxt(out / "noise" / "noise.csv", delimiter=",", skiprows=1)
    white = table[(table[:, 0] > 1e5) & (table[:, 0] < 1e7), 2]
    assert np.ptp(white) / white.mean() < 0.01  # the thermal part is flat in and above the band


def test_hand_sizing_noise_against_the_device_tables(hand_sizing):
    figures, _ = hand_sizing
    hand = {name: figures[f"hand_{name}"] for name in ("noise_v2", "noise_thermal_v2", "noise_flicker_v2")}
    hand["gm1_s"] = figures["hand_gm1_s"]
    results = otabench.compare(hand, figures, tolerance=0.1)
    assert all(result.passed for result in results.values()), results
