from pathlib import Path

import pytest

from hodac.backend import wiring
from hodac.backend.params import load_params

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "design" / "integrator1" / "params.toml"
NETLIST = """** sch_path: integrator1.sch
.subckt integrator1 VDD VSS INP INN OUTP OUTN
+ PH1 PH2
XOTA VDD VSS XP XN OUTN OUTP ota
XCIP XP OUTP cap_cmim w=4u l=4u m=14
XCIN XN OUTN cap_cmim w=4u l=4u m=14
.ends

.subckt ota VDD VSS VIP VIN VOP VON
XM1 FN VIP TAIL VSS sg13_lv_nmos w=24u l=0.5u ng=6 m=1
XM2 FP VIN TAIL VSS sg13_lv_nmos w=24u l=0.5u ng=6 m=1
.ends
"""
LOAD = {"output_wiring": 98e-15, "summing_wiring": 55e-15, "folding_wiring": 50e-15}


def test_wiring_goes_inside_the_cell():
    text = wiring.wired_text(NETLIST, LOAD)
    lines = text.splitlines()
    assert lines[0].startswith("* schematic of integrator1 with the extracted wiring")
    ends = lines.index(".ends")
    added = [line for line in lines if line.startswith("C_WIRE_")]
    assert added[:4] == ["C_WIRE_OUTP OUTP VSS 9.8e-14", "C_WIRE_OUTN OUTN VSS 9.8e-14",
                     "C_WIRE_XP XP VSS 5.5e-14", "C_WIRE_XN XN VSS 5.5e-14"]
    assert all(lines.index(line) < ends for line in added[:4])
    assert added[4:] == ["C_WIRE_FN FN VSS 5e-14", "C_WIRE_FP FP VSS 5e-14"]
    assert lines.index(".subckt ota VDD VSS VIP VIN VOP VON") < lines.index(added[4]) < len(lines) - 1
    assert text.count(".ends") == 2


@pytest.mark.parametrize("old,new,message", [
    (".subckt integrator1", ".subckt other", "no .subckt integrator1"),
    (" XN ", " XNN ", "no net XN"),
    ("XOTA VDD VSS XP XN OUTN OUTP ota\nXCIP XP OUTP", "XOTA VDD VSS XQ XN OUTN OUTP ota\nXCIP XQ OUTP", "no net XP"),
])
def test_netlist_without_a_net_fails(old, new, message):
    assert old in NETLIST
    with pytest.raises(wiring.WiringError, match=message):
        wiring.wired_text(NETLIST.replace(old, new), LOAD)


def test_net_name_inside_another_is_not_taken():
    with pytest.raises(wiring.WiringError, match="no net XP"):
        wiring.wired_text(NETLIST.replace(" XP ", " XPX "), LOAD)


def test_cell_without_ends_fails():
    text = NETLIST.split(".ends")[0]
    with pytest.raises(wiring.WiringError, match="has no .ends"):
        wiring.wired_text(text, LOAD)


def test_params_file_without_the_wiring_fails(tmp_path, capsys):
    params = tmp_path / "params.toml"
    params.write_text(PARAMS.read_text().replace("summing_wiring", "summing_wire"))
    netlist = tmp_path / "integrator1.spice"
    netlist.write_text(NETLIST)
    assert wiring.main([str(netlist), str(params), str(tmp_path / "out.spice")]) == 2
    assert "load.summing_wiring: missing" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_design_wiring_is_the_extracted_figure():
    params, _ = load_params(PARAMS)
    assert round(params["output_wiring"] * 1e15, 1) == 128.0
    assert round(params["summing_wiring"] * 1e15, 1) == 54.5
    assert round(params["folding_wiring"] * 1e15, 1) == 48.0


def test_ota_without_a_folding_node_fails():
    with pytest.raises(wiring.WiringError, match="subcircuit ota has no net FP"):
        wiring.wired_text(NETLIST.replace("XM2 FP", "XM2 FQ"), LOAD)


# FROM AN EXTRACTION
EXTRACTED = """* extracted
Cw0 OUTP__a1 VSS 40e-15
Cw1 OUTP__a2 IBIAS 20e-15
Cw2 OUTN__b1 VSS 50e-15
Cw3 OUTN__b1 OUTP__a2 10e-15
Cw4 XP VSS 30e-15
Cw5 XN__c VSS 34e-15
Cw6 xota_fn__d VSS 20e-15
Cw7 VSS xota_fp 22e-15
Cw8 xota_fp__e xota_fn 1e-15
R1 OUTP__a1 OUTP__a2 10
"""


def test_extracted_wiring_counts_the_coupling_twice():
    figures = wiring.extracted(EXTRACTED)
    plus, minus, coupling, load = figures["output_wiring"]
    assert (round(plus * 1e15, 6), round(minus * 1e15, 6), round(coupling * 1e15, 6)) == (70, 60, 10)
    assert round(load * 1e15, 6) == 75  # (70 + 60) / 2 + 10
    assert round(figures["summing_wiring"][3] * 1e15, 6) == 32
    assert round(figures["folding_wiring"][3] * 1e15, 6) == 23  # (21 + 23) / 2 + 1


def test_extracted_wiring_in_either_node_order():
    swapped = EXTRACTED.replace("Cw3 OUTN__b1 OUTP__a2", "Cw3 OUTP__a2 OUTN__b1")
    assert wiring.extracted(swapped)["output_wiring"] == wiring.extracted(EXTRACTED)["output_wiring"]


@pytest.mark.parametrize("text,message", [
    (EXTRACTED.replace("Cw4 XP VSS 30e-15", "Cw4 XQ VSS 30e-15"), "no wiring on XP"),
    (EXTRACTED.replace("50e-15", "fifty"), "line 4: cannot read a capacitor"),
    ("* empty\nR1 a b 1\n", "holds no capacitor"),
])
def test_extraction_without_a_net_or_with_a_garbled_line_fails(text, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.extracted(text)


def test_extraction_command_prints_the_load(tmp_path, capsys):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(EXTRACTED)
    assert wiring.main([str(netlist), "--extraction"]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[0].startswith("output_wiring = 7.5e-14  # OUTP 70.0 fF, OUTN 60.0 fF, 10.00 fF between")
    assert wiring.main([str(tmp_path / "none.spice"), "--extraction"]) == 2
