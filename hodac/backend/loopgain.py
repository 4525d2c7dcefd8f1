import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from hodac.backend.params import ParamsError, load_params

PARAMS = Path("design/integrator1/params.toml")
CELL = "integrator1"
READ_HZ = 3e3
POINTS_A_DECADE = 10
PLATEAU_DB = 0.5
INDUCTANCE = 1e11
VOD_LIMIT = 10e-3
PATH_CURRENT_LIMIT = 10e-9
RAIL_MARGIN = 0.1

INPUT_NET = re.compile(r"(?i)(XP|XN)(__\w+)?")
MOS_MODEL = re.compile(r"(?i).*(nmos|pmos|nfet|pfet).*")
CMFB_NET = re.compile(r"(?i)(\w+_)?CMFB")
VCR_NET = re.compile(r"(?i)(\w+_)?VCR")
GLOBAL_NETS = {"0", "gnd"}

# PORTS IN THE INTEGRATING PHASE
PORT_DRIVE = {
    "VDD": "{vdd}", "VSS": "0", "INP": "{vcm}", "INN": "{vcm}", "REFP": "{refp}", "REFN": "{refn}",
    "VCMI": "{vcmi}", "VCMO": "{vcmo}",
    "PH1": "0", "PH1B": "{vdd}", "PH1E": "0", "PH1EB": "{vdd}",
    "PH2": "{vdd}", "PH2B": "0", "PH2E": "{vdd}", "PH2EB": "0",
    "D0": "{vdd}", "D1": "{vdd}", "D2": "{vdd}", "D3": "{vdd}", "D4": "0", "D5": "0", "D6": "0",
}
OUTPUTS = ("OUTP", "OUTN")
BIAS_PORT = "IBIAS"


class LoopGainError(Exception):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class Device:
    name: str
    nodes: list
    rest: list

    @property
    def kind(self):
        return self.name[0].lower()

    def text(self):
        return " ".join([self.name, *self.nodes, *self.rest])


# NETLIST READING
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s(\$|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LoopGainError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(text):
    """The subcircuits by lower-case name, and the dot lines outside them."""
    subcircuits, current, outside = {}, None, []
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise LoopGainError(f"nested .subckt {words[1] if len(words) > 1 else ''} inside {current.name}")
            if len(words) < 2:
                raise LoopGainError("a .subckt line without a name")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            if len(ports) != len(words) - 2:
                raise LoopGainError(f"subcircuit {words[1]} has parameters, which this flattener does not handle")
            current = Subcircuit(words[1], ports)
        elif head == ".ends":
            if current is None:
                raise LoopGainError(".ends without .subckt")
            subcircuits[current.name.lower()] = current
            current = None
        elif current is not None:
            current.lines.append(line)
        elif head.startswith((".param", ".model", ".include", ".lib", ".global", ".func", ".option")):
            outside.append(line)
        elif head not in (".end", ".title"):
            raise LoopGainError(f"the netlist has a line outside any subcircuit that the probe bench cannot take: {line}")
    if current is not None:
        raise LoopGainError(f"subcircuit {current.name} has no .ends")
    return subcircuits, outside


def split_device(line):
    words = line.split()
    name, kind = words[0], words[0][0].lower()
    if kind == "x":
        cut = next((index for index, word in enumerate(words) if "=" in word), len(words))
        count = cut - 2
    elif kind == "m":
        count = 4
    elif kind in "rcldvib":
        count = 2
    elif kind in "eg":
        behavioural = len(words) > 3 and re.match(r"(?i)(value|poly|table|vol|cur)\b|.*[=(]", words[3])
        count = 2 if behavioural else 4
    elif kind in "fh":
        count = 2
    elif kind in "qj":
        count = 3
    elif kind == ".":
        return None
    else:
        raise LoopGainError(f"cannot read the element {name}")
    if count < 1 or len(words) < count + 2 and kind not in "x":
        raise LoopGainError(f"the element {name} has too few nodes: {line}")
    return Device(name, words[1:count + 1], words[count + 1:])


def flatten(subcircuits, cell, global_nets=()):
    top = subcircuits.get(cell.lower())
    if top is None:
        raise LoopGainError(f"the netlist has no subcircuit {cell}")
    devices = []

    def expand(subcircuit, mapping, prefix, depth):
        if depth > 20:
            raise LoopGainError(f"subcircuit {subcircuit.name} instantiates itself")
        for line in subcircuit.lines:
            device = split_device(line)
            if device is None:
                raise LoopGainError(f"cannot flatten the line '{line}' inside {subcircuit.name}")
            nodes = [net(node, mapping, prefix) for node in device.nodes]
            inner = subcircuits.get(device.rest[0].lower()) if device.kind == "x" and device.rest else None
            if inner is not None:
                if len(device.rest) > 1:
                    raise LoopGainError(f"instance {device.name} passes parameters to {inner.name}")
                if len(nodes) != len(inner.ports):
                    raise LoopGainError(f"instance {device.name} has {len(nodes)} nodes for the {len(inner.ports)} ports of {inner.name}")
                inner_map = {port.lower(): node for port, node in zip(inner.ports, nodes)}
                expand(inner, inner_map, f"{prefix}{device.name}_", depth + 1)
                continue
            rest = list(device.rest)
            if device.kind in "fh" and rest:
                rest[0] = rest[0][0] + prefix + rest[0]
            name = device.name[0] + prefix + device.name if prefix else device.name
            devices.append(Device(name, nodes, rest))

    def net(node, mapping, prefix):
        if node.lower() in GLOBAL_NETS:
            return "0"
        if node.lower() in global_nets:
            return node
        if node.lower() in mapping:
            return mapping[node.lower()]
        return prefix + node

    expand(top, {port.lower(): port for port in top.ports}, "", 0)
    return top.ports, devices


# PROBE
def gate_slots(device):
    """Positions of the device's nodes that only sense a voltage."""
    if device.kind == "m" or device.kind == "x" and device.rest and MOS_MODEL.fullmatch(device.rest[0]):
        return [1]
    if device.kind in "eg" and len(device.nodes) == 4:
        return [2, 3]
    return []


def move_gates(devices):
    """Move every gate on an XP or XN piece to LG_GP or LG_GN, and return the driving net of each side."""
    moved = {"P": [], "N": []}
    for device in devices:
        for slot in gate_slots(device):
            match = INPUT_NET.fullmatch(device.nodes[slot])
            if match:
                side = match[1][-1].upper()
                moved[side].append(device.nodes[slot])
                device.nodes[slot] = f"LG_G{side}"
    for side in "PN":
        if not moved[side]:
            raise LoopGainError(f"no device has its gate on X{side}, so there is no loop to break")
    return {side: sorted(nets, key=lambda name: ("__" in name, name))[0] for side, nets in moved.items()}


def find_net(devices, pattern, what):
    nets = {node for device in devices for node in device.nodes if pattern.fullmatch(node)}
    plain = sorted(node for node in nets if "__" not in node)
    if len(plain) > 1:
        raise LoopGainError(f"more than one {what} net: {', '.join(plain)}")
    return plain[0] if plain else None


def read_params(path):
    try:
        params, devices = load_params(path)
    except ParamsError as error:
        raise LoopGainError(str(error)) from None
    return params, devices


RUNS = ("dm_v", "dm_i", "cm_v", "cm_i")


def bench_text(ports, devices, carried, drive, params, switches, header, read_hz, port_drive=PORT_DRIVE,
               sweep=None, cmfb_probe=False, runs=RUNS, inductance=INDUCTANCE, analyses=None):
    """The probe deck; sweep is (start, stop, points a decade), by default around read_hz.

    analyses, a list of control lines, replaces the operating point and the probe runs.
    """
    start, stop, points = sweep or (read_hz * 1e-3, read_hz * 1e6, POINTS_A_DECADE)
    missing = [port for port in ports if port.upper() not in port_drive and port.upper() not in (*OUTPUTS, BIAS_PORT)]
    if missing:
        raise LoopGainError(f"the cell has ports that the probe bench cannot drive: {', '.join(missing)}")
    names = {port.upper(): port for port in ports}
    for port in (*OUTPUTS, "VCMI", "VCMO", "VDD", "VSS", "PH2", "PH2B"):
        if port not in names:
            raise LoopGainError(f"the cell has no port {port}")
    outp, outn, vcmo = names["OUTP"], names["OUTN"], names["VCMO"]
    cmfb = find_net(devices, CMFB_NET, "CMFB")
    vcr = find_net(devices, VCR_NET, "VCR")
    if cmfb and not vcr:
        raise LoopGainError(f"the CMFB net {cmfb} was found, but no VCR net to model its charge balance")
    if cmfb_probe and not cmfb:
        raise LoopGainError("the cell has no CMFB net, so its common-mode loop cannot be probed")
    split = bool(cmfb)
    if split:
        # The gates on the CMFB net hang on it through a 0 V source, which the common-mode
        # probe drives. Without the probe the deck keeps the source: the same circuit, and
        # ngspice found the tool's sizing's operating point only with the net split so.
        devices = [Device(device.name, list(device.nodes), device.rest) for device in devices]
        # the extraction splits the net into pieces joined by resistors, and every piece's gates are moved
        piece = re.compile(rf"(?i){re.escape(cmfb)}(__\w+)?")
        slots = [(device, slot) for device in devices for slot in gate_slots(device)
                 if piece.fullmatch(device.nodes[slot])]
        if not slots:
            raise LoopGainError(f"no device has its gate on {cmfb}, so the common-mode loop cannot be broken")
        for device, slot in slots:
            device.nodes[slot] = "LG_GCM"

    switch_n, switch_p = switches["sw_load_n"], switches["sw_load_p"]
    lines = [
        "* loop gain of the integrating phase",
        f'.include "{header}"',
        *carried,
        "",
        "* OPERATING POINT",
        *(f".param {key}={params[key]:g}" for key in ("vcm", "refp", "refn", "vcmi", "vcmo", "ibias")),
        f".param lg_inductance={inductance:g}",
        "",
        "* CELL, FLATTENED, GATES ON XP AND XN MOVED",
        *(device.text() for device in devices),
        "",
        "* PORTS",
        *(f"V_{port} {port} 0 {port_drive[port.upper()]}" for port in ports if port.upper() in port_drive),
    ]
    if BIAS_PORT in names:
        lines.append(f"I_{BIAS_PORT} 0 {names[BIAS_PORT]} {{ibias}}")

    lines += ["", "* NEXT-STAGE LOAD, CONNECTED"]
    for side, output in (("P", outp), ("N", outn)):
        lines.append(f"C_LG_WIRE{side} {output} 0 {params['wiring']:g}")
        for part, value in (("S", params["next_stage"]), ("A", params["adder"])):
            node = f"LG_L{part}{side}"
            lines += [
                f"X_LG_T{part}{side}N {output} {names['PH2']} {node} {names['VSS']} sg13_lv_nmos"
                f" w={switch_n['w']:g}u l={switch_n['l']:g}u ng={switch_n['ng']} m=1",
                f"X_LG_T{part}{side}P {output} {names['PH2B']} {node} {names['VDD']} sg13_lv_pmos"
                f" w={switch_p['w']:g}u l={switch_p['l']:g}u ng={switch_p['ng']} m=1",
                f"C_LG_{part}{side} {node} 0 {value:g}",
            ]

    # Each DC path is an inductor to an ideal source: a short at the operating point and
    # open at the read-out frequency. The inputs follow VCMI with half the differential
    # output fed back, which holds that output near zero.
    lines += [
        "",
        "* PROBES",
        f"V_LG_P LG_GP {drive['P']} DC 0 AC 0",
        f"V_LG_N LG_GN {drive['N']} DC 0 AC 0",
        f"I_LG_P 0 {drive['P']} DC 0 AC 0",
        f"I_LG_N 0 {drive['N']} DC 0 AC 0",
        "",
        "* DC PATHS",
        f"E_LG_P LG_DCP 0 VOL='vcmi + (V({outp}) - V({outn}))/2'",
        f"E_LG_N LG_DCN 0 VOL='vcmi - (V({outp}) - V({outn}))/2'",
        f"L_LG_P LG_DCP {drive['P']} {{lg_inductance}}",
        f"L_LG_N LG_DCN {drive['N']} {{lg_inductance}}",
    ]
    if cmfb:
        # The switched-capacitor CMFB balances when V(CMFB) - V(VCR) equals the output
        # common mode less VCMO.
        lines += [
            f"E_LG_CM LG_DCCM 0 VOL='V({vcr}) + (V({outp}) + V({outn}))/2 - V({vcmo})'",
            f"L_LG_CM LG_DCCM {cmfb} {{lg_inductance}}",
        ]

    excitations = {
        "dm_v": ("1", "-1", "0", "0"), "dm_i": ("0", "0", "1", "-1"),
        "cm_v": ("1", "1", "0", "0"), "cm_i": ("0", "0", "1", "1"),
    }
    vectors = f"v({drive['P']}) v({drive['N']}) v(lg_gp) v(lg_gn) i(v_lg_p) i(v_lg_n)"
    if split:
        lines += ["", "* COMMON-MODE PROBE", f"V_LG_C LG_GCM {cmfb} DC 0 AC 0"]
    if cmfb_probe:
        lines += [f"I_LG_C 0 {cmfb} DC 0 AC 0"]
        excitations |= {"cmfb_v": ("0", "0", "0", "0", "1", "0"), "cmfb_i": ("0", "0", "0", "0", "0", "1")}
        vectors += f" v({cmfb}) v(lg_gcm) i(v_lg_c)"
        runs = (*runs, "cmfb_v", "cmfb_i")
    if analyses is None:
        analyses = ["op", "print all > op.txt"]
        for run in runs:
            vp, vn, ip, in_, vc, ic = (*excitations[run], "0", "0")[:6]
            analyses += [
                f"alter @v_lg_p[acmag] = {vp}", f"alter @v_lg_n[acmag] = {vn}",
                f"alter @i_lg_p[acmag] = {ip}", f"alter @i_lg_n[acmag] = {in_}",
                *((f"alter @v_lg_c[acmag] = {vc}", f"alter @i_lg_c[acmag] = {ic}") if cmfb_probe else ()),
                f"ac dec {points} {start:g} {stop:g}",
                f"wrdata ac_{run}.txt {vectors}",
            ]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", *analyses, ".endc", ".end", ""]
    return "\n".join(lines), {"cmfb": cmfb, "vcr": vcr, "outp": outp, "outn": outn}


# RESULTS
def read_op(path):
    if not path.is_file():
        raise LoopGainError(f"ngspice wrote no {path.name}")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)", line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    if not values:
        raise LoopGainError(f"{path.name} holds no operating point")
    return values


def read_ac(path, count=6):
    if not path.is_file():
        raise LoopGainError(f"ngspice wrote no {path.name}")
    rows = path.read_text().split("\n")
    try:
        table = [[float(word) for word in row.split()] for row in rows[1:] if row.strip()]
    except ValueError:
        raise LoopGainError(f"{path.name} holds a value that is not a number") from None
    if not table or any(len(row) != 1 + 2 * count for row in table):
        raise LoopGainError(f"{path.name} is not a table of {count} complex vectors")
    return [(row[0], [complex(row[1 + 2 * index], row[2 + 2 * index]) for index in range(count)]) for row in table]


def return_ratio(voltage_run, current_run, sign):
    """Loop gain from one voltage and one current injection, for the mode whose N side has this sign."""

    def mode(values):
        drive_p, drive_n, gate_p, gate_n, source_p, source_n = values
        # The current into the gate side is minus the current of the series source.
        return (drive_p + sign * drive_n) / 2, (gate_p + sign * gate_n) / 2, -(source_p + sign * source_n) / 2

    drive_v, gate_v, into_gate_v = mode(voltage_run)
    drive_i, _, _ = mode(current_run)
    ratio = drive_v / gate_v
    gate_admittance = into_gate_v / gate_v
    drive_impedance = drive_i * (1 - ratio)
    forward = ratio + drive_impedance * gate_admittance
    return -forward / (1 + drive_impedance * gate_admittance)


def decibels(value):
    return 20 * math.log10(abs(value)) if value else -math.inf


def run_ngspice(deck, folder):
    log = folder / f"{deck.stem}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=600)
    except FileNotFoundError:
        raise LoopGainError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise LoopGainError("ngspice did not finish in 10 minutes") from None
    log.write_text(done.stdout)
    failures = [line.strip() for line in done.stdout.splitlines()
                if re.match(r"\s*(error|fatal)\b", line, re.I) or "simulation(s) aborted" in line
                or "Timestep too small" in line or re.search(r"source stepping failed", line, re.I)]
    if done.returncode != 0 or failures:
        raise LoopGainError(f"ngspice failed ({failures[0] if failures else f'exit code {done.returncode}'}); see {log}")
    # The extracted netlist holds resistors of up to 1e14 ohm, which ngspice's pivot
    # test can call singular before gmin stepping solves the point. Such a point
    # still has to pass check_point, so the warning is reported and not fatal.
    singular = sum("singular matrix" in line.lower() for line in done.stdout.splitlines())
    return log, singular


def check_point(op, nets, vdd):
    problems = []
    for name, value in op.items():
        if name.startswith("v(") or "(" not in name and "#" not in name:
            if not -RAIL_MARGIN <= value <= vdd + RAIL_MARGIN:
                problems.append(f"node {name} sits at {value:.4g} V, outside the supplies")
    outp, outn = (op.get(nets[key].lower(), math.nan) for key in ("outp", "outn"))
    if not abs(outp - outn) <= VOD_LIMIT:
        problems.append(f"the differential output is {1e3 * (outp - outn):.3g} mV at DC")
    for branch in ("l_lg_p#branch", "l_lg_n#branch", "l_lg_cm#branch"):
        current = op.get(branch)
        if current is not None and not abs(current) <= PATH_CURRENT_LIMIT:
            problems.append(f"the DC path {branch.split('#')[0]} carries {current:.3g} A, so it holds a node that the circuit drives")
    gates = [op.get(name, math.nan) for name in ("lg_gp", "lg_gn")]
    return problems, gates, (outp, outn)


def prepare(netlist, header, params_path, cell, vdd):
    """The flattened cell with its input-pair gates moved, and what a probe deck needs beside it."""
    netlist, header = Path(netlist), Path(header)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise LoopGainError(f"cannot read the netlist {netlist}: {error.strerror}") from None
    if not header.is_file():
        raise LoopGainError(f"there is no header {header}")
    params, switches = read_params(params_path)
    if vdd is None:
        found = re.search(r"(?im)^\.param\s+vdd\s*=\s*([-+.\deE]+)", header.read_text())
        vdd = float(found[1]) if found else params["vdd"]

    subcircuits, carried = read_subcircuits(text)
    global_nets = {word.lower() for line in carried if line.lower().startswith(".global") for word in line.split()[1:]}
    ports, devices = flatten(subcircuits, cell, global_nets)
    drive = move_gates(devices)
    return dict(ports=ports, devices=devices, carried=carried, drive=drive, params=params, switches=switches,
                header=header.resolve()), vdd


def measure(netlist, header, folder, params_path, cell, read_hz, vdd):
    folder = Path(folder)
    cell_parts, vdd = prepare(netlist, header, params_path, cell, vdd)
    params = cell_parts["params"]
    deck_text, nets = bench_text(**cell_parts, read_hz=read_hz)

    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("op.txt", *(f"ac_{run}.txt" for run in ("dm_v", "dm_i", "cm_v", "cm_i"))):
        (folder / stale).unlink(missing_ok=True)
    deck = folder / "loopgain.sp"
    deck.write_text(deck_text)
    log, singular = run_ngspice(deck, folder)
    if singular:
        print(f"loopgain: note: ngspice warned of a singular matrix {singular} times and solved the "
              f"point by gmin stepping; see {log}", file=sys.stderr)

    op = read_op(folder / "op.txt")
    problems, gates, outputs = check_point(op, nets, vdd)
    runs = {run: read_ac(folder / f"ac_{run}.txt") for run in ("dm_v", "dm_i", "cm_v", "cm_i")}
    sweep = []
    for (frequency, dm_v), (_, dm_i), (_, cm_v), (_, cm_i) in zip(*(runs[run] for run in ("dm_v", "dm_i", "cm_v", "cm_i"))):
        sweep.append((frequency, return_ratio(dm_v, dm_i, -1), return_ratio(cm_v, cm_i, 1)))
    lines = ["frequency_hz,dm_loop_gain_db,dm_phase_deg,cm_loop_gain_db"]
    lines += [f"{f:.6g},{decibels(d):.4f},{math.degrees(cmath.phase(d)):.3f},{decibels(c):.4f}" for f, d, c in sweep]
    (folder / "loopgain.csv").write_text("\n".join(lines) + "\n")

    # The read-out must sit on the plateau between the DC paths and the dominant pole,
    # so the gain half a decade either side is compared with it.
    def gain_at(frequency):
        at = min(range(len(sweep)), key=lambda index: abs(math.log(sweep[index][0] / frequency)))
        if abs(math.log(sweep[at][0] / frequency)) > 0.01:
            raise LoopGainError(f"the sweep has no point at {frequency:g} Hz")
        return decibels(sweep[at][1])

    loop_gain = gain_at(read_hz)
    for frequency in (read_hz / math.sqrt(10), read_hz * math.sqrt(10)):
        if not abs(gain_at(frequency) - loop_gain) <= PLATEAU_DB:
            problems.append(f"the loop gain is {gain_at(frequency):.2f} dB at {frequency:.3g} Hz against "
                            f"{loop_gain:.2f} dB at {read_hz:g} Hz, so the read-out is not on a plateau")

    figures = {
        "loop_gain_db": loop_gain,
        "icm_error_mv": 1e3 * ((gates[0] + gates[1]) / 2 - params["vcmi"]),
        "ocm_error_mv": 1e3 * ((outputs[0] + outputs[1]) / 2 - params["vcmo"]),
    }
    return figures, problems


# COMMAND
def command_parser(name, description):
    parser = argparse.ArgumentParser(prog=f"python -m hodac.backend.{name}", description=description)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", f"build/integrator1/{name}"))
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--cell", default=CELL)
    return parser


def run_command(name, args, measure_at):
    """Print the figures of a probe bench for signoff: exit 1 on an error or a figure that is not
    finite, 2 without a netlist, 3 when the operating point is rejected."""
    vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else None
    if not args.netlist or not args.header:
        print(f"{name}: give --netlist and --header, or run under signoff", file=sys.stderr)
        return 2
    try:
        figures, problems = measure_at(vdd)
    except LoopGainError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    sys.stdout.flush()
    bad = [figure for figure, value in figures.items() if not math.isfinite(value)]
    if bad:
        print(f"{name}: no finite value for {', '.join(bad)}", file=sys.stderr)
        return 1
    if problems:
        for problem in problems:
            print(f"{name}: operating point rejected, {problem}", file=sys.stderr)
        return 3
    return 0


def main(argv=None):
    parser = command_parser("loopgain", "differential loop gain of integrator1 in its integrating phase")
    parser.add_argument("--read-hz", type=float, default=READ_HZ)
    args = parser.parse_args(argv)
    return run_command("loopgain", args, lambda vdd: measure(args.netlist, args.header, args.dir, args.params,
                                                             args.cell, args.read_hz, vdd))


if __name__ == "__main__":
    sys.exit(main())
