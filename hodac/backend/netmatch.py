import argparse
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from hodac.backend.loopgain import LoopGainError, read_subcircuits, split_device

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
CAPACITORS = ("cap_cmim",)
STEP_LIMIT = 200_000


class NetMatchError(ValueError):
    pass


@dataclass(frozen=True)
class Part:
    """Devices in parallel, taken as one: a transistor's drain and source are a pair."""
    model: str
    fixed: tuple
    pair: tuple = ()

    def nets(self):
        return set(self.fixed) | set(self.pair)

    def text(self):
        if self.pair:
            gate, body = self.fixed
            return f"{self.model} with gate {gate}, body {body}, drain and source {' '.join(self.pair)}"
        return f"{self.model} from {self.fixed[0]} to {self.fixed[1]}"


@dataclass
class Comparison:
    differences: list = field(default_factory=list)
    steps: int = 0


# NETLIST READING
def read_cell(text, cell):
    """Ports and parts of one subcircuit, with devices in parallel merged."""
    try:
        subcircuits, _ = read_subcircuits(text)
    except LoopGainError as error:
        raise NetMatchError(str(error)) from None
    subcircuit = subcircuits.get(cell.lower())
    if subcircuit is None:
        raise NetMatchError(f"the netlist has no subcircuit {cell}")
    parts = set()
    for line in subcircuit.lines:
        try:
            device = split_device(line)
        except LoopGainError as error:
            raise NetMatchError(f"{cell}: {error}") from None
        if device is None or device.kind != "x" or not device.rest:
            raise NetMatchError(f"{cell}: cannot read the line '{line}'")
        model = device.rest[0]
        if model in TRANSISTORS and len(device.nodes) == 4:
            drain, gate, source, body = device.nodes
            parts.add(Part(model, (gate, body), tuple(sorted((drain, source)))))
        elif model in CAPACITORS and len(device.nodes) == 2:
            # A capacitor with both plates on one net is a shorted dummy
            if device.nodes[0] != device.nodes[1]:
                parts.add(Part(model, tuple(device.nodes)))
        else:
            raise NetMatchError(f"{cell}: cannot read the device {device.name} ({model} on {len(device.nodes)} nodes)")
    return subcircuit.ports, sorted(parts, key=Part.text)


# MATCHING
def counted(parts):
    return Counter(part.model for part in parts)


def compare(schematic, layout, ports, limit=STEP_LIMIT):
    """Differences between two lists of parts, whose inner nets may differ in name.

    Every port keeps its name in both, and the inner nets of the schematic must map one to one
    onto those of the layout. A search that takes more than limit steps raises NetMatchError."""
    ports = set(ports)
    result = Comparison()
    for model in sorted(set(counted(schematic)) | set(counted(layout))):
        mine, theirs = counted(layout)[model], counted(schematic)[model]
        if mine != theirs:
            result.differences.append(f"{model}: {mine} in the layout, {theirs} in the schematic (parallel ones as one)")
    schematic_nets = set().union(*(part.nets() for part in schematic))
    layout_nets = set().union(*(part.nets() for part in layout))
    if len(schematic_nets) != len(layout_nets):
        result.differences.append(f"{len(layout_nets)} nets in the layout, {len(schematic_nets)} in the schematic")
    for port in sorted((schematic_nets & ports) - layout_nets):
        result.differences.append(f"port {port} reaches no device of the layout")
    if result.differences:
        return result

    mapping, taken, used = {}, set(), [False] * len(layout)
    deepest = [len(schematic) + 1, None]

    def bind(pairs):
        bound = []
        for mine, theirs in pairs:
            if mine in ports or theirs in ports:
                ok = mine == theirs
            elif mine in mapping:
                ok = mapping[mine] == theirs
            elif theirs in taken:
                ok = False
            else:
                mapping[mine] = theirs
                taken.add(theirs)
                bound.append(mine)
                ok = True
            if not ok:
                release(bound)
                return None
        return bound

    def release(bound):
        for net in bound:
            taken.discard(mapping.pop(net))

    def known(part):
        return sum(net in ports or net in mapping for net in part.nets())

    def search(left):
        result.steps += 1
        if result.steps > limit:
            raise NetMatchError(f"no decision after {limit} steps")
        if not left:
            return True
        part = max(left, key=known)
        if len(left) < deepest[0]:
            deepest[:] = [len(left), part]
        rest = [other for other in left if other is not part]
        for index, candidate in enumerate(layout):
            if used[index] or candidate.model != part.model:
                continue
            orders = [candidate.pair, candidate.pair[::-1]] if candidate.pair else [()]
            for pair in orders:
                bound = bind(list(zip(part.fixed, candidate.fixed)) + list(zip(part.pair, pair)))
                if bound is None:
                    continue
                used[index] = True
                if search(rest):
                    return True
                used[index] = False
                release(bound)
        return False

    if not search(list(schematic)):
        left, part = deepest
        result.differences.append(
            f"no one-to-one map of the nets: at best {len(schematic) - left} of {len(schematic)} parts match, "
            f"and the next, {part.text()}, has none in the layout")
    return result


def compare_cells(schematic_text, layout_text, cell, limit=STEP_LIMIT):
    ports, schematic = read_cell(schematic_text, cell)
    layout_ports, layout = read_cell(layout_text, cell)
    missing = sorted(set(ports) - set(layout_ports))
    if missing:
        raise NetMatchError(f"the layout of {cell} has no port {', '.join(missing)}")
    return compare(schematic, layout, ports, limit)


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hodac.backend.netmatch",
                                     description="compare the nets of one cell in a schematic and an extracted netlist")
    parser.add_argument("schematic")
    parser.add_argument("layout")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        result = compare_cells(Path(args.schematic).read_text(), Path(args.layout).read_text(), args.cell)
    except (NetMatchError, OSError) as error:
        print(f"netmatch: {error}", file=sys.stderr)
        return 2
    for line in result.differences:
        print(line)
    print(f"{args.cell}: {'match' if not result.differences else 'differ'} ({result.steps} steps)")
    return 1 if result.differences else 0


if __name__ == "__main__":
    sys.exit(main())
