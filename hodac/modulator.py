import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from scipy import integrate, signal

from hodac import spectrum

TOPOLOGIES = ("feedback", "feed-forward")

# OVERLOAD SEARCH SETTINGS
SEARCH_OSR = 64
SEARCH_SAMPLES = 16384
SEARCH_WARMUP = 512
SEARCH_TONE_BIN = 43
SEARCH_GRID_DB = tuple(float(value) for value in np.round(np.arange(-24.0, 2.01, 0.5), 2))
SEARCH_BISECTIONS = 8
OVERLOAD_DROP_DB = 6.0
CUT_MARGIN_DB = 10.0
KEEP_FIGURES = {"formula": "SQNR", "simulated": "simulated SQNR"}
NO_OVERLOAD = "no overload level for"


class ModulatorError(ValueError):
    pass


@dataclass(frozen=True)
class Overload:
    level: float  # share of full scale
    peak_db: float
    peak_level: float
    bound: float


@dataclass(frozen=True)
class Point:
    topology: str
    order: int
    bits: int
    osr: int
    hinf: float
    overload: float
    overload_bound: float
    sqnr_db: float
    eq12_db: float
    simulated_db: float  # simulateDSM at OL, in the band of this OSR
    simulated_peak_db: float  # best of the overload search, in the same band
    target_db: float
    kept: bool
    reason: str

    @property
    def margin_db(self):
        return self.sqnr_db - self.target_db

    @property
    def simulated_margin_db(self):
        return self.simulated_db - self.target_db


def levels(bits):
    return 2**bits - 1


# NTF
@lru_cache(maxsize=None)
def synthesize(order, hinf):
    from pydsm.delsig import synthesizeNTF

    if not 1.0 < hinf < 2.0**order:
        raise ModulatorError(f"infinity norm {hinf} is outside (1, {2 ** order}) for order {order}")
    zeros, poles, gain = synthesizeNTF(order, SEARCH_OSR, 0, float(hinf), 0)
    return (tuple(complex(z) for z in zeros), tuple(complex(p) for p in poles), float(gain))


def ntf_response(ntf, omega):
    zeros, poles, gain = ntf
    z = np.exp(1j * np.asarray(omega, dtype=float))
    response = np.full(z.shape, gain, dtype=complex)
    for zero in zeros:
        response *= z - zero
    for pole in poles:
        response /= z - pole
    return response


def ntf_polynomials(ntf):
    zeros, poles, gain = ntf
    numerator = gain * np.real(np.poly(zeros))
    denominator = np.real(np.poly(poles))
    return numerator, denominator


def impulse_response(ntf, length=4096):
    numerator, denominator = ntf_polynomials(ntf)
    impulse = np.zeros(length)
    impulse[0] = 1.0
    return signal.lfilter(numerator, denominator, impulse)


# QUANTISATION NOISE
def inband_noise_gain(ntf, osr):
    """(1/pi) times the integral of |NTF|^2 from 0 to pi/OSR."""
    value, error = integrate.quad(
        lambda w: float(np.abs(ntf_response(ntf, w)) ** 2), 0.0, math.pi / osr, epsabs=0.0, epsrel=1e-10, limit=200
    )
    return value / math.pi


def predicted_sqnr_db(ntf, bits, osr, amplitude):
    full_scale = levels(bits)
    step = 2.0
    noise = step**2 / 12.0 * inband_noise_gain(ntf, osr)
    signal = (amplitude * full_scale) ** 2 / 2.0
    return 10.0 * math.log10(signal / noise)


def eq12_sqnr_db(order, bits, osr):
    value = 1.5 * (2 * order + 1) * osr ** (2 * order + 1) * levels(bits) ** 2 / math.pi ** (2 * order)
    return 10.0 * math.log10(value)


# OVERLOAD LEVEL
def overload_bound(ntf, bits):
    full_scale = levels(bits)
    norm = float(np.sum(np.abs(impulse_response(ntf))))
    return (full_scale + 2.0 - norm) / full_scale


def tone_record(ntf, bits, amplitude):
    """Output codes of simulateDSM after the warm-up, or None where the loop left finite values."""
    from pydsm.delsig import simulateDSM

    full_scale = levels(bits)
    total = SEARCH_SAMPLES + SEARCH_WARMUP
    n = np.arange(total)
    tone = amplitude * full_scale * np.sin(2.0 * math.pi * SEARCH_TONE_BIN / SEARCH_SAMPLES * n)
    zeros, poles, gain = ntf
    output = simulateDSM(tone, (np.array(zeros), np.array(poles), gain), full_scale + 1)[0]
    record = np.asarray(output[SEARCH_WARMUP:], dtype=float)
    if not np.all(np.isfinite(record)):
        return None
    return record.astype(np.int16)


def band_sqnr_db(record, osr):
    if record is None:
        return -math.inf

    # A Hann window keeps sub-bin idle tones of the loop from leaking over the band.
    # Past overload the tone need not be the largest line, so that check is off.
    result = spectrum.analyse(record, 1.0, SEARCH_TONE_BIN / SEARCH_SAMPLES, 1.0 / (2 * osr),
                              window="hann", check_tone=False)
    return result.sndr_db


def simulated_sqnr_db(ntf, bits, amplitude, osr=SEARCH_OSR):
    return band_sqnr_db(tone_record(ntf, bits, amplitude), osr)


def find_overload(sqnr_at, grid_db=SEARCH_GRID_DB, bisections=SEARCH_BISECTIONS, drop_db=OVERLOAD_DROP_DB):
    """Amplitude above the SQNR peak at which the SQNR first falls drop_db below that peak.

    sqnr_at maps an amplitude (share of full scale) to an SQNR in dB. Returns
    (level, peak_db, peak_level), where level is the largest amplitude found
    still within drop_db of the peak.
    """
    amplitudes = [10.0 ** (value / 20.0) for value in grid_db]
    curve = [sqnr_at(amplitude) for amplitude in amplitudes]
    if any(math.isnan(value) for value in curve):
        raise ModulatorError("simulated SQNR is not a number on the amplitude grid")
    peak_index = int(np.argmax(curve))
    peak_db = curve[peak_index]
    if not math.isfinite(peak_db):
        raise ModulatorError("simulated SQNR has no finite peak on the amplitude grid")
    floor = peak_db - drop_db
    first_bad = next((k for k in range(peak_index + 1, len(curve)) if curve[k] < floor), None)
    if first_bad is None:
        raise ModulatorError(
            f"SQNR does not fall {drop_db:g} dB below its peak of {peak_db:.1f} dB up to {grid_db[-1]:+g} dBFS"
        )
    good, bad = amplitudes[first_bad - 1], amplitudes[first_bad]
    for _ in range(bisections):
        middle = math.sqrt(good * bad)
        if sqnr_at(middle) >= floor:
            good = middle
        else:
            bad = middle
    return float(good), float(peak_db), float(amplitudes[peak_index])


# The records of a search take 2 MB, so the cache holds a sweep's (N, B) pairs and no more.
@lru_cache(maxsize=64)
def overload_search(order, bits, hinf):
    """OL with the code record of every amplitude simulated, or None, {} and what the search saw."""
    ntf = synthesize(order, hinf)
    records = {}

    def sqnr_at(amplitude):
        records[amplitude] = tone_record(ntf, bits, amplitude)
        return band_sqnr_db(records[amplitude], SEARCH_OSR)

    try:
        level, peak_db, peak_level = find_overload(sqnr_at)
    except ModulatorError as error:
        return None, {}, str(error)
    overload = Overload(level=level, peak_db=peak_db, peak_level=peak_level, bound=overload_bound(ntf, bits))
    return overload, records, ""


def overload_level(order, bits, hinf):
    overload, _, failure = overload_search(order, bits, hinf)
    if overload is None:
        raise ModulatorError(failure)
    return overload


@lru_cache(maxsize=None)
def simulated_curve(order, bits, hinf, osr):
    """Simulated SQNR of every amplitude of the overload search, read in the band of osr."""
    _, records, _ = overload_search(order, bits, hinf)
    return {amplitude: band_sqnr_db(record, osr) for amplitude, record in records.items()}


# LOOP COEFFICIENTS
def loop_coefficients(ntf, topology):
    """Coefficients of a chain of delaying integrators that realises the NTF.

    feedback: DAC weights a[0..N-1] into integrators 1..N, input weight a[0],
    output y = x_N. feed-forward: DAC and input into integrator 1 only,
    y = u + sum(c[i] x_{i+1}).
    """
    zeros, poles, gain = ntf
    if not np.allclose(zeros, 1.0, atol=1e-9):
        raise ModulatorError("loop coefficients need every NTF zero at z = 1")
    order = len(poles)
    denominator = np.polynomial.Polynomial(np.real(np.poly(poles))[::-1])
    shifted = denominator(np.polynomial.Polynomial([1.0, 1.0])).coef
    shifted = np.concatenate([shifted, np.zeros(order + 1 - len(shifted))])
    if topology == "feedback":
        return tuple(float(shifted[i]) for i in range(order))
    if topology == "feed-forward":
        return tuple(float(shifted[order - 1 - i]) for i in range(order))
    raise ModulatorError(f"unknown topology {topology!r}")


def input_weight(coefficients, topology):
    """Weight of the input into integrator 1: a1 in feedback, 1 in feed-forward."""
    return coefficients[0] if topology == "feedback" else 1.0


def quantise(value, bits):
    full_scale = levels(bits)
    return float(min(max(2.0 * math.floor(value / 2.0 + 1e-9) + 1.0, -full_scale), full_scale))


def simulate_loop(inputs, coefficients, topology, bits, quantiser=None, states=None):
    """Difference equations of the delaying-integrator chain, one output code per input sample.

    quantiser(y, n) replaces the quantiser, for linear checks of the loop.
    A list given as states receives the integrator states of every sample.
    """
    order = len(coefficients)
    state = [0.0] * order
    codes = np.empty(len(inputs))
    for n, u in enumerate(inputs):
        if states is not None:
            states.append(tuple(state))
        if topology == "feedback":
            y = state[-1]
        else:
            y = u + sum(c * x for c, x in zip(coefficients, state))
        v = quantise(y, bits) if quantiser is None else quantiser(y, n)
        codes[n] = v
        if topology == "feedback":
            nxt = [state[0] + coefficients[0] * (u - v)]
            nxt += [state[i] + state[i - 1] - coefficients[i] * v for i in range(1, order)]
        else:
            nxt = [state[0] + u - v] + [state[i] + state[i - 1] for i in range(1, order)]
        state = nxt
    return codes


# SWEEP
def evaluate(case, topology, order, bits, osr):
    hinf = case.hinf[(order, bits)]
    ntf = synthesize(order, hinf)
    target = case.sndr_db + CUT_MARGIN_DB
    eq12 = eq12_sqnr_db(order, bits, osr)

    def dropped(reason):
        return Point(topology, order, bits, osr, hinf, math.nan, math.nan, math.nan, eq12, math.nan, math.nan,
                     target, False, reason)

    if topology == "feed-forward" and bits < order:
        return dropped("feed-forward needs B >= N")
    overload, _, failure = overload_search(order, bits, hinf)
    if overload is None:
        return dropped(f"{NO_OVERLOAD} ntf[{case.ntf_row[(order, bits)]}] "
                       f"(N={order}, B={bits}, Hinf {hinf:g}), {failure}")

    # The NTF does not depend on the OSR, so the search records serve every band that holds their tone.
    try:
        curve = simulated_curve(order, bits, hinf, osr)
    except spectrum.SpectrumError as error:
        raise ModulatorError(
            f"{topology} N={order} B={bits} OSR={osr}: the overload search records (tone in bin "
            f"{SEARCH_TONE_BIN} of {SEARCH_SAMPLES}) cannot be read in this band, {error}") from None
    sqnr = predicted_sqnr_db(ntf, bits, osr, overload.level)
    simulated = curve[overload.level]
    figure = simulated if case.keep == "simulated" else sqnr
    kept = figure >= target
    reason = "" if kept else f"{KEEP_FIGURES[case.keep]} {figure:.1f} dB below {target:.1f} dB"
    return Point(topology, order, bits, osr, hinf, overload.level, overload.bound, sqnr, eq12, simulated,
                 max(curve.values()), target, kept, reason)


def sweep(case):
    return [
        evaluate(case, topology, order, bits, osr)
        for topology in case.topologies
        for order in case.orders
        for bits in case.bits
        for osr in case.osrs
    ]


# INTEGRATOR SCALING
# At OL itself some feedback loops of the difference equations diverge, and
# others show the excursions of overload, so the states are read 0.5 dB below,
# one step of the overload grid.
SCALING_SAMPLES = 8192
SCALING_BACKOFF_DB = 0.5
DIVERGED = 100.0  # a state above this share of full scale has left the loop's range


def scaling_amplitude(overload):
    return overload * 10.0 ** (-SCALING_BACKOFF_DB / 20.0)


@lru_cache(maxsize=None)
def loop_states(order, bits, hinf, topology, amplitude):
    """Integrator states after the warm-up, one row per sample, as a share of full scale."""
    ntf = synthesize(order, hinf)
    coefficients = loop_coefficients(ntf, topology)
    full_scale = levels(bits)
    n = np.arange(SCALING_SAMPLES + SEARCH_WARMUP)
    tone = amplitude * full_scale * np.sin(2.0 * math.pi * SEARCH_TONE_BIN / SEARCH_SAMPLES * n)
    states = []
    simulate_loop(tone, coefficients, topology, bits, states=states)
    record = np.array(states[SEARCH_WARMUP:]) / full_scale
    record.setflags(write=False)
    return record


def state_peaks(order, bits, hinf, topology, amplitude):
    """Largest magnitude of each integrator state with a tone at amplitude."""
    peaks = np.max(np.abs(loop_states(order, bits, hinf, topology, amplitude)), axis=0)
    if not np.all(peaks < DIVERGED):
        raise ModulatorError(f"{topology} N={order} B={bits} diverges with a tone at {amplitude:.3f} of full scale")
    return tuple(float(peak) for peak in peaks)


def integrator_gains(order, bits, hinf, topology, amplitude, swing):
    """Gain Cs,i/Ci,i of each integrator once every state is scaled to swing at the given tone.

    The gain of integrator 1 includes the input weight of the chain, so the
    product of the first i gains is the in-band gain from the modulator input
    to the output of integrator i, up to the integrations.
    """
    peaks = state_peaks(order, bits, hinf, topology, amplitude)
    if not all(peak > 0.0 for peak in peaks):
        raise ModulatorError(f"an integrator state of N={order} B={bits} never moves, so it cannot be scaled")
    scales = [swing / peak for peak in peaks]
    weight = input_weight(loop_coefficients(synthesize(order, hinf), topology), topology)
    return tuple([scales[0] * weight] + [scales[i] / scales[i - 1] for i in range(1, order)])
