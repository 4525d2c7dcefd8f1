import argparse
import os
import sys
from pathlib import Path

from hodac.backend.wiring import WiringError, capacitors

CLOCKS = ("ph1", "ph1b", "ph1e", "ph1eb", "ph2", "ph2b", "ph2e", "ph2eb")
SUMMING = ("xp", "xn")


def clock_coupling(text):
    """Extracted capacitance from each clock net to XP and to XN, in farads."""
    found = set()
    totals = {clock: {net: 0.0 for net in SUMMING} for clock in CLOCKS}
    for nets, value in capacitors(text):
        found.update(nets)
        for clock in CLOCKS:
            for net in SUMMING:
                if sorted(nets) == sorted([clock, net]):
                    totals[clock][net] += value
    missing = [net for net in (*CLOCKS, *SUMMING) if net not in found]
    if missing:
        raise WiringError(f"no capacitor of the netlist reaches net {missing[0].upper()}")
    return totals


def imbalance(totals):
    """The clock whose couplings to XP and XN differ most, and the difference in farads."""
    clock = max(totals, key=lambda name: abs(totals[name]["xp"] - totals[name]["xn"]))
    return clock, abs(totals[clock]["xp"] - totals[clock]["xn"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hodac.backend.coupling",
                                     description="clock coupling to the summing nodes in an extracted integrator1")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args(argv)
    if not args.netlist:
        parser.error("give NETLIST or set SIGNOFF_NETLIST")
    try:
        totals = clock_coupling(Path(args.netlist).read_text())
    except WiringError as error:
        print(f"coupling: {args.netlist}: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"coupling: {args.netlist}: {error.strerror}", file=sys.stderr)
        return 2
    for clock in CLOCKS:
        for net in SUMMING:
            print(f"{clock}_{net}_ff = {totals[clock][net] * 1e15:.4f}")
    clock, difference = imbalance(totals)
    print(f"coupling: the largest difference is on {clock.upper()}")
    print(f"clock_imbalance_ff = {difference * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
