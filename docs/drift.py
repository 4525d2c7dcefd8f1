"""Clocked runs of the extracted integrator1 that separate the causes of its per-cycle drift."""
import argparse
import collections
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SETTLING = ROOT / "build/signoff/integrator1/spec/settling"
LOOPGAIN = ROOT / "build/signoff/integrator1/spec/loopgain"
SCHEMATIC = ROOT / "build/integrator1/integrator1.spice"

CLOCKS = {"ph1", "ph1b", "ph1e", "ph1eb", "ph2", "ph2b", "ph2e", "ph2eb"}
ISLANDS = {"xp", "xn", "tp", "tn"}
BOTTOMS = {f"b{side}{unit}" for side in "pn" for unit in range(7)}
SWITCH_GATES = {
    "top": {"ph1e", "ph1eb", "ph2e", "ph2eb"},
    "ph2e": {"ph2e", "ph2eb"},
    "dac": {"ph1", "ph1b", "ph2", "ph2b"},
}
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
UNIT = 24.6e-15
CI = 14 * UNIT
REFERENCE = 0.8 - 0.4


def root(net):
    return net.split("__")[0].lower()


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)[a-zA-Z]*", text)
    if not match:
        sys.exit(f"drift: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def spiceinit():
    if not os.environ.get("PDK_ROOT"):
        sys.exit("drift: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


def run_ngspice(directory, deck):
    (directory / ".spiceinit").write_text(spiceinit().read_text() + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", deck], cwd=directory, env=environment,
                         capture_output=True, text=True, timeout=3600)
    (directory / (Path(deck).stem + ".log")).write_text(run.stdout + run.stderr)
    found = dict(re.findall(r"^([\w()-]+)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M))
    return run.returncode, {name.lower(): float(number) for name, number in found.items()}


# NETLIST EDITS

def insert_before_ends(lines, text):
    end = max(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    lines.insert(end, text)


def drop_coupling(lines, first, second):
    kept, removed = [], 0.0
    for line in lines:
        fields = line.split()
        if line[:1] in "Cc" and len(fields) >= 4:
            pair = {root(fields[1]), root(fields[2])}
            if pair & first and pair & second and len(pair) == 2:
                removed += value(fields[3])
                continue
        kept.append(line)
    return kept, removed


def is_switch(fields, gates):
    return len(fields) > 5 and fields[5].startswith("sg13_lv_") and "l=0.13u" in fields \
        and root(fields[2]) in gates \
        and not root(fields[1]).startswith("xota") and not root(fields[3]).startswith("xota")


def ideal_switches(lines, gates):
    # The wiring stays extracted, and only the channel charge and device capacitance go
    kept, count = [], 0
    for line in lines:
        fields = line.split()
        if line[:1] in "Xx" and is_switch(fields, gates):
            name, drain, gate, source = fields[:4]
            if fields[5] == "sg13_lv_nmos":
                kept.append(f"S{name} {drain} {source} {gate} 0 swn\n")
            else:
                kept.append(f"S{name} {drain} {source} 0 {gate} swp\n")
            count += 1
        else:
            kept.append(line)
    return kept, count


def offset_gates(lines, offset):
    kept, count = [], 0
    for line in lines:
        fields = line.split()
        if line[:1] in "Xx" and len(fields) > 5 and fields[5] == "sg13_lv_nmos" \
                and "l=0.5u" in fields and root(fields[2]) == "xp":
            gate = fields[2]
            fields[2] = f"{gate}_offset"
            kept.append(" ".join(fields) + "\n")
            kept.append(f"Voffset{fields[0]} {gate}_offset {gate} {offset}\n")
            count += 1
        else:
            kept.append(line)
    return kept, count


def edit_netlist(text, edits):
    lines = text.splitlines(keepends=True)
    notes = []
    for edit in edits:
        if edit == "no-ph1-xp":
            lines, removed = drop_coupling(lines, {"ph1"}, {"xp"})
            notes.append(f"{edit}: {removed * 1e15:.3f} fF removed")
        elif edit == "ph1-xn":
            lines, removed = drop_coupling(lines, {"ph1"}, {"xp"})
            insert_before_ends(lines, f"Cdrift_ph1_xn PH1 xn {removed:.6e}\n")
            notes.append(f"{edit}: {removed * 1e15:.3f} fF moved from XP to XN")
        elif edit == "no-clock-islands":
            lines, removed = drop_coupling(lines, CLOCKS, ISLANDS)
            notes.append(f"{edit}: {removed * 1e15:.3f} fF removed")
        elif edit == "no-bottom-islands":
            lines, removed = drop_coupling(lines, BOTTOMS, ISLANDS)
            notes.append(f"{edit}: {removed * 1e15:.3f} fF removed")
        elif edit.startswith("offset="):
            lines, count = offset_gates(lines, value(edit.removeprefix("offset=")))
            if count != 6:
                sys.exit(f"drift: {edit} found {count} input-pair fingers on XP, not 6")
            notes.append(f"{edit}: in the gates of {count} fingers")
        elif edit.removeprefix("ideal-") in SWITCH_GATES:
            lines, count = ideal_switches(lines, SWITCH_GATES[edit.removeprefix("ideal-")])
            if not count:
                sys.exit(f"drift: {edit} found no switch")
            insert_before_ends(lines, ".model swn sw vt={vdd/2} vh=0 ron=300 roff=1e13\n"
                                      ".model swp sw vt={-vdd/2} vh=0 ron=300 roff=1e13\n")
            notes.append(f"{edit}: {count} devices")
        else:
            sys.exit(f"drift: unknown edit {edit}")
    return "".join(lines), notes


# CLOCKED DECK

def sample_times(cycles, period, edge, gap, early):
    half = period / 2
    rows = []
    for n in range(1, cycles + 1):
        start2 = (n - 1) * period + half + gap / 2
        rows.append((f"p2end{n:02d}", start2 + half - gap - early - edge - 0.1e-9))
        rows.append((f"p1end{n:02d}", n * period + half - gap / 2 - early - 0.1e-9))
    return rows


def write_deck(path, header, settings, cmfb):
    edge, gap, early = 0.2e-9, 1e-9, 1e-9
    rows = sample_times(settings.cycles, settings.period, edge, gap, early)
    stop = rows[-1][1] + 1e-9
    bits = "\n".join(f"VD{k} d{k} 0 {{{'vdd' if k < settings.code else 0}}}" for k in range(7))
    measures = "\n".join(
        f"meas tran {name}_{vector} find {vector} at={time:.4e}"
        for name, time in rows for vector in ("vod", "vx", "xcm", "ocm"))
    loads = ""
    for side, out in (("P", "outp"), ("N", "outn")):
        loads += f"CW{side} {out} 0 {{p_wiring}}\n"
        for load, cap in (("S", "p_next_stage"), ("A", "p_adder")):
            node = f"l{load.lower()}{side.lower()}"
            loads += (
                f"XT{load}{side}N {out} ph2 {node} 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1\n"
                f"XT{load}{side}P {out} ph2b {node} vddl sg13_lv_pmos w=4u l=0.13u ng=2 m=1\n"
                f"XR{load}{side}N vcmo ph1 {node} 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1\n"
                f"XR{load}{side}P vcmo ph1b {node} vddl sg13_lv_pmos w=4u l=0.13u ng=2 m=1\n"
                f"C{load}{side} {node} 0 {{{cap}}}\n")
    path.write_text(f"""{header}.include cells.spice
.param p_vcm=0.6 p_refp=0.8 p_refn=0.4 p_vcmi=0.7 p_vcmo=0.55 p_ibias=15u
.param p_next_stage=100f p_adder=50f p_wiring=10f
.param tper={settings.period} half={{tper/2}} tedge={edge} tgap={gap} tearly={early}
.param vid={settings.vid} vid_first={settings.vid + 2 * settings.state}
VVDD vdd 0 {{vdd}}
VLOAD vddl 0 {{vdd}}
VREFP refp 0 {{p_refp}}
VREFN refn 0 {{p_refn}}
VVCMI vcmi 0 {{p_vcmi}}
VVCMO vcmo 0 {{p_vcmo}}
IBIAS 0 ibias {{p_ibias}}
XDUT vdd 0 inp inn outp outn refp refn vcmi vcmo ibias d6 d5 d4 d3 d2 d1 d0 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb integrator1
{loads}.ic v(xdut.xp)={{p_vcmi}} v(xdut.xn)={{p_vcmi}} v(outp)={{p_vcmo}} v(outn)={{p_vcmo}} v({cmfb})=0.4
VINP inp 0 pwl(0 {{p_vcm+vid_first/2}} {{half+half/4}} {{p_vcm+vid_first/2}} {{half+half/4+tedge}} {{p_vcm+vid/2}})
VINN inn 0 pwl(0 {{p_vcm-vid_first/2}} {{half+half/4}} {{p_vcm-vid_first/2}} {{half+half/4+tedge}} {{p_vcm-vid/2}})
{bits}
VPH1 ph1 ph1x pulse(0 {{vdd}} {{tper+tgap/2}} {{tedge}} {{tedge}} {{half-tgap-tedge}} {{tper}})
VPH1X ph1x 0 pulse({{vdd}} 0 {{half-tgap/2}} {{tedge}} {{tedge}} 1)
VPH1E ph1e ph1ex pulse(0 {{vdd}} {{tper+tgap/2}} {{tedge}} {{tedge}} {{half-tgap-tearly-tedge}} {{tper}})
VPH1EX ph1ex 0 pulse({{vdd}} 0 {{half-tgap/2-tearly}} {{tedge}} {{tedge}} 1)
VPH2 ph2 0 pulse(0 {{vdd}} {{half+tgap/2}} {{tedge}} {{tedge}} {{half-tgap-tedge}} {{tper}})
VPH2E ph2e 0 pulse(0 {{vdd}} {{half+tgap/2}} {{tedge}} {{tedge}} {{half-tgap-tearly-tedge}} {{tper}})
BPH1B ph1b 0 v={{vdd}}-v(ph1)
BPH1EB ph1eb 0 v={{vdd}}-v(ph1e)
BPH2B ph2b 0 v={{vdd}}-v(ph2)
BPH2EB ph2eb 0 v={{vdd}}-v(ph2e)
.options reltol=1e-5 abstol=1e-13 vntol=1e-7
.tran 10p {stop:.4e} 0 20p
.control
run
let vod = v(outp) - v(outn)
let vx = v(xdut.xp) - v(xdut.xn)
let xcm = (v(xdut.xp) + v(xdut.xn)) / 2
let ocm = (v(outp) + v(outn)) / 2
{measures}
.endc
.end
""")


def corner_header(decks, corner):
    deck = (decks / corner / "run.sp").read_text().splitlines(keepends=True)[:12]
    return "".join(line for line in deck if not line.startswith(".include"))


def clocked(args):
    if args.vid is None:
        args.vid = 0.4 * (2 * args.code - 7) / 7
    args.work.mkdir(parents=True, exist_ok=True)
    source = args.schematic or args.decks / args.corner / "cells.spice"
    netlist, notes = edit_netlist(source.read_text(), args.edit)
    (args.work / "cells.spice").write_text(netlist)
    cmfb = "xdut.xota.cmfb" if args.schematic else "xdut.xota_cmfb"
    write_deck(args.work / "drift.sp", corner_header(args.decks, args.corner), args, cmfb)
    status, found = run_ngspice(args.work, "drift.sp")
    if status or f"p1end{args.cycles:02d}_ocm" not in found:
        sys.exit(f"drift: ngspice failed in {args.work} (exit {status})")

    for note in notes:
        print(note)
    print(f"{args.corner}, code {args.code}, vid {args.vid * 1e3:.2f} mV, state {args.state * 1e3:g} mV, "
          f"period {args.period * 1e9:g} ns, {'schematic' if args.schematic else 'extracted'} "
          f"{' '.join(args.edit)}")
    print("cycle  vod_mV  step_mV  ph1_shift_mV  vx_ph2_mV  vx_ph1_mV  xcm_ph2_V  ocm_ph2_V")
    previous = None
    for n in range(1, args.cycles + 1):
        end = found[f"p2end{n:02d}_vod"]
        shift = found[f"p1end{n:02d}_vod"] - end
        step = "" if previous is None else f"{(end - previous) * 1e3:7.3f}"
        print(f"{n:5d}  {end * 1e3:6.2f}  {step:>7s}  {shift * 1e3:12.3f}"
              f"  {found[f'p2end{n:02d}_vx'] * 1e3:9.4f}  {found[f'p1end{n:02d}_vx'] * 1e3:9.4f}"
              f"  {found[f'p2end{n:02d}_xcm']:9.5f}  {found[f'p2end{n:02d}_ocm']:9.5f}")
        previous = end


# UNIT WEIGHTS

def coupling_totals(text):
    totals = collections.defaultdict(float)
    for line in text.splitlines():
        fields = line.split()
        if line[:1] in "Cc" and len(fields) >= 4:
            totals[frozenset((root(fields[1]), root(fields[2])))] += value(fields[3])
    return totals


def weights(args):
    totals = coupling_totals((args.decks / args.corner / "cells.spice").read_text())
    extra = {}
    for side, top, summing in (("p", "tp", "xp"), ("n", "tn", "xn")):
        extra[side] = [sum(totals.get(frozenset((f"b{side}{unit}", island)), 0.0)
                           for island in (top, summing)) for unit in range(7)]
    if extra["p"] == [0.0] * 7 or extra["n"] == [0.0] * 7:
        sys.exit("drift: no bottom-plate coupling found")
    print("unit  bp_to_tp_xp_fF  bn_to_tn_xn_fF")
    for unit in range(7):
        print(f"{unit:4d}  {extra['p'][unit] * 1e15:14.3f}  {extra['n'][unit] * 1e15:14.3f}")

    # At a balanced input only the extra weight of units 0 to k-1 against the mean moves the state
    print("code  element_step_mV")
    for code in range(8):
        step = 0.0
        for side in "pn":
            mean = sum(extra[side]) / 7
            step -= REFERENCE * sum(weight - mean for weight in extra[side][:code]) / CI
        print(f"{code:4d}  {step * 1e3:15.3f}")


# OTA OFFSET

def offset(args):
    deck = (args.loopgain / "loopgain.sp").read_text()
    head, _, rest = deck.partition(".control")
    _, _, tail = rest.partition(".endc")
    if not tail:
        sys.exit("drift: the loopgain deck has no control block")
    head = re.sub(r'\.include "[^"]*header\.spice"', ".include header.spice", head)
    control = ".control\nop\nprint v(lg_gp)-v(lg_gn)\n.endc"
    args.work.mkdir(parents=True, exist_ok=True)
    (args.work / "header.spice").write_text((args.loopgain / "header.spice").read_text())

    print("shorted  offset_mV")
    for nets in [[]] + [[net] for net in args.short] + [["all"]]:
        lines = []
        for line in head.splitlines(keepends=True):
            fields = line.split()
            if line.startswith("Rw") and value(fields[3]) < 1e6 \
                    and ("all" in nets or root(fields[1]) in nets):
                line = f"{fields[0]} {fields[1]} {fields[2]} 1m\n"
            lines.append(line)
        name = "op_" + ("_".join(nets) or "none")
        (args.work / f"{name}.sp").write_text("".join(lines) + control + tail)
        status, found = run_ngspice(args.work, f"{name}.sp")
        if status or "v(lg_gp)-v(lg_gn)" not in found:
            sys.exit(f"drift: ngspice failed on {name}.sp (exit {status})")
        print(f"{' '.join(nets) or 'none':>12s}  {found['v(lg_gp)-v(lg_gn)'] * 1e3:9.4f}")


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run")
    run.add_argument("--decks", type=Path, default=SETTLING)
    run.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    run.add_argument("--schematic", type=Path, nargs="?", const=SCHEMATIC, default=None)
    run.add_argument("--code", type=int, default=4, choices=range(8))
    run.add_argument("--vid", type=float, default=None,
                     help="differential input in V, by default the level that balances the code")
    run.add_argument("--state", type=float, default=0.0,
                     help="differential output in V that the first cycle adds")
    run.add_argument("--period", type=float, default=50e-9)
    run.add_argument("--cycles", type=int, default=12)
    run.add_argument("--edit", action="append", default=[])
    run.add_argument("--work", type=Path, required=True)

    unit = commands.add_parser("weights")
    unit.add_argument("--decks", type=Path, default=SETTLING)
    unit.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])

    dc = commands.add_parser("offset")
    dc.add_argument("--loopgain", type=Path, default=LOOPGAIN / "tt")
    dc.add_argument("--short", nargs="*", default=[])
    dc.add_argument("--work", type=Path, required=True)

    args = parser.parse_args()
    {"run": clocked, "weights": weights, "offset": offset}[args.command](args)


if __name__ == "__main__":
    main()
