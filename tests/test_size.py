from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from hodac import cli
from hodac.backend import ota, params, size

ROOT = Path(__file__).resolve().parents[1]
HAND = ROOT / "design" / "integrator1" / "first_cut.toml"
TABLES = ROOT / "build" / "devices"
TARGETS = size.Targets(loop_gain_db=46.5, loop_gain_vdd=1.2, settle_ns=17.6, current_ua=340.0, pm2_deg=45.0,
                       pm1_deg=45.0, sndr_db=63.0)
GOOD = {"loop_gain_db": 50.0, "settle_ns": 12.0, "pm2_deg": 70.0, "pm1_deg": 55.0, "current_ua": 200.0,
        "sndr_db": 64.0}
CONDITION = ota.Condition("tt", "tt", 1.2, 27.0)


def fake_point(sink=0.25, folding=0.95, vdsat=0.1):
    names = ("in", "tail", "tailc", "psrc", "pcas", "ncas", "nsink")
    return SimpleNamespace(
        nodes={"sink": sink, "folding": folding},
        vds={name: (0.3, 0.0) for name in names},
        devices={name: SimpleNamespace(vdsat=vdsat) for name in names})


def prediction(condition=CONDITION, point=None, **changes):
    return ota.Prediction(condition, {**GOOD, **changes}, point or fake_point())


def design():
    return SimpleNamespace(operating={"vcmo": 0.55})


def candidate(current, found=()):
    choice = size.Choice(0.5, 17.0, 0.5, 1.5, 4.0, 14, current * 1e-6 / 2)
    return size.Candidate(choice, None, [prediction(current_ua=current)], list(found))


# CHOICE
@pytest.mark.parametrize("order", [(180.0, 240.0), (240.0, 180.0)])
def test_least_current_is_chosen_in_either_order(order):
    chosen = size.choose([candidate(current) for current in order])
    assert chosen.current_ua == 180.0


def test_a_candidate_that_misses_a_row_is_not_chosen():
    chosen = size.choose([candidate(180.0, ["settle time 18 ns at ss"]), candidate(240.0)])
    assert chosen.current_ua == 240.0
    assert size.choose([candidate(180.0, ["x"])]) is None


def test_worst_condition_sets_the_current():
    one = size.Candidate(None, None, [prediction(current_ua=200.0), prediction(current_ua=230.0)], [])
    other = size.Candidate(None, None, [prediction(current_ua=230.0), prediction(current_ua=200.0)], [])
    assert one.current_ua == other.current_ua == 230.0


# ROWS
@pytest.mark.parametrize("figure,inside,outside,words", [
    ("loop_gain_db", 46.5, 46.49, "loop gain"),
    ("settle_ns", 17.6, 17.61, "settle time"),
    ("pm2_deg", 45.0, 44.99, "phase-2 margin"),
    ("pm1_deg", 45.0, 44.99, "phase-1 margin"),
    ("current_ua", 340.0, 340.01, "current"),
    ("sndr_db", 63.0, 62.99, "SNDR"),
])
def test_a_figure_just_past_its_target_is_refused(figure, inside, outside, words):
    assert size.misses([prediction(**{figure: inside})], design(), TARGETS, {}) == []
    found = size.misses([prediction(**{figure: outside})], design(), TARGETS, {})
    assert len(found) == 1 and found[0].startswith(words)


def test_headroom_just_past_its_margin_is_refused():
    # pcas sees the folding node less the output's upper end, VCMO + 75 mV
    room = 0.55 + size.OUTPUT_SWING + 0.1 + size.HEADROOM
    assert size.misses([prediction(point=fake_point(folding=room + 1e-4))], design(), TARGETS, {}) == []
    found = size.misses([prediction(point=fake_point(folding=room - 1e-3))], design(), TARGETS, {})
    assert found == ["pcas has 29 mV above VDSAT at tt, under 30 mV"]


def test_cold_point_is_held_to_headroom_only():
    cold = prediction(condition=size.COLD, settle_ns=30.0, point=fake_point(folding=0.745))
    found = size.misses([cold], design(), TARGETS, {})
    assert found == ["pcas has 20 mV above VDSAT at ss_cold, under 30 mV"]


def test_targets_come_from_the_signoff_rows():
    corners, rows = size.read_limits(ROOT / "signoff" / "integrator1.toml")
    assert [corner.name for corner in corners] == ["tt", "ss", "ff"]
    targets = size.Targets.from_rows(rows)
    assert targets.settle_ns == pytest.approx(22 * size.SETTLING_SHARE, abs=1e-12)
    assert targets.loop_gain_db == 45 + size.LOOP_GAIN_MARGIN_DB and targets.loop_gain_vdd == 1.2
    assert targets.pm1_deg == 45 and targets.current_ua == 350 - 10


def test_configuration_without_a_row_fails(tmp_path):
    text = (ROOT / "signoff" / "integrator1.limits.toml").read_text().replace('name = "settling"', 'name = "settle"')
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(size.SizingError, match="no row settling"):
        size.read_limits(tmp_path / "limits.toml")


# THE MODEL ON THE HAND SIZING
@pytest.fixture(scope="module")
def lookup():
    assert (TABLES / "tt.pkl").is_file(), "make tables builds build/devices"
    return size.load_tables(TABLES)


def hand_design(**lengths):
    values, devices = params.load_params(HAND)
    for name, length in lengths.items():
        devices[name] = {**devices[name], "l": length}
    return ota.design_from_params(values, devices)


CONTEXT = {"reference": 0.4, "temperature_k": 358.15, "osr": 32, "band_hz": 312.5e3, "sqnr_db": 79.9}


def test_longer_pmos_cascodes_are_refused_for_their_phase_1_margin(lookup):
    corners, _ = size.read_limits()
    longer = size.predict(hand_design(pcas=1.5, bpc=1.5), lookup, corners, TARGETS, CONTEXT, halved=False)
    found = size.misses(longer, hand_design(pcas=1.5, bpc=1.5), TARGETS, CONTEXT)
    assert any(text.startswith("phase-1 margin") and " at ff," in text for text in found)
    hand = size.predict(hand_design(), lookup, corners, TARGETS, CONTEXT, halved=False)
    ff = [item.figures["pm1_deg"] for item in (hand[2], longer[2])]
    assert ff[1] < ff[0] - 5


def test_halved_input_pair_settles_later(lookup):
    corners, _ = size.read_limits()
    tt = size.predict(hand_design(), lookup, corners[:1], TARGETS, CONTEXT)[0].figures
    assert tt["settle_half_pair_ns"] > tt["settle_ns"]


# BAD INPUT
@pytest.mark.parametrize("change,message", [
    (lambda text: text.replace("[device.pcas]", "[device.pcascode]"), "device.pcas: missing"),
    (lambda text: text.replace("[device.in]\nw = 24.0", "[device.in]\nw = -24.0"), "must be above 0"),
    (lambda text: text.replace("[device.ncas]\nw = 24.0\nl = 1.0", "[device.ncas]\nw = 24.0\nl = 0.1"),
     "below the 0.13 um minimum"),
])
def test_bad_params_file_is_refused_and_nothing_written(tmp_path, capsys, change, message):
    bad = tmp_path / "params.toml"
    text = HAND.read_text()
    assert change(text) != text
    bad.write_text(change(text))
    out = tmp_path / "predictions.csv"
    assert cli.main(["predict", str(bad), "--csv", str(out)]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_missing_tables_are_refused(tmp_path, capsys):
    out = tmp_path / "predictions.csv"
    assert cli.main(["predict", str(HAND), "--tables", str(tmp_path / "none"), "--csv", str(out)]) == 2
    assert "no such file, run `hodac characterise`" in capsys.readouterr().err
    assert not out.exists()


def test_case_without_operating_values_is_refused(tmp_path, capsys):
    assert cli.main(["size", str(ROOT / "cases" / "hrlb.toml"), "--out", str(tmp_path / "out")]) == 2
    assert "[operating] and [load]" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
