import os
import re
import shutil
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "integrator1"
CAPACITORS = tomllib.loads((DESIGN / "params.toml").read_text())["capacitors"]
SAMPLING_UNITS = CAPACITORS["sampling_units"]
UNIT = (f"{CAPACITORS['unit_w']:g}u", f"{CAPACITORS['unit_l']:g}u")

EXTRACT = """\
gds read ../integrator1.gds
load integrator1
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice -o integrator1.spice
quit -noprompt
"""


def magicrc():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so Magic has no kit"
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    assert path.is_file(), f"{path}: no such file"
    assert shutil.which("magic"), "magic is not on PATH"
    return path


def run_magic(folder, script):
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    return log


def write_params(build, integrating_units):
    text = (DESIGN / "params.toml").read_text()
    text, count = re.subn(r"(?m)^integrating_units = \S+", f"integrating_units = {integrating_units}", text)
    assert count == 1
    (build / "params.toml").write_text(text)
    subprocess.run([sys.executable, "-m", "hodac.backend.params", str(build / "params.toml"),
                    str(build / "params.tcl")], cwd=ROOT, check=True)


# Magic runs in BUILD/layout, as in the Makefile's layout rule
def draw(build):
    (build / "layout").mkdir()
    return run_magic(build / "layout", DESIGN / "layout.tcl")


def draw_good(build, integrating_units):
    write_params(build, integrating_units)
    log = draw(build)
    assert (build / "integrator1.gds").stat().st_size > 0, log
    return log


def extract(build):
    folder = build / "extract"
    folder.mkdir()
    (folder / "extract.tcl").write_text(EXTRACT)
    run_magic(folder, folder / "extract.tcl")
    return (folder / "integrator1.spice").read_text()


# Plates of every cap_cmim of the flat netlist, top plate first
def mim_plates(netlist):
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    plates = []
    for line in lines:
        fields = line.split()
        if len(fields) > 4 and fields[0].startswith("X") and fields[3] == "cap_cmim":
            size = dict(field.split("=", 1) for field in fields[4:])
            plates.append((fields[1], fields[2], (size["w"], size["l"])))
    return plates


@pytest.mark.parametrize("integrating_units", [14, 28])
def test_array_units(tmp_path, integrating_units):
    draw_good(tmp_path, integrating_units)
    plates = mim_plates(extract(tmp_path))
    units = Counter((top, bottom) for top, bottom, size in plates if size == UNIT)
    columns = integrating_units // SAMPLING_UNITS

    for side, summing, output in [("P", "XOTA/VIP", "OUTP"), ("N", "XOTA/VIN", "OUTN")]:
        assert units[(summing, output)] == integrating_units
        assert units[(summing, summing)] == columns
        touching = {pair for pair in units if summing in pair}
        assert touching == {(summing, output), (summing, summing)}

        sampling = sorted((bottom, top) for top, bottom, size in plates
                          if size == UNIT and re.fullmatch(rf"XS\d+/B{side}", bottom))
        assert [bottom for bottom, top in sampling] == [f"XS{k}/B{side}" for k in range(SAMPLING_UNITS)]
        tops = {top for bottom, top in sampling}
        assert len(tops) == 1
        top = tops.pop()
        assert top not in {"XOTA/VIP", "XOTA/VIN", "OUTP", "OUTN", "VSS"}
        assert {pair for pair in units if top in pair} == {(top, bottom) for bottom, _ in sampling} | {(top, top)}


@pytest.mark.parametrize("integrating_units", [7, 15, 21])
def test_array_refuses_ratio(tmp_path, integrating_units):
    write_params(tmp_path, integrating_units)
    log = draw(tmp_path)
    assert (f"capacitor array: integrating units ({integrating_units}) must be an even multiple "
            f"of the sampling units ({SAMPLING_UNITS})") in log
    assert not (tmp_path / "integrator1.gds").exists()


def test_array_needs_integrating_units(tmp_path):
    write_params(tmp_path, 14)
    tcl = tmp_path / "params.tcl"
    tcl.write_text("".join(line for line in tcl.read_text().splitlines(keepends=True)
                           if not line.startswith("set p_integrating_units ")))
    log = draw(tmp_path)
    assert 'can\'t read "p_integrating_units"' in log
    assert not (tmp_path / "integrator1.gds").exists()
