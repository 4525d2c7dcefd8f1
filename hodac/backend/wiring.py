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


# The extraction's names of each pair, and the [load] key the pair's figure feeds
PAIRS = {"output_wiring": ("OUTP", "OUTN"), "summing_wiring": ("XP", "XN"), "folding_wiring": ("xota_fn", "xota_fp")}


class WiringError(ValueError):
    pass


def capacitors(text):
    """Each capacitor of an extracted netlist as the nets of its two nodes and its value.

    The extraction names the pieces of a net NET__something."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line[:1] in "Cc":
            continue
        fields = line.split()
        try:
            value = float(fields[3])
        except (IndexError, ValueError):
            raise WiringError(f"line {number}: cannot read a capacitor from {line.strip()!r}") from None
        found.append(([re.sub(r"__.*", "", node).lower() for node in fields[1:3]], value))
    if not found:
        raise WiringError("the netlist holds no capacitor")
    return found


def extracted(text):
    """Wiring capacitance of each pair's nets in an extracted netlist, as a differential load per side.

    A capacitor between the two nets of a pair carries twice its charge when they move apart,
    so it counts once more than in the net's own total."""
    totals = {name: [0.0, 0.0, 0.0] for name in PAIRS}
    for nets, value in capacitors(text):
        for name, (plus, minus) in PAIRS.items():
            plus, minus = plus.lower(), minus.lower()
            totals[name][0] += value * nets.count(plus)
            totals[name][1] += value * nets.count(minus)
            if sorted(nets) == sorted([plus, minus]):
                totals[name][2] += value
    missing = [PAIRS[name][0] for name, (plus, minus, _) in totals.items() if plus == 0 or minus == 0]
    if missing:
        raise WiringError(f"the netlist has no wiring on {missing[0]} or its partner")
    return {name: (plus, minus, coupling, (plus + minus) / 2 + coupling)
            for name, (plus, minus, coupling) in totals.items()}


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
    parser.add_argument("params", nargs="?")
    parser.add_argument("out", nargs="?")
    parser.add_argument("--extraction", action="store_true",
                        help="print the [load] wiring of an extracted netlist instead")
    args = parser.parse_args(argv)
    if args.extraction:
        try:
            figures = extracted(Path(args.netlist).read_text())
        except WiringError as error:
            print(f"hodac.backend.wiring: {args.netlist}: {error}", file=sys.stderr)
            return 2
        except OSError as error:
            print(f"hodac.backend.wiring: {args.netlist}: {error.strerror}", file=sys.stderr)
            return 2
        for name, (plus, minus, coupling, load) in figures.items():
            print(f"{name} = {load:.3g}  # {PAIRS[name][0]} {plus * 1e15:.1f} fF, {PAIRS[name][1]} "
                  f"{minus * 1e15:.1f} fF, {coupling * 1e15:.2f} fF between them")
        return 0
    if not (args.params and args.out):
        parser.error("give NETLIST PARAMS OUT, or NETLIST --extraction")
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
