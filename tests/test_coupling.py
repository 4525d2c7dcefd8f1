import subprocess
from pathlib import Path

import pytest

from hodac.backend import coupling
from hodac.backend.wiring import WiringError

CLOCKS = ["PH1", "PH1B", "PH1E", "PH1EB", "PH2", "PH2B", "PH2E", "PH2EB"]


def netlist(extra, clocks=CLOCKS):
    """An extracted-style netlist in which every clock and summing net reaches some capacitor."""
    lines = ["* integrator1, extracted by Magic",
             ".subckt integrator1 VSS XP XN " + " ".join(clocks)]
    lines += [f"Cg{index} {clock}__label{index}xt0 VSS__label1xt0 1e-15" for index, clock in enumerate(clocks)]
    lines += ["Cgx xp__a_1_2t0 VSS 2e-14", "Cgy xn__a_3_4n1 VSS 2e-14", *extra, ".ends"]
    return "\n".join(lines) + "\n"


def figures(text, tmp_path, capsys):
    path = tmp_path / "integrator1.spice"
    path.write_text(text)
    assert coupling.main([str(path)]) == 0
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_pieces_of_a_net_add_up():
    text = netlist(["Cw1 PH2E__label1xn0 xn__a_3382_37812t12 1.7e-16",
                    "Cw2 xn__a_3382_37812n7 PH2E__label1xn0 1.7e-16",
                    "Cw3 PH2E__label1xt0 xp__a_2528_21534t3 2.0e-17"])
    totals = coupling.clock_coupling(text)
    assert round(totals["ph2e"]["xn"] * 1e15, 6) == 0.34
    assert round(totals["ph2e"]["xp"] * 1e15, 6) == 0.02


def test_a_net_whose_name_starts_like_a_clock_is_not_that_clock():
    text = netlist(["Cw1 PH2EB__label1xn0 xn 3e-16", "Cw2 ph1x xp 3e-16"])
    totals = coupling.clock_coupling(text)
    assert totals["ph2e"]["xn"] == 0
    assert round(totals["ph2eb"]["xn"] * 1e15, 6) == 0.3
    assert totals["ph1"]["xp"] == 0


def test_coupling_to_ground_or_between_clocks_is_not_counted():
    text = netlist(["Cw1 PH1 PH2 5e-16", "Cw2 xp xn 4e-15"])
    totals = coupling.clock_coupling(text)
    assert all(value == 0 for clock in totals.values() for value in clock.values())


@pytest.mark.parametrize("plus,minus", [(0.3, 0.1), (0.1, 0.3)])
def test_the_largest_difference_is_taken_in_either_sense(plus, minus):
    text = netlist([f"Cw1 PH1E xp {plus}e-15", f"Cw2 PH1E xn {minus}e-15",
                    "Cw3 PH2 xp 0.15e-15", "Cw4 PH2 xn 0.05e-15"])
    clock, difference = coupling.imbalance(coupling.clock_coupling(text))
    assert clock == "ph1e"
    assert round(difference * 1e15, 6) == 0.2


@pytest.mark.parametrize("first,second", [("PH1", "PH2EB"), ("PH2EB", "PH1")])
def test_the_worst_clock_wins_whichever_comes_first(first, second):
    text = netlist([f"Cw1 {first} xp 0.61e-15", f"Cw2 {second} xn 0.49e-15"])
    clock, difference = coupling.imbalance(coupling.clock_coupling(text))
    assert clock == first.lower()
    assert round(difference * 1e15, 6) == 0.61


def test_figures_printed_in_femtofarads(tmp_path, capsys):
    found = figures(netlist(["Cw1 PH2E xn 0.6858e-15", "Cw2 PH2E xp 0.0862e-15"]), tmp_path, capsys)
    assert found["ph2e_xn_ff"] == 0.6858
    assert found["ph2e_xp_ff"] == 0.0862
    assert found["clock_imbalance_ff"] == 0.5996
    assert len(found) == 17


def test_missing_clock_fails(tmp_path, capsys):
    path = tmp_path / "integrator1.spice"
    path.write_text(netlist([], clocks=[clock for clock in CLOCKS if clock != "PH2EB"]))
    assert coupling.main([str(path)]) == 2
    assert "net PH2EB" in capsys.readouterr().err


def test_missing_summing_node_fails():
    text = netlist([]).replace("Cgy xn__a_3_4n1 VSS 2e-14\n", "")
    with pytest.raises(WiringError, match="net XN"):
        coupling.clock_coupling(text)


def test_garbled_capacitor_fails(tmp_path, capsys):
    path = tmp_path / "integrator1.spice"
    path.write_text(netlist(["Cw1 PH1 xp 0.1f"]))
    assert coupling.main([str(path)]) == 2
    assert "cannot read a capacitor" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert coupling.main([str(tmp_path / "none.spice")]) == 2
    assert "none.spice" in capsys.readouterr().err


def test_no_netlist_given_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit):
        coupling.main([])


def test_coupling_against_the_charge_ngspice_moves(tmp_path):
    """A second reading of one coupling: PH2E steps by 1 V with XN held at 0 V,
    and the charge through XN's source is the capacitance between them."""
    text = netlist(["Cw1 PH2E__label1xn0 xn__a_3_4t12 1.7e-16",
                    "Cw2 PH2E__label1xt0 xn__a_3_4n1 1.7e-16",
                    "Cw3 PH2E__label1xt0 xp 2e-17",
                    "Rw1 PH2E PH2E__label1xn0 40", "Rw2 PH2E PH2E__label1xt0 25",
                    "Rw3 xn xn__a_3_4t12 12", "Rw4 xn xn__a_3_4n1 3",
                    "Rw5 xp xp__a_1_2t0 8"])
    totals = coupling.clock_coupling(text)
    body = [line for line in text.splitlines() if line[:1] in "CR"]
    nets = sorted({node for line in body for node in line.split()[1:3] if "__" not in node} | {"VSS"})
    sources = [f"V{index} {net} 0 {'pwl(0 0 1n 0 1.1n 1)' if net == 'PH2E' else 0}"
               for index, net in enumerate(nets)]
    pieces = sorted({node for line in body for node in line.split()[1:3] if "__" in node})
    root = {piece: piece.split("__")[0] for piece in pieces}
    ties = [f"Rtie{index} {piece} {root[piece]} 1e3" for index, piece in enumerate(pieces)
            if not any(line.split()[1:3] in ([piece, root[piece]], [root[piece], piece]) for line in body)]
    xn_source = f"V{nets.index('xn')}"
    deck = ["* coupling by charge", *body, *ties, *sources, ".tran 1p 3n",
            ".control", "run", f"let q = integ(i({xn_source}))",
            "meas tran qn find q at=3n", "print qn", ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    line = next(line for line in run.stdout.splitlines() if line.startswith("qn"))
    charge = float(line.split("=")[1])
    assert charge * 1e15 == pytest.approx(totals["ph2e"]["xn"] * 1e15, rel=0.01, abs=0)
