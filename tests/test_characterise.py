import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pandas
import pytest

from hodac import cli
from hodac.backend import characterise
from hodac.backend.characterise import DeviceError

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "devices"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def full_table(corner):
    path = TABLES / f"{corner}.pkl"
    assert path.is_file(), f"{path} is missing: make tables builds it"
    return pandas.read_pickle(path)


# DECK
def test_deck_loads_the_models_once_and_sweeps_every_axis():
    deck = characterise.deck_text("ss")
    assert deck.count("\n.lib ") == 1 and ".lib cornerMOSlv.lib mos_ss" in deck
    assert "foreach length 0.13 0.18 0.25 0.35 0.5 0.75 1 1.5 2 3 4" in deck
    assert "foreach temperature -20 27 85" in deck
    assert deck.index("reset") < deck.index("option temp=$temperature")
    assert "foreach vsb 0 0.2 0.4" in deck
    assert "dc vdn 0 1.2 0.025 vgn 0 1.2 0.025" in deck
    assert "dc vdp 0 -1.2 -0.025 vgp 0 -1.2 -0.025" in deck
    assert "set num_threads=1" in deck


# BAD INPUT
def test_kit_not_on_this_machine_fails(tmp_path, capsys):
    assert cli.main(["characterise", "--kit", "nokit", "--out", str(tmp_path / "tables")]) == 2
    assert "kit 'nokit' is not under PDK_ROOT" in capsys.readouterr().err
    assert not (tmp_path / "tables").exists()


def test_missing_pdk_root_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert cli.main(["characterise", "--out", str(tmp_path / "tables")]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert not (tmp_path / "tables").exists()


def test_failed_ngspice_run_names_its_log(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "deck_text", lambda corner: "* broken\n.lib cornerMOSlv.lib nosection\n.end\n")
    with pytest.raises(DeviceError, match=r"tables\.log: ngspice failed at corner tt"):
        characterise.run_corner("tt", tmp_path / "run_tt")
    assert (tmp_path / "run_tt" / "tables.log").is_file()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DeviceError, match="ngspice is not on PATH"):
        characterise.run_corner("tt", tmp_path / "run_tt")


def test_raw_file_cut_short_fails(tmp_path):
    folder = tmp_path / "run_tt"
    deck = characterise.deck_text("tt")
    # one temperature, length and vsb keep the run short
    deck = re.sub(r"foreach temperature [-\d ]+", "foreach temperature 27", deck)
    deck = re.sub(r"foreach length [\d. ]+", "foreach length 0.5", deck)
    deck = re.sub(r"foreach vsb [\d. ]+", "foreach vsb 0", deck)
    folder.mkdir()
    shutil.copy(characterise.kit_init(os.environ.get("PDK_ROOT")), folder / ".spiceinit")
    (folder / "tables.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "tables.sp"], cwd=folder, env=os.environ | {"PDK": "ihp-sg13g2"},
                   capture_output=True, check=True)
    raw = folder / characterise.raw_name("nmos", 27.0, 0.5, 0.0)
    assert set(characterise.read_raw(raw, "nmos")) == {"vgs", "vds", *characterise.FIGURES}
    raw.write_bytes(raw.read_bytes()[: raw.stat().st_size * 3 // 4])
    with pytest.raises(DeviceError, match=str(raw)):
        characterise.read_raw(raw, "nmos")
    with pytest.raises(DeviceError, match="no such file"):
        characterise.read_raw(folder / "absent.raw", "nmos")


def test_failed_corner_leaves_no_table(tmp_path, monkeypatch):
    out = tmp_path / "tables"
    out.mkdir()
    (out / "tt.pkl").write_text("an earlier table")

    def run(corner, folder, kit):
        if corner == "ss":
            raise DeviceError("ss failed")
        return pandas.DataFrame({"corner": [corner]})

    monkeypatch.setattr(characterise, "run_corner", run)
    with pytest.raises(DeviceError, match="ss failed"):
        characterise.characterise(["tt", "ss", "ff"], out)
    assert sorted(path.name for path in out.iterdir()) == ["tt.pkl"]
    assert (out / "tt.pkl").read_text() == "an earlier table"


# HAND CHECKS ON THE FULL TABLES
# In weak inversion gm/ID = 1/(n UT), with the slope factor n between 1 and
# about 1.6, so the peak of gm/ID against VGS must lie between 1/(1.6 UT) and 1/UT.
@pytest.mark.parametrize("corner", characterise.CORNERS)
def test_weak_inversion_gm_over_id_lies_between_its_bounds(corner):
    table = full_table(corner)
    block = table[(table["length"] == 1.0) & (table["vsb"] == 0.0) & (table["vds"] == 0.6)]
    for (device, temperature), curve in block.groupby(["device", "temperature"], observed=True):
        thermal = BOLTZMANN * (temperature + 273.15) / CHARGE
        peak = float((curve["gm"] / curve["id"]).max())
        assert 1 / (1.6 * thermal) < peak < 1 / thermal, (device, temperature, peak * thermal)


# A deck whose temperature did not take gives the same table three times.
@pytest.mark.parametrize("corner", characterise.CORNERS)
def test_threshold_falls_and_weak_inversion_slope_stays_as_temperature_rises(corner):
    table = full_table(corner)
    block = table[(table["length"] == 1.0) & (table["vsb"] == 0.0) & (table["vds"] == 0.6)]
    for device, curves in block.groupby("device", observed=True):
        thresholds = [float(curves.loc[(curves["temperature"] == temperature) & (curves["vgs"] == 0.6), "vth"].iloc[0])
                      for temperature in characterise.TEMPERATURES]
        assert thresholds[0] > thresholds[1] > thresholds[2], (device, thresholds)
        slopes = []
        for temperature in characterise.TEMPERATURES:
            curve = curves[curves["temperature"] == temperature]
            thermal = BOLTZMANN * (temperature + 273.15) / CHARGE
            slopes.append(1 / (float((curve["gm"] / curve["id"]).max()) * thermal))
        assert max(slopes) - min(slopes) < 0.15, (device, slopes)


@pytest.mark.parametrize("corner", characterise.CORNERS)
def test_table_holds_every_grid_point_once(corner):
    table = full_table(corner)
    axes = ["device", "temperature", "length", "vsb", "vds", "vgs"]
    assert not table.duplicated(axes).any()
    sizes = [2, len(characterise.TEMPERATURES), len(characterise.LENGTHS), len(characterise.SOURCE_BULK),
             len(characterise.grid()), len(characterise.grid())]
    assert len(table) == int(np.prod(sizes))
    assert (table.loc[table["vds"] > 0, "id"] > 0).all()
    assert np.isfinite(table[list(characterise.FIGURES)].to_numpy()).all()
