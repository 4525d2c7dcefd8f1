import csv
import io
import itertools
import math
import os
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from hodac import modulator
from hodac.backend import ota
from hodac.backend.ota import Condition, Design, ModelError

SIGNOFF = Path("signoff/integrator1.toml")
# cap_cmim area capacitance of the kit's cornerCAP.lib against typical
CAPACITOR_CORNERS = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
FINGER = 5.0  # um, widest finger that the OTA's router places
GRID = 0.1  # um, width step

# DEVICE RULES
# gm/ID of each device at tt and 27 C. The nmos current sources run at the hand
# design's density (docs/integrator1.md). The pmos stack runs nearer weak
# inversion than the hand design's, because at ss and 1.08 V its two VDSAT must fit
# between VDD and the output's upper end.
GM_ID = {"tail": 12.0, "tailc": 11.5, "psrc": 12.0, "nsink": 12.0, "pcas": 14.0, "ncas": 14.0}
LENGTH = {"tail": 4.0, "tailc": 1.0, "psrc": 1.0, "nsink": 4.0, "bnc_foot": 2.0, "bpc_foot": 1.0}
# Folded-branch current over the pair's. A ratio of 1.25 was tried so that a
# fully steered pair leaves the pmos cascode conducting, and the settle time on
# the schematic at ss stayed 23.4 ns, so the ratio stays at 1 (docs/sizing.md).
FOLDED_RATIO = 1.0
# Node voltages the bias stacks are sized for at tt: the sink drains and the drop across the pmos sources
SINK_DRAIN = 0.25
SOURCE_DROP = 0.25

# SEARCH
PAIR_LENGTHS = (0.35, 0.5)
PAIR_GM_ID = (14.0, 17.0, 20.0)
PCAS_LENGTHS = (0.5, 0.75, 1.0, 1.5)
NCAS_LENGTHS = (1.0, 1.5, 2.0)
UNIT_SIDES = (4.0, 4.5, 5.0)  # um, tried beside the least side the coefficient row allows
PAIR_CURRENTS = tuple(round(20e-6 + 5e-6 * step, 9) for step in range(17))  # 20 to 100 uA a side

# MARGINS
# The model read the hand sizing's loop gain within 0.8 dB of sign-off at each corner.
LOOP_GAIN_MARGIN_DB = 1.5
# The model's settle time has no wiring resistance and a single-pole tail.
SETTLING_SHARE = 0.8
# The model's phase margin reads 5 to 10 deg under the schematic stability bench, so no margin is added.
PHASE_MARGIN_DB = 0.0
# Every core device keeps this much VDS above VDSAT with the outputs at the settling step's ends.
HEADROOM = 0.03
OUTPUT_SWING = 0.075  # V each side, the 0.3 V differential step
# The switches and the D inverters draw a few uA of dynamic current (246.7 uA read against 240 uA).
DYNAMIC_CURRENT = 10e-6
SNDR_MARGIN_DB = 3.0
# the cold end of the specification range at the low supply, where the input pair's VGS is largest
COLD = Condition("ss_cold", "ss", 1.08, -20.0, CAPACITOR_CORNERS["wcs"])


class SizingError(ValueError):
    pass


# LIMITS
def read_limits(path=SIGNOFF):
    """Corners and the rows the model predicts, from the sign-off configuration and its includes."""
    path = Path(path)
    corners, rows = [], {}
    seen = set()

    def read(part):
        if part in seen:
            return
        seen.add(part)
        try:
            document = tomllib.loads(part.read_text())
        except FileNotFoundError:
            raise SizingError(f"{part}: no such file") from None
        except tomllib.TOMLDecodeError as error:
            raise SizingError(f"{part}: not valid TOML: {error}") from None
        includes = document.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            read(Path(include))
        for corner in document.get("corner", []):
            capacitor = corner.get("cap", "typ")
            if capacitor not in CAPACITOR_CORNERS:
                raise SizingError(f"{part}: corner {corner['name']}: unknown capacitor corner {capacitor!r}")
            corners.append(Condition(corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"]),
                                     CAPACITOR_CORNERS[capacitor]))
        for row in document.get("spec", []):
            if not row.get("stretch"):
                rows[row["name"]] = row

    read(path)
    needed = ("loop_gain", "settling", "ota_current", "sndr", "phase_margin_2", "phase_margin_1")
    missing = [name for name in needed if name not in rows]
    if missing:
        raise SizingError(f"{path}: no row {missing[0]}, which the sizing must meet")
    if not corners:
        raise SizingError(f"{path}: no corners")
    return corners, rows


@dataclass(frozen=True)
class Targets:
    loop_gain_db: float
    loop_gain_vdd: float
    settle_ns: float
    current_ua: float
    pm2_deg: float
    pm1_deg: float
    sndr_db: float

    @classmethod
    def from_rows(cls, rows):
        return cls(loop_gain_db=rows["loop_gain"]["min"] + LOOP_GAIN_MARGIN_DB,
                   loop_gain_vdd=float(rows["loop_gain"].get("at", {}).get("vdd", 1.2)),
                   settle_ns=rows["settling"]["max"] * SETTLING_SHARE,
                   current_ua=rows["ota_current"]["max"] - DYNAMIC_CURRENT * 1e6,
                   pm2_deg=rows["phase_margin_2"]["min"] + PHASE_MARGIN_DB,
                   pm1_deg=rows["phase_margin_1"]["min"] + PHASE_MARGIN_DB,
                   sndr_db=rows["sndr"]["min"] + SNDR_MARGIN_DB)


# DEVICES
def fingers(width):
    return max(1, math.ceil(width / FINGER - 1e-9))


def device(width, length):
    width = max(GRID, round(width / GRID) * GRID)
    return {"w": round(width, 3), "l": length, "ng": fingers(width)}


@dataclass(frozen=True)
class Choice:
    pair_length: float
    pair_gm_id: float
    pcas_length: float
    ncas_length: float
    unit_side: float
    integrating_units: int
    pair_current: float

    def label(self):
        return (f"pair {self.pair_current * 1e6:g} uA, L {self.pair_length:g} um at gm/ID {self.pair_gm_id:g}, "
                f"pmos cascode L {self.pcas_length:g} um, nmos cascode L {self.ncas_length:g} um, "
                f"unit {self.unit_side:g} um, Ci {self.integrating_units} units")


def densities(lookup, choice, operating, condition):
    """ID/W of every core device at its gm/ID, with the node voltages of the sizing targets."""
    vdd, vcmi, vcmo = condition.vdd, operating["vcmi"], operating["vcmo"]
    folding = vdd - SOURCE_DROP

    def at(kind, length, vds, vsb, gm_id):
        try:
            return lookup.tables.lookup(kind, condition.process, condition.temperature, length, vds, vsb, gm_id=gm_id)
        except Exception as error:
            raise ModelError(f"{kind} L {length:g} um at gm/ID {gm_id:g}: {error}") from None

    points = {}
    tail = 0.3
    for _ in range(3):
        points["in"] = at("nmos", choice.pair_length, folding - tail, tail, choice.pair_gm_id)
        tail = vcmi - points["in"].vgs
    points["tail"] = at("nmos", LENGTH["tail"], tail, 0.0, GM_ID["tail"])
    points["tailc"] = at("nmos", LENGTH["tailc"], tail, 0.0, GM_ID["tailc"])
    points["psrc"] = at("pmos", LENGTH["psrc"], SOURCE_DROP, 0.0, GM_ID["psrc"])
    points["pcas"] = at("pmos", choice.pcas_length, folding - vcmo, SOURCE_DROP, GM_ID["pcas"])
    points["ncas"] = at("nmos", choice.ncas_length, vcmo - SINK_DRAIN, SINK_DRAIN, GM_ID["ncas"])
    points["nsink"] = at("nmos", LENGTH["nsink"], SINK_DRAIN, 0.0, GM_ID["nsink"])
    return points


def foot(lookup, kind, condition, diode, drop, current):
    """Width of a bias stack's foot that puts its drain at drop from the rail."""
    vgs = 0.5
    for _ in range(4):
        vgs = lookup.at(kind, condition, diode["l"], vgs, drop, current, diode["w"]).vgs
    gate = drop + vgs
    length = LENGTH["bnc_foot" if kind == "nmos" else "bpc_foot"]
    point = lookup.tables.lookup(kind, condition.process, condition.temperature, length, drop, 0.0,
                                 vgs=min(gate, 1.2))
    if point.id_w <= 0:
        raise ModelError(f"the {kind} bias foot conducts nothing at {gate:.3f} V")
    return current / point.id_w


def build(choice, points, capacitors, base, lookup, condition):
    """A Design of the choice: core widths from the densities, the bias network from the mirrors."""
    ibias = base["operating"]["ibias"]
    pair = choice.pair_current
    folded = FOLDED_RATIO * pair
    currents = {"in": pair, "tail": pair, "tailc": pair, "psrc": pair + folded, "pcas": folded, "ncas": folded,
                "nsink": folded}
    lengths = {"in": choice.pair_length, "pcas": choice.pcas_length, "ncas": choice.ncas_length, **LENGTH}
    devices = {name: device(currents[name] / points[name].id_w, lengths[name]) for name in currents}
    ratio = {name: ibias / currents[name] for name in currents}
    devices["bn"] = device(devices["tail"]["w"] * ratio["tail"], LENGTH["tail"])
    devices["nsink"] = device(devices["bn"]["w"] / ratio["nsink"], LENGTH["nsink"])
    devices["bp"] = device(devices["psrc"]["w"] * ratio["psrc"], LENGTH["psrc"])
    devices["bnc"] = device(devices["ncas"]["w"] * ratio["ncas"], choice.ncas_length)
    devices["bpc"] = device(devices["pcas"]["w"] * ratio["pcas"], choice.pcas_length)
    devices["bcr"] = device(devices["tailc"]["w"] * ratio["tailc"], LENGTH["tailc"])
    devices["bnc_foot"] = device(foot(lookup, "nmos", condition, devices["bnc"], SINK_DRAIN, ibias), LENGTH["bnc_foot"])
    devices["bpc_foot"] = device(foot(lookup, "pmos", condition, devices["bpc"], SOURCE_DROP, ibias), LENGTH["bpc_foot"])
    for name, sizes in base["devices"].items():
        devices.setdefault(name, dict(sizes))
    unit = ota.cap_cmim(choice.unit_side, choice.unit_side)
    sides = capacitors["cmfb_sides"]
    if "case" in capacitors:
        from hodac.backend import coefficient

        gate = points["tailc"].cgg_total * devices["tailc"]["w"] / ota.WIDTH
        sense, switched = coefficient.cmfb_sides(capacitors["case"], gate)
        sides = (sense, sense, switched, switched)
    return Design(devices=devices, unit_w=choice.unit_side, unit_l=choice.unit_side,
                  sampling_units=ota.SAMPLING_UNITS, integrating_units=choice.integrating_units,
                  sense=ota.cap_cmim(sides[0], sides[1]), switched=ota.cap_cmim(sides[2], sides[3]),
                  load=dict(base["load"]), operating=dict(base["operating"]), cmfb_sides=sides), unit


# CHECKS
def headroom(point, design, swing=OUTPUT_SWING):
    """Least VDS - VDSAT of each core device with the outputs at VCMO +- swing."""
    vcmo = design.operating["vcmo"]
    vds = {name: value[0] for name, value in point.vds.items()}
    vds["ncas"] = vcmo - swing - point.nodes["sink"]
    vds["pcas"] = point.nodes["folding"] - (vcmo + swing)
    return {name: vds[name] - point.devices[name].vdsat for name in vds}


def sndr_db(figures, design, context):
    """SNDR at -3 dBFS from kT/C of both phases, the OTA's sampled noise and the quantisation noise."""
    signal = (context["reference"] * 10 ** (-3 / 20)) ** 2 / 2
    ktc = 4 * ota.BOLTZMANN * context["temperature_k"] / (context["osr"] * design.cs)
    quantisation = signal / 10 ** (context["sqnr_db"] / 10)
    return 10 * math.log10(signal / (ktc + figures["noise_sampled_v2"] + quantisation))


def misses(predictions, design, targets, context):
    """Every row that a prediction misses, as text; empty when the sizing meets them all."""
    found = []
    for prediction in predictions:
        figures, name = prediction.figures, prediction.condition.name
        if name == COLD.name:
            pass
        else:
            if figures["loop_gain_db"] < targets.loop_gain_db:
                found.append(f"loop gain {figures['loop_gain_db']:.2f} dB at {name}, under {targets.loop_gain_db:g} dB")
            if figures["settle_ns"] > targets.settle_ns:
                found.append(f"settle time {figures['settle_ns']:.2f} ns at {name}, over {targets.settle_ns:g} ns")
            if figures["pm2_deg"] < targets.pm2_deg:
                found.append(f"phase-2 margin {figures['pm2_deg']:.1f} deg at {name}, under {targets.pm2_deg:g} deg")
            if figures["pm1_deg"] < targets.pm1_deg:
                found.append(f"phase-1 margin {figures['pm1_deg']:.1f} deg at {name}, under {targets.pm1_deg:g} deg")
            if figures["current_ua"] > targets.current_ua:
                found.append(f"current {figures['current_ua']:.1f} uA at {name}, over {targets.current_ua:g} uA")
            if figures["sndr_db"] < targets.sndr_db:
                found.append(f"SNDR {figures['sndr_db']:.1f} dB at {name}, under {targets.sndr_db:g} dB")
        room = headroom(prediction.point, design)
        least = min(room, key=room.get)
        if room[least] < HEADROOM:
            found.append(f"{least} has {room[least] * 1e3:.0f} mV above VDSAT at {name}, under {HEADROOM * 1e3:g} mV")
    return found


def conditions(corners):
    return list(corners) + [COLD]


def gain_condition(condition, targets):
    return Condition(f"{condition.name}_{targets.loop_gain_vdd:g}v", condition.process, targets.loop_gain_vdd,
                     condition.temperature, condition.capacitor)


def predict(design, lookup, corners, targets, context, solve=True, halved=True):
    """Predictions at every corner and the cold headroom point, with the node voltages solved from the
    bias network (solve) or held at the sizing targets."""
    predictions = []
    for condition in conditions(corners):
        nodes = None if solve else {"sink": SINK_DRAIN, "source_drop": SOURCE_DROP}
        prediction = ota.predict_at(design, lookup, condition, gain_condition(condition, targets),
                                    context["osr"], context["band_hz"], nodes, halved=halved)
        prediction.figures["sndr_db"] = sndr_db(prediction.figures, design, context)
        predictions.append(prediction)
    return predictions


# SEARCH
@dataclass
class Candidate:
    choice: Choice
    design: Design
    predictions: list
    misses: list

    @property
    def current_ua(self):
        return max(prediction.figures["current_ua"] for prediction in self.predictions)


def choose(candidates):
    """The candidate of least supply current among those that miss nothing; None when none qualifies."""
    met = [candidate for candidate in candidates if not candidate.misses]
    if not met:
        return None
    return min(met, key=lambda candidate: (candidate.current_ua, candidate.choice.pair_current))


def search(lookup, capacitors, base, corners, targets, context, log=None):
    """Least current first within each combination of lengths, densities and capacitors; the screen
    holds the node voltages at their targets, and the few that pass it are predicted again with the
    bias network solved at every corner."""
    tt = next((corner for corner in corners if corner.process == "tt"), corners[0])
    # the bias feet are sized where the headroom is least, at the slow corner
    slow = next((corner for corner in corners if corner.process == "ss"), tt)
    sides = sorted({capacitors["unit_side"], *[side for side in UNIT_SIDES if side > capacitors["unit_side"]]})
    screened, tried = [], 0
    for pair_length, pair_gm_id, pcas_length, ncas_length in itertools.product(
            PAIR_LENGTHS, PAIR_GM_ID, PCAS_LENGTHS, NCAS_LENGTHS):
        try:
            points = densities(lookup, Choice(pair_length, pair_gm_id, pcas_length, ncas_length, 0, 0, 0),
                               base["operating"], tt)
        except ModelError:
            continue
        for side, units in itertools.product(sides, capacitors["integrating_units"]):
            for current in PAIR_CURRENTS:
                choice = Choice(pair_length, pair_gm_id, pcas_length, ncas_length, side, units, current)
                tried += 1
                try:
                    design, _ = build(choice, points, capacitors, base, lookup, slow)
                    predictions = predict(design, lookup, corners, targets, context, solve=False, halved=False)
                except ModelError:
                    continue
                found = misses(predictions, design, targets, context)
                if not found:
                    screened.append(Candidate(choice, design, predictions, found))
                    break
                if any("current" in text for text in found):
                    break
    screened.sort(key=lambda candidate: (candidate.current_ua, candidate.choice.pair_current))
    verified = []
    for candidate in screened:
        try:
            predictions = predict(candidate.design, lookup, corners, targets, context)
        except ModelError as error:
            verified.append(replace(candidate, misses=[str(error)]))
            continue
        verified.append(replace(candidate, predictions=predictions,
                                misses=misses(predictions, candidate.design, targets, context)))
        if not verified[-1].misses:
            break
    if log is not None:
        log.append(f"{tried} sizings screened, {len(screened)} passed the screen, "
                   f"{len(verified)} predicted with the bias network solved")
    return choose(verified), verified


# SWITCHES
# The switch sizes of the hand design but for the CMFB and the next stage; their
# on resistance against the phase window is reported, and the phase-2 loop
# carries the sampling path's. The CMFB switches are transmission gates. At ss,
# -20 C and 1.08 V a 0.5 um nmos alone passes VCR and CMFB (about 0.45 V) at
# 40 kohm and VCMO at 660 kohm, and the switched capacitors behind it left a
# 6 ns tail on the settling step. The CMFB gates on the outputs (sw_cmo) and the
# next stage's gates (sw_load, not drawn here) pass the common mode, where both
# devices of a gate are near threshold at that corner, so they are twice the
# other CMFB gates (sw_cm) and the top-plate gates: with all of them at
# 1 um / 2 um and 2 um / 4 um a 0.3 V step that ended at 0 V settled in 25 ns
# (docs/integrator1.md, Settling). The gates on the CMBP and CMBN side stay
# small, because their charge injection lands on the CMFB net and moves the
# clocked output common mode. The pmos is twice the nmos.
SWITCHES = {
    "sw_cm_n": (1.0, 0.13, 1), "sw_cm_p": (2.0, 0.13, 1), "sw_cmo_n": (2.0, 0.13, 1), "sw_cmo_p": (4.0, 0.13, 2),
    "sw_top_n": (2.0, 0.13, 1), "sw_top_p": (4.0, 0.13, 2), "sw_load_n": (4.0, 0.13, 2), "sw_load_p": (8.0, 0.13, 4),
    "sw_in_n": (1.0, 0.13, 1), "sw_in_p": (2.0, 0.13, 1), "sw_ref_n": (1.0, 0.13, 1), "sw_ref_p": (2.0, 0.13, 1),
    "inv_n": (0.5, 0.13, 1), "inv_p": (1.0, 0.13, 1),
}
WINDOW_SHARE = 0.4  # of a period: a phase less its non-overlap and edges
SWITCH_TAUS = 10  # time constants of a switch's RC that must fit the window


def context_of(case, sizing):
    from hodac import modulator

    ntf = modulator.synthesize(sizing.order, sizing.hinf)
    return {"reference": case.reference_v, "temperature_k": case.temperature_k, "osr": sizing.osr,
            "band_hz": case.bandwidth_hz,
            "sqnr_db": modulator.predicted_sqnr_db(ntf, sizing.bits, sizing.osr, 10 ** (-3 / 20))}


def base_of(case, sizing):
    operating = case.operating
    load = case.load
    return {
        "operating": {"vdd": case.supply_v, "vcm": operating.vcm_v, "refp": operating.refp_v,
                      "refn": operating.refn_v, "vcmi": operating.vcmi_v, "vcmo": operating.vcmo_v,
                      "ibias": operating.ibias_a, "fs": sizing.fs_hz},
        "load": {"next_stage": load.next_stage_f, "adder": load.adder_f, "wiring": load.wiring_f,
                 "output_wiring": load.output_wiring_f, "summing_wiring": load.summing_wiring_f,
                 "folding_wiring": load.folding_wiring_f},
        "devices": {name: {"w": w, "l": l, "ng": ng} for name, (w, l, ng) in SWITCHES.items()},
    }


def switch_report(lookup, design, condition):
    """RC of each switch path against the window of a phase."""
    window = WINDOW_SHARE / design.operating.get("fs", 20e6)
    vcmi = design.operating["vcmi"]
    rows = []
    top = ota.parallel(ota.switch_resistance(lookup, design, condition, "sw_top_n", vcmi),
                       ota.switch_resistance(lookup, design, condition, "sw_top_p", vcmi))
    unit = design.unit
    paths = [
        ("top plate to the OTA input, Cs", top, design.cs),
        ("reference, two in series, one unit", 2 * ota.switch_resistance(lookup, design, condition, "sw_ref_n",
                                                                       design.operating.get("refn", 0.4)), unit),
        ("input, one unit", ota.parallel(ota.switch_resistance(lookup, design, condition, "sw_in_n", design.operating.get("vcm", 0.6)),
                                         ota.switch_resistance(lookup, design, condition, "sw_in_p", design.operating.get("vcm", 0.6))), unit),
    ]
    for label, resistance, capacitance in paths:
        tau = resistance * capacitance
        rows.append((label, resistance, capacitance, tau, SWITCH_TAUS * tau <= window))
    return rows, window


# OUTPUTS
BOLTZMANN = 1.380649e-23


def params_text(design, source, sizing=None, predictions=()):
    operating, load = design.operating, design.load
    lines = [f"# generated by hodac size from {source}, do not edit",
             "# Widths and lengths in um, capacitor sides in um, voltages in V, currents in A.", "", "[operating]"]
    lines += [f"{key} = {operating[key]:.6g}" for key in ("vdd", "vcm", "refp", "refn", "vcmi", "vcmo", "ibias", "fs")]
    lines += ["", "[capacitors]", f"unit_w = {design.unit_w:g}", f"unit_l = {design.unit_l:g}",
              f"sampling_units = {design.sampling_units}", f"integrating_units = {design.integrating_units}"]
    lines += [f"{key} = {value:g}" for key, value in zip(ota.CMFB_KEYS, design.cmfb_sides)]
    lines += ["", "[load]"]
    lines += [f"{key} = {load[key]:.6g}" for key in ota.LOAD + ota.LOAD_OPTIONAL]
    if sizing is not None:
        if sizing.order != 2:
            raise SizingError(f"the sndr bench closes a second-order loop, not order {sizing.order}")
        # The OTA's sampled noise is given as the capacitance whose kT/C it equals at
        # tt, so that the bench scales it with the temperature.
        first = next((prediction for prediction in predictions if prediction.condition.name == "tt"), None)
        if first is None:
            raise SizingError("the sampled OTA noise of the sndr bench is taken at corner tt, which is not sized")
        ota_variance = first.figures["noise_sampled_v2"] * sizing.osr
        ota_noise_f = BOLTZMANN * (first.condition.temperature + 273.15) / ota_variance
        lines += ["", "[loop]", f"g2 = {sizing.gains[1]:.6g}", f"c1 = {sizing.feed_forward[0]:.6g}",
                  f"c2 = {sizing.feed_forward[1]:.6g}", f"levels = {modulator.levels(sizing.bits)}",
                  f"osr = {sizing.osr}", f"sampling_f = {sizing.sampling_f:.6g}", f"ota_noise_f = {ota_noise_f:.6g}"]
    for name in ota.CORE + ota.BIAS + tuple(SWITCHES):
        sizes = design.devices[name]
        lines += ["", f"[device.{name}]", f"w = {sizes['w']:g}", f"l = {sizes['l']:g}", f"ng = {sizes['ng']}"]
    return "\n".join(lines) + "\n"


FIGURES = (
    ("current_ua", "supply current (uA)", "{:.1f}"),
    ("loop_gain_db", "loop gain at 1.2 V (dB)", "{:.2f}"),
    ("a0_db", "DC gain A0 at 1.2 V (dB)", "{:.2f}"),
    ("cin_dc_ff", "input pair capacitance at DC, Miller included (fF)", "{:.0f}"),
    ("gm1_ms", "gm1 (mS)", "{:.3f}"),
    ("gm1_id", "gm1/ID1 (1/V)", "{:.1f}"),
    ("gbw2_mhz", "GBW with the phase-2 load (MHz)", "{:.0f}"),
    ("crossover2_mhz", "phase-2 loop crossover (MHz)", "{:.0f}"),
    ("pm2_deg", "phase-2 phase margin (deg)", "{:.1f}"),
    ("crossover1_mhz", "phase-1 loop crossover (MHz)", "{:.0f}"),
    ("pm1_deg", "phase-1 phase margin (deg)", "{:.1f}"),
    ("folding_pole_mhz", "folding-node pole (MHz)", "{:.0f}"),
    ("cascode_zero_mhz", "pmos cascode zero (MHz)", "{:.0f}"),
    ("slew_v_us", "slew rate (V/us)", "{:.0f}"),
    ("settle_ns", "settle time, 0.3 V to 0.1 % (ns)", "{:.2f}"),
    ("settle_half_pair_ns", "settle time with the input pair W halved (ns)", "{:.2f}"),
    ("noise_in_band_uv", "input-referred noise in band, thermal and flicker (uV rms)", "{:.2f}"),
    ("noise_in_band_v2", "the same (V^2)", "{:.4g}"),
    ("noise_sampled_v2", "sampled OTA noise in band at the modulator input (V^2)", "{:.3g}"),
    ("sndr_db", "SNDR at -3 dBFS from kT/C, OTA and quantisation noise (dB)", "{:.1f}"),
    ("least_headroom_mv", "least VDS - VDSAT at VCMO (mV)", "{:.0f}"),
    ("tail_v", "tail node (V)", "{:.3f}"),
    ("sink_v", "sink drains (V)", "{:.3f}"),
    ("folding_v", "folding nodes (V)", "{:.3f}"),
)


def prediction_table(predictions):
    names = [prediction.condition for prediction in predictions]
    header = "| figure | " + " | ".join(f"{c.name} ({c.vdd:g} V, {c.temperature:g} C)" for c in names) + " |"
    lines = [header, "|" + " --- |" * (len(names) + 1)]
    for key, label, form in FIGURES:
        lines.append(f"| {label} | " + " | ".join(form.format(p.figures[key]) for p in predictions) + " |")
    return lines


def prediction_csv(predictions, source):
    stream = io.StringIO()
    stream.write(f"# generated by {source}\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(["figure"] + [prediction.condition.name for prediction in predictions])
    for key, _, form in FIGURES:
        writer.writerow([key] + [form.format(prediction.figures[key]) for prediction in predictions])
    return stream.getvalue()


# COMMANDS
def load_tables(folder):
    from hodac.backend import devices

    return ota.Lookup(devices.load(folder=folder))


def report_text(case_path, sizing, chosen, verified, targets, corners, lookup, log):
    design = chosen.design
    sides = sorted({sizing.unit_side_um, *[side for side in UNIT_SIDES if side > sizing.unit_side_um]})
    lines = [f"<!-- generated by hodac size from {case_path} -->", "", "# Sizing of integrator1", "",
             f"Chosen for the least supply current that the model predicts to meet every row: {chosen.choice.label()}.", ""]
    lines += ["## Capacitors", "", "| item | value |", "| --- | --- |"]
    lines += [f"| {label} | {value} |" for label, value in sizing.rows() if not label.startswith("CMFB")]
    sense_w, _, switched_w, _ = design.cmfb_sides
    lines += [f"| unit side of the sizing | {design.unit_w:g} um, {design.unit * 1e15:.2f} fF, the least current "
              f"among the sides {', '.join(f'{side:g}' for side in sides)} um |",
              f"| CMFB sense, switched | {sense_w:g} um ({design.sense * 1e15:.1f} fF), {switched_w:g} um "
              f"({design.switched * 1e15:.1f} fF), the sense capacitor at the gate capacitance of tailc |"]
    lines += ["", "## Targets", "", "| row | target of the sizing |", "| --- | --- |",
              f"| loop gain at {targets.loop_gain_vdd:g} V | at least {targets.loop_gain_db:g} dB |",
              f"| settle time | at most {targets.settle_ns:g} ns |",
              f"| supply current | at most {targets.current_ua:g} uA |",
              f"| phase margin, phase 2 and phase 1 | at least {targets.pm2_deg:g} and {targets.pm1_deg:g} deg |",
              f"| SNDR | at least {targets.sndr_db:g} dB |",
              f"| headroom | VDS - VDSAT of at least {HEADROOM * 1e3:g} mV, outputs at VCMO +- {OUTPUT_SWING:g} V |", ""]
    lines += ["## Devices", "", "| device | W (um) | L (um) | fingers | current (uA) |", "| --- | --- | --- | --- | --- |"]
    currents = design.currents()
    for name in ota.CORE + ota.BIAS:
        sizes = design.devices[name]
        lines.append(f"| {name} | {sizes['w']:g} | {sizes['l']:g} | {sizes['ng']} | {currents[name] * 1e6:.1f} |")
    lines += ["", "## Predictions", ""] + prediction_table(chosen.predictions)
    tt = next(corner for corner in corners if corner.process == "tt")
    rows, window = switch_report(lookup, design, tt)
    lines += ["", "## Switches at tt", "", f"The window of a phase is {window * 1e9:.1f} ns.", "",
              "| path | R (ohm) | C (fF) | RC (ps) | 10 RC in the window |", "| --- | --- | --- | --- | --- |"]
    lines += [f"| {label} | {r:.0f} | {c * 1e15:.1f} | {r * c * 1e12:.1f} | {'yes' if fits else 'no'} |"
              for label, r, c, _, fits in rows]
    lines += ["", "## Search", ""] + [f"- {line}" for line in log] + [""]
    return "\n".join(lines)


def write_outputs(folder, files):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        temporary = folder / f".{name}.partial"
        temporary.write_text(text)
        os.replace(temporary, folder / name)


def run_size(args):
    from hodac import case as case_file
    from hodac.backend import coefficient

    started = time.perf_counter()
    case = case_file.load_case(args.case)
    if case.operating is None or case.load is None:
        raise SizingError(f"{args.case}: the case needs [operating] and [load] tables to size integrator1")
    corners, rows = read_limits(args.signoff)
    targets = Targets.from_rows(rows)
    sizing = coefficient.size_capacitors(case)
    lookup = load_tables(args.tables)
    capacitors = {"unit_side": sizing.unit_side_um, "integrating_units": (sizing.integrating_units,),
                  "cmfb_sides": (sizing.cmfb_sense_side_um, sizing.cmfb_sense_side_um,
                                 sizing.cmfb_switched_side_um, sizing.cmfb_switched_side_um), "case": case}
    context, base = context_of(case, sizing), base_of(case, sizing)
    log = []
    chosen, verified = search(lookup, capacitors, base, corners, targets, context, log)
    if chosen is None:
        last = verified[-1].misses if verified else ["no sizing passed the screen"]
        raise SizingError(f"no sizing meets every row: {'; '.join(last[:3])}")
    seconds = time.perf_counter() - started
    folder = Path(args.out) if args.out else Path("build") / "size" / case.name
    files = {"params.toml": params_text(chosen.design, args.case, sizing, chosen.predictions),
             "sizing.md": report_text(args.case, sizing, chosen, verified, targets, corners, lookup, log),
             "sizing.csv": prediction_csv(chosen.predictions, f"hodac size from {args.case}")}
    write_outputs(folder, files)
    print(f"integrator1 for {case.name}: {chosen.choice.label()}")
    for line in prediction_table(chosen.predictions):
        print(line)
    print(f"written: {', '.join(str(folder / name) for name in files)} ({seconds:.1f} s)")
    return 0


def run_predict(args):
    from hodac import case as case_file
    from hodac.backend import coefficient, params

    values, devices = params.load_params(args.params)
    design = ota.design_from_params(values, devices)
    corners, rows = read_limits(args.signoff)
    targets = Targets.from_rows(rows)
    case = case_file.load_case(args.case)
    sizing = coefficient.size_capacitors(case)
    lookup = load_tables(args.tables)
    predictions = predict(design, lookup, corners, targets, context_of(case, sizing))
    print(f"predictions for {args.params} (modulator of {args.case})")
    for line in prediction_table(predictions):
        print(line)
    found = misses(predictions, design, targets, context_of(case, sizing))
    for line in found:
        print(f"misses: {line}")
    if args.csv:
        Path(args.csv).write_text(prediction_csv(predictions, f"hodac predict from {args.params}"))
    return 0


def add_size_arguments(parser):
    parser.add_argument("case")
    parser.add_argument("--out", help="output folder, default build/size/CASE")
    parser.add_argument("--tables", default="build/devices", help="device tables, default build/devices")
    parser.add_argument("--signoff", default=str(SIGNOFF), help=f"sign-off configuration, default {SIGNOFF}")


def add_predict_arguments(parser):
    parser.add_argument("params")
    parser.add_argument("--case", default="cases/column.toml", help="the modulator, default cases/column.toml")
    parser.add_argument("--tables", default="build/devices", help="device tables, default build/devices")
    parser.add_argument("--signoff", default=str(SIGNOFF), help=f"sign-off configuration, default {SIGNOFF}")
    parser.add_argument("--csv", help="also write the predictions to this CSV")
