import math
from dataclasses import dataclass

from hodac import modulator

BOLTZMANN = 1.380649e-23
SIDES = 2  # fully differential, each side samples its own noise
PHASES = 2  # the sampling phase and the charge transfer
BOUNDS = ("kT/C", "matching", "minimum", "unit minimum")


class CapacitorError(ValueError):
    pass


@dataclass(frozen=True)
class Capacitors:
    ktc_f: float
    eq10_f: float
    matching_f: float
    minimum_f: float
    unit_minimum_f: float  # M times the smallest unit
    binding: str
    unit_f: float
    cs1_f: float
    later_f: tuple[float, ...]  # Cs,2 to Cs,N
    gains: tuple[float, ...]  # Cs,i / Ci,i of the loop scaled to the swing


def snr_linear(case):
    # Step 2 takes SNR = SNDR: distortion is assumed to sit under the noise floor
    return 10.0 ** (case.sndr_db / 10.0)


def signal_power(case, amplitude):
    """Differential tone power at an amplitude given as a share of full scale."""
    return (amplitude * case.reference_v) ** 2 / 2.0


# THERMAL NOISE
def thermal_noise(case, osr, cs1):
    """In-band differential noise of the first sampling capacitor, both phases counted."""
    return SIDES * PHASES * BOLTZMANN * case.temperature_k / (osr * cs1)


def ktc_bound(case, osr, overload):
    return thermal_noise(case, osr, 1.0) * snr_linear(case) / signal_power(case, overload)


def eq10_bound(case, osr, overload):
    """The thesis's single-phase figure, 2kT/(OSR Cs1) of equation (10)."""
    return 2.0 * BOLTZMANN * case.temperature_k * snr_linear(case) / (osr * signal_power(case, overload))


def quantisation_noise(case, ntf, bits, osr):
    step = 2.0 * case.reference_v / modulator.levels(bits)
    return step**2 / 12.0 * modulator.inband_noise_gain(ntf, osr)


def predicted_snr_db(case, ntf, bits, osr, cs1, amplitude):
    noise = thermal_noise(case, osr, cs1) + quantisation_noise(case, ntf, bits, osr)
    return 10.0 * math.log10(signal_power(case, amplitude) / noise)


# DAC MATCHING
def dwa_error_power(bits, osr, sigma):
    """In-band differential DAC error with first-order DWA, relative to the full scale squared.

    sigma is the relative standard deviation of one unit capacitor. The two
    sides are independent, so the differential element error has sigma^2/2.
    """
    levels = modulator.levels(bits)
    pointer_variance = sigma**2 / 2.0 * (levels**2 - 1) / (6.0 * levels)
    return (2.0 / levels) ** 2 * pointer_variance * math.pi**2 / (3.0 * osr**3)


def matching_bound(case, bits, osr, overload):
    levels = modulator.levels(bits)
    if levels == 1:
        return 0.0
    # dwa_error_power scales as sigma^2 = K^2 C_A / Cu, so solve for Cu at one unit
    unit_error = dwa_error_power(bits, osr, 1.0) * case.cap_matching_m**2 * case.cap_density_f_m2
    unit = unit_error * snr_linear(case) / (overload**2 / 2.0)
    return levels * unit


# LATER INTEGRATORS
def later_capacitors(cs1, osr, gains, minimum):
    values = []
    product = 1.0
    for index, gain in enumerate(gains, start=2):
        product *= gain**2
        shaped = cs1 * math.pi ** (2 * index - 2) / ((2 * index - 1) * osr ** (2 * index - 2) * product)
        values.append(max(shaped, minimum))
    return tuple(values)


# SIZING
def binding_bound(values):
    """Name of the largest bound; a tie goes to the one listed first in BOUNDS."""
    largest = max(values[name] for name in BOUNDS)
    return next(name for name in BOUNDS if values[name] == largest)


def size(case, point):
    if not point.kept:
        raise CapacitorError(f"{point.topology} N={point.order} B={point.bits} OSR={point.osr} is not kept by Step 1")
    levels = modulator.levels(point.bits)
    bounds = {
        "kT/C": ktc_bound(case, point.osr, point.overload),
        "matching": matching_bound(case, point.bits, point.osr, point.overload),
        "minimum": case.min_capacitor_f,
        "unit minimum": levels * case.min_unit_f,
    }
    bad = [name for name, value in bounds.items() if not 0.0 <= value < math.inf]
    if bad:
        raise CapacitorError(f"{point.topology} N={point.order} B={point.bits} OSR={point.osr}: "
                             f"the {bad[0]} bound is {bounds[bad[0]]!r}")
    binding = binding_bound(bounds)
    cs1 = bounds[binding]
    unit = cs1 / levels

    gains = modulator.integrator_gains(point.order, point.bits, point.hinf, point.topology,
                                       modulator.scaling_amplitude(point.overload), case.swing)
    return Capacitors(
        ktc_f=bounds["kT/C"],
        eq10_f=eq10_bound(case, point.osr, point.overload),
        matching_f=bounds["matching"],
        minimum_f=bounds["minimum"],
        unit_minimum_f=bounds["unit minimum"],
        binding=binding,
        unit_f=unit,
        cs1_f=cs1,
        later_f=later_capacitors(cs1, point.osr, gains[:-1], case.min_capacitor_f),
        gains=gains,
    )
