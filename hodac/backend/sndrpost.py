import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from hodac import modulator, spectrum

BITS = 3
LEVEL_TOLERANCE = 1e-6
STEP_TOLERANCE = 1e-3  # share of a clock period
WINDOW = "hann"  # as the behavioural SQNR gate
SETTINGS = ("record_samples", "tone_bin", "warmup_periods")
LEAST = {"record_samples": 1, "tone_bin": 1, "warmup_periods": 0}
SETTING_LINE = re.compile(r"^\s*(" + "|".join(SETTINGS) + r")\s*=\s*(.*?)\s*$")


class PostError(ValueError):
    pass


# RUN LOG
def read_settings(path):
    try:
        text = Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise PostError(f"{path}: file not found") from None
    except OSError as error:
        raise PostError(f"{path}: cannot read ({error})") from None

    settings = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = SETTING_LINE.match(line)
        if not match:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise PostError(f"{path}:{number}: {name} is not a number: '{field}'") from None
        if not math.isfinite(value) or value < LEAST[name] or abs(value - round(value)) > 1e-9 * abs(value):
            raise PostError(f"{path}:{number}: {name} = {field} is not a whole number of at least {LEAST[name]}")
        value = round(value)
        if name in settings and settings[name] != value:
            raise PostError(f"{path}:{number}: {name} = {value}, but an earlier line gives {settings[name]}")
        settings[name] = value

    missing = [name for name in SETTINGS if name not in settings]
    if missing:
        raise PostError(f"{path}: no line '{missing[0]} = N', which the deck must print")
    return settings


# CODES
def read_codes(path, fs):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise PostError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PostError(f"{path}: cannot read ({error})") from None

    times, codes = [], []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            time, code = (float(field) for field in fields)
        except ValueError:
            raise PostError(f"{path}:{number}: expected two numbers (time, code), got '{line.strip()}'") from None
        if not (math.isfinite(time) and math.isfinite(code)):
            raise PostError(f"{path}:{number}: value is NaN or infinite")
        times.append(time)
        codes.append(code)
    if not codes:
        raise PostError(f"{path}: no codes")

    # The deck must write one code per clock period, after linearize at a step of one period.
    period = 1.0 / fs
    steps = np.diff(times)
    bad = np.flatnonzero(np.abs(steps - period) > STEP_TOLERANCE * period)
    if bad.size:
        line = bad[0] + 2
        raise PostError(f"{path}: time step {steps[bad[0]]:.6g} s before code {line}, "
                        f"expected one clock period of {period:.6g} s")

    full_scale = modulator.levels(BITS)
    for index, code in enumerate(codes):
        level = 2 * round((code + full_scale) / 2) - full_scale
        if abs(code - level) > LEVEL_TOLERANCE or abs(level) > full_scale:
            raise PostError(f"{path}: code {code!r} at sample {index} is not a level of the "
                            f"{BITS}-bit quantiser (-{full_scale}, -{full_scale - 2} ... {full_scale})")
    return np.array(codes)


# TONE BIN
def check_bin(tone_bin, samples, osr, harmonics):
    band_bins = samples // (2 * osr)
    if tone_bin % 2 == 0 or math.gcd(tone_bin, samples) != 1:
        raise PostError(f"tone bin {tone_bin} shares a factor with the {samples}-sample record, "
                        f"so the record repeats within itself (an odd bin is needed)")
    if harmonics * tone_bin > band_bins:
        raise PostError(f"tone bin {tone_bin} puts harmonic {harmonics} at bin {harmonics * tone_bin}, "
                        f"above the {band_bins} band bins at OSR {osr}")


# MEASUREMENT
def measure(folder, osr, fs, harmonics):
    folder = Path(folder)
    settings = read_settings(folder / "run.log")
    codes = read_codes(folder / "codes.txt", fs)
    samples, tone_bin, warmup = settings["record_samples"], settings["tone_bin"], settings["warmup_periods"]
    if codes.size != warmup + samples:
        raise PostError(f"{folder / 'codes.txt'}: {codes.size} codes, but run.log gives warmup_periods = {warmup} "
                        f"and record_samples = {samples}")
    codes = codes[warmup:]
    try:
        check_bin(tone_bin, samples, osr, harmonics)
    except PostError as error:
        raise PostError(f"{folder / 'run.log'}: {error}") from None

    try:
        result = spectrum.analyse(codes, fs, tone_bin * fs / samples, fs / (2 * osr),
                                  harmonics=harmonics, window=WINDOW)
    except spectrum.SpectrumError as error:
        raise PostError(f"{folder / 'codes.txt'}: {error}") from None
    if not (math.isfinite(result.sndr_db) and math.isfinite(result.snr_db)):
        raise PostError(f"{folder / 'codes.txt'}: no noise in band, so the SNDR is not finite")
    return result


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m hodac.backend.sndrpost",
        description="in-band SNDR of the codes that the sndr bench wrote in $SIGNOFF_DIR")
    parser.add_argument("--osr", type=int, default=32)
    parser.add_argument("--fs", type=float, default=20e6, help="clock rate in Hz")
    parser.add_argument("--harmonics", type=int, default=7, help="highest harmonic that must fall in band")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise PostError("SIGNOFF_DIR is not set, so there is no run folder to read")
        if args.osr < 1 or args.harmonics < 1 or not (math.isfinite(args.fs) and args.fs > 0):
            raise PostError(f"--osr {args.osr}, --fs {args.fs:g} and --harmonics {args.harmonics} must be positive")
        result = measure(folder, args.osr, args.fs, args.harmonics)
    except PostError as error:
        print(f"sndrpost: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {result.sndr_db:.4f}")
    print(f"snr_db = {result.snr_db:.4f}")
    print(f"tone_bin = {result.tone_bin}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
