import pytest

from hodac.backend.netmatch import NetMatchError, compare_cells, main, read_cell

# A differential pair on a tail with its own current source, and a coupling
# capacitor, as the schematic netlists it
SCHEMATIC = """\
.subckt pair VDD VSS INP INN OUTP OUTN BIAS
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XM2 OUTP INN TAIL VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XM0 TAIL BIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=2 m=1
XM3 OUTN BIAS MID VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XM4 MID BIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XC1 MID OUTP cap_cmim w=4u l=4u m=1
.ends
"""

# The same circuit as Magic extracts it: fingers apart, drain and source
# swapped on some, inner nets named by position
LAYOUT = """\
* NGSPICE file created from pair.ext - technology: ihp-sg13g2

.subckt pair VDD VSS INP INN OUTP OUTN BIAS
X0 a_10_20# BIAS VSS VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=2u
X1 VSS BIAS a_10_20# VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=2u
X2 OUTN INP a_10_20# VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=0.5u
X3 a_10_20# INP OUTN VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=0.5u
X4 a_10_20# INN OUTP VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=0.5u
X5 OUTP INN a_10_20# VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=0.5u
X6 m1_5_7# BIAS OUTN VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=1u l=2u
X7 VSS BIAS m1_5_7# VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=1u l=2u
X8 m1_5_7# OUTP cap_cmim l=4u w=4u
X9 m1_9_9# m1_9_9# cap_cmim l=4u w=4u
.ends
"""


def differences(layout, schematic=SCHEMATIC, limit=None):
    kwargs = {} if limit is None else {"limit": limit}
    return compare_cells(schematic, layout, "pair", **kwargs).differences


def test_extracted_pair_matches():
    assert differences(LAYOUT) == []


def test_device_order_does_not_matter():
    lines = LAYOUT.splitlines()
    body = lines[3:-1]
    assert differences("\n".join(lines[:3] + body[::-1] + lines[-1:])) == []
    schematic = SCHEMATIC.splitlines()
    assert differences(LAYOUT, "\n".join(schematic[:1] + schematic[1:-1][::-1] + schematic[-1:])) == []


def test_shorted_dummy_is_dropped():
    ports, parts = read_cell(LAYOUT, "pair")
    assert [part.model for part in parts].count("cap_cmim") == 1
    assert ports == ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "BIAS"]


# A tail finger whose drain lost its via, as in the OTA of issue 17
def test_open_finger_fails():
    found = differences(LAYOUT.replace("X1 VSS BIAS a_10_20#", "X1 VSS BIAS a_30_20#"))
    assert found == ["sg13_lv_nmos: 6 in the layout, 5 in the schematic (parallel ones as one)",
                     "9 nets in the layout, 8 in the schematic"]


def test_swapped_ports_fail():
    found = differences(LAYOUT.replace("X2 OUTN INP", "X2 OUTP INP").replace("X3 a_10_20# INP OUTN", "X3 a_10_20# INP OUTP")
                        .replace("X4 a_10_20# INN OUTP", "X4 a_10_20# INN OUTN").replace("X5 OUTP INN", "X5 OUTN INN"))
    assert found == ["no one-to-one map of the nets: at best 2 of 6 parts match, and the next, "
                     "sg13_lv_nmos with gate INN, body VSS, drain and source OUTP TAIL, has none in the layout"]


# MID tied to the tail puts M4 beside M0
def test_short_of_inner_nets_fails():
    found = differences(LAYOUT.replace("m1_5_7#", "a_10_20#"))
    assert found == ["sg13_lv_nmos: 4 in the layout, 5 in the schematic (parallel ones as one)",
                     "7 nets in the layout, 8 in the schematic"]


def test_moved_gate_fails():
    layout = LAYOUT.replace("X6 m1_5_7# BIAS OUTN", "X6 m1_5_7# INN OUTN").replace("X7 VSS BIAS", "X7 VSS INN")
    found = differences(layout)
    assert found == ["no one-to-one map of the nets: at best 0 of 6 parts match, and the next, "
                     "sg13_lv_nmos with gate BIAS, body VSS, drain and source MID OUTN, has none in the layout"]


def test_port_on_no_device_fails():
    found = differences(LAYOUT.replace("# INN OUTP", "# a_50_50# OUTP").replace("OUTP INN a", "OUTP a_50_50# a"))
    assert found == ["port INN reaches no device of the layout"]


def test_port_missing_from_layout_fails():
    with pytest.raises(NetMatchError, match="the layout of pair has no port BIAS"):
        differences(LAYOUT.replace(" OUTN BIAS\n", " OUTN\n", 1))


def test_garbled_device_fails():
    with pytest.raises(NetMatchError, match="cannot read the device X8"):
        differences(LAYOUT.replace("X8 m1_5_7# OUTP cap_cmim", "X8 m1_5_7# cap_cmim"))
    with pytest.raises(NetMatchError, match="cannot read the device X2"):
        differences(LAYOUT.replace("X2 OUTN INP a_10_20# VSS sg13_lv_nmos", "X2 OUTN INP a_10_20# VSS sg13_hv_nmos"))
    with pytest.raises(NetMatchError, match="cannot read the line 'R1 OUTP OUTN 1k'"):
        differences(LAYOUT.replace(".ends", "R1 OUTP OUTN 1k\n.ends"))


def test_missing_cell_fails():
    with pytest.raises(NetMatchError, match="the netlist has no subcircuit pair"):
        differences(LAYOUT.replace("pair", "other"))
    with pytest.raises(NetMatchError, match="has no .ends"):
        differences(LAYOUT.replace(".ends", ""))


def test_search_stops_at_its_step_limit():
    steps = compare_cells(SCHEMATIC, LAYOUT, "pair").steps
    assert compare_cells(SCHEMATIC, LAYOUT, "pair", limit=steps).differences == []
    with pytest.raises(NetMatchError, match=f"no decision after {steps - 1} steps"):
        compare_cells(SCHEMATIC, LAYOUT, "pair", limit=steps - 1)


def test_command_exit_codes(tmp_path, capsys):
    schematic, good, bad = tmp_path / "schematic.spice", tmp_path / "good.spice", tmp_path / "bad.spice"
    schematic.write_text(SCHEMATIC)
    good.write_text(LAYOUT)
    bad.write_text(LAYOUT.replace("X1 VSS BIAS a_10_20#", "X1 VSS BIAS a_30_20#"))
    assert main([str(schematic), str(good), "pair"]) == 0
    assert main([str(schematic), str(bad), "pair"]) == 1
    assert main([str(schematic), str(tmp_path / "missing.spice"), "pair"]) == 2
    output = capsys.readouterr()
    assert "pair: match" in output.out and "pair: differ" in output.out
    assert "missing.spice" in output.err
