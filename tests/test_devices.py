import dataclasses
import math
import re

import numpy as np
import pandas
import pytest

from conftest import ROOT
from hodac.backend import devices
from hodac.backend.characterise import FIGURES, WIDTH, DeviceError

EXTRACT = ROOT / "tests" / "cases" / "devices" / "tt_extract.csv"
BIAS = {"device": "nmos", "corner": "tt", "temperature": 27.0, "length": 0.5, "vds": 0.5, "vsb": 0.0}
ENDS = {"length": (0.5, 1.0, "um"), "vsb": (0.0, 0.2, "V"), "vds": (0.3, 0.9, "V"), "vgs": (0.0, 1.2, "V")}


@pytest.fixture(scope="module")
def extract():
    return pandas.read_csv(EXTRACT, comment="#")


@pytest.fixture(scope="module")
def tables(extract):
    return devices.DeviceTables(extract)


def grid_row(extract, device, length, vsb, vds, vgs):
    chosen = extract[extract["device"].eq(device) & np.isclose(extract["length"], length)
                     & np.isclose(extract["vsb"], vsb) & np.isclose(extract["vds"], vds)
                     & np.isclose(extract["vgs"], vgs)]
    assert len(chosen) == 1
    return chosen.iloc[0]


def figures_of(point):
    return {name: value for name, value in dataclasses.asdict(point).items()
            if name not in ("device", "corner", "temperature", "length", "vds", "vsb", "width")}


# GRID POINTS
@pytest.mark.parametrize("device,length,vsb,vds,vgs", [
    ("nmos", 0.5, 0.0, 0.3, 0.1),  # weak inversion, lowest vds
    ("nmos", 1.0, 0.2, 0.6, 0.6),
    ("pmos", 0.5, 0.2, 0.9, 1.2),  # top corner of the grid
    ("pmos", 1.0, 0.0, 0.4, 0.0),
])
def test_grid_points_give_the_extract_values(tables, extract, device, length, vsb, vds, vgs):
    expected = grid_row(extract, device, length, vsb, vds, vgs)
    point = tables.lookup(device, "tt", 27.0, length, vds, vsb, vgs=vgs)
    for figure in FIGURES:
        assert getattr(point, figure) == pytest.approx(expected[figure], rel=1e-9, abs=0), figure
    assert point.width == WIDTH
    assert point.id_w == pytest.approx(expected["id"] / WIDTH, rel=1e-9, abs=0)
    assert point.gm_id == pytest.approx(expected["gm"] / expected["id"], rel=1e-9, abs=0)
    assert point.gm_gds == pytest.approx(expected["gm"] / expected["gds"], rel=1e-9, abs=0)
    gate = expected["cgg"] + expected["cgsol"] + expected["cgdol"]
    feedthrough = expected["cdg"] + expected["cgdol"]
    assert point.cgg_total * 1e15 == pytest.approx(gate * 1e15, rel=1e-6, abs=0)
    assert point.cdd_total * 1e15 == pytest.approx(
        (expected["cdd"] + expected["cgdol"] + expected["cjd"]) * 1e15, rel=1e-6, abs=0)
    assert point.css_total * 1e15 == pytest.approx(
        (expected["css"] + expected["cgsol"] + expected["cjs"]) * 1e15, rel=1e-6, abs=0)
    assert point.cgd_total * 1e15 == pytest.approx((expected["cgd"] + expected["cgdol"]) * 1e15, rel=1e-6, abs=0)
    assert point.ft == pytest.approx(expected["gm"] / (2 * math.pi * math.sqrt(gate ** 2 - feedthrough ** 2)),
                                     rel=1e-6, abs=0)
    assert point.ft < expected["gm"] / (2 * math.pi * (gate - feedthrough))


# INTERPOLATION
def test_weak_inversion_current_is_interpolated_in_log(tables, extract):
    below = grid_row(extract, "nmos", 0.5, 0.0, 0.5, 0.1)["id"]
    above = grid_row(extract, "nmos", 0.5, 0.0, 0.5, 0.125)["id"]
    point = tables.lookup(**BIAS, vgs=0.1125)
    assert above / below > 2  # a straight line would be 6 % high here
    assert point.id == pytest.approx(math.sqrt(below * above), rel=1e-9, abs=0)


def test_vds_is_interpolated_by_a_cubic_through_four_points(tables, extract):
    nodes = [0.3, 0.4, 0.5, 0.6]
    logarithm = [math.log(grid_row(extract, "nmos", 0.5, 0.0, vds, 0.2)["gds"]) for vds in nodes]
    cubic = math.exp(np.polyval(np.polyfit(nodes, logarithm, 3), 0.35))
    point = tables.lookup("nmos", "tt", 27.0, 0.5, 0.35, 0.0, vgs=0.2)
    assert point.gds == pytest.approx(cubic, rel=1e-9, abs=0)


def test_figure_that_changes_sign_is_interpolated_in_value(tables, extract):
    below = grid_row(extract, "nmos", 0.5, 0.0, 0.5, 0.0)["cgd"]
    above = grid_row(extract, "nmos", 0.5, 0.0, 0.5, 0.025)["cgd"]
    assert below < 0 < above
    point = tables.lookup(**BIAS, vgs=0.0125)
    assert point.cgd * 1e21 == pytest.approx((below + above) / 2 * 1e21, rel=1e-9, abs=0)


# LOOKUP BY GM/ID AND ID/W
OFF_GRID = {"device": "nmos", "corner": "tt", "temperature": 27.0, "length": 0.7, "vds": 0.55, "vsb": 0.1}


def test_lookup_by_gm_id_returns_that_gm_id(tables):
    point = tables.lookup(**OFF_GRID, gm_id=15.0)
    assert point.gm_id == pytest.approx(15.0, rel=1e-9, abs=0)
    assert point.gm == pytest.approx(15.0 * point.id, rel=1e-9, abs=0)


def test_lookup_by_id_w_returns_that_id_w(tables):
    point = tables.lookup(**OFF_GRID, id_w=2e-6)
    assert point.id_w * 1e6 == pytest.approx(2.0, rel=1e-9, abs=0)
    assert point.id * 1e6 == pytest.approx(2.0 * WIDTH, rel=1e-9, abs=0)


def test_lookup_by_vgs_repeats_a_gm_id_lookup(tables):
    solved = tables.lookup(**OFF_GRID, gm_id=12.0)
    again = tables.lookup(**OFF_GRID, vgs=solved.vgs)
    for name, value in figures_of(solved).items():
        assert getattr(again, name) == pytest.approx(value, rel=1e-12, abs=0), name


def test_gm_id_met_at_two_vgs_returns_the_upper(tables):
    bias = {"device": "pmos", "corner": "tt", "temperature": 27.0, "length": 1.0, "vds": 0.9, "vsb": 0.2}
    curve = tables.curve(**bias)
    peak = int(curve["gm_id"].idxmax())
    target = 31.0
    # the curve crosses the target once below its peak and once above
    assert curve["gm_id"].iloc[0] < target < curve["gm_id"].iloc[peak] and 0 < peak
    lower = curve["vgs"].iloc[:peak + 1][curve["gm_id"].iloc[:peak + 1] >= target].iloc[0]
    point = tables.lookup(**bias, gm_id=target)
    assert point.vgs > curve["vgs"].iloc[peak] > lower
    assert point.gm_id == pytest.approx(target, rel=1e-9, abs=0)


def test_id_w_met_at_two_vgs_returns_the_upper(extract):
    # a leakage floor at vgs 0 puts the least ID at vgs 25 mV
    leaky = extract.copy()
    floor = leaky["vgs"].eq(0.0)
    leaky.loc[floor, "id"] = 3 * leaky.loc[leaky["vgs"].eq(0.05), "id"].to_numpy()
    tables = devices.DeviceTables(leaky)
    curve = tables.curve(**BIAS)
    assert int(curve["id_w"].idxmin()) == 1
    target = curve["id_w"].iloc[2]
    point = tables.lookup(**BIAS, id_w=target)
    assert point.vgs == 0.05
    with pytest.raises(DeviceError, match=rf"{curve['id_w'].iloc[1]:.4g} to"):
        tables.lookup(**BIAS, id_w=curve["id_w"].iloc[1] * (1 - 1e-9))


# RANGE ENDS
@pytest.mark.parametrize("axis", list(ENDS))
def test_axis_ends_pass_and_points_past_them_fail(tables, axis):
    low, high, unit = ENDS[axis]
    bias = {**BIAS, "vgs": 0.4}
    for end in (low, high):
        tables.lookup(**{**bias, axis: end})
    for past in (low - 1e-6, high + 1e-6):
        message = f"{axis} {past:g} {unit} is outside the table, {low:g} to {high:g} {unit}"
        with pytest.raises(DeviceError, match=re.escape(message)):
            tables.lookup(**{**bias, axis: past})


def test_gm_id_ends_pass_and_points_past_them_fail(tables):
    curve = tables.curve(**BIAS)
    peak, end = curve["gm_id"].max(), curve["gm_id"].iloc[-1]
    assert tables.lookup(**BIAS, gm_id=peak).vgs == curve["vgs"].iloc[curve["gm_id"].idxmax()]
    assert tables.lookup(**BIAS, gm_id=end).vgs == 1.2
    for past in (peak * (1 + 1e-9), end * (1 - 1e-9)):
        with pytest.raises(DeviceError, match=rf"gm/ID \S+ /V is outside the reachable range at length 0.5 um, "
                                              rf"vds 0.5 V, vsb 0 V, {end:.4g} to {peak:.4g} /V"):
            tables.lookup(**BIAS, gm_id=past)


def test_id_w_ends_pass_and_points_past_them_fail(tables):
    curve = tables.curve(**BIAS)
    least, most = curve["id_w"].min(), curve["id_w"].iloc[-1]
    assert tables.lookup(**BIAS, id_w=least).vgs == curve["vgs"].iloc[curve["id_w"].idxmin()]
    assert tables.lookup(**BIAS, id_w=most).vgs == 1.2
    for past in (least * (1 - 1e-9), most * (1 + 1e-9)):
        with pytest.raises(DeviceError, match=rf"ID/W \S+ A/um is outside the reachable range at .*, "
                                              rf"{least:.4g} to {most:.4g} A/um"):
            tables.lookup(**BIAS, id_w=past)


def test_lookup_needs_exactly_one_of_gm_id_vgs_and_id_w(tables):
    for given in ({}, {"vgs": 0.4, "gm_id": 10.0}):
        with pytest.raises(DeviceError, match="exactly one of gm_id, vgs and id_w"):
            tables.lookup(**BIAS, **given)


# UNKNOWN NAMES
@pytest.mark.parametrize("change,message", [
    ({"device": "nfet"}, "device 'nfet' is not in the tables, which hold nmos, pmos"),
    ({"corner": "ss"}, "corner 'ss' is not in the tables of nmos, which hold tt"),
    ({"temperature": 30.0}, "temperature 30 C is not in the tables of nmos at tt, which hold 27 C"),
], ids=["device", "corner", "temperature"])
def test_unknown_device_corner_or_temperature_fails(tables, change, message):
    with pytest.raises(DeviceError, match=re.escape(message)):
        tables.lookup(**{**BIAS, **change}, vgs=0.4)


# BAD TABLES
def test_missing_table_file_fails(tmp_path):
    with pytest.raises(DeviceError, match=r"tt\.pkl: no such file, run `hodac characterise`"):
        devices.load(["tt"], folder=tmp_path)


def test_garbled_table_file_fails(tmp_path):
    (tmp_path / "tt.pkl").write_bytes(b"not a pickle")
    with pytest.raises(DeviceError, match=r"tt\.pkl: cannot read the table"):
        devices.load(["tt"], folder=tmp_path)


def test_table_file_of_another_corner_fails(tmp_path, extract):
    extract.to_pickle(tmp_path / "ss.pkl")
    with pytest.raises(DeviceError, match=r"ss\.pkl: the table is not of corner ss alone"):
        devices.load(["ss"], folder=tmp_path)


def test_table_file_loads(tmp_path, extract, tables):
    extract.to_pickle(tmp_path / "tt.pkl")
    loaded = devices.load(["tt"], folder=tmp_path)
    assert loaded.lookup(**OFF_GRID, gm_id=15.0) == tables.lookup(**OFF_GRID, gm_id=15.0)


def test_table_with_a_hole_fails(tmp_path, extract):
    hole = extract.index[extract["device"].eq("pmos") & extract["length"].eq(1.0) & extract["vsb"].eq(0.2)
                         & np.isclose(extract["vds"], 0.7) & np.isclose(extract["vgs"], 0.3)]
    assert len(hole) == 1
    extract.drop(hole).to_pickle(tmp_path / "tt.pkl")
    with pytest.raises(DeviceError, match=r"pmos tt 27 C: the grid has 1371 of 1372 points, the first hole is at "
                                          r"length 1 um, vsb 0.2 V, vds 0.7 V, vgs 0.3 V"):
        devices.load(["tt"], folder=tmp_path)


def test_table_with_a_point_twice_fails(extract):
    with pytest.raises(DeviceError, match="nmos tt 27 C: the table has a grid point twice"):
        devices.DeviceTables(pandas.concat([extract, extract.iloc[[5]]], ignore_index=True))


@pytest.mark.parametrize("change,message", [
    (lambda frame: frame.drop(columns="sfl"), "the table has no column sfl"),
    (lambda frame: frame.assign(gm=frame["gm"].astype(str).str.replace("e", "x")), "column gm is not all numbers"),
    (lambda frame: frame.assign(cgg=frame["cgg"].where(frame.index != 7)), "column cgg has a value that is not finite"),
    (lambda frame: frame[frame["vsb"].eq(0.0)], "nmos tt 27 C: the table has one vsb only, 0 V"),
    (lambda frame: frame.iloc[:0], "the table is empty"),
], ids=["missing column", "text", "not finite", "one vsb", "empty"])
def test_garbled_table_fails(extract, change, message):
    with pytest.raises(DeviceError, match=re.escape(message)):
        devices.DeviceTables(change(extract))
