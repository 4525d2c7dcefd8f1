import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
script = importlib.util.spec_from_file_location("drift", ROOT / "docs" / "drift.py")
drift = importlib.util.module_from_spec(script)
script.loader.exec_module(drift)

NETLIST = """.subckt integrator1 VDD VSS
C1 PH1__a1 XP__b2 2.0f
C2 XP PH1 1.15f
C3 PH1 XN 0.4f
C4 bp6__t1 TP__x 1.07f
C5 bp0 XP 0.46f
C6 bp3 VSS 9f
X1 xota_fn XP__c xota_tail VSS sg13_lv_nmos ad=1p w=4u l=0.5u ng=1
X2 xota_fp XN xota_tail VSS sg13_lv_nmos ad=1p w=4u l=0.5u ng=1
.ends
"""


@pytest.mark.parametrize("text,expected", [("2.0f", 2.0e-15), ("1.15e-15", 1.15e-15), ("3p", 3e-12), ("0.86m", 0.86e-3)])
def test_values_read_with_their_prefix(text, expected):
    assert drift.value(text) == pytest.approx(expected, rel=1e-12, abs=0)


def test_garbled_value_stops():
    with pytest.raises(SystemExit, match="cannot read the value"):
        drift.value("fast")


def test_coupling_between_two_nets_alone_is_dropped():
    lines = NETLIST.splitlines(keepends=True)
    kept, removed = drift.drop_coupling(lines, {"ph1"}, {"xp"})
    assert removed * 1e15 == pytest.approx(3.15, rel=1e-12, abs=0)
    assert [line.split()[0] for line in kept if line.startswith("C")] == ["C3", "C4", "C5", "C6"]


def test_bottom_plate_weights_sum_per_unit():
    totals = drift.coupling_totals(NETLIST)
    assert totals[frozenset(("bp6", "tp"))] * 1e15 == pytest.approx(1.07, rel=1e-12, abs=0)
    assert totals[frozenset(("bp0", "xp"))] * 1e15 == pytest.approx(0.46, rel=1e-12, abs=0)


def test_offset_goes_into_the_gates_on_xp_alone():
    text, notes = drift.edit_netlist(NETLIST, [])
    assert notes == []
    lines, count = drift.offset_gates(NETLIST.splitlines(keepends=True), 0.86e-3)
    assert count == 1
    assert "VoffsetX1 XP__c_offset XP__c 0.00086\n" in lines
    assert any(line.startswith("X2 xota_fp XN ") for line in lines)


def test_unknown_edit_stops():
    with pytest.raises(SystemExit, match="unknown edit"):
        drift.edit_netlist(NETLIST, ["no-such-edit"])


def test_missing_pdk_root_stops(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        drift.spiceinit()
