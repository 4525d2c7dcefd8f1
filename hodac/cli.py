import argparse
import sys
import time
from pathlib import Path

from hodac import case as case_file
from hodac import capacitors, modulator, optimise

BUILT_STEPS = (1, 2)


def run_optimise(args):
    if args.step not in BUILT_STEPS:
        print(f"hodac: Step {args.step} is not built yet, Steps 1 and 2 run", file=sys.stderr)
        return 2
    started = time.perf_counter()
    case = case_file.load_case(args.case)
    points, kept = optimise.step1(case)
    files = {
        "step1.csv": optimise.csv_text(kept),
        "step1_sweep.csv": optimise.csv_text(points, with_reason=True),
    }
    rows, columns = kept, optimise.COLUMNS
    if args.step >= 2:
        rows, columns = optimise.step2(case, kept), optimise.STEP2_COLUMNS
        files["step2.csv"] = optimise.csv_text(rows, columns=columns)
    elapsed = time.perf_counter() - started

    folder = Path(args.out) if args.out else Path("build") / "optimise" / case.name
    optimise.write_files(folder, files)
    target = case.sndr_db + modulator.CUT_MARGIN_DB
    print(f"{case.name}: Step 1 keeps {len(kept)} of {len(points)} combinations "
          f"with SQNR at OL of at least {target:.1f} dB (SNDR {case.sndr_db:g} dB + {modulator.CUT_MARGIN_DB:g} dB)")
    if args.step >= 2:
        print(f"Step 2 sizes Cs1 for SNR {case.sndr_db:g} dB at OL with both phases of kT/C noise "
              f"at {case.temperature_k:g} K; eq. (10) is the single-phase figure")
    print(optimise.format_table(rows, columns))
    print(f"written: {', '.join(str(folder / name) for name in files)} ({elapsed:.1f} s)")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hodac")
    commands = parser.add_subparsers(dest="command", required=True)
    optimiser = commands.add_parser("optimise", help="architecture sweep of one case file")
    optimiser.add_argument("case")
    optimiser.add_argument("--step", type=int, choices=(1, 2, 3), default=1,
                           help="last step to run (Steps 1 and 2 are built)")
    optimiser.add_argument("--out", help="output folder, default build/optimise/CASE")
    args = parser.parse_args(argv)

    try:
        return run_optimise(args)
    except (case_file.CaseError, optimise.EmptySolutionSpace, modulator.ModulatorError,
            capacitors.CapacitorError) as error:
        print(f"hodac: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
