import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from hodac.backend import loopgain, otabench
from hodac.backend.loopgain import LoopGainError

SWEEP = (1.0, 10e9, 20)  # Hz, Hz, points a decade
INPUT_SOURCE = "REFP"  # INP and INN are cut off from the OTA in phase 2
# Below about 100 Hz the gate leakage of the summing nodes weakens the feedback
# and lifts every source. The fit ends some three decades under the closed-loop
# bandwidth, where the thermal part is still flat.
FIT_BAND = (100.0, 100e3)  # Hz
FIT_TOLERANCE = 0.03  # largest share of the spectrum that the fit may miss in FIT_BAND
FALL_DB = 20.0  # least fall of the spectrum from its plateau at the top of the sweep
SPLIT_TOLERANCE = 2e-3  # share of the total that the per-device sources may miss
SWITCH_LENGTH = 0.15e-6  # m, every switch and inverter has the kit's least length, 0.13 um
MICRO = 1e6

# At the loop-gain bench's 1e11 H the DC paths resonate with the summing-node
# capacitance near 1 Hz, which lifted the spectrum about eighty times there. At
# 1e15 H the resonance is near 10 mHz.
INDUCTANCE = 1e15

SPICE_SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


# DECK
def deck_text(cell_parts):
    start, stop, points = SWEEP
    port_drive = loopgain.PORT_DRIVE | {INPUT_SOURCE: loopgain.PORT_DRIVE[INPUT_SOURCE] + " AC 1"}
    analyses = [
        "set num_threads=1",
        # KLU has no noise analysis in ngspice 45.
        "option sparse",
        "op",
        "print all > op.txt",
        f"noise v(OUTP,OUTN) V_{INPUT_SOURCE} dec {points} {start:g} {stop:g} 1",
        "setplot noise1",
        "set filetype=binary",
        "write noise.raw",
    ]
    text, nets = loopgain.bench_text(**cell_parts, read_hz=loopgain.READ_HZ, port_drive=port_drive,
                                     inductance=INDUCTANCE, analyses=analyses)
    return text.replace("* loop gain of the integrating phase", "* output noise of the integrating phase", 1), nets


def read_raw(path):
    """Names and columns of a binary raw file of real vectors; a name may repeat."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise LoopGainError(f"ngspice wrote no {path.name}") from None
    head, marker, body = data.partition(b"\nBinary:\n")
    head = head.decode("latin-1")
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", head)
    flags = re.search(r"(?m)^Flags:\s*(.*)$", head)
    if not marker or not count or not points or not flags:
        raise LoopGainError(f"{path.name} is not a binary raw file")
    if "real" not in flags[1].split():
        raise LoopGainError(f"{path.name}: the vectors are not real")
    names = re.findall(r"(?m)^\s+(\d+)\s+(\S+)\s+\S+", head.partition("\nVariables:\n")[2])
    count, points = int(count[1]), int(points[1])
    if [int(index) for index, _ in names] != list(range(count)):
        raise LoopGainError(f"{path.name}: the variable list does not hold {count} numbered variables")
    if len(body) != 8 * count * points:
        raise LoopGainError(f"{path.name}: {len(body)} bytes of values for {points} points of {count} variables")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return [name for _, name in names], table


# SPECTRUM
def fit(frequency, spectrum):
    """A, K and W of S = A/f^2 + K/f + W over FIT_BAND, none negative, and the largest share missed.

    A is the shot noise of the gate and junction currents into the summing nodes,
    which the capacitors alone hold in this phase, so it integrates to 1/f^2.
    """
    low, high = FIT_BAND
    inside = (frequency >= low) & (frequency <= high)
    if frequency[0] > low or frequency[-1] <= high or np.count_nonzero(inside) < 6:
        raise LoopGainError(f"the sweep, {frequency[0]:g} Hz to {frequency[-1]:g} Hz, does not hold the fit band "
                            f"{low:g} Hz to {high:g} Hz")
    f, s = frequency[inside], spectrum[inside]
    basis = np.column_stack([f ** -2, 1 / f, np.ones_like(f)]) / s[:, None]
    scale = np.linalg.norm(basis, axis=0)
    solution, _ = nnls(basis / scale, np.ones_like(f))
    leakage, flicker, white = solution / scale
    missed = (leakage / f ** 2 + flicker / f + white) / s - 1
    worst = int(np.argmax(np.abs(missed)))
    return leakage, flicker, white, float(missed[worst]), float(f[worst])


def integral(frequency, density):
    """Integral over the sweep, trapezoidal in log f, which is exact for 1/f."""
    return float(np.trapezoid(density * frequency, np.log(frequency)))


def analyse(frequency, spectrum, band):
    """The figures of a differential output spectrum (V^2/Hz) and its thermal part."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if frequency.ndim != 1 or frequency.shape != spectrum.shape or len(frequency) < 2:
        raise LoopGainError("the output spectrum and its frequencies are not two columns of one length")
    bad = np.flatnonzero(~np.isfinite(spectrum) | ~np.isfinite(frequency))
    if bad.size:
        raise LoopGainError(f"the output spectrum holds {bad.size} values that are not finite, "
                            f"the first at point {bad[0]}")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopGainError("the frequencies of the output spectrum are not positive and rising")
    if np.any(spectrum <= 0):
        at = frequency[np.argmax(spectrum <= 0)]
        raise LoopGainError(f"the output spectrum is zero or negative at {at:.4g} Hz")

    leakage, flicker, white, missed, missed_at = fit(frequency, spectrum)
    low, high = FIT_BAND
    if abs(missed) > FIT_TOLERANCE or white <= 0:
        raise LoopGainError(f"between {low:g} Hz and {high:g} Hz the output spectrum is A/f^2 + K/f + W only within "
                            f"{100 * abs(missed):.3g} % (at {missed_at:.4g} Hz, {100 * FIT_TOLERANCE:g} % allowed) "
                            f"with W = {white:.3g} V^2/Hz, so its flicker and thermal parts cannot be told apart")

    # Below the top of the fit band the thermal part is the fitted floor.
    above = frequency > high
    thermal = np.where(above, spectrum - leakage / frequency ** 2 - flicker / frequency, white)
    if np.any(thermal <= 0):
        at = frequency[np.argmax(thermal <= 0)]
        raise LoopGainError(f"the fitted K/f and A/f^2 exceed the output spectrum at {at:.4g} Hz")
    fall = 10 * math.log10(white / spectrum[-1])
    if fall < FALL_DB:
        raise LoopGainError(f"the output spectrum is {fall:.1f} dB under its plateau at {frequency[-1]:.4g} Hz, "
                            f"less than {FALL_DB:g} dB, so the sweep does not hold its bandwidth")
    under = np.flatnonzero(above & (thermal < white / 2))
    edge = under[0]
    share = math.log(thermal[edge - 1] / (white / 2)) / math.log(thermal[edge - 1] / thermal[edge])
    bandwidth = frequency[edge - 1] * (frequency[edge] / frequency[edge - 1]) ** share

    # The total runs over the whole sweep, where A/f^2 below 100 Hz outweighs the
    # rest. The band starts at the lowest bin of the SNDR bench's FFT, because the
    # low terms have no integral from 0.
    figures = {
        "ota_thermal_var_uv2": integral(frequency, thermal) * MICRO ** 2,
        "ota_flicker_k_uv2": flicker * MICRO ** 2,
        "ota_output_rms_uv": math.sqrt(integral(frequency, spectrum)) * MICRO,
        "closed_loop_bw_mhz": bandwidth / 1e6,
        "inband_output_uv": math.sqrt(otabench.integrate(frequency, spectrum, *band)) * MICRO,
        "ota_leakage_a_uv2hz": leakage * MICRO ** 2,
    }
    return figures, thermal


# PER-DEVICE SPLIT
def spice_number(text):
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([munp]?)", text.lower())
    return float(found[1]) * SPICE_SCALE[found[2]] if found else None


def device_group(instance, device):
    if instance.startswith("x_lg_"):
        return "load switches"
    if device is None:
        return "other"
    model = device.rest[0].lower() if device.rest else ""
    if device.kind == "m" or device.kind == "x" and loopgain.MOS_MODEL.fullmatch(model):
        length = next((spice_number(word[2:]) for word in device.rest if word.lower().startswith("l=")), None)
        if length is None:
            return "other"
        return "switches" if length <= SWITCH_LENGTH else "ota"
    if device.kind == "x" and "cap" in model:
        return "capacitors"
    if device.kind == "r":
        return "wiring"
    return "other"


def device_split(names, table, devices):
    """Each group's share of the thermal noise above the fit band, and the flicker K of its
    flicker sources (V^2), or None when the sources do not add up to the total."""
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, []).append(index)
    if "onoise_spectrum" not in columns or "frequency" not in columns:
        return None
    frequency = table[:, columns["frequency"][0]]
    total = table[:, columns["onoise_spectrum"][0]] ** 2

    # A device's total is written beside its sources, which are named by the total and a suffix.
    contributions = {name for name in columns if name.startswith("onoise_") and name != "onoise_spectrum"}
    prefixes = {name: [name[:index] for index in range(len(name) - 1, 0, -1) if name[index] == "_"]
                for name in contributions}
    owners = {prefix for name in contributions for prefix in prefixes[name] if prefix in contributions}
    by_name = {device.name.lower(): device for device in devices}
    thermal, flicker, summed = {}, {}, np.zeros_like(total)
    above = frequency > FIT_BAND[1]
    # flicker sources read at the top of the fit band, clear of the low-end lift
    top = int(np.argmin(np.abs(np.log(frequency / FIT_BAND[1]))))
    for name in sorted(contributions):
        if name in owners:
            continue
        owner = next((prefix for prefix in prefixes[name] if prefix in owners), None)
        if owner is None:
            return None
        label = owner[len("onoise_"):]
        instance = label.split(".")[1] if "." in label else label
        group = device_group(instance, by_name.get(instance))
        power = sum(table[:, index] ** 2 for index in columns[name])
        summed += power
        if name.endswith(("_flicker", "_1overf")):
            flicker[group] = flicker.get(group, 0.0) + float(power[top] * frequency[top])
        else:
            thermal[group] = thermal.get(group, 0.0) + integral(frequency[above], power[above])
    if not np.all(np.abs(summed / total - 1) <= SPLIT_TOLERANCE):
        return None
    return thermal, flicker


def split_notes(split, fitted_flicker):
    if split is None:
        return [f"the per-device sources do not add up to the total within {100 * SPLIT_TOLERANCE:g} %, "
                f"so the split by group is not given"]
    thermal, flicker = split
    whole = sum(thermal.values())
    shares = ", ".join(f"{group} {100 * value / whole:.1f} % ({value * MICRO ** 2:.4g} uV2)"
                       for group, value in sorted(thermal.items(), key=lambda item: -item[1]))
    parts = ", ".join(f"{group} {value * MICRO ** 2:.3g}"
                      for group, value in sorted(flicker.items(), key=lambda item: -item[1]))
    return [f"thermal noise above {FIT_BAND[1]:g} Hz by group: {shares}",
            f"flicker K of the devices' flicker sources {sum(flicker.values()) * MICRO ** 2:.4g} uV2 "
            f"({parts}) against {fitted_flicker * MICRO ** 2:.4g} uV2 fitted"]


# BENCH
def measure(netlist, header, folder, params_path, cell, vdd):
    folder = Path(folder)
    cell_parts, vdd = loopgain.prepare(netlist, header, params_path, cell, vdd)
    text, nets = deck_text(cell_parts)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("op.txt", "noise.raw", "noise.csv"):
        (folder / stale).unlink(missing_ok=True)
    deck = folder / "noise.sp"
    deck.write_text(text)
    log, singular = loopgain.run_ngspice(deck, folder)
    if singular:
        print(f"noise: note: ngspice warned of a singular matrix {singular} times and solved the "
              f"point by gmin stepping; see {log}", file=sys.stderr)
    op = loopgain.read_op(folder / "op.txt")
    problems, _, _ = loopgain.check_point(op, nets, vdd)

    names, table = read_raw(folder / "noise.raw")
    for name in ("frequency", "onoise_spectrum"):
        if name not in names:
            raise LoopGainError(f"the noise plot has no {name}")
    frequency = table[:, names.index("frequency")]
    spectrum = table[:, names.index("onoise_spectrum")] ** 2
    figures, thermal = analyse(frequency, spectrum, otabench.band(cell_parts["params"]))

    leakage = figures["ota_leakage_a_uv2hz"] / MICRO ** 2
    flicker = figures["ota_flicker_k_uv2"] / MICRO ** 2
    lines = ["frequency_hz,total_v2_hz,thermal_v2_hz,flicker_v2_hz,leakage_v2_hz"]
    lines += [f"{f:.6g},{s:.6g},{t:.6g},{flicker / f:.6g},{leakage / f ** 2:.6g}"
              for f, s, t in zip(frequency, spectrum, thermal)]
    (folder / "noise.csv").write_text("\n".join(lines) + "\n")
    for note in split_notes(device_split(names, table, cell_parts["devices"]), flicker):
        print(f"noise: note: {note}", file=sys.stderr)
    return figures, problems


def main(argv=None):
    parser = loopgain.command_parser("noise", "output noise of integrator1 held in its integrating phase")
    args = parser.parse_args(argv)
    return loopgain.run_command("noise", args, lambda vdd: measure(args.netlist, args.header, args.dir,
                                                                   args.params, args.cell, vdd))


if __name__ == "__main__":
    sys.exit(main())
