import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_SAMPLES = 64
MIN_NOISE_BINS = 8
COHERENCE_TOLERANCE = 1e-6
WINDOWS = {"rect": 0, "hann": 1}  # bins each side of a line


class SpectrumError(ValueError):
    pass


@dataclass(frozen=True)
class SpectrumResult:
    n: int
    fs: float
    tone_bin: int
    band_bins: int
    coprime: bool  # tone bin and record length share no factor
    signal_power: float
    noise_power: float  # in band, harmonics excluded
    harmonic_power: float
    sndr_db: float
    snr_db: float
    in_band_bins_used: int  # noise bins behind snr_db
    harmonic_bins: tuple[int, ...] = ()


# RECORD FILES

def load_record(path, column=-1):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpectrumError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpectrumError(f"{path}: cannot read ({error})") from None

    samples = []
    width = None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line[0] in "#*":
            continue
        fields = line.split()

        if width is None:
            width = len(fields)
            if not -width <= column < width:
                raise SpectrumError(
                    f"{path}:{number}: column {column} does not exist, "
                    f"the record has {width} columns")
        elif len(fields) != width:
            raise SpectrumError(
                f"{path}:{number}: {len(fields)} columns, "
                f"expected {width} as on the first data line")

        try:
            values = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_float(field))
            raise SpectrumError(
                f"{path}:{number}: non-numeric field '{bad}'") from None
        if not all(math.isfinite(value) for value in values):
            raise SpectrumError(f"{path}:{number}: value is NaN or infinite")

        samples.append(values[column])

    if not samples:
        raise SpectrumError(f"{path}: no data lines")
    return np.array(samples)


def _is_float(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


# ANALYSIS

def analyse(samples, fs, tone_hz, band_hz, harmonics=7, window="rect", check_tone=True):
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1:
        raise SpectrumError(f"record must be one-dimensional, got shape {record.shape}")
    n = record.size
    if n < MIN_SAMPLES:
        raise SpectrumError(f"record has {n} samples, at least {MIN_SAMPLES} are needed")
    bad = np.flatnonzero(~np.isfinite(record))
    if bad.size:
        raise SpectrumError(f"record has {bad.size} non-finite samples, first at index {bad[0]}")

    # Parameters
    for name, value in (("fs", fs), ("band", band_hz)):
        if not math.isfinite(value) or value <= 0:
            raise SpectrumError(f"{name} must be positive and finite, got {value}")
    if not math.isfinite(tone_hz):
        raise SpectrumError(f"tone must be finite, got {tone_hz}")
    if band_hz > fs / 2:
        raise SpectrumError(f"band {band_hz:g} Hz is above fs/2 = {fs / 2:g} Hz")
    if window not in WINDOWS:
        raise SpectrumError(f"window must be one of {', '.join(WINDOWS)}, got {window!r}")
    if harmonics < 1:
        raise SpectrumError(f"harmonics must be at least 1, got {harmonics}")

    # Tone and band bins
    exact_bin = tone_hz * n / fs
    tone_bin = round(exact_bin)
    if abs(exact_bin - tone_bin) > COHERENCE_TOLERANCE:
        raise SpectrumError(
            f"tone {tone_hz:g} Hz is not coherent, it falls on bin {exact_bin:.6f} "
            f"of {n} at fs = {fs:g} Hz")
    band_bins = _floor_bins(band_hz * n / fs)
    noise_bins = band_bins - 1
    if noise_bins < MIN_NOISE_BINS:
        needed = math.ceil((MIN_NOISE_BINS + 1) * fs / band_hz * (1 - 1e-12))
        raise SpectrumError(
            f"record too short for the band, {noise_bins} noise bins in band "
            f"({MIN_NOISE_BINS} needed), at least {needed} samples are required")
    spread = WINDOWS[window]
    if not 1 + spread <= tone_bin - spread or tone_bin + spread >= band_bins:
        raise SpectrumError(
            f"tone bin {tone_bin} is outside the band, which holds bins "
            f"{1 + 2 * spread} to {band_bins - 1 - spread} with the {window} window")

    # Single-sided power per bin, in sample units squared
    if window == "hann":
        taper = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)
    else:
        taper = np.ones(n)
    power = np.abs(np.fft.rfft(record * taper)) ** 2 / (n * float(np.sum(taper**2)))
    power[1:(n + 1) // 2] *= 2

    # The Hann window spreads DC and each line over one bin either side.
    first = 1 + spread
    tone = np.arange(tone_bin - spread, tone_bin + spread + 1)
    in_band = power[first:band_bins + 1]
    largest = int(np.argmax(in_band)) + first
    if check_tone and power[largest] > power[tone_bin]:
        raise SpectrumError(
            f"tone not found at bin {tone_bin}, largest in-band bin is {largest}")
    signal_power = float(power[tone].sum())
    if signal_power <= 0:
        raise SpectrumError(f"tone not found at bin {tone_bin}, the bin is empty")

    # Noise and harmonics
    harmonic_bins = _harmonic_bins(tone_bin, n, band_bins, harmonics)
    harmonic_mask = np.zeros(power.size, dtype=bool)
    for centre in harmonic_bins:
        harmonic_mask[max(first, centre - spread):min(band_bins, centre + spread) + 1] = True
    noise_mask = np.zeros(power.size, dtype=bool)
    noise_mask[first:band_bins + 1] = True
    noise_mask[tone] = False
    harmonic_mask &= noise_mask
    noise_mask &= ~harmonic_mask
    noise_power = float(power[noise_mask].sum())
    harmonic_power = float(power[harmonic_mask].sum())

    return SpectrumResult(
        n=n,
        fs=float(fs),
        tone_bin=tone_bin,
        band_bins=band_bins,
        coprime=math.gcd(tone_bin, n) == 1,
        signal_power=signal_power,
        noise_power=noise_power,
        harmonic_power=harmonic_power,
        sndr_db=_ratio_db(signal_power, noise_power + harmonic_power),
        snr_db=_ratio_db(signal_power, noise_power),
        in_band_bins_used=int(noise_mask.sum()),
        harmonic_bins=harmonic_bins,
    )


def _floor_bins(bins):
    # Snap values within rounding error of an integer, so a band of exactly
    # fs/8 on 1024 samples gives 128 bins and not 127.
    nearest = round(bins)
    if abs(bins - nearest) <= 1e-9 * max(1.0, bins):
        return int(nearest)
    return math.floor(bins)


def _harmonic_bins(tone_bin, n, band_bins, harmonics):
    # Harmonics that alias onto DC or onto the tone itself cannot be separated
    # and are left out.
    found = []
    for order in range(2, harmonics + 1):
        folded = order * tone_bin % n
        if folded > n // 2:
            folded = n - folded
        if 1 <= folded <= band_bins and folded != tone_bin and folded not in found:
            found.append(folded)
    return tuple(found)


def _ratio_db(signal, noise):
    if noise <= 0:
        return math.inf
    return 10 * math.log10(signal / noise)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m hodac.spectrum",
        description="SNDR and SNR of a coherent record, such as ngspice wrdata output.")
    parser.add_argument("file")
    parser.add_argument("--fs", type=float, required=True, help="sample rate in Hz")
    parser.add_argument("--tone", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--band", type=float, required=True, help="signal band in Hz")
    parser.add_argument("--column", type=int, default=-1, help="column to read, default last")
    parser.add_argument("--skip", type=int, default=0, help="leading warm-up samples to drop")
    parser.add_argument("--window", choices=sorted(WINDOWS), default="rect")
    args = parser.parse_args(argv)

    try:
        if args.skip < 0:
            raise SpectrumError(f"skip must not be negative, got {args.skip}")
        record = load_record(args.file, column=args.column)
        result = analyse(record[args.skip:], args.fs, args.tone, args.band, window=args.window)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 2

    print(f"sndr_db = {result.sndr_db:.4f}")
    print(f"snr_db = {result.snr_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
