import os
import re
import shutil
import tomllib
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


# SMALL RUN
# The product's own deck at one length and temperature keeps the run short.
SMALL = {"lengths": (0.5,), "temperatures": (27.0,), "source_bulk": (0.0, 0.4)}


@pytest.fixture(scope="module")
def small_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("small_run")
    shutil.copy(characterise.kit_init(os.environ.get("PDK_ROOT")), folder / ".spiceinit")
    (folder / "tables.sp").write_text(characterise.deck_text("tt", **SMALL))
    subprocess.run(["ngspice", "-b", "tables.sp"], cwd=folder, env=os.environ | {"PDK": "ihp-sg13g2"},
                   capture_output=True, check=True, timeout=120)
    return folder


def small_figure(folder, device, vsb, figure, vgs, vds):
    columns = characterise.read_raw(folder / characterise.raw_name(device, 27.0, 0.5, vsb), device)
    chosen = np.flatnonzero(np.isclose(columns["vgs"], vgs) & np.isclose(columns["vds"], vds))
    assert chosen.size == 1, (device, vgs, vds)
    return float(columns[figure][chosen[0]])


# The pmos bulk sits above its source for reverse bias. Driven below it, the
# junction is forward biased and |VTH| falls instead.
@pytest.mark.parametrize("device", characterise.MODELS)
def test_threshold_rises_with_reverse_body_bias(small_run, device):
    thresholds = [small_figure(small_run, device, vsb, "vth", 0.6, 0.6) for vsb in SMALL["source_bulk"]]
    assert thresholds[1] - thresholds[0] > 0.02, thresholds


# In saturation the drain current grows by decades with VGS and little with VDS,
# so gate and drain columns read the wrong way round fail both checks.
@pytest.mark.parametrize("device", characterise.MODELS)
def test_drain_current_follows_the_gate_sweep(small_run, device):
    def current(vgs, vds):
        return small_figure(small_run, device, 0.0, "id", vgs, vds)

    assert current(1.2, 1.2) / current(0.1, 1.2) > 1e4
    assert current(1.2, 1.2) / current(1.2, 0.6) < 1.3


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


def test_raw_file_cut_short_fails(small_run, tmp_path):
    raw = tmp_path / "cut.raw"
    shutil.copy(small_run / characterise.raw_name("nmos", 27.0, 0.5, 0.0), raw)
    assert set(characterise.read_raw(raw, "nmos")) == {"vgs", "vds", *characterise.FIGURES}
    raw.write_bytes(raw.read_bytes()[: raw.stat().st_size * 3 // 4])
    with pytest.raises(DeviceError, match=str(raw)):
        characterise.read_raw(raw, "nmos")
    with pytest.raises(DeviceError, match="no such file"):
        characterise.read_raw(tmp_path / "absent.raw", "nmos")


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


# SECOND SIMULATION
# One point per device and corner, off the grid on every axis, at the corner's
# sign-off temperature: a direct operating point of the same device and a .noise
# run whose output is the drain current, read through a 1 ohm current-controlled source.
SIGN_OFF = {"tt": 27.0, "ss": 85.0, "ff": -20.0}
OFF_GRID = {"length": 0.6, "vgs": 0.5125, "vds": 0.6125, "vsb": 0.1}
RUNS = ROOT / "build" / "tests" / "characterise"
NOISE_HZ = (1.0, 1e8)


def direct_run(device, corner, point):
    sign = 1 if device == "nmos" else -1
    model = characterise.MODELS[device]
    folder = RUNS / f"{device}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(characterise.kit_init(os.environ.get("PDK_ROOT")), folder / ".spiceinit")
    names = list(characterise.FIGURES.values())
    deck = "\n".join([
        f"* direct operating point of {model} at mos_{corner}",
        f".lib cornerMOSlv.lib mos_{corner}",
        f".temp {SIGN_OFF[corner]:g}",
        f"vd d 0 {sign * point['vds']:g}",
        f"vg g 0 dc {sign * point['vgs']:g} ac 1",
        f"vb b 0 {-sign * point['vsb']:g}",
        f"xm d g 0 b {model} w={characterise.WIDTH:g}u l={point['length']:g}u ng=1",
        "hsense out 0 vd 1",
        ".control",
        "set num_threads=1",
        "op",
        *(f"let figure_{name} = @n.xm.n{model}[{name}]" for name in names),
        *(f"echo figure {name} $&figure_{name}" for name in names),
        f"noise v(out) vg dec 1 {NOISE_HZ[0]:g} {NOISE_HZ[1]:g}",
        "setplot noise1",
        "let low = onoise_spectrum[0] * onoise_spectrum[0]",
        "let high = onoise_spectrum[8] * onoise_spectrum[8]",
        "echo noise 0 $&low",
        "echo noise 1 $&high",
        ".endc",
        ".end",
    ]) + "\n"
    (folder / "direct.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=folder, env=os.environ | {"PDK": "ihp-sg13g2"},
                            capture_output=True, text=True, timeout=120)
    (folder / "direct.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"{folder}/direct.log"
    figures = {name: float(value) for name, value in re.findall(r"^figure (\w+) (\S+)$", result.stdout, re.M)}
    noise = [float(value) for _, value in re.findall(r"^noise (\d) (\S+)$", result.stdout, re.M)]
    assert sorted(figures) == sorted(names) and len(noise) == 2, f"{folder}/direct.log"
    return {figure: figures[name] for figure, name in characterise.FIGURES.items()}, noise


@pytest.fixture(scope="module")
def tables():
    from hodac.backend import devices

    return devices.load(folder=TABLES)


@pytest.mark.parametrize("corner", characterise.CORNERS)
@pytest.mark.parametrize("device", characterise.MODELS)
def test_table_against_a_direct_operating_point(tables, device, corner):
    looked = tables.lookup(device, corner, SIGN_OFF[corner], OFF_GRID["length"], OFF_GRID["vds"],
                           OFF_GRID["vsb"], vgs=OFF_GRID["vgs"])
    direct, noise = direct_run(device, corner, OFF_GRID)
    errors = {figure: getattr(looked, figure) / value - 1 for figure, value in direct.items()}
    assert {figure: round(100 * error, 2) for figure, error in errors.items() if abs(error) > 0.03} == {}
    assert noise[0] == pytest.approx(looked.sfl / NOISE_HZ[0] + looked.sid, rel=0.03, abs=0)
    assert noise[1] == pytest.approx(looked.sfl / NOISE_HZ[1] + looked.sid, rel=0.03, abs=0)


# INPUT PAIR OF INTEGRATOR1
# The OTA's open-loop deck of make char at two of its points; the pair's gm is
# looked up at its own drain current, VDS and VSB and scaled from one 5 um
# finger to the pair's width in design/integrator1/params.toml.
CHAR_DECK = ROOT / "design" / "integrator1" / "char" / "ota_openloop.sp"
NETLIST = ROOT / "build" / "integrator1" / "integrator1.spice"
PAIR = tomllib.loads((ROOT / "design" / "integrator1" / "params.toml").read_text())["device"]["in"]
PAIR_WIDTH, PAIR_LENGTH = float(PAIR["w"]), float(PAIR["l"])


def char_run(corner, temperature, supply):
    assert NETLIST.is_file(), f"{NETLIST} is missing: make netlists builds it"
    folder = NETLIST.parent / f"char_lookup_{corner}"
    folder.mkdir(exist_ok=True)
    shutil.copy(characterise.kit_init(os.environ.get("PDK_ROOT")), folder / ".spiceinit")
    deck = CHAR_DECK.read_text().replace("CORNER", corner)
    deck = deck.replace(".temp TEMP", f".temp {temperature:g}").replace(".param vdd=VDD", f".param vdd={supply:g}")
    (folder / "ota_openloop.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "ota_openloop.sp"], cwd=folder,
                            env=os.environ | {"PDK": "ihp-sg13g2"}, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = dict(re.findall(r"^(gm1|id1|vds1|vsb1) = (\S+)$", result.stdout, re.M))
    assert sorted(values) == ["gm1", "id1", "vds1", "vsb1"], result.stdout[-2000:]
    return {name: float(value) for name, value in values.items()}


@pytest.mark.parametrize("corner,temperature", [("tt", 27.0), ("ss", 85.0)])
def test_input_pair_gm_against_make_char(tables, corner, temperature):
    char = char_run(corner, temperature, 1.2)
    looked = tables.lookup("nmos", corner, temperature, PAIR_LENGTH, char["vds1"], char["vsb1"],
                           id_w=char["id1"] / PAIR_WIDTH)
    assert looked.gm / looked.width * PAIR_WIDTH == pytest.approx(char["gm1"], rel=0.05, abs=0)
