import argparse
import sys
import time
from pathlib import Path

# Ctrl-C while numpy and scipy load ends like Ctrl-C during a run, with one line.
try:
    from hodac import case as case_file
    from hodac import capacitors, modulator, optimise, power
    from hodac.backend import characterise, coefficient, emit, ota, params, size
except KeyboardInterrupt:
    print("hodac: interrupted", file=sys.stderr)
    sys.exit(130)


def run_optimise(args):
    started = time.perf_counter()
    case = case_file.load_case(args.case)
    folder = Path(args.out) if args.out else Path("build") / "optimise" / case.name
    record = optimise.case_record(case)
    optimise.check_folder(folder, case, args.force)
    points, kept = optimise.step1(case)
    files = {
        "step1.csv": optimise.csv_text(kept),
        "step1_sweep.csv": optimise.csv_text(points, with_reason=True),
    }
    rows, columns = kept, optimise.COLUMNS
    if args.step >= 2:
        rows, columns = optimise.step2(case, kept), optimise.STEP2_COLUMNS
        files["step2.csv"] = optimise.csv_text(rows, columns=columns)
    if args.step >= 3:
        powered = optimise.step3(case, rows)
        chosen = optimise.choices(case, powered)
        files["step3.csv"] = optimise.csv_text(powered, columns=optimise.STEP3_COLUMNS)
        files["step3.md"] = optimise.report_markdown(case, powered, chosen)
        files["power.png"] = optimise.power_plot(case, powered, chosen["overall"])
    files[optimise.RECORD] = record
    elapsed = time.perf_counter() - started

    optimise.write_files(folder, files)
    target = case.sndr_db + modulator.CUT_MARGIN_DB
    print(f"{case.name}: Step 1 keeps {len(kept)} of {len(points)} combinations "
          f"with {modulator.KEEP_FIGURES[case.keep]} at OL of at least {target:.1f} dB "
          f"(SNDR {case.sndr_db:g} dB + {modulator.CUT_MARGIN_DB:g} dB)")
    if args.step == 2:
        print(f"Step 2 sizes Cs1 for SNR {case.sndr_db:g} dB at OL with both phases of kT/C noise "
              f"at {case.temperature_k:g} K; eq. (10) is the single-phase figure")
    if args.step <= 2:
        print(optimise.format_table(rows, columns))
    else:
        ordered = sorted(powered, key=lambda row: row.budget.total_w)
        print(f"Step 3, the least power first ({len(ordered)} combinations, full table in step3.md):")
        print(optimise.format_table(ordered[:10], optimise.STEP3_COLUMNS))
        for topology in case.topologies:
            if topology in chosen:
                best = chosen[topology]
                print(f"least {topology}: N={best.order} B={best.bits} OSR={best.osr}, {best.total_uw:.4g} uW")
        winner = chosen["overall"]
        print(f"chosen: {winner.topology} N={winner.order} B={winner.bits} OSR={winner.osr}, "
              f"Cs1 {winner.capacitors.cs1_f * 1e12:.4g} pF, margin {winner.margin_db:+.1f} dB by the formula "
              f"and {winner.simulated_margin_db:+.1f} dB simulated")
        for line in optimise.breakdown(case, winner):
            print(f"  {line}")
        if case.published is not None:
            header, compared = optimise.comparison(case, winner, powered)
            print(f"beside {case.published.source}:")
            print(optimise.format_rows(header, compared))
    print(f"written: {', '.join(str(folder / name) for name in files)} ({elapsed:.1f} s)")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hodac")
    commands = parser.add_subparsers(dest="command", required=True)
    optimiser = commands.add_parser("optimise", help="architecture, capacitors and power of one case file")
    optimiser.add_argument("case")
    optimiser.add_argument("--step", type=int, choices=(1, 2, 3), default=3,
                           help="last step to run, default 3")
    optimiser.add_argument("--out", help="output folder, default build/optimise/CASE")
    optimiser.add_argument("--force", action="store_true",
                           help="replace the outputs of another case file in the output folder")
    characteriser = commands.add_parser("characterise", help="gm/ID tables of sg13_lv_nmos and sg13_lv_pmos")
    characterise.add_arguments(characteriser)
    sizer = commands.add_parser("size", help="integrator1's OTA, CMFB and capacitors for a case file")
    size.add_size_arguments(sizer)
    predictor = commands.add_parser("predict", help="the OTA model's predictions for a params file")
    size.add_predict_arguments(predictor)
    emitter = commands.add_parser("emit", help="integrator1's schematics, symbols and bench decks from a params file")
    emit.add_arguments(emitter)
    args = parser.parse_args(argv)

    try:
        if args.command == "characterise":
            return characterise.run(args)
        if args.command == "size":
            return size.run_size(args)
        if args.command == "predict":
            return size.run_predict(args)
        if args.command == "emit":
            return emit.run(args)
        return run_optimise(args)
    except (case_file.CaseError, optimise.EmptySolutionSpace, modulator.ModulatorError,
            capacitors.CapacitorError, power.PowerError, optimise.OutputError, size.SizingError,
            ota.ModelError, params.ParamsError, characterise.DeviceError, coefficient.CoefficientError,
            emit.EmitError) as error:
        print(f"hodac: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("hodac: interrupted", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
