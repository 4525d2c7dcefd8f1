import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "integrator1"
HAND = DESIGN / "first_cut.toml"
CASES = Path(__file__).parent / "cases" / "layout"
TOOL = CASES / "column_sized.toml"
# The tool's sizing whose tailc drain lost its via2 cuts in the GDS (issue 17)
RESIZED = CASES / "column_resized.toml"
SIZE = re.compile(r"^integrator1: ([\d.]+) x ([\d.]+) um$", re.MULTILINE)

# Magic prints this and exits 0 when a script stops
SCRIPT_ERROR = "Error parsing"

# The OTA cell alone, at a width too narrow for its stubs
NARROW = """\
set design_dir {design}
source [file join [pwd] .. params.tcl]
foreach part {{base array dac switch ota}} {{
    source $design_dir/layout_$part.tcl
}}
units microns
drc off
draw_ota {width}
load ota
select top cell
lassign [box values] x0 y0 x1 y1
puts "ota: [expr {{$x1 - $x0}}] um wide"
gds write [file join [pwd] .. ota.gds]
quit -noprompt
"""


def magicrc():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so Magic has no kit"
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    assert path.is_file(), f"{path}: no such file"
    assert shutil.which("magic"), "magic is not on PATH"
    return path


def write_params(build, text):
    (build / "params.toml").write_text(text)
    subprocess.run([sys.executable, "-m", "hodac.backend.params", str(build / "params.toml"),
                    str(build / "params.tcl")], cwd=ROOT, check=True)


def run_magic(folder, script):
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    return log


# Magic runs in BUILD/layout, as in the Makefile's layout rule
def draw(build, script=DESIGN / "layout.tcl"):
    folder = build / "layout"
    folder.mkdir()
    return run_magic(folder, script)


def with_ncas(text, width, length):
    text, count = re.subn(r"(\[device\.ncas\]\nw = )\S+\nl = \S+",
                          rf"\g<1>{width}\nl = {length}", text)
    assert count == 1
    return text


# Whether the drawn block matches its schematic is the sign-off's LVS; this
# test holds the generator to finishing on each sizing
@pytest.mark.parametrize("sizing", ["hand", "tool", "tool_resized", "design", "ncas_48_2"])
def test_ota_layout_draws(tmp_path, sizing):
    source = {"hand": HAND, "tool": TOOL, "tool_resized": RESIZED, "design": DESIGN / "params.toml",
              "ncas_48_2": HAND}[sizing]
    text = source.read_text()
    if sizing == "ncas_48_2":
        text = with_ncas(text, 48.0, 2.0)
    write_params(tmp_path, text)
    log = draw(tmp_path)

    assert SCRIPT_ERROR not in log, log
    gds = tmp_path / "integrator1.gds"
    assert gds.is_file() and gds.stat().st_size > 0, log
    size = SIZE.search(log)
    assert size, log
    width, height = map(float, size.groups())
    assert width > 0 and height > 0


def draw_narrow(build, width):
    write_params(build, HAND.read_text())
    script = build / "narrow.tcl"
    script.write_text(NARROW.format(design=DESIGN, width=width))
    return draw(build, script)


def test_ota_widens_until_stubs_route(tmp_path):
    log = draw_narrow(tmp_path, 30.0)

    assert SCRIPT_ERROR not in log, log
    assert "ota: no M4 column for " in log
    assert "the OTA is drawn again" in log
    assert (tmp_path / "ota.gds").stat().st_size > 0, log
    width = float(re.search(r"^ota: ([\d.]+) um wide$", log, re.MULTILINE).group(1))
    assert width > 30.0


# Ten widenings of 2 um from nothing stay under the widest device
def test_ota_stops_widening(tmp_path):
    log = draw_narrow(tmp_path, 0.0)
    assert log.count("the OTA is drawn again") == 10
    assert SCRIPT_ERROR in log
    assert re.search(r'Error parsing "[^"]+": ota: no M4 column for ', log), log
    assert not (tmp_path / "ota.gds").exists()


def test_ota_refuses_odd_input_fingers(tmp_path):
    text, count = re.subn(r"(\[device\.in\]\nw = \S+\nl = \S+\nng = )\d+", r"\g<1>5", HAND.read_text())
    assert count == 1
    write_params(tmp_path, text)
    log = draw(tmp_path)
    assert "ota: the input pair is interleaved in pairs of fingers, so in_ng must be even" in log
    assert not (tmp_path / "integrator1.gds").exists()


def test_ota_needs_cascode_width(tmp_path):
    write_params(tmp_path, HAND.read_text())
    tcl = tmp_path / "params.tcl"
    tcl.write_text("".join(line for line in tcl.read_text().splitlines(keepends=True)
                           if not line.startswith("set p_ncas_w ")))
    log = draw(tmp_path)
    assert SCRIPT_ERROR in log
    assert 'can\'t read "::p_ncas_w"' in log
    assert not (tmp_path / "integrator1.gds").exists()
