import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loopgain"
IDEAL = CASES / "ideal.spice"
HEADER = CASES / "header.spice"
BETA = 0.5


def netlist(folder, name, a0=1000, old=None, new=None):
    text = IDEAL.read_text().replace(".param a0=1000", f".param a0={a0}")
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = folder / name
    path.write_text(text)
    return path


def loopgain(folder, netlist_path, run="run"):
    # An empty start-up file keeps the kit's models out of these runs.
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = os.environ | {
        "SIGNOFF_NETLIST": str(netlist_path), "SIGNOFF_HEADER": str(HEADER), "SIGNOFF_DIR": str(folder / run),
        "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt", "SPICE_USERINIT_DIR": str(folder),
    }
    done = subprocess.run([sys.executable, "-m", "hodac.backend.loopgain"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


@pytest.mark.parametrize("gains", [(1000, 300), (300, 1000)], ids=["high_first", "low_first"])
def test_ideal_loop_gain(tmp_path, gains):
    for a0 in gains:
        done, figures = loopgain(tmp_path, netlist(tmp_path, "ideal.spice", a0))
        assert done.returncode == 0, done.stderr
        assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(a0 * BETA), abs=0.5)
        assert abs(figures["icm_error_mv"]) < 1
        assert abs(figures["ocm_error_mv"]) < 1


@pytest.mark.parametrize("offset_mv", [30, -30])
def test_output_common_mode_off_vcmo(tmp_path, offset_mv):
    # The stand-in's output resistors return to a node this far from VCMO, and the
    # differential drive leaves the output common mode there.
    path = netlist(tmp_path, "offset.spice", old="RP VON VCMO {rout}\nRN VOP VCMO {rout}\n",
                   new=f"RP VON LIFT {{rout}}\nRN VOP LIFT {{rout}}\nVLIFT LIFT VCMO {offset_mv}m\n")
    done, figures = loopgain(tmp_path, path)
    assert done.returncode == 0, done.stderr
    assert figures["ocm_error_mv"] == pytest.approx(offset_mv, abs=0.01)
    assert abs(figures["icm_error_mv"]) < 0.01
    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(1000 * BETA), abs=0.5)


def test_pole_near_40_khz_is_read_at_3_khz(tmp_path):
    # rout 6 Mohm puts the output pole near 40 kHz, where the 1 Mohm network has it near
    # 240 kHz; at 3 kHz the gain is 0.02 dB under A0 beta, at 18.9 kHz 0.9 dB.
    path = netlist(tmp_path, "slow.spice", old=".param rout=1e6", new=".param rout=6e6")
    done, figures = loopgain(tmp_path, path)
    assert figures.get("loop_gain_db") == pytest.approx(20 * math.log10(1000 * BETA), abs=0.1), done.stderr
    assert done.returncode == 0, done.stderr


def test_gain_falling_off_the_plateau_is_rejected(tmp_path):
    # rout 20 Mohm puts the pole near 12 kHz, and the gain falls 1.8 dB from 3 kHz to 9.49 kHz
    path = netlist(tmp_path, "sloped.spice", old=".param rout=1e6", new=".param rout=20e6")
    done, figures = loopgain(tmp_path, path)
    assert done.returncode == 3, done.stderr
    assert re.search(r"the loop gain is 51\.\d\d dB at 9\.49e\+03 Hz against 53\.\d\d dB at 3000 Hz, "
                     r"so the read-out is not on a plateau", done.stderr), done.stderr
    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(1000 * BETA), abs=0.5)


def test_no_gate_on_xp(tmp_path):
    path = netlist(tmp_path, "ungated.spice", old="XOTA XP XN", new="XOTA XQ XN")
    done, figures = loopgain(tmp_path, path)
    assert done.returncode != 0
    assert "XP" in done.stderr
    assert not figures


def test_missing_netlist(tmp_path):
    done, figures = loopgain(tmp_path, tmp_path / "absent.spice")
    assert done.returncode != 0
    assert not figures


@pytest.mark.parametrize("old, new", [
    ("RP VON VCMO {rout}\nRN VOP VCMO {rout}\n.ends\n", "RP VON VCMO {rout}\n"),
    ("CIP XP OUTP 1p", "CIP XP OUTP one_pico"),
    (".subckt ota VIP", "subckt ota VIP"),
], ids=["no_ends", "bad_value", "no_dot"])
def test_garbled_netlist(tmp_path, old, new):
    done, figures = loopgain(tmp_path, netlist(tmp_path, "garbled.spice", old=old, new=new))
    assert done.returncode != 0
    assert "loop_gain_db" not in figures



def test_weakly_held_node_is_noted_not_fatal(tmp_path):
    # The extraction ties some pieces of a net through resistors of up to 1e14 ohm,
    # which ngspice may call singular before gmin stepping solves the point.
    path = netlist(tmp_path, "weak.spice", old="RBIAS IBIAS VSS 10k",
                   new="RBIAS IBIAS VSS 10k\nRWEAK WEAK IBIAS 1e14\nCWEAK WEAK VSS 1p")
    done, figures = loopgain(tmp_path, path)
    assert done.returncode == 0, done.stderr
    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(1000 * BETA), abs=0.5)


def test_singular_warning_is_noted_not_fatal(tmp_path, monkeypatch):
    # This small network never draws the warning, so a wrapper adds ngspice's line
    # to a real run, as the extracted block's runs print it before gmin stepping.
    real = shutil.which("ngspice")
    wrapper = tmp_path / "bin" / "ngspice"
    wrapper.parent.mkdir()
    wrapper.write_text(f"#!/bin/sh\necho 'Warning: singular matrix:  check node weak'\nexec {real} \"$@\"\n")
    wrapper.chmod(0o755)
    monkeypatch.setenv("PATH", f"{wrapper.parent}{os.pathsep}{os.environ['PATH']}")
    done, figures = loopgain(tmp_path, netlist(tmp_path, "ideal.spice"))
    assert done.returncode == 0, done.stderr
    assert "singular matrix 1 times" in done.stderr
    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(1000 * BETA), abs=0.5)


def test_capacitor_only_node_fails(tmp_path):
    # A node on capacitors alone has no operating point, which is what the DC paths
    # of the OTA inputs and the CMFB net are there to prevent.
    path = netlist(tmp_path, "floating.spice", old="RBIAS IBIAS VSS 10k",
                   new="RBIAS IBIAS VSS 10k\nCF1 FLOAT VSS 1p\nCF2 FLOAT IBIAS 1p")
    done, figures = loopgain(tmp_path, path)
    assert done.returncode != 0
    assert "stepping failed" in done.stderr
