import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-20.0, 27.0, 85.0)
LENGTHS = (0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)  # um
SOURCE_BULK = (0.0, 0.2, 0.4)  # |VSB|, V
STEP = 0.025  # VGS and VDS grid, V
TOP = 1.2
WIDTH = 5.0  # um, one finger
FLICKER_HZ = 1.0  # frequency of the sfl density that PSP reports

# Table figure and the PSP 103 operating-point name it is read from. PSP gives
# the pmos figures as magnitudes, so both devices share one sign convention.
FIGURES = {
    "id": "ids", "gm": "gm", "gds": "gds", "gmb": "gmb",
    "cgg": "cgg", "cgd": "cgd", "cdg": "cdg", "cdd": "cdd", "css": "css", "cds": "cds",
    "cgsol": "cgsol", "cgdol": "cgdol", "cjs": "cjs", "cjd": "cjd",
    "vth": "vth", "vdsat": "vdss", "sid": "sid", "sfl": "sfl",
}
AXES = ("temperature", "length", "vsb", "vds", "vgs")
TIME_LIMIT = 900  # s for one corner, far above the run time of docs/devices.md


class DeviceError(Exception):
    pass


def grid():
    return np.round(np.arange(0.0, TOP + STEP / 2, STEP), 4)


def instance(device):
    return f"n.x{device[0]}.n{MODELS[device]}"


# DECK
# reset returns the circuit to its netlist temperature, so the temperature is set
# after each reset and the length loop is the outer one.
def deck_text(corner, lengths=LENGTHS, temperatures=TEMPERATURES, source_bulk=SOURCE_BULK):
    sweep = grid()
    lines = [
        f"* hodac device tables, {MODELS['nmos']} and {MODELS['pmos']} at mos_{corner}",
        f".lib cornerMOSlv.lib mos_{corner}",
        ".param length=1",
    ]
    for device in MODELS:
        letter = device[0]
        lines += [
            f"vd{letter} d{letter} 0 0",
            f"vg{letter} g{letter} 0 0",
            f"vb{letter} b{letter} 0 0",
            f"x{letter} d{letter} g{letter} 0 b{letter} {MODELS[device]} w={WIDTH:g}u l={{length*1u}} ng=1",
        ]
    saved = ["v(dn)", "v(gn)", "v(dp)", "v(gp)"]
    saved += [f"@{instance(device)}[{name}]" for device in MODELS for name in FIGURES.values()]
    lines.append(".save " + " ".join(saved))
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"foreach length {' '.join(f'{value:g}' for value in lengths)}",
        "  alterparam length=$length",
        "  reset",
        f"  foreach temperature {' '.join(f'{value:g}' for value in temperatures)}",
        "    option temp=$temperature",
        f"    foreach vsb {' '.join(f'{value:g}' for value in source_bulk)}",
        "      alter vbn dc=-$vsb",
        "      alter vbp dc=$vsb",
        f"      dc vdn 0 {TOP:g} {STEP:g} vgn 0 {TOP:g} {STEP:g}",
        "      write nmos_{$temperature}_{$length}_{$vsb}.raw",
        "      destroy all",
        f"      dc vdp 0 {-TOP:g} {-STEP:g} vgp 0 {-TOP:g} {-STEP:g}",
        "      write pmos_{$temperature}_{$length}_{$vsb}.raw",
        "      destroy all",
        "    end",
        "  end",
        "end",
        "echo hodac tables done",
        ".endc",
        ".end",
    ]
    assert len(sweep) == round(TOP / STEP) + 1
    return "\n".join(lines) + "\n"


def raw_name(device, temperature, length, vsb):
    return f"{device}_{temperature:g}_{length:g}_{vsb:g}.raw"


def kit_init(root, kit=KIT):
    if not root:
        raise DeviceError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    if not (Path(root) / kit).is_dir():
        raise DeviceError(f"kit {kit!r} is not under PDK_ROOT={root}")
    if kit != KIT:
        raise DeviceError(f"kit {kit!r} has no sg13_lv devices, the device tables are for {KIT}")
    init = Path(root) / kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise DeviceError(f"{init}: no such file, so {kit} is not installed whole under PDK_ROOT={root}")
    return init


# RUN
def run_corner(corner, folder, kit=KIT):
    """Run the deck of one corner in its own folder and return its table."""
    environment = dict(os.environ)
    init = kit_init(environment.get("PDK_ROOT"), kit)
    environment["PDK"] = kit
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(init, folder / ".spiceinit")
    (folder / "tables.sp").write_text(deck_text(corner))
    try:
        result = subprocess.run(["ngspice", "-b", "tables.sp"], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=TIME_LIMIT)
    except FileNotFoundError:
        raise DeviceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise DeviceError(f"{folder}: ngspice did not finish within {TIME_LIMIT} s") from None
    (folder / "tables.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "hodac tables done" not in result.stdout:
        raise DeviceError(f"{folder}/tables.log: ngspice failed at corner {corner} (exit {result.returncode})")
    table = read_corner(corner, folder)
    for raw in folder.glob("*.raw"):
        raw.unlink()
    return table


def bare(name):
    name = name.lower()
    return name[2:-1] if name[:2] in ("v(", "i(") and name.endswith(")") else name


def read_raw(path, device):
    from spicelib import RawRead

    points = len(grid()) ** 2
    try:
        raw = RawRead(str(path), verbose=False)
    except FileNotFoundError:
        raise DeviceError(f"{path}: no such file") from None
    except Exception as error:
        raise DeviceError(f"{path}: cannot read the raw file, {error}") from None
    # ngspice wraps some operating-point vectors in v() or i() as it writes them
    traces = {bare(name): name for name in raw.get_trace_names()}
    columns = {}
    letter = device[0]
    wanted = {"vgs": f"g{letter}", "vds": f"d{letter}"}
    wanted.update({figure: f"@{instance(device)}[{name}]" for figure, name in FIGURES.items()})
    for figure, trace in wanted.items():
        if trace not in traces:
            raise DeviceError(f"{path}: no trace {trace}")
        # spicelib reads the binary section only when a trace is asked for
        try:
            values = np.asarray(raw.get_trace(traces[trace]).get_wave(), dtype=float)
        except Exception as error:
            raise DeviceError(f"{path}: cannot read trace {trace}, {error}") from None
        if values.shape != (points,) or not np.all(np.isfinite(values)):
            raise DeviceError(f"{path}: trace {trace} has {values.size} values, expected {points} finite ones")
        columns[figure] = values
    columns["vgs"] = np.abs(columns["vgs"])
    columns["vds"] = np.abs(columns["vds"])
    return columns


def read_corner(corner, folder):
    import pandas

    frames = []
    for device in MODELS:
        for temperature in TEMPERATURES:
            for length in LENGTHS:
                for vsb in SOURCE_BULK:
                    columns = read_raw(Path(folder) / raw_name(device, temperature, length, vsb), device)
                    frame = pandas.DataFrame(columns)
                    frame.insert(0, "device", device)
                    frame.insert(1, "corner", corner)
                    frame.insert(2, "temperature", temperature)
                    frame.insert(3, "length", length)
                    frame.insert(4, "vsb", vsb)
                    frames.append(frame)
    table = pandas.concat(frames, ignore_index=True)
    table["vgs"] = table["vgs"].round(4)
    table["vds"] = table["vds"].round(4)
    table = table.astype({"device": "category", "corner": "category"} | {figure: "float32" for figure in FIGURES})
    return table


def write_table(table, path):
    path = Path(path)
    temporary = path.with_name(f".{path.name}.partial")
    table.to_pickle(temporary)
    os.replace(temporary, path)


# EXTRACT FOR THE LOOKUP TESTS
EXTRACT = {"corner": "tt", "temperature": (27.0,), "length": (0.5, 1.0), "vsb": (0.0, 0.2),
           "vds": tuple(round(0.3 + 0.1 * step, 4) for step in range(7))}


def write_extract(table_path, path):
    import pandas

    table = pandas.read_pickle(table_path)
    chosen = table[table["corner"].eq(EXTRACT["corner"]) & table["temperature"].isin(EXTRACT["temperature"])
                   & table["length"].isin(EXTRACT["length"]) & table["vsb"].isin(EXTRACT["vsb"])
                   & table["vds"].isin(EXTRACT["vds"])]
    expected = 2 * len(grid()) * math.prod(len(EXTRACT[axis]) for axis in ("temperature", "length", "vsb", "vds"))
    if len(chosen) != expected:
        raise DeviceError(f"{table_path}: the extract has {len(chosen)} points, expected {expected}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as stream:
        stream.write(f"# generated by python -m hodac.backend.characterise --extract {path} from {table_path}\n")
        chosen.to_csv(stream, index=False, float_format="%.6g")


def characterise(corners, out, kit=KIT):
    out = Path(out)
    kit_init(os.environ.get("PDK_ROOT"), kit)
    out.mkdir(parents=True, exist_ok=True)
    started = time.perf_counter()
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        futures = {corner: pool.submit(run_corner, corner, out / f"run_{corner}", kit) for corner in corners}
        tables = {corner: future.result() for corner, future in futures.items()}
    for corner, table in tables.items():
        write_table(table, out / f"{corner}.pkl")
    return tables, time.perf_counter() - started


def add_arguments(parser):
    parser.add_argument("--corner", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--out", default="build/devices", help="table folder, default build/devices")
    parser.add_argument("--kit", default=KIT, help=f"process kit under PDK_ROOT, default {KIT}")
    parser.add_argument("--extract", help="write the lookup tests' extract of the tt table to this CSV and stop")


def run(args):
    try:
        if args.extract:
            write_extract(Path(args.out) / f"{EXTRACT['corner']}.pkl", args.extract)
            return 0
        tables, seconds = characterise(args.corner, args.out, args.kit)
    except DeviceError as error:
        print(f"hodac: {error}", file=sys.stderr)
        return 2
    points = sum(len(table) for table in tables.values())
    print(f"device tables of {', '.join(args.corner)} in {args.out}: {points} points in {seconds:.1f} s "
          f"({points / seconds:.0f} points/s)")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hodac.backend.characterise")
    add_arguments(parser)
    return run(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
