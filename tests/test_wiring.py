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
    assert round(params["output_wiring"] * 1e15, 1) == 98.0
    assert round(params["summing_wiring"] * 1e15, 1) == 55.0
    assert round(params["folding_wiring"] * 1e15, 1) == 50.0


def test_ota_without_a_folding_node_fails():
    with pytest.raises(wiring.WiringError, match="subcircuit ota has no net FP"):
        wiring.wired_text(NETLIST.replace("XM2 FP", "XM2 FQ"), LOAD)
