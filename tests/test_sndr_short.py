import math
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from hodac import modulator

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "design" / "integrator1" / "params.toml"
SAMPLES = 1024
BIN = 3
WARMUP = 128
OSR = 32
# A band of 16 bins holds about 12 noise bins beside the tone, so two records of
# the same noise agree to about 1 dB, not better.
TOLERANCE_DB = 1.0
BOLTZMANN = 1.380649e-23

pytestmark = pytest.mark.sndr


def short_configuration(path):
    # The deck of the long configuration, whose post step holds harmonics up to
    # the seventh in band. A 16-bin band holds the third, and with the harmonics up
    # to the fifth taken out no noise bin is left.
    path.write_text(f"""include = ["signoff/integrator1.toml"]
name = "integrator1-short"

[[bench]]
name = "sndr"
deck = "design/integrator1/benches/sndr.sp"
post = ".venv/bin/python -m hodac.backend.sndrpost --osr {OSR} --harmonics 3"
minutes = 60

[[corner]]
name = "tt_short"
process = "tt"
vdd = 1.2
temp = 27
params = {{sndr_samples = {SAMPLES}, sndr_bin = {BIN}, sndr_warmup = {WARMUP}}}
""")


def figure(text, name):
    found = re.findall(rf"\b{name}=(-?[\d.eE+-]+)", text)
    if not found:
        raise AssertionError(f"no {name} in the output of signoff sim")
    return float(found[-1])


def table(path, columns):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    return np.array([[float(row[column]) for column in columns] for row in rows])


def scaled_loop(inputs, loop):
    """The loop of the timing diagram as difference equations, one code per period."""
    x1 = x2 = 0.0
    codes = np.empty(len(inputs))
    for n, u in enumerate(inputs):
        v = modulator.quantise(u + loop["c1"] * x1 + loop["c2"] * x2, 3)
        codes[n] = v
        x1, x2 = x1 + 0.5 * (u - v), x2 + loop["g2"] * x1
    return codes


def post_sndr(folder, *options):
    run = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "hodac.backend.sndrpost", "--osr", str(OSR),
                          *options],
                         cwd=ROOT, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    return figure(run.stdout.replace(" = ", "="), "sndr_db")


def test_short_form_against_the_loop_equations(tmp_path):
    configuration = tmp_path / "short.toml"
    short_configuration(configuration)
    out = tmp_path / "out"
    run = subprocess.run(["signoff", "sim", str(configuration), "sndr", "--corner", "tt_short", "--schematic",
                          "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=3600)
    assert run.returncode == 0, run.stdout + run.stderr
    bench_db = figure(run.stdout, "sndr_db")

    # The same record with an ideal first integrator and the noise the run drew
    folder = next((out / "spec" / "sndr").iterdir())
    noise = table(folder / "noise.txt", (1, 3))
    loop = tomllib.loads(PARAMS.read_text())["loop"]
    operating = tomllib.loads(PARAMS.read_text())["operating"]
    vref = operating["refp"] - operating["refn"]
    period = 1 / operating["fs"]
    count = WARMUP + SAMPLES
    decide = np.arange(count) * period + period / 2 - 1.5e-9
    amplitude = 7 * 10 ** (-3 / 20)
    inputs = amplitude * np.sin(2 * math.pi * BIN / (SAMPLES * period) * decide)
    # The deck scales its unit Gaussian sources by the sampled noise of one side
    sigma = math.sqrt(BOLTZMANN * (27 + 273.15) * (4 / loop["sampling_f"] + 1 / loop["ota_noise_f"]) / 2)
    held = np.concatenate([[0.0], noise[:count - 1, 0] - noise[:count - 1, 1]]) * sigma
    inputs = inputs + 7 * held / vref
    ideal = tmp_path / "ideal"
    ideal.mkdir()
    codes = scaled_loop(inputs, loop)
    times = (np.arange(count) * period)
    (ideal / "codes.txt").write_text("".join(f"{t:.9e} {c:.1f}\n" for t, c in zip(times, codes)))
    (ideal / "run.log").write_text(f"record_samples = {SAMPLES}\ntone_bin = {BIN}\nwarmup_periods = {WARMUP}\n")
    ideal_db = post_sndr(ideal, "--harmonics", "3")

    assert abs(bench_db - ideal_db) <= TOLERANCE_DB, f"bench {bench_db:.2f} dB, loop equations {ideal_db:.2f} dB"
