import math
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from hodac import modulator, spectrum
from hodac.spice import run_ngspice

PERIOD = 1e-6
EDGE = 50e-9
PHASE = 400e-9
WARMUP = 256
MIN_BAND_BINS = 256
TOLERANCE_DB = 1.5


class GateMiss(AssertionError):
    pass


@dataclass(frozen=True)
class GatePoint:
    topology: str
    order: int
    bits: int
    osr: int
    hinf: float
    amplitude: float  # share of full scale
    label: str
    noise: float = 0.0  # sigma of each sampled noise source, in quantiser units
    seed: int = 1

    @property
    def samples(self):
        return max(4096, 2 * self.osr * MIN_BAND_BINS)

    @property
    def band_bins(self):
        return self.samples // (2 * self.osr)

    @property
    def tone_bin(self):
        return (self.band_bins // 3) | 1


@dataclass(frozen=True)
class GateResult:
    point: GatePoint
    simulated_db: float
    predicted_db: float
    band_bins: int

    @property
    def error_db(self):
        return self.simulated_db - self.predicted_db


def library_path():
    return Path(str(resources.files("hodac") / "spice" / "behavioural.lib"))


def _sum(terms):
    text = "+".join(f"({weight!r})*v({node})" for weight, node in terms)
    return text.replace("+(-", "-(").replace("+-", "-")


def noise_lines(noise, seed):
    """Four held samples of the first sampling capacitor, one per side in each phase.

    trrandom holds each value for one period. The phase-1 pair is sampled with
    the input, and the phase-2 pair changes half a period later, when the
    charge moves onto Ci.
    """
    lines = ["", "* SAMPLED NOISE", f".options seed={seed}"]
    for phase, delay in ((1, 0.0), (2, PERIOD / 2)):
        for side in ("p", "n"):
            lines.append(f"vn{phase}{side} n{phase}{side} 0 dc 0 trrandom(2 {PERIOD!r} {delay!r} {noise!r} 0)")
    lines += [
        "bnoise1 w1 0 v=v(n1p)-v(n1n)",
        "xnoise1 w1 w1s ph1 ph2 unit_delay",
        "bnoise w 0 v=v(w1s)+v(n2p)-v(n2n)",
    ]
    return lines


def write_deck(path, coefficients, topology, bits, samples, warmup, source, title, noise=0.0, seed=1):
    """Deck of the delaying-integrator chain; codes are written to codes.txt, one per period.

    With noise > 0 the first integrator also takes the sampled noise of its
    input capacitor, at the weight of the input.
    """
    order = len(coefficients)
    lines = [
        f"* {title}",
        f".include {library_path()}",
        f"vph1 ph1 0 pulse(0 1 0 {EDGE!r} {EDGE!r} {PHASE!r} {PERIOD!r})",
        f"vph2 ph2 0 pulse(0 1 {PERIOD / 2!r} {EDGE!r} {EDGE!r} {PHASE!r} {PERIOD!r})",
        f"vin u 0 {source}",
        "xinput u us ph1 ph2 unit_delay",
    ]
    if noise > 0.0:
        lines += noise_lines(noise, seed)
    sampled = [(modulator.input_weight(coefficients, topology), "w")] if noise > 0.0 else []
    lines += ["", "* LOOP FILTER"]
    for index in range(1, order + 1):
        if topology == "feedback":
            if index == 1:
                update = _sum([(1.0, "x1"), (coefficients[0], "us"), (-coefficients[0], "v")] + sampled)
            else:
                update = _sum([(1.0, f"x{index}"), (1.0, f"x{index - 1}"), (-coefficients[index - 1], "v")])
        else:
            if index == 1:
                update = _sum([(1.0, "x1"), (1.0, "us"), (-1.0, "v")] + sampled)
            else:
                update = _sum([(1.0, f"x{index}"), (1.0, f"x{index - 1}")])
        lines.append(f"bnext{index} next{index} 0 v={update}")
        lines.append(f"xstate{index} next{index} x{index} ph1 ph2 unit_delay")

    if topology == "feedback":
        feed = _sum([(1.0, f"x{order}")])
    else:
        feed = _sum([(1.0, "us")] + [(c, f"x{i + 1}") for i, c in enumerate(coefficients)])
    start = (warmup + 0.25) * PERIOD
    stop = start + (samples - 1) * PERIOD
    lines += [
        "",
        "* QUANTISER",
        f"by y 0 v={feed}",
        f"xquantiser y v quantiser params: full_scale={modulator.levels(bits)}",
        "",
        ".control",
        "set num_threads=1",
        "save v(v)",
        f"tran {PERIOD!r} {stop!r} {start!r} {PERIOD / 2!r} uic",
        "linearize v(v)",
        "wrdata codes.txt v(v)",
        ".endc",
        ".end",
        "",
    ]
    Path(path).write_text("\n".join(lines))


def read_codes(path, samples, bits):
    codes = spectrum.load_record(path)
    if codes.size != samples:
        raise spectrum.SpectrumError(f"{path}: {codes.size} codes, expected {samples}")
    full_scale = modulator.levels(bits)
    allowed = set(range(-full_scale, full_scale + 1, 2))
    rounded = [round(float(code)) for code in codes]
    bad = next((k for k, (code, level) in enumerate(zip(codes, rounded))
                if abs(code - level) > 1e-6 or level not in allowed), None)
    if bad is not None:
        raise spectrum.SpectrumError(f"{path}: code {codes[bad]!r} at sample {bad} is not a quantiser level")
    return codes


def simulate_point(point, folder):
    ntf = modulator.synthesize(point.order, point.hinf)
    coefficients = modulator.loop_coefficients(ntf, point.topology)
    full_scale = modulator.levels(point.bits)
    frequency = point.tone_bin / (point.samples * PERIOD)
    source = f"sin(0 {float(point.amplitude * full_scale)!r} {float(frequency)!r})"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title = (f"ideal {point.topology} modulator N={point.order} B={point.bits} OSR={point.osr}"
             f" at {20 * math.log10(point.amplitude):+.2f} dBFS")
    if point.noise > 0.0:
        title += f" with sampled noise of {point.noise:.4g} per source"
    write_deck(folder / "modulator.sp", coefficients, point.topology, point.bits,
               point.samples, WARMUP, source, title, point.noise, point.seed)
    run_ngspice(folder, "modulator.sp")
    codes = read_codes(folder / "codes.txt", point.samples, point.bits)
    result = spectrum.analyse(codes, 1.0 / PERIOD, frequency, 1.0 / (2 * point.osr * PERIOD),
                              window="hann")
    return result


def run_point(point, folder):
    result = simulate_point(point, folder)
    ntf = modulator.synthesize(point.order, point.hinf)
    predicted = modulator.predicted_sqnr_db(ntf, point.bits, point.osr, point.amplitude)
    return GateResult(point, result.sndr_db, predicted, result.band_bins)


def judge(result, tolerance_db=TOLERANCE_DB, figure="SQNR"):
    if result.band_bins < MIN_BAND_BINS:
        raise GateMiss(f"{result.point.label}: {result.band_bins} in-band bins, {MIN_BAND_BINS} needed")
    if not abs(result.error_db) <= tolerance_db:
        raise GateMiss(
            f"{result.point.label}: simulated {figure} {result.simulated_db:.2f} dB, predicted "
            f"{result.predicted_db:.2f} dB, off by {result.error_db:+.2f} dB (limit {tolerance_db} dB)")
    return result


# KT/C GATE
KTC_RATIO = 3.0
KTC_QUANTISATION_SHARE = 0.01


def check_thermal_limited(capacitors, quantisation, thermal):
    """A kT/C gate case needs its kT/C bound well above the others and little quantisation noise."""
    others = (("matching", capacitors.matching_f), ("minimum", capacitors.minimum_f),
              ("unit minimum", capacitors.unit_minimum_f))
    for name, other in others:
        if not capacitors.ktc_f >= KTC_RATIO * other:
            raise GateMiss(f"kT/C bound {capacitors.ktc_f:.4g} F is not {KTC_RATIO:g} times the {name} "
                           f"bound {other:.4g} F")
    share = quantisation / thermal
    if not share <= KTC_QUANTISATION_SHARE:
        raise GateMiss(f"quantisation noise is {100 * share:.3g} % of the thermal noise, "
                       f"{100 * KTC_QUANTISATION_SHARE:g} % allowed")
    return share
