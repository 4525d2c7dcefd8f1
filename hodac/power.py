import math
from dataclasses import dataclass

import numpy as np

from hodac import capacitors, modulator

ELEMENTARY_CHARGE = 1.602176634e-19
GBW_PER_FS = 5.0  # GBW = 5 fs, equation (21)
SLOPE = 1.4  # weak-inversion slope factor, 1.3 to 1.5 in the thesis
PHASE_RATIO = 1.0  # sampling time over integration time, rho
MIRROR = 2.0  # current-mirror ratio of the current-mirror and class-AB OTAs
CLASS_AB_BIAS = (0.25, 0.5, 1.0)  # F, the class-AB output bias over the tail current
MIN_CURRENT = 50e-9  # least tail and class-AB bias current, for matching

# COMPARATOR OF EQUATION (37)
DELTA = 0.6
EPSILON = 0.3
ETA = 32100.0


class PowerError(ValueError):
    pass


@dataclass(frozen=True)
class Ota:
    name: str
    kind: str  # "A" or "AB"
    alpha: float  # supply over output current while slewing
    beta: float  # supply current over the input-device current that sets GBW
    theta: float  # large-signal charge per period to average power
    zeta: float  # small-signal current to average power
    tail: float  # tail current over the input-device current that sets GBW
    bias: float = 0.0  # F of a class-AB OTA


# OTA COEFFICIENTS
# docs/power-model.md derives each set from the branch currents.
def otas():
    class_a_theta = 1.0 + PHASE_RATIO
    found = [
        Ota("current-mirror", "A", (1 + MIRROR) / MIRROR, 2 * (1 + MIRROR) / MIRROR, class_a_theta, 1.0,
            2 / MIRROR),
        Ota("folded-cascode", "A", 2.0, 4.0, class_a_theta, 1.0, 2.0),
    ]
    for bias in CLASS_AB_BIAS:
        found.append(Ota(f"class-AB F={bias:g}", "AB", (1 + MIRROR) / MIRROR,
                         2 * (1 + MIRROR + 2 * bias) / MIRROR, 1.0, 1.0, 2 / MIRROR, bias))
    return tuple(found)


# LARGE-SIGNAL CHARGE
@dataclass(frozen=True)
class Charges:
    largest: tuple[float, ...]
    mean: tuple[float, ...]


def stage_charges(point, swing, gains):
    """Charge that each integrator moves in a period, over Cs,i Vref, with the tone just below OL.

    Integrator i moves Ci = Cs,i / g_i times the step of its output, which is
    scaled by swing / peak_i, so over Cs,i Vref its charge is the step of its
    unscaled state times swing / (peak_i g_i).
    """
    amplitude = modulator.scaling_amplitude(point.overload)
    peaks = modulator.state_peaks(point.order, point.bits, point.hinf, point.topology, amplitude)
    states = modulator.loop_states(point.order, point.bits, point.hinf, point.topology, amplitude)
    steps = np.abs(np.diff(states, axis=0))
    referred = swing / (np.array(peaks) * np.array(gains))
    largest = steps.max(axis=0) * referred
    mean = steps.mean(axis=0) * referred
    return Charges(tuple(float(value) for value in largest), tuple(float(value) for value in mean))


def thermal_voltage(case):
    return capacitors.BOLTZMANN * case.temperature_k / ELEMENTARY_CHARGE


def settling_current(case, fs, load):
    """Input-device current for GBW = 5 fs in weak inversion, equation (23)."""
    return GBW_PER_FS * fs * 2.0 * math.pi * SLOPE * thermal_voltage(case) * load


def effective_load(cs, ci, load):
    """Closed-loop load of an SC integrator in its integrating phase, equation (22) without Cp."""
    return cs + load * (1.0 + cs / ci)


def ota_power(case, ota, charge, fs, cs, ci, load):
    """Static power of one integrator's OTA, equation (20) with (24).

    charge is the charge of a period over Cs Vref: the largest for class A,
    which must carry it at its fixed current, and the mean for class AB. The
    tail carries at least MIN_CURRENT, and a class-AB OTA whose output bias
    F times the tail falls below it cannot be used (infinite power).
    """
    settling = settling_current(case, fs, effective_load(cs, ci, load))
    tail = max(ota.tail * settling, MIN_CURRENT)
    if ota.kind == "AB" and ota.bias * tail < MIN_CURRENT:
        return math.inf
    large = ota.alpha * ota.theta * charge * cs * case.reference_v * fs
    small = ota.beta * ota.zeta * tail / ota.tail
    return case.supply_v * (large + small)


# DYNAMIC POWER
def switched_capacitance(topology, sampling, gains):
    """Ctot of equations (35) and (36): both sides' sampling and integrating capacitors."""
    stages = range(len(sampling)) if topology == "feedback" else range(1)
    return sum(2.0 * sampling[i] * (1.0 + 1.0 / gains[i]) for i in stages)


def dynamic_power(case, topology, sampling, gains, fs):
    return case.reference_v**2 * switched_capacitance(topology, sampling, gains) * fs


# QUANTISER
def comparator_power(case, fs):
    """One dynamic comparator, equation (37), with the full scale Vref as its input swing."""
    effective = DELTA * case.supply_v - EPSILON * case.threshold_v
    return case.supply_v * case.min_length_m * fs * effective**2 / (ETA * case.reference_v)


def flash_power(case, bits, fs):
    """Equation (40), with the smallest unit as the level-shifter capacitor."""
    ladder = case.supply_v**2 * (fs / 2.0) * case.min_unit_f * (bits + 1) * math.log(2.0)
    return modulator.levels(bits) * comparator_power(case, fs) + ladder


def sar_power(case, bits, fs):
    """Equation (41), with a binary array of 2^B smallest units."""
    array = 2.0 * case.supply_v**2 * 1.5 * 2**bits * case.min_unit_f * fs
    return bits * comparator_power(case, fs) + array


def quantiser_power(case, bits, fs):
    """Least power of the quantisers that fit B, with its name."""
    if bits == 1:
        return "comparator", comparator_power(case, fs)
    options = (("flash", flash_power(case, bits, fs)), ("SAR", sar_power(case, bits, fs)))
    return min(options, key=lambda option: option[1])


# DWA
def dwa_gates(bits):
    """Switched inverter loads of the DWA logic per sample, the bracket of equation (44)."""
    levels = modulator.levels(bits)
    return levels * (bits + 1) + sum(2**bits - 2**n for n in range(bits)) + 8 * bits


def dwa_power(case, bits, fs):
    # the case's gate energy is C V^2 / 2 of one node, and equation (43) charges C V^2 per cycle
    if bits == 1:
        return 0.0
    return 2.0 * case.gate_energy_j * fs * dwa_gates(bits)


# FIGURE OF MERIT
def enob(case):
    return (case.sndr_db - 1.76) / 6.02


def figure_of_merit(case, total):
    """Energy per conversion step, P / (2 BW 2^ENOB), with the ENOB of the case's SNDR target."""
    return total / (2.0 * case.bandwidth_hz * 2.0 ** enob(case))


# BUDGET OF ONE POINT
@dataclass(frozen=True)
class Budget:
    ota: str
    static_w: float
    dynamic_w: float
    quantiser: str
    quantiser_w: float
    dwa_w: float
    fom_j: float
    fs_hz: float

    @property
    def total_w(self):
        return self.static_w + self.dynamic_w + self.quantiser_w + self.dwa_w


def sampling_frequency(case, osr):
    return 2.0 * case.bandwidth_hz * osr


def static_power(case, ota, charges, sampling, gains, fs):
    per_period = charges.largest if ota.kind == "A" else charges.mean
    total = 0.0
    for index, (cs, gain) in enumerate(zip(sampling, gains)):
        load = sampling[index + 1] if index + 1 < len(sampling) else 0.0
        total += ota_power(case, ota, per_period[index], fs, cs, cs / gain, load)
    return total


def budget(case, point, sizes):
    """Power of one Step 2 point with the OTA that needs the least static power."""
    fs = sampling_frequency(case, point.osr)
    gains = sizes.gains
    sampling = (sizes.cs1_f,) + sizes.later_f
    charges = stage_charges(point, case.swing, gains)
    statics = [(static_power(case, ota, charges, sampling, gains, fs), ota.name) for ota in otas()]
    static, ota = min(statics, key=lambda item: item[0])
    quantiser, quantiser_w = quantiser_power(case, point.bits, fs)
    dynamic = dynamic_power(case, point.topology, sampling, gains, fs)
    dwa = dwa_power(case, point.bits, fs)
    total = static + dynamic + quantiser_w + dwa
    terms = {"static": static, "dynamic": dynamic, "quantiser": quantiser_w, "dwa": dwa}
    bad = [name for name, value in terms.items() if not 0.0 <= value < math.inf]
    if bad:
        raise PowerError(f"{point.topology} N={point.order} B={point.bits} OSR={point.osr}: "
                         f"{bad[0]} power is {terms[bad[0]]!r}")
    return Budget(ota, static, dynamic, quantiser, quantiser_w, dwa, figure_of_merit(case, total), fs)
