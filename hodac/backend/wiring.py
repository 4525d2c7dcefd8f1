import argparse
import re
import sys
from pathlib import Path

from hodac.backend.params import ParamsError, load_params

CELL = "integrator1"
# Wiring of the drawn block that the sign-off extraction puts on these nets
# (docs/integrator1.md, Simulation), added to the schematic for schematic runs.
NETS = {"OUTP": "output_wiring", "OUTN": "output_wiring", "XP": "summing_wiring", "XN": "summing_wiring"}
# the folding nodes lie inside the OTA
INNER = ("ota", {"FN": "folding_wiring", "FP": "folding_wiring"})


class WiringError(ValueError):
    pass


def add_to_cell(lines, cell, nets, params):
    start = next((index for index, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{cell}\s", line)), None)
    if start is None:
        raise WiringError(f"the netlist has no .subckt {cell}")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"(?i)\.ends\b", lines[index])), None)
    if end is None:
        raise WiringError(f"subcircuit {cell} has no .ends")
    body = " ".join(lines[start:end])
    missing = [net for net in nets if not re.search(rf"(?<![\w.]){net}(?![\w.])", body)]
    if missing:
        raise WiringError(f"subcircuit {cell} has no net {', '.join(missing)}")
    added = [f"C_WIRE_{net} {net} VSS {params[key]:g}" for net, key in nets.items()]
    return lines[:end] + ["* EXTRACTED WIRING", *added] + lines[end:]


def wired_text(netlist, params, cell=CELL):
    """The schematic netlist with the extracted wiring of each listed net to ground."""
    lines = add_to_cell(netlist.splitlines(), cell, NETS, params)
    lines = add_to_cell(lines, INNER[0], INNER[1], params)
    return "\n".join([f"* schematic of {cell} with the extracted wiring, written by hodac.backend.wiring", *lines]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hodac.backend.wiring",
                                     description="add the extracted wiring of integrator1 to its schematic netlist")
    parser.add_argument("netlist")
    parser.add_argument("params")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        params, _ = load_params(args.params)
        missing = sorted({key for key in [*NETS.values(), *INNER[1].values()] if key not in params})
        if missing:
            raise WiringError(f"{args.params}: load.{missing[0]}: missing")
        text = wired_text(Path(args.netlist).read_text(), params)
    except (ParamsError, WiringError) as error:
        print(f"hodac.backend.wiring: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"hodac.backend.wiring: {args.netlist}: {error.strerror}", file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
