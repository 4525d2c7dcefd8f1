import dataclasses
import math
from dataclasses import dataclass

import numpy as np

from hodac import capacitors, modulator

COLUMNS = (2, 4)  # Ci/Cs ratios that layout_array.tcl draws
SIDE_STEPS_PER_UM = 20  # capacitor sides on a 0.05 um grid
EDGE_F_PER_M = 40e-18 / 1e-6  # cap_cmim sidewall of the kit model, 40 aF/um

# The coefficient row holds 3 sigma from 40 Monte Carlo samples to 0.5 %. A
# standard deviation from 40 samples exceeds the true one about half the
# time, so the predicted 3 sigma is held to 0.42 % to leave room for it.
THREE_SIGMA_TARGET = 0.0042

# CMFB
# Gate on the CMFB node, M0C of the hand design (12 um x 1 um), with its
# overlaps at 45 uA from the tt device table. hodac size passes its own M0C's.
CMFB_GATE_F = 90e-15
# The two sense capacitors form a divider with the gate on the CMFB node, so
# at the gate's own size two thirds of the output common mode reach it. More
# would load the outputs in both phases for little, because the common-mode
# loop has some 29 dB of gain (docs/integrator1.md, Stability).
CMFB_SENSE_RATIO = 1.0
# The switched capacitors only refresh the charge of the sense capacitors over
# a few periods, so half the area is enough and loads the outputs less.
CMFB_SWITCHED_AREA = 0.5

OVERLOAD_RESOLUTION_DB = (modulator.SEARCH_GRID_DB[1] - modulator.SEARCH_GRID_DB[0]) / 2**modulator.SEARCH_BISECTIONS
PEAK_TOLERANCE = 1e-9
UNIT_BOUNDS = ("coefficient", "unit minimum", "Step 2 Cs1")
COEFFICIENT_BOUNDS = ("swing", "step")


class CoefficientError(ValueError):
    pass


@dataclass(frozen=True)
class Sizing:
    topology: str
    order: int
    bits: int
    osr: int
    fs_hz: float
    hinf: float
    overload: float  # Step 1, share of full scale
    cs1_f: float  # Step 2
    cs1_binding: str
    columns: tuple[int, ...]
    swing: float
    swing_bound: float  # largest a1 that keeps the first state within the swing
    step_share: float  # largest |u - v| of one cycle, share of full scale
    step_bound: float  # largest a1 that keeps that step within swing * reference
    bound_binding: str
    a1: float
    sampling_units: int
    integrating_units: int
    three_sigma_target: float
    coefficient_side_um: float
    minimum_side_um: float
    cs1_side_um: float
    unit_binding: str
    unit_side_um: float
    unit_f: float
    three_sigma: float
    sampling_f: float
    integrating_f: float
    coefficients: tuple[float, ...]  # feed-forward c of the unscaled loop
    gains: tuple[float, ...]  # a1, g2 to gN of the scaled loop
    feed_forward: tuple[float, ...]  # c' of the scaled loop
    unscaled_peaks: tuple[float, ...]
    state_peaks: tuple[float, ...]  # scaled loop, share of full scale
    samples_compared: int
    scaled_overload: float
    cmfb_gate_f: float
    cmfb_sense_side_um: float
    cmfb_sense_f: float
    cmfb_switched_side_um: float
    cmfb_switched_f: float

    def as_dict(self):
        return dataclasses.asdict(self)

    def rows(self):
        femto = 1e15
        later = range(2, self.order + 1)
        rows = [
            ("target", f"{self.topology} N={self.order} B={self.bits} OSR={self.osr}, fs {self.fs_hz / 1e6:g} MHz"),
            ("Step 1 OL", f"{self.overload:.4f}"),
            ("Step 2 Cs1", f"{self.cs1_f * femto:.2f} fF ({self.cs1_binding})"),
            ("a1 bound from the swing", f"{self.swing_bound:.3f}"),
            ("a1 bound from the step", f"{self.step_bound:.3f} (max |u - v| {self.step_share:.4f} of full scale)"),
            ("a1", f"{self.a1:g} ({self.bound_binding} binds, ratios 1/{', 1/'.join(map(str, self.columns))})"),
            ("Cs, Ci units", f"{self.sampling_units}, {self.integrating_units}"),
            ("unit side", f"{self.unit_side_um:.2f} um ({self.unit_binding} binds; coefficient "
                          f"{self.coefficient_side_um:.2f} um, unit minimum {self.minimum_side_um:.2f} um, "
                          f"Step 2 Cs1 {self.cs1_side_um:.2f} um)"),
            ("unit", f"{self.unit_f * femto:.2f} fF"),
            ("Cs, Ci", f"{self.sampling_f * femto:.1f} fF, {self.integrating_f * femto:.1f} fF"),
            ("coefficient 3 sigma", f"{100 * self.three_sigma:.3f} % (target {100 * self.three_sigma_target:g} %)"),
        ]
        rows += [(f"g{index}", f"{gain:.4f}") for index, gain in zip(later, self.gains[1:])]
        rows += [(f"c{index}'", f"{value:.4f} (c{index} {plain:.4f})")
                 for index, value, plain in zip(range(1, self.order + 1), self.feed_forward, self.coefficients)]
        rows += [(f"state {index} peak", f"{peak:.4f} of full scale (swing {self.swing:g}, unscaled {plain:.4f})")
                 for index, peak, plain in zip(range(1, self.order + 1), self.state_peaks, self.unscaled_peaks)]
        rows += [
            ("codes", f"scaled loop equals unscaled loop on {self.samples_compared} samples"),
            ("OL of the scaled loop", f"{self.scaled_overload:.4f} (Step 1 {self.overload:.4f}, "
                                      f"resolution {OVERLOAD_RESOLUTION_DB:.5f} dB)"),
            ("CMFB sense", f"{self.cmfb_sense_side_um:.2f} um, {self.cmfb_sense_f * femto:.1f} fF "
                           f"(gate {self.cmfb_gate_f * femto:g} fF)"),
            ("CMFB switched", f"{self.cmfb_switched_side_um:.2f} um, {self.cmfb_switched_f * femto:.1f} fF"),
        ]
        return rows


# SQUARE CAP_CMIM
def cmim_capacitance(side_um, density_f_m2):
    side = side_um * 1e-6
    return density_f_m2 * side**2 + EDGE_F_PER_M * 4.0 * side


def grid_side(estimate_um, meets):
    """Least side on the grid for which meets(side_um) holds, searched from an estimate."""
    if not math.isfinite(estimate_um):
        raise CoefficientError(f"no capacitor side for an estimate of {estimate_um!r} um")
    steps = max(1, math.ceil(estimate_um * SIDE_STEPS_PER_UM))
    while not meets(steps / SIDE_STEPS_PER_UM):
        steps += 1
    while steps > 1 and meets((steps - 1) / SIDE_STEPS_PER_UM):
        steps -= 1
    return steps / SIDE_STEPS_PER_UM


def side_for_capacitance(capacitance_f, density_f_m2):
    # solve density s^2 + 4 edge s = C for the side s
    edge = 4.0 * EDGE_F_PER_M
    estimate = (-edge + math.sqrt(edge**2 + 4.0 * density_f_m2 * capacitance_f)) / (2.0 * density_f_m2)
    return grid_side(estimate * 1e6, lambda side: cmim_capacitance(side, density_f_m2) >= capacitance_f)


# COEFFICIENT MATCHING
def three_sigma(side_um, units, ratio, matching_m):
    """Predicted 3 sigma of Cs/Ci for Cs of units squares of side_um and Ci of ratio times as many."""
    area = units * (side_um * 1e-6) ** 2
    return 3.0 * matching_m * math.sqrt(1.0 / area + 1.0 / (ratio * area))


def coefficient_side(units, ratio, matching_m, target=THREE_SIGMA_TARGET):
    if not target > 0.0:
        raise CoefficientError(f"the 3 sigma target must be above 0, got {target!r}")
    area = (3.0 * matching_m / target) ** 2 * (1.0 + 1.0 / ratio) / units
    return grid_side(math.sqrt(area) * 1e6, lambda side: three_sigma(side, units, ratio, matching_m) <= target)


# FIRST COEFFICIENT
def least_bound(bounds, names):
    """Name and value of the least bound; a tie goes to the name listed first."""
    least = min(bounds[name] for name in names)
    name = next(name for name in names if bounds[name] == least)
    return name, least


def largest_bound(bounds, names):
    """Name and value of the largest bound; a tie goes to the name listed first."""
    largest = max(bounds[name] for name in names)
    name = next(name for name in names if bounds[name] == largest)
    return name, largest


def check_columns(columns):
    columns = tuple(columns)
    if not columns or any(isinstance(k, bool) or not isinstance(k, int) or k < 1 for k in columns):
        raise CoefficientError(f"columns must be whole Ci/Cs ratios of 1 or more, got {columns!r}")
    return columns


def round_coefficient(bound, columns=COLUMNS):
    """Largest ratio 1/k with k in columns that does not exceed bound, and its k."""
    columns = check_columns(columns)
    fitting = [k for k in columns if k * bound >= 1.0]
    if not fitting:
        ratios = ", ".join(f"1/{k}" for k in sorted(set(columns)))
        raise CoefficientError(f"the first coefficient may be at most {bound:.4f}, below every ratio "
                               f"the array draws ({ratios})")
    k = min(fitting)
    return 1.0 / k, k


# LOOPS
def tone(amplitude, bits, length):
    n = np.arange(length)
    return amplitude * modulator.levels(bits) * np.sin(
        2.0 * math.pi * modulator.SEARCH_TONE_BIN / modulator.SEARCH_SAMPLES * n)


def simulate_scaled(inputs, gains, feed_forward, bits, states=None):
    """Feed-forward chain with scaled states: x1 += a1 (u - v), xi += gi x(i-1), y = u + sum(ci' xi).

    With every gain 1 and the unscaled coefficients it is modulator.simulate_loop.
    """
    order = len(gains)
    state = [0.0] * order
    codes = np.empty(len(inputs))
    for n, u in enumerate(inputs):
        if states is not None:
            states.append(tuple(state))
        y = u + sum(c * x for c, x in zip(feed_forward, state))
        v = modulator.quantise(y, bits)
        codes[n] = v
        state = [state[0] + gains[0] * (u - v)] + [state[i] + gains[i] * state[i - 1] for i in range(1, order)]
    return codes


def realise(coefficients, peaks, a1, swing):
    """Gains and feed-forward coefficients with state 1 scaled by a1 and every later state peaking at swing."""
    scales = [a1] + [swing / peak for peak in peaks[1:]]
    gains = tuple([a1] + [scales[i] / scales[i - 1] for i in range(1, len(scales))])
    feed_forward = tuple(c / scale for c, scale in zip(coefficients, scales))
    return gains, feed_forward


def scaled_overload(gains, feed_forward, bits):
    """OL of the scaled loop, by the search of Step 1 on its own code records."""
    full_scale = modulator.levels(bits)
    length = modulator.SEARCH_SAMPLES + modulator.SEARCH_WARMUP

    def sqnr_at(amplitude):
        output = simulate_scaled(tone(amplitude, bits, length), gains, feed_forward, bits)
        record = output[modulator.SEARCH_WARMUP:]
        record = record.astype(np.int16) if np.all(np.isfinite(record)) else None
        return modulator.band_sqnr_db(record, modulator.SEARCH_OSR)

    try:
        level, _, _ = modulator.find_overload(sqnr_at)
    except modulator.ModulatorError as error:
        raise CoefficientError(f"the scaled loop has no overload level, {error}") from None
    return level


# CMFB
def cmfb_sides(case, gate_f=CMFB_GATE_F):
    """Sides of the sense and switched capacitors, each at least the smallest capacitor of the case."""
    if not gate_f > 0.0:
        raise CoefficientError(f"the CMFB gate capacitance must be above 0, got {gate_f!r}")
    smallest = side_for_capacitance(case.min_capacitor_f, case.cap_density_f_m2)
    sense = max(side_for_capacitance(CMFB_SENSE_RATIO * gate_f, case.cap_density_f_m2), smallest)
    half = grid_side(sense * math.sqrt(CMFB_SWITCHED_AREA), lambda side: side**2 >= CMFB_SWITCHED_AREA * sense**2)
    return sense, max(half, smallest)


# SIZING
def target_point(case):
    if case.target is None:
        raise CoefficientError(f"{case.path}: the case has no [target] table, so there is no point to size")
    target = case.target
    label = f"{target.topology} N={target.order} B={target.bits} OSR={target.osr}"
    if target.topology != "feed-forward":
        raise CoefficientError(f"{case.path}: the target {label} is not feed-forward, and only the "
                               f"feed-forward loop is re-realised")
    point = modulator.evaluate(case, target.topology, target.order, target.bits, target.osr)
    if not point.kept:
        raise CoefficientError(f"{case.path}: the target {label} is not kept by Step 1, {point.reason}")
    return point


def size_capacitors(case, columns=COLUMNS, three_sigma_target=THREE_SIGMA_TARGET, cmfb_gate_f=CMFB_GATE_F):
    columns = check_columns(columns)
    point = target_point(case)
    order, bits, hinf, topology = point.order, point.bits, point.hinf, point.topology
    step2 = capacitors.size(case, point)
    units = modulator.levels(bits)
    swing = case.swing

    # coefficient bounds
    amplitude = modulator.scaling_amplitude(point.overload)
    coefficients = modulator.loop_coefficients(modulator.synthesize(order, hinf), topology)
    gains = modulator.integrator_gains(order, bits, hinf, topology, amplitude, swing)
    length = modulator.SCALING_SAMPLES + modulator.SEARCH_WARMUP
    inputs = tone(amplitude, bits, length)
    codes = modulator.simulate_loop(inputs, coefficients, topology, bits)
    step_share = float(np.max(np.abs(inputs - codes)[modulator.SEARCH_WARMUP:])) / units
    bounds = {"swing": gains[0], "step": swing / step_share}
    bound_binding, bound = least_bound(bounds, COEFFICIENT_BOUNDS)
    a1, ratio = round_coefficient(bound, columns)

    # unit
    sides = {
        "coefficient": coefficient_side(units, ratio, case.cap_matching_m, three_sigma_target),
        "unit minimum": side_for_capacitance(case.min_unit_f, case.cap_density_f_m2),
        "Step 2 Cs1": side_for_capacitance(step2.cs1_f / units, case.cap_density_f_m2),
    }
    unit_binding, unit_side = largest_bound(sides, UNIT_BOUNDS)
    unit = cmim_capacitance(unit_side, case.cap_density_f_m2)
    if not units * unit >= step2.cs1_f:
        raise CoefficientError(f"Cs of {units} units of {unit * 1e15:.2f} fF is below Step 2's Cs1 of "
                               f"{step2.cs1_f * 1e15:.2f} fF")

    # scaled loop
    peaks = modulator.state_peaks(order, bits, hinf, topology, amplitude)
    scaled_gains, feed_forward = realise(coefficients, peaks, a1, swing)
    states = []
    scaled_codes = simulate_scaled(inputs, scaled_gains, feed_forward, bits, states=states)
    differ = np.flatnonzero(scaled_codes != codes)
    if differ.size:
        raise CoefficientError(f"the scaled loop's codes differ from the unscaled loop's at {differ.size} of "
                               f"{length} samples, first at sample {differ[0]}")
    scaled_peaks = tuple(float(peak) for peak in
                         np.max(np.abs(np.array(states[modulator.SEARCH_WARMUP:])), axis=0) / units)
    above = [index for index, peak in enumerate(scaled_peaks, start=1) if peak > swing * (1.0 + PEAK_TOLERANCE)]
    if above:
        raise CoefficientError(f"state {above[0]} of the scaled loop peaks at {scaled_peaks[above[0] - 1]:.4f} "
                               f"of full scale, above the swing {swing:g}")
    overload = scaled_overload(scaled_gains, feed_forward, bits)
    apart_db = abs(20.0 * math.log10(overload / point.overload))
    if apart_db > OVERLOAD_RESOLUTION_DB:
        raise CoefficientError(f"the scaled loop overloads at {overload:.4f} against {point.overload:.4f} "
                               f"from Step 1, {apart_db:.4f} dB apart")

    sense_side, switched_side = cmfb_sides(case, cmfb_gate_f)
    return Sizing(
        topology=topology,
        order=order,
        bits=bits,
        osr=point.osr,
        fs_hz=case.target.fs_hz,
        hinf=hinf,
        overload=point.overload,
        cs1_f=step2.cs1_f,
        cs1_binding=step2.binding,
        columns=columns,
        swing=swing,
        swing_bound=bounds["swing"],
        step_share=step_share,
        step_bound=bounds["step"],
        bound_binding=bound_binding,
        a1=a1,
        sampling_units=units,
        integrating_units=ratio * units,
        three_sigma_target=three_sigma_target,
        coefficient_side_um=sides["coefficient"],
        minimum_side_um=sides["unit minimum"],
        cs1_side_um=sides["Step 2 Cs1"],
        unit_binding=unit_binding,
        unit_side_um=unit_side,
        unit_f=unit,
        three_sigma=three_sigma(unit_side, units, ratio, case.cap_matching_m),
        sampling_f=units * unit,
        integrating_f=ratio * units * unit,
        coefficients=coefficients,
        gains=scaled_gains,
        feed_forward=feed_forward,
        unscaled_peaks=peaks,
        state_peaks=scaled_peaks,
        samples_compared=length,
        scaled_overload=overload,
        cmfb_gate_f=cmfb_gate_f,
        cmfb_sense_side_um=sense_side,
        cmfb_sense_f=cmim_capacitance(sense_side, case.cap_density_f_m2),
        cmfb_switched_side_um=switched_side,
        cmfb_switched_f=cmim_capacitance(switched_side, case.cap_density_f_m2),
    )
