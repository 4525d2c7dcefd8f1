import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

START_NS = 0.5  # after the edge, past its 0.2 ns ramp
STOP_NS = 10.0
MAX_EVALUATIONS = 20000


class RingingError(Exception):
    pass


def read_wrdata(path):
    """Time and value columns of an ngspice wrdata file of one vector, with or without its name line."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise RingingError(f"cannot read {path}: {error.strerror}") from None
    if lines and lines[0][0].lower() == "time":
        lines = lines[1:]
    try:
        table = np.array([[float(word) for word in line] for line in lines])
    except ValueError:
        raise RingingError(f"{path} holds a value that is not a number") from None
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 2:
        raise RingingError(f"{path} is not a table of time and one vector")
    if not np.all(np.isfinite(table)):
        raise RingingError(f"{path} holds a value that is not finite")
    return table[:, 0], table[:, 1]


def response(time, final, amplitude, decay, omega, phase):
    return final + amplitude * np.exp(-decay * time) * np.cos(omega * time + phase)


def fit(time, value, edge, start=START_NS * 1e-9, stop=STOP_NS * 1e-9):
    window = (time >= edge + start) & (time <= edge + stop)
    if not edge + stop <= time[-1] or window.sum() < 20:
        raise RingingError(f"the waveform does not cover {1e9 * (edge + start):g} to {1e9 * (edge + stop):g} ns "
                           f"with 20 points")
    offset, ringing = time[window] - edge - start, value[window]

    # first guess from the crossings of the tail's level
    final = ringing[-len(ringing) // 5:].mean()
    crossings = np.flatnonzero(np.diff(np.sign(ringing - final)) != 0)
    if len(crossings) < 3:
        raise RingingError("the window holds fewer than three crossings, so there is no ringing to fit")
    omega = math.pi * (len(crossings) - 1) / (offset[crossings[-1]] - offset[crossings[0]])
    amplitude = ringing[0] - final
    guess = (final, amplitude, 0.3 * omega, omega, 0.0)
    try:
        found, _ = curve_fit(response, offset, ringing, p0=guess, maxfev=MAX_EVALUATIONS)
    except RuntimeError as error:
        raise RingingError(f"the fit did not converge: {error}") from None
    final, amplitude, decay, omega, _ = found
    if not decay > 0 or not omega > 0:
        raise RingingError(f"the fit found a decay of {decay:.3g} /s at {omega:.3g} rad/s, not a damped ringing")
    residual = math.sqrt(np.mean((response(offset, *found) - ringing) ** 2))
    return dict(final=final, amplitude=abs(amplitude), decay=decay, omega=omega, residual=residual)


def margin(decay, omega):
    """Damping, natural frequency, phase margin and crossover of the two-pole loop with these closed-loop poles."""
    natural = math.hypot(decay, omega)
    zeta = decay / natural
    root = math.sqrt(math.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)
    return zeta, natural, math.degrees(math.atan(2 * zeta / root)), natural * root


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hodac.backend.ringing", description="damping and phase margin from the ringing after a clock edge")
    parser.add_argument("wrdata", help="ngspice wrdata file of time and the differential output")
    parser.add_argument("edge_ns", type=float, help="time of the clock edge, ns")
    parser.add_argument("--start-ns", type=float, default=START_NS, help="start of the fit after the edge")
    parser.add_argument("--stop-ns", type=float, default=STOP_NS, help="end of the fit after the edge")
    args = parser.parse_args(argv)
    try:
        time, value = read_wrdata(args.wrdata)
        found = fit(time, value, args.edge_ns * 1e-9, args.start_ns * 1e-9, args.stop_ns * 1e-9)
    except RingingError as error:
        print(f"ringing: {error}", file=sys.stderr)
        return 1
    zeta, natural, phase_margin, crossover = margin(found["decay"], found["omega"])
    print(f"window = {args.edge_ns + args.start_ns:g} to {args.edge_ns + args.stop_ns:g} ns")
    print(f"ringing_mhz = {found['omega'] / (2 * math.pi * 1e6):.4g}")
    print(f"decay_per_ns = {found['decay'] * 1e-9:.4g}")
    print(f"amplitude_mv = {1e3 * found['amplitude']:.4g}")
    print(f"residual_rms_mv = {1e3 * found['residual']:.4g}")
    print(f"zeta = {zeta:.4f}")
    print(f"wn_rad_s = {natural:.4g}")
    print(f"pm_deg = {phase_margin:.2f}")
    print(f"crossover_mhz = {crossover / (2 * math.pi * 1e6):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
