import math
import sys
from pathlib import Path

import numpy as np

from hodac.backend import loopgain
from hodac.backend.loopgain import LoopGainError

# In phase 1 the OTA holds its output with Ci alone in the feedback, and the
# next-stage load sits behind the open PH2 gates.
PHASES = {
    "2": loopgain.PORT_DRIVE,
    "1": loopgain.PORT_DRIVE | {"PH1": "{vdd}", "PH1B": "0", "PH1E": "{vdd}", "PH1EB": "0",
                                "PH2": "0", "PH2B": "{vdd}", "PH2E": "0", "PH2EB": "{vdd}"},
}
SWEEP = (1e4, 1e10, 40)  # Hz, Hz, points a decade
START_PHASE_LIMIT = 45.0  # deg, a loop that starts further from 0 is not a negative-feedback loop


def margins(sweep):
    """Phase margin (deg), unity-gain frequency (Hz) and gain margin (dB) of a return ratio.

    A gain that comes back above 0 dB crosses it more than once, so the least
    margin of all crossings is given, and likewise the least gain margin of all
    crossings of -180 deg. Where the phase never reaches -180 deg inside the
    sweep, the margin at the top of the sweep is given, a lower bound.
    """
    frequency = np.array([point[0] for point in sweep], dtype=float)
    ratio = np.array([point[1] for point in sweep], dtype=complex)
    if (len(frequency) < 2 or not np.all(np.isfinite(frequency)) or frequency[0] <= 0
            or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(ratio)) or np.any(ratio == 0)):
        raise LoopGainError("the sweep of the return ratio is too short, not rising in frequency, "
                            "or holds a zero or a value that is not finite")
    gain = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    if abs(phase[0]) > START_PHASE_LIMIT:
        raise LoopGainError(f"the loop's phase is {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, "
                            f"not near 0, so it is not a negative-feedback loop")
    if gain[0] <= 0:
        raise LoopGainError(f"the loop gain is {gain[0]:.2f} dB at {frequency[0]:.3g} Hz, already below 0 dB")
    unity = np.flatnonzero(np.diff(np.sign(gain)) != 0) + 1
    if not unity.size:
        raise LoopGainError(f"the loop gain does not cross 0 dB up to {frequency[-1]:.3g} Hz "
                            f"({gain[-1]:.2f} dB there)")
    crossings = [interpolate(frequency, gain, phase, index, gain, 0.0) for index in unity]
    worst = min(crossings, key=lambda crossing: 180 + crossing[2])
    turns = np.flatnonzero(np.diff(np.sign(phase + 180)) != 0) + 1
    if turns.size:
        gain_margin = min(-interpolate(frequency, gain, phase, index, phase, -180.0)[1] for index in turns)
    else:
        gain_margin = -gain[-1]
    return 180 + worst[2], worst[0], gain_margin


def interpolate(frequency, gain, phase, index, along, level):
    """Frequency, gain and phase where along reaches level between index - 1 and index, linear in log f."""
    share = (along[index - 1] - level) / (along[index - 1] - along[index])
    at = math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))
    return (at, gain[index - 1] + share * (gain[index] - gain[index - 1]),
            phase[index - 1] + share * (phase[index] - phase[index - 1]))


def phase_run(cell_parts, folder, phase, sweep, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    runs = ("dm_v", "dm_i", "cmfb_v", "cmfb_i")
    for stale in ("op.txt", *(f"ac_{run}.txt" for run in runs)):
        (folder / stale).unlink(missing_ok=True)
    text, nets = loopgain.bench_text(**cell_parts, read_hz=loopgain.READ_HZ, port_drive=PHASES[phase], sweep=sweep,
                                     cmfb_probe=True, runs=("dm_v", "dm_i"))
    deck = folder / f"phase{phase}.sp"
    deck.write_text(text.replace("* loop gain of the integrating phase", f"* stability of phase {phase}", 1))
    log, singular = loopgain.run_ngspice(deck, folder)
    if singular:
        print(f"stability: note: ngspice warned of a singular matrix {singular} times in phase {phase} and solved "
              f"the point by gmin stepping; see {log}", file=sys.stderr)
    op = loopgain.read_op(folder / "op.txt")
    problems, _, _ = loopgain.check_point(op, nets, vdd)
    data = {run: loopgain.read_ac(folder / f"ac_{run}.txt", 9) for run in runs}
    differential, common = [], []
    for (frequency, dm_v), (_, dm_i), (_, cm_v), (_, cm_i) in zip(*(data[run] for run in runs)):
        differential.append((frequency, loopgain.return_ratio(dm_v[:6], dm_i[:6], -1)))
        # a single-ended probe is the common mode of a pair of equal sides
        single_v = [cm_v[6], cm_v[6], cm_v[7], cm_v[7], cm_v[8], cm_v[8]]
        single_i = [cm_i[6], cm_i[6], cm_i[7], cm_i[7], cm_i[8], cm_i[8]]
        common.append((frequency, loopgain.return_ratio(single_v, single_i, 1)))
    lines = ["frequency_hz,dm_gain_db,dm_phase_deg,cm_gain_db,cm_phase_deg"]
    for (frequency, dm), (_, cm) in zip(differential, common):
        lines.append(f"{frequency:.6g},{loopgain.decibels(dm):.4f},{math.degrees(np.angle(dm)):.3f},"
                     f"{loopgain.decibels(cm):.4f},{math.degrees(np.angle(cm)):.3f}")
    (folder / f"phase{phase}.csv").write_text("\n".join(lines) + "\n")

    figures = {}
    for mode, sweep_points in (("", differential), ("cm_", common)):
        try:
            margin, unity, gain_margin = margins(sweep_points)
        except LoopGainError as error:
            raise LoopGainError(f"phase {phase}, {'common-mode' if mode else 'differential'} loop: {error}") from None
        figures[f"{mode}pm{phase}_deg"] = margin
        figures[f"{mode}ugf{phase}_mhz"] = unity / 1e6
        figures[f"{mode}gm{phase}_db"] = gain_margin
    return figures, [f"phase {phase}: {problem}" for problem in problems]


def measure(netlist, header, folder, params_path, cell, vdd, sweep=SWEEP):
    cell_parts, vdd = loopgain.prepare(netlist, header, params_path, cell, vdd)
    figures, problems = {}, []
    for phase in PHASES:
        found, trouble = phase_run(cell_parts, Path(folder) / f"phase{phase}", phase, sweep, vdd)
        figures |= found
        problems += trouble
    return figures, problems


def main(argv=None):
    parser = loopgain.command_parser("stability", "phase and gain margins of integrator1 in both clock phases")
    args = parser.parse_args(argv)
    return loopgain.run_command("stability", args, lambda vdd: measure(args.netlist, args.header, args.dir,
                                                                       args.params, args.cell, vdd))


if __name__ == "__main__":
    sys.exit(main())
