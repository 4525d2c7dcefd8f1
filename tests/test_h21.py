import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from hodac.backend import devices
from hodac.backend.characterise import MODELS, WIDTH

TABLES = ROOT / "build" / "devices"
VDS = 0.6
LOW_HZ = 1e6  # capacitances are read where the conductances' phase is far from it
TOLERANCE = 0.03

# L 0.5 um sits between grid points of VGS, so the interpolation is checked as well
BIASES = [("nmos", 0.13, 0.55), ("nmos", 0.5, 0.46), ("pmos", 0.13, 0.55), ("pmos", 0.5, 0.46)]


def ac_deck(device, length, vgs):
    sign = 1 if device == "nmos" else -1
    letter = device[0]
    model = MODELS[device]
    return "\n".join([
        f"* h21 and terminal capacitances of {model}, L {length:g} um, |VGS| {vgs:g} V, |VDS| {VDS:g} V",
        ".lib cornerMOSlv.lib mos_tt",
        f"vd d 0 dc {sign * VDS:g} ac 0",
        f"vg g 0 dc {sign * vgs:g} ac 1",
        "vs s 0 dc 0 ac 0",
        "vb b 0 0",
        f"x{letter} d g s b {model} w={WIDTH:g}u l={length:g}u ng=1",
        ".control",
        "set num_threads=1",
        "ac dec 100 1e7 1e12",
        "let h21 = abs(i(vd)/i(vg))",
        "meas ac unity when h21=1",
        f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}",
        "print abs(imag(i(vg)))/(2*pi*frequency)",
        "alter vg ac=0",
        "alter vd ac=1",
        f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}",
        "print abs(imag(i(vd)))/(2*pi*frequency)",
        "alter vd ac=0",
        "alter vs ac=1",
        f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}",
        "print abs(imag(i(vs)))/(2*pi*frequency)",
        "echo h21 done",
        ".endc",
        ".end",
    ]) + "\n"


def simulate(folder, device, length, vgs):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the AC bench cannot run"
    init = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    assert os.path.isfile(init), f"{init}: no such file"
    folder.mkdir(parents=True)
    shutil.copy(init, folder / ".spiceinit")
    (folder / "h21.sp").write_text(ac_deck(device, length, vgs))
    done = subprocess.run(["ngspice", "-b", "h21.sp"], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and "h21 done" in done.stdout, done.stdout[-2000:] + done.stderr[-2000:]
    unity = re.findall(r"^unity\s*=\s*(\S+)", done.stdout, re.M)
    capacitances = re.findall(r"^abs\(imag\(i\(v[gds]\)\)\)/\(2\*pi\*frequency\)\s*=\s*(\S+)", done.stdout, re.M)
    assert len(unity) == 1 and len(capacitances) == 3, done.stdout[-2000:]
    return float(unity[0]), *(float(value.split(",")[0]) for value in capacitances)


@pytest.fixture(scope="module")
def tables():
    assert (TABLES / "tt.pkl").is_file(), f"{TABLES}/tt.pkl: no such file, run `make tables` first"
    return devices.load(("tt",), TABLES)


@pytest.mark.parametrize("device,length,vgs", BIASES)
def test_lookup_agrees_with_an_ac_simulation(tables, tmp_path, device, length, vgs):
    unity, gate, drain, source = simulate(tmp_path / "run", device, length, vgs)
    point = tables.lookup(device, "tt", 27.0, length, VDS, 0.0, vgs=vgs)
    assert point.ft / unity == pytest.approx(1, rel=TOLERANCE, abs=0)
    assert point.cgg_total * 1e15 == pytest.approx(gate * 1e15, rel=TOLERANCE, abs=0)
    assert point.cdd_total * 1e15 == pytest.approx(drain * 1e15, rel=TOLERANCE, abs=0)
    assert point.css_total * 1e15 == pytest.approx(source * 1e15, rel=TOLERANCE, abs=0)


def test_intrinsic_fT_is_far_from_the_unity_current_gain(tables, tmp_path):
    # the overlaps are most of the gate capacitance of a short device in weak inversion
    unity, *_ = simulate(tmp_path / "run", "nmos", 0.13, 0.35)
    point = tables.lookup("nmos", "tt", 27.0, 0.13, VDS, 0.0, vgs=0.35)
    assert point.gm / (2 * math.pi * point.cgg) > 3 * unity
    assert point.ft / unity == pytest.approx(1, rel=TOLERANCE, abs=0)
