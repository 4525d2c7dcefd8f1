import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hodac.backend import emit, wiring
from hodac.backend.params import ParamsError, load_params

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "design" / "integrator1"
PARAMS = DESIGN / "params.toml"
LIMITS = ROOT / "signoff" / "integrator1.limits.toml"
KIT = "ihp-sg13g2"
CELL = "integrator1"

FFT_POINTS = 4096  # SNDR bench, one bin is the lowest in-band frequency
OSR = 32
NOISE_SWEEP = (1e3, 1e9, 40)  # Hz, Hz, points a decade
SUM_TOLERANCE = 1e-3  # share of the total that the noise sources may miss
TOLERANCE = 0.25
TIME_LIMIT = 600  # s for one tool run

# The figures in the order the command prints them
LOOP_FIGURES = ("crossover2_hz", "margin2_deg", "crossover1_hz", "margin1_deg")
NOISE_FIGURES = ("noise_v2", "noise_thermal_v2", "noise_flicker_v2", "gm1_s", "a0_db")
HAND_FIGURES = ("hand_noise_v2", "hand_noise_thermal_v2", "hand_noise_flicker_v2", "hand_gm1_s")

# Devices of the hand noise estimate: role, OTA instance, params device and table device
HAND_DEVICES = (("input", "xm1", "in", "nmos"), ("source", "xm3", "psrc", "pmos"), ("sink", "xm9", "nsink", "nmos"))


class BenchError(Exception):
    pass


# KIT AND TOOLS
def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    if not (Path(root) / KIT / "libs.tech").is_dir():
        raise BenchError(f"{KIT} is not installed under PDK_ROOT={root}")
    return Path(root)


def environment(folder):
    """The environment of a tool run: the kit named for its start-up file, and no signoff settings."""
    kept = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return kept | {"PDK": KIT, "PDK_ROOT": str(kit_root()), "SPICE_USERINIT_DIR": str(Path(folder).resolve())}


def spice_init(folder):
    init = kit_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise BenchError(f"{init}: no such file, so {KIT} is not installed whole")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")


def run_ngspice(deck, folder):
    folder = Path(folder)
    log = folder / f"{deck.stem}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment(folder),
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=TIME_LIMIT)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice did not finish {deck.name} in {TIME_LIMIT} s") from None
    log.write_text(done.stdout)
    failures = [line.strip() for line in done.stdout.splitlines()
                if re.match(r"\s*(error|fatal)\b", line, re.I) or "simulation(s) aborted" in line
                or "Timestep too small" in line]
    if done.returncode != 0 or failures:
        raise BenchError(f"ngspice failed ({failures[0] if failures else f'exit code {done.returncode}'}); see {log}")
    return done.stdout


# NETLIST
def netlist(params_path, folder):
    """Netlist the integrator1 schematic at the sizes of a params file, and add its extracted wiring."""
    folder = Path(folder).resolve()
    try:
        params, _ = load_params(params_path)
    except ParamsError as error:
        raise BenchError(str(error)) from None
    missing = sorted({key for key in wiring.NETS.values() if key not in params})
    if missing:
        raise BenchError(f"{params_path}: load.{missing[0]}: missing, so the wiring cannot be added")
    if shutil.which("xschem") is None:
        raise BenchError("xschem is not on the PATH")
    rcfile = kit_root() / KIT / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise BenchError(f"{rcfile}: no such file")

    folder.mkdir(parents=True, exist_ok=True)
    views = folder / "views"
    try:
        emit.emit(params_path, views)
    except emit.EmitError as error:
        raise BenchError(str(error)) from None
    plain = folder / f"{CELL}.spice"
    plain.unlink(missing_ok=True)
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", "set top_is_subckt 1", "-o", str(folder), "-N", plain.name, f"{CELL}.sch"]
    try:
        done = subprocess.run(command, cwd=views, env=environment(folder), stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"xschem did not finish in {TIME_LIMIT} s") from None
    (folder / "xschem.log").write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"xschem failed (exit code {done.returncode}); see {folder / 'xschem.log'}")
    if not plain.is_file():
        raise BenchError(f"xschem wrote no {plain}; see {folder / 'xschem.log'}")
    text = plain.read_text()
    check_netlist(text, plain)

    wired = folder / f"{CELL}_wired.spice"
    try:
        wired.write_text(wiring.wired_text(text, params))
    except wiring.WiringError as error:
        raise BenchError(f"{plain}: {error}") from None
    return wired


def check_netlist(text, path):
    if not re.search(rf"(?m)^\.subckt {CELL} ", text):
        raise BenchError(f"{path}: the netlist has no {CELL} subcircuit")
    lost = [line.strip() for line in text.splitlines() if "IS MISSING" in line]
    if lost:
        raise BenchError(f"{path}: {lost[0]}")


# HEADER
def header(folder, corner, limits=LIMITS):
    """A deck header with the models, temperature and supply of a corner, as signoff writes it."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except FileNotFoundError:
        raise BenchError(f"{limits}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{limits}: not valid TOML: {error}") from None
    if data.get("kit") != KIT:
        raise BenchError(f"{limits}: the kit is {data.get('kit')!r}, and this bench runs {KIT} only")
    corners = {entry.get("name"): entry for entry in data.get("corner", [])}
    if corner not in corners:
        raise BenchError(f"{limits}: no corner {corner!r}, the corners are {', '.join(map(str, corners))}")
    entry = corners[corner]
    for key in ("process", "temp", "vdd"):
        if key not in entry:
            raise BenchError(f"{limits}: corner {corner}: no {key}")
    process, resistor, capacitor = entry["process"], entry.get("res", "typ"), entry.get("cap", "typ")

    models = kit_root() / KIT / "libs.tech" / "ngspice" / "models"
    lines = [
        f"* {corner}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{resistor}",
        f".lib {models}/cornerCAP.lib cap_{capacitor}",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1 klu",
        f".temp {entry['temp']:g}",
        f".param vdd={entry['vdd']:g}",
    ]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"header_{corner}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def header_values(path):
    text = Path(path).read_text()
    found = {name: re.search(rf"(?im)^\.{pattern}\s*([-+.\deE]+)", text)
             for name, pattern in (("temperature", r"temp"), ("vdd", r"param\s+vdd\s*="))}
    if not all(found.values()):
        raise BenchError(f"{path}: the header sets no {' and no '.join(name for name, match in found.items() if not match)}")
    corner = re.search(r"(?m)^\.lib\s+\S*cornerMOSlv\.lib\s+mos_(\w+)", text)
    if not corner:
        raise BenchError(f"{path}: the header loads no cornerMOSlv.lib corner")
    return corner[1], float(found["temperature"][1]), float(found["vdd"][1])


# LOOP
def loop(netlist_path, header_path, folder, params_path=PARAMS):
    """Crossover (Hz) and phase margin (deg) of the differential loop in phase 2 and phase 1."""
    folder = Path(folder).resolve()
    spice_init(folder)
    command = [sys.executable, "-m", "hodac.backend.stability", "--netlist", str(Path(netlist_path).resolve()),
               "--header", str(Path(header_path).resolve()), "--dir", str(folder / "stability"),
               "--params", str(Path(params_path).resolve())]
    try:
        done = subprocess.run(command, cwd=ROOT, env=environment(folder), stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the stability bench did not finish in {TIME_LIMIT} s") from None
    (folder / "stability.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        reason = done.stderr.strip().splitlines()[-1] if done.stderr.strip() else f"exit code {done.returncode}"
        raise BenchError(f"the stability bench failed: {reason}")
    printed = read_figures(done.stdout, "the stability bench")
    figures = {}
    for phase in "21":
        for name, source, scale in (("crossover", "ugf", 1e6), ("margin", "pm", 1)):
            key = f"{source}{phase}_{'mhz' if source == 'ugf' else 'deg'}"
            if key not in printed:
                raise BenchError(f"the stability bench printed no {key}")
            figures[f"{name}{phase}_{'hz' if name == 'crossover' else 'deg'}"] = printed[key] * scale
    return figures


def read_figures(text, what):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"{what} printed {match[1]} = {match[2]}, not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{what} printed {match[1]} = {match[2]}, not a finite number")
        figures[match[1].lower()] = value
    return figures


# NOISE
def band(params):
    return params["fs"] / FFT_POINTS, params["fs"] / (2 * OSR)


def noise_deck(netlist_path, header_path, params):
    start, stop, points = NOISE_SWEEP
    measured = []
    for _, instance, _, kind in HAND_DEVICES:
        for name in ("gm", "ids", "vds", "vsb"):
            measured.append((f"{instance}_{name}", f"@n.x1.{instance}.nsg13_lv_{kind}[{name}]"))
    lines = [
        "* integrator1 ota open loop, input-referred noise",
        f'.include "{Path(header_path).resolve()}"',
        # KLU has no noise analysis in ngspice 45, so the header's solver is replaced.
        ".option sparse",
        f'.include "{Path(netlist_path).resolve()}"',
        f".param vcmi={params['vcmi']:g} vcmo={params['vcmo']:g} ibias={params['ibias']:g}",
        "",
        "* SUPPLIES AND DIFFERENTIAL INPUT",
        "vdd VDD 0 {vdd}",
        "vcmi cmi 0 {vcmi}",
        "vcmo VCMO 0 {vcmo}",
        "ib VDD IBIAS {ibias}",
        "vd d 0 dc 0 ac 1",
        "eip VIP cmi d 0 0.5",
        "ein VIN cmi d 0 -0.5",
        "x1 VDD 0 VIP VIN VOP VON IBIAS VCMO 0 VDD 0 VDD ota",
        "",
        "* DC MODEL OF THE CMFB",
        "* The switched-capacitor loop has no DC path, so the control node follows the output common mode.",
        "ecm x1.cmfb 0 vol='v(x1.vcr) + 3*((v(VOP)+v(VON))/2-vcmo)'",
        ".nodeset v(VOP)={vcmo} v(VON)={vcmo} v(x1.vcr)=0.42",
        "cl1 VOP 0 300f",
        "cl2 VON 0 300f",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "set numdgt=10",
        "op",
        *(f"let {name} = {vector}" for name, vector in measured),
        f"print {' '.join(name for name, _ in measured)}",
        "ac dec 10 1 10",
        "let a = db(v(VOP)-v(VON))",
        "meas ac a0 find a at=10",
        f"noise v(VOP,VON) vd dec {points} {start:g} {stop:g} 1",
        "setplot noise1",
        "write noise.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Names and columns of an ASCII raw file of real vectors; a name may repeat."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise BenchError(f"ngspice wrote no {Path(path).name}") from None
    head, marker, body = text.partition("\nValues:\n")
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", head)
    flags = re.search(r"(?m)^Flags:\s*(.*)$", head)
    if not marker or not count or not points or not flags:
        raise BenchError(f"{path}: not an ASCII raw file")
    if "real" not in flags[1].split():
        raise BenchError(f"{path}: the vectors are not real")
    names = re.findall(r"(?m)^\s+(\d+)\s+(\S+)\s+\S+", head.partition("\nVariables:\n")[2])
    count, points = int(count[1]), int(points[1])
    if [int(index) for index, _ in names] != list(range(count)):
        raise BenchError(f"{path}: the variable list does not hold {count} numbered variables")
    words = body.split()
    if len(words) != points * (count + 1):
        raise BenchError(f"{path}: {len(words)} values for {points} points of {count} variables")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise BenchError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)) or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: the points are not numbered in order or hold a value that is not finite")
    return [name for _, name in names], table[:, 1:]


def split_noise(names, table):
    """Frequency, input-referred density, and its flicker part (V^2/Hz) from the noise1 plot."""
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, []).append(index)
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in columns:
            raise BenchError(f"the noise plot has no {name}")
    frequency = table[:, columns["frequency"][0]]
    total_in = table[:, columns["inoise_spectrum"][0]] ** 2
    total_out = table[:, columns["onoise_spectrum"][0]] ** 2
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BenchError("the noise sweep is not rising in frequency")
    if np.any(total_in <= 0) or np.any(total_out <= 0):
        raise BenchError("the noise density is zero somewhere in the sweep")

    # A device's total is printed beside its sources, which are named by the total and a suffix.
    contributions = [name for name in columns if name.startswith("onoise_") and name != "onoise_spectrum"]
    sources = [name for name in contributions if any(name.startswith(other + "_") for other in contributions)]
    flicker = [name for name in sources if name.endswith(("_flicker", "_1overf"))]
    if not flicker:
        raise BenchError("the noise plot holds no flicker source, so thermal and flicker noise cannot be told apart")

    def power(selected):
        return sum(table[:, index] ** 2 for name in selected for index in columns[name])

    summed = power(sources)
    worst = float(np.max(np.abs(summed / total_out - 1)))
    if worst > SUM_TOLERANCE:
        raise BenchError(f"the noise sources add up to the total only within {100 * worst:.3g} %")
    gain = total_out / total_in
    return frequency, total_in, power(flicker) / gain


def integrate(frequency, density, low, high):
    """Integral of a density over [low, high], trapezoidal in log f, the ends interpolated in log-log."""
    if not frequency[0] <= low < high <= frequency[-1]:
        raise BenchError(f"the sweep, {frequency[0]:g} Hz to {frequency[-1]:g} Hz, does not hold {low:g} Hz to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))
    # S df = S f dln f, which is exact for flicker noise
    return float(np.trapezoid(values * points, np.log(points)))


def noise(netlist_path, header_path, params_path, folder):
    """Differential input-referred noise of the open-loop OTA in the signal band, with gm1 and A0."""
    try:
        params, _ = load_params(params_path)
    except ParamsError as error:
        raise BenchError(str(error)) from None
    folder = Path(folder).resolve()
    run = folder / "noise"
    spice_init(run)
    for stale in ("noise.raw", "noise.csv"):
        (run / stale).unlink(missing_ok=True)
    deck = run / "ota_noise.sp"
    deck.write_text(noise_deck(netlist_path, header_path, params))
    printed = read_figures(run_ngspice(deck, run), "the noise deck")

    frequency, total, flicker = split_noise(*read_raw(run / "noise.raw"))
    lines = ["frequency_hz,total_v2_hz,thermal_v2_hz,flicker_v2_hz"]
    lines += [f"{f:.6g},{t:.6g},{t - k:.6g},{k:.6g}" for f, t, k in zip(frequency, total, flicker)]
    (run / "noise.csv").write_text("\n".join(lines) + "\n")

    low, high = band(params)
    figures = {
        "noise_v2": integrate(frequency, total, low, high),
        "noise_thermal_v2": integrate(frequency, total - flicker, low, high),
        "noise_flicker_v2": integrate(frequency, flicker, low, high),
    }
    for name in ("xm1_gm", "a0"):
        if name not in printed:
            raise BenchError(f"the noise deck printed no {name}; see {run / 'ota_noise.log'}")
    figures |= {"gm1_s": printed["xm1_gm"], "a0_db": printed["a0"]}
    operating = {instance: {name: abs(printed[f"{instance}_{name}"]) for name in ("gm", "ids", "vds", "vsb")}
                 for _, instance, _, _ in HAND_DEVICES}
    return figures, operating


# HAND ESTIMATE
def hand_noise(operating, params_path, header_path, tables):
    """Input-referred noise from the device tables at the simulated currents and voltages.

    Each device is looked up at its ID/W, VDS and VSB and scaled from the table's
    finger to its width. The cascodes and the tail are left out, because their
    noise is common mode or degenerated.
    """
    try:
        params, devices = load_params(params_path)
    except ParamsError as error:
        raise BenchError(str(error)) from None
    corner, temperature, _ = header_values(header_path)
    thermal, flicker, gm = 0.0, 0.0, None
    for role, instance, key, kind in HAND_DEVICES:
        device, point = devices[key], operating[instance]
        found = tables.lookup(kind, corner, temperature, device["l"], point["vds"], point["vsb"],
                              id_w=point["ids"] / device["w"])
        scale = device["w"] / found.width
        thermal += found.sid * scale
        flicker += found.sfl * scale
        if role == "input":
            gm = found.gm * scale
    low, high = band(params)
    thermal_v2 = 2 * thermal / gm ** 2 * (high - low)
    flicker_v2 = 2 * flicker / gm ** 2 * math.log(high / low)
    return {"hand_noise_v2": thermal_v2 + flicker_v2, "hand_noise_thermal_v2": thermal_v2,
            "hand_noise_flicker_v2": flicker_v2, "hand_gm1_s": gm}


# COMPARISON
@dataclass(frozen=True)
class Comparison:
    predicted: float
    simulated: float
    ratio: float  # simulated over predicted
    passed: bool


def figure_value(value, name, side):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise BenchError(f"the {side} {name} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"the {side} {name} is {value!r}, not a finite positive number")
    return value


def compare(predicted, simulated, tolerance=TOLERANCE):
    """Each predicted figure against its simulation: passed when the ratio lies within 1 +- tolerance."""
    results = {}
    for name, value in predicted.items():
        if name not in simulated:
            raise BenchError(f"no simulated {name}")
        expected = figure_value(value, name, "predicted")
        found = figure_value(simulated[name], name, "simulated")
        ratio = found / expected
        results[name] = Comparison(expected, found, ratio, abs(ratio - 1) <= tolerance)
    return results


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hodac.backend.otabench",
                                     description="crossovers, phase margins and noise of the integrator1 OTA "
                                                 "on its schematic with the extracted wiring")
    parser.add_argument("params")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/otabench")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--hand", action="store_true",
                        help="also the noise from the device tables at the simulated operating point")
    parser.add_argument("--tables", default="build/devices")
    args = parser.parse_args(argv)

    out = Path(args.out) / args.corner
    try:
        wired = netlist(args.params, out)
        deck_header = header(out, args.corner, args.limits)
        figures = loop(wired, deck_header, out, args.params)
        found, operating = noise(wired, deck_header, args.params, out)
        figures |= found
        if args.hand:
            from hodac.backend import devices
            from hodac.backend.characterise import DeviceError
            try:
                figures |= hand_noise(operating, args.params, deck_header, devices.load(folder=args.tables))
            except DeviceError as error:
                raise BenchError(f"hand estimate: {error}") from None
    except BenchError as error:
        print(f"otabench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
