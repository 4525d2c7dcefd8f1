import math
from dataclasses import dataclass, field, replace
from functools import lru_cache

from scipy.optimize import brentq

from hodac.backend.characterise import WIDTH
from hodac.backend.devices import DeviceError

BOLTZMANN = 1.380649e-23
UNIT_EDGE = 40e-18  # F/um of cap_cmim perimeter, the kit model's edge term
UNIT_AREA = 1.5e-15  # F/um^2 of cap_cmim
SAMPLING_UNITS = 7
SETTLE_BAND = 1e-3  # of the step, the settling row's 0.3 mV in 0.3 V
STEP = 0.3  # V, differential output step of the settling row
FLICKER_LOW_HZ = 20e6 / 4096  # one bin of the SNDR bench's FFT

# OTA devices and the net each one's drain sits on
CORE = ("in", "tail", "tailc", "psrc", "pcas", "ncas", "nsink")
BIAS = ("bn", "bp", "bnc", "bnc_foot", "bpc", "bpc_foot", "bcr")
KIND = {"in": "nmos", "tail": "nmos", "tailc": "nmos", "psrc": "pmos", "pcas": "pmos", "ncas": "nmos",
        "nsink": "nmos", "bn": "nmos", "bp": "pmos", "bnc": "nmos", "bnc_foot": "nmos", "bpc": "pmos",
        "bpc_foot": "pmos", "bcr": "nmos"}


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    vdd: float
    temperature: float
    capacitor: float = 1.0  # cap_cmim area capacitance against typical


@dataclass(frozen=True)
class Design:
    """What the model reads of a params file: sizes in um, capacitors in F, operating values in V and A."""
    devices: dict
    unit_w: float
    unit_l: float
    sampling_units: int
    integrating_units: int
    sense: float  # CMFB sense capacitor, one side
    switched: float  # CMFB switched capacitor, one side
    load: dict
    operating: dict
    cmfb_sides: tuple = ()  # um: sense w and l, switched w and l
    capacitor: float = 1.0  # cap_cmim corner, set for each condition

    @property
    def unit(self):
        return self.capacitor * cap_cmim(self.unit_w, self.unit_l)

    @property
    def cs(self):
        return self.sampling_units * self.unit

    @property
    def ci(self):
        return self.integrating_units * self.unit

    @property
    def coefficient(self):
        return self.sampling_units / self.integrating_units

    def currents(self):
        """Branch currents that the mirrors set from IBIAS."""
        ibias = self.operating["ibias"]
        device = self.devices
        aspect = {name: device[name]["w"] / device[name]["l"] for name in device}
        sink = ibias * aspect["nsink"] / aspect["bn"]
        source = ibias * aspect["psrc"] / aspect["bp"]
        tail_fixed = ibias * aspect["tail"] / aspect["bn"]
        pair = source - sink  # each folding node, once the CMFB balances it
        if pair <= 0:
            raise ModelError(f"the pmos sources ({source * 1e6:.1f} uA) do not exceed the sinks "
                             f"({sink * 1e6:.1f} uA), so the input pair has no current")
        tail_cmfb = 2 * pair - tail_fixed
        if tail_cmfb <= 0:
            raise ModelError(f"the fixed tail ({tail_fixed * 1e6:.1f} uA) takes all of the pair's "
                             f"{2 * pair * 1e6:.1f} uA, so the CMFB has no range")
        # MB3, MB4 and MB10 mirror IBIAS from VBP, and MB9 carries the VBPC stack
        supply = 2 * source + 4 * ibias
        return {"in": pair, "tail": tail_fixed, "tailc": tail_cmfb, "psrc": source, "pcas": sink,
                "ncas": sink, "nsink": sink, "bn": ibias, "bp": ibias, "bnc": ibias, "bnc_foot": ibias,
                "bpc": ibias, "bpc_foot": ibias, "bcr": ibias, "supply": supply}


def cap_cmim(width, length):
    return UNIT_AREA * width * length + UNIT_EDGE * 2 * (width + length)


OPERATING = ("vcmi", "vcmo", "ibias")
OPERATING_OTHER = ("vdd", "vcm", "refp", "refn", "fs")
CMFB_KEYS = ("cmfb_sense_w", "cmfb_sense_l", "cmfb_switched_w", "cmfb_switched_l")
LOAD = ("next_stage", "adder", "wiring", "output_wiring", "summing_wiring")
LOAD_OPTIONAL = ("folding_wiring",)


def design_from_params(values, devices):
    """The model's view of a params file as hodac.backend.params.load_params reads it."""
    missing = [name for name in CORE + BIAS if name not in devices]
    if missing:
        raise ModelError(f"device.{missing[0]}: missing, the OTA model needs it")
    missing = [key for key in OPERATING + LOAD if key not in values]
    if missing:
        raise ModelError(f"{missing[0]}: missing, the OTA model needs it")
    return Design(
        devices={name: dict(devices[name]) for name in devices},
        unit_w=values["unit_w"], unit_l=values["unit_l"],
        sampling_units=int(values["sampling_units"]), integrating_units=int(values["integrating_units"]),
        sense=cap_cmim(values["cmfb_sense_w"], values["cmfb_sense_l"]),
        switched=cap_cmim(values["cmfb_switched_w"], values["cmfb_switched_l"]),
        load={key: values[key] for key in LOAD + LOAD_OPTIONAL if key in values},
        operating={key: values[key] for key in values if key in OPERATING + OPERATING_OTHER},
        cmfb_sides=tuple(values[key] for key in CMFB_KEYS))


# LOOKUP
class Lookup:
    """Device figures at a bias, scaled from the tables' finger to a device's width, with a cache."""

    def __init__(self, tables):
        self.tables = tables
        self.cached = lru_cache(maxsize=None)(self._point)
        self.switches = {}

    def off(self, kind, condition, length):
        """Drain capacitance of an off finger with 0.3 V across it."""
        key = (kind, condition.process, condition.temperature, length)
        if key not in self.switches:
            figures = self.tables.lookup(kind, condition.process, condition.temperature, length, 0.3, 0.0, vgs=0.0)
            self.switches[key] = figures.cdd_total
        return self.switches[key]

    def _point(self, kind, process, temperature, length, vds, vsb, id_w):
        return self.tables.lookup(kind, process, temperature, length, vds, vsb, id_w=id_w)

    def at(self, kind, condition, length, vds, vsb, current, width):
        vds = min(max(round(vds, 3), 0.025), 1.2)
        vsb = min(max(round(vsb, 3), 0.0), 0.4)
        id_w = float(f"{current / width:.5g}")
        try:
            point = self.cached(kind, condition.process, condition.temperature, length, vds, vsb, id_w)
        except DeviceError as error:
            raise ModelError(f"{kind} L {length:g} um at {current * 1e6:.1f} uA in {width:g} um, "
                             f"{condition.name}: {error}") from None
        return Device(point, width / WIDTH)


@dataclass(frozen=True)
class Device:
    point: object
    scale: float

    def __getattr__(self, name):
        value = getattr(self.point, name)
        if name in ("vgs", "vth", "vdsat", "gm_id", "gm_gds", "ft", "id_w"):
            return value
        return value * self.scale


# BIAS POINT
def stack(lookup, kind, condition, diode, foot, current):
    """Gate voltage of a cascode bias stack (diode on a foot) and the foot's drain voltage,
    both from the rail the foot sits on."""
    def mismatch(drop):
        gate = drop + diode_vgs(drop)
        at_gate = lookup.tables.lookup(kind, condition.process, condition.temperature, foot["l"],
                                       min(max(drop, 0.025), 1.2), 0.0, vgs=min(gate, 1.2))
        return at_gate.id_w * foot["w"] - current

    def diode_vgs(drop):
        vgs = 0.5
        for _ in range(4):
            vgs = lookup.at(kind, condition, diode["l"], vgs, drop, current, diode["w"]).vgs
        return vgs

    try:
        drop = brentq(mismatch, 0.03, 0.6, xtol=1e-4)
    except ValueError:
        raise ModelError(f"the {kind} cascode bias stack has no operating point at {condition.name}") from None
    return drop + diode_vgs(drop), drop


@dataclass
class Point:
    """Node voltages and device figures of the OTA at one condition."""
    condition: Condition
    nodes: dict
    devices: dict
    vds: dict
    currents: dict


def operating_point(design, lookup, condition, nodes=None):
    """Solve the OTA's node voltages at a condition, or take them as given (the search's targets)."""
    device = design.devices
    current = design.currents()
    vdd, vcmi, vcmo = condition.vdd, design.operating["vcmi"], design.operating["vcmo"]
    if nodes is None:
        vbnc, _ = stack(lookup, "nmos", condition, device["bnc"], device["bnc_foot"], current["bnc"])
        vsgpc, _ = stack(lookup, "pmos", condition, device["bpc"], device["bpc_foot"], current["bpc"])
        sink_drain, folding = 0.25, vdd - 0.3
        for _ in range(4):
            cascode_n = lookup.at("nmos", condition, device["ncas"]["l"], vcmo - sink_drain, sink_drain,
                                  current["ncas"], device["ncas"]["w"])
            sink_drain = vbnc - cascode_n.vgs
            cascode_p = lookup.at("pmos", condition, device["pcas"]["l"], folding - vcmo, vdd - folding,
                                  current["pcas"], device["pcas"]["w"])
            folding = vdd - vsgpc + cascode_p.vgs
        nodes = {"sink": sink_drain, "folding": folding}
    else:
        folding = vdd - nodes["source_drop"]
        nodes = {"sink": nodes["sink"], "folding": folding}
    tail = 0.3
    for _ in range(4):
        pair = lookup.at("nmos", condition, device["in"]["l"], folding - tail, tail, current["in"], device["in"]["w"])
        tail = vcmi - pair.vgs
    nodes["tail"] = tail
    vds = {"in": (folding - tail, tail), "tail": (tail, 0.0), "tailc": (tail, 0.0),
           "psrc": (vdd - folding, 0.0), "pcas": (folding - vcmo, vdd - folding),
           "ncas": (vcmo - nodes["sink"], nodes["sink"]), "nsink": (nodes["sink"], 0.0)}
    figures = {name: lookup.at(KIND[name], condition, device[name]["l"], drain, bulk, current[name], device[name]["w"])
               for name, (drain, bulk) in vds.items()}
    return Point(condition, nodes, figures, vds, current)


# SMALL SIGNAL
def parallel(*resistances):
    return 1 / sum(1 / value for value in resistances)


def gain(point):
    d = point.devices
    folding = 1 / (d["psrc"].gds + d["in"].gds)
    up = 1 / d["pcas"].gds + folding + (d["pcas"].gm + d["pcas"].gmb) / d["pcas"].gds * folding
    down = 1 / d["ncas"].gds + 1 / d["nsink"].gds + (d["ncas"].gm + d["ncas"].gmb) / d["ncas"].gds / d["nsink"].gds
    output = parallel(up, down)
    # the folding node seen from the pair, with the output open at DC
    into_cascode = (down + 1 / d["pcas"].gds) / (1 + (d["pcas"].gm + d["pcas"].gmb) / d["pcas"].gds)
    folding_node = parallel(folding, into_cascode)
    return d["in"].gm * output, output, d["in"].gm * folding_node


def input_capacitance(point, miller):
    pair = point.devices["in"]
    return pair.cgg_total - pair.cgd_total + pair.cgd_total * (1 + miller)


def folding_capacitance(point, design):
    d = point.devices
    return d["in"].cdd_total + d["psrc"].cdd_total + d["pcas"].css_total + design.load.get("folding_wiring", 0.0)


def switch_capacitance(lookup, design, condition, names):
    """Drain capacitance of off switches, one of each named device, overlaps and junctions included."""
    total = 0.0
    for name in names:
        device = design.devices[name]
        kind = "nmos" if name.endswith("_n") else "pmos"
        total += lookup.off(kind, condition, device["l"]) * device["w"] / WIDTH
    return total


# Switches on each node. Each output carries the gates to the next stage and the
# adder (sw_load, the next stage's own) and the CMFB gate (sw_cmo), and in phase 2
# the far side of the two load gates and their reset gates. The summing node
# carries the top-plate gate, and in phase 2 the top plates' own node with its
# other side and the gate to VCMI.
GATE = ("sw_top_n", "sw_top_p")
LOAD_GATE = ("sw_load_n", "sw_load_p")
CMFB_GATE = ("sw_cmo_n", "sw_cmo_p")
OUTPUT_SWITCHES = {1: LOAD_GATE * 2 + CMFB_GATE, 2: LOAD_GATE * 4 + CMFB_GATE}
SUMMING_SWITCHES = {1: GATE, 2: GATE * 3}


def output_capacitance(point, design, phase, switches=0.0):
    d = point.devices
    own = d["pcas"].cdd_total + d["ncas"].cdd_total + design.load["output_wiring"] + design.load["wiring"]
    cmfb = design.capacitor * (design.sense + (design.switched if phase == 2 else 0.0))
    external = design.load["next_stage"] + design.load["adder"] if phase == 2 else 0.0
    return own + cmfb + external + switches


def switch_resistance(lookup, design, condition, name, node):
    """On resistance of a switch of one device kind (sw_*_n or sw_*_p) passing a node voltage."""
    device = design.devices[name]
    kind = "nmos" if name.endswith("_n") else "pmos"
    overdrive = condition.vdd - node if kind == "nmos" else node
    figures = lookup.tables.lookup(kind, condition.process, condition.temperature, device["l"], 0.025, 0.0,
                                   vgs=min(max(overdrive, 0.0), 1.2))
    return WIDTH / (figures.id_w * WIDTH / 0.025 * device["w"]) if figures.id_w > 0 else math.inf


def sampling_path(lookup, design, condition):
    """Resistance in series with Cs in phase 2: the top-plate gate and the seven reference paths in parallel."""
    vcmi = design.operating["vcmi"]
    top = parallel(switch_resistance(lookup, design, condition, "sw_top_n", vcmi),
                   switch_resistance(lookup, design, condition, "sw_top_p", vcmi))
    # each unit reaches its reference through two switches in series, half of them to each reference
    to_refn = 2 * switch_resistance(lookup, design, condition, "sw_ref_n", design.operating.get("refn", 0.4))
    to_refp = 2 * switch_resistance(lookup, design, condition, "sw_ref_p", design.operating.get("refp", 0.8))
    return top + 2 * parallel(to_refn, to_refp) / design.sampling_units


def loop(point, design, phase, series=0.0, lookup=None):
    """Feedback factor, load, crossover and phase margin of the differential loop in a clock phase.

    The folding node is a pole at (gm + gmb) / C of the pmos cascode, and the cascode's drain
    charge per source volt (cds) adds a right-half-plane zero at (gm + gmb) / |cds|, which a
    common-gate AC run of the 30 um / 1 um cascode places within 3 % of the table figure. The
    input pair's cdg is a second such zero. In phase 2, Cs hangs on the summing node through
    the resistance of its switches, which gives the loop some phase lead.
    """
    d = point.devices
    output_switches = summing_switches = 0.0
    if lookup is not None:
        output_switches = switch_capacitance(lookup, design, point.condition, OUTPUT_SWITCHES[phase])
        summing_switches = switch_capacitance(lookup, design, point.condition, SUMMING_SWITCHES[phase])
    fixed = design.load["summing_wiring"] + d["in"].cgg_total + summing_switches
    sampling = design.cs if phase == 2 else 0.0
    beta = design.ci / (design.ci + fixed + sampling)
    load = output_capacitance(point, design, phase, output_switches) + design.ci * (1 - beta)
    cascode = d["pcas"].gm + d["pcas"].gmb
    # the pair's current divides between the cascode and the folding node's own conductance
    shunt = d["psrc"].gds + d["in"].gds
    split = cascode / (cascode + shunt)
    folding_pole = (cascode + shunt) / folding_capacitance(point, design)
    cascode_zero = cascode / abs(d["pcas"].cds)
    pair_zero = d["in"].gm / abs(d["in"].cdg_total)

    def response(omega):
        s = 1j * omega
        feedback = design.ci / (design.ci + fixed + (sampling / (1 + s * series * sampling) if sampling else 0.0))
        return (feedback * split * d["in"].gm * (1 - s / pair_zero) * (1 - s / cascode_zero)
                / (s * load * (1 + s / folding_pole)))

    try:
        crossover = brentq(lambda omega: abs(response(omega)) - 1, 1e5, 1e12, xtol=1e-3 * 1e5, rtol=1e-9)
    except ValueError:
        raise ModelError(f"the phase-{phase} loop has no unity crossing between 16 kHz and 160 GHz") from None
    margin = 180 + math.degrees(cmath_phase(response(crossover)))
    return {"beta": beta, "load": load, "crossover": crossover, "margin": margin, "folding_pole": folding_pole,
            "cascode_zero": cascode_zero, "gbw": split * d["in"].gm / load, "split": split}


def cmath_phase(value):
    phase = math.atan2(value.imag, value.real)
    return phase if phase <= 0 else phase - 2 * math.pi


def settle_time(point, design, phase_two):
    """Slewing on the tail current, then the linear settling of the loop to the band."""
    d = point.devices
    pair, folded = point.currents["in"], point.currents["pcas"]
    slew = (pair + min(pair, folded)) / phase_two["load"]
    linear_edge = 2 * pair / (d["in"].gm * phase_two["beta"])
    slewing = max(STEP - linear_edge, 0.0) / slew
    start = min(STEP, linear_edge)
    tau = 1 / phase_two["crossover"]
    return slewing + tau * math.log(start / (SETTLE_BAND * STEP)), slew


def noise(point, design, osr, band_hz):
    """Input-referred OTA noise in band, and the share that the next stage samples, referred to the modulator input."""
    d = point.devices
    gm = d["in"].gm
    thermal = 2 * (d["in"].sid + d["psrc"].sid + d["nsink"].sid) / gm ** 2
    flicker = 2 * (d["in"].sfl + d["psrc"].sfl + d["nsink"].sfl) / gm ** 2
    in_band = thermal * (band_hz - FLICKER_LOW_HZ) + flicker * math.log(band_hz / FLICKER_LOW_HZ)
    return thermal, flicker, in_band


@dataclass
class Prediction:
    condition: Condition
    figures: dict = field(default_factory=dict)
    point: object = None


def predict_at(design, lookup, condition, gain_condition, osr, band_hz, nodes=None, halved=True):
    design = replace(design, capacitor=condition.capacitor)
    point = operating_point(design, lookup, condition, nodes)
    gain_point = point if gain_condition == condition else operating_point(design, lookup, gain_condition, nodes)
    dc_gain, _, miller = gain(gain_point)
    beta_dc = design.ci / (design.ci + design.cs + design.load["summing_wiring"] + input_capacitance(gain_point, miller))
    series = sampling_path(lookup, design, condition)
    two, one = loop(point, design, 2, series, lookup), loop(point, design, 1, lookup=lookup)
    settle, slew = settle_time(point, design, two)
    thermal, flicker, in_band = noise(point, design, osr, band_hz)
    sampled = thermal * point.devices["in"].gm / (4 * two["beta"] * two["load"]) / osr / design.coefficient ** 2
    half_settle = math.nan
    if halved:
        half = replace(design, devices={**design.devices, "in": {**design.devices["in"], "w": design.devices["in"]["w"] / 2}})
        held = {"sink": point.nodes["sink"], "source_drop": condition.vdd - point.nodes["folding"]}
        half_point = operating_point(half, lookup, condition, held)
        half_settle, _ = settle_time(half_point, half, loop(half_point, half, 2, series, lookup))
    headroom = {name: point.vds[name][0] - point.devices[name].vdsat for name in point.vds}
    figures = {
        "a0_db": 20 * math.log10(dc_gain),
        "loop_gain_db": 20 * math.log10(dc_gain * beta_dc),
        "beta_dc": beta_dc,
        "cin_dc_ff": input_capacitance(gain_point, miller) * 1e15,
        "gm1_ms": point.devices["in"].gm * 1e3,
        "gm1_id": point.devices["in"].gm_id,
        "gbw2_mhz": two["gbw"] / (2 * math.pi * 1e6),
        "crossover2_mhz": two["crossover"] / (2 * math.pi * 1e6),
        "pm2_deg": two["margin"],
        "gbw1_mhz": one["gbw"] / (2 * math.pi * 1e6),
        "crossover1_mhz": one["crossover"] / (2 * math.pi * 1e6),
        "pm1_deg": one["margin"],
        "folding_pole_mhz": two["folding_pole"] / (2 * math.pi * 1e6),
        "cascode_zero_mhz": two["cascode_zero"] / (2 * math.pi * 1e6),
        "sampling_path_ohm": series,
        "beta2": two["beta"],
        "beta1": one["beta"],
        "load2_ff": two["load"] * 1e15,
        "slew_v_us": slew * 1e-6,
        "settle_ns": settle * 1e9,
        "settle_half_pair_ns": half_settle * 1e9,
        "noise_thermal_nv": math.sqrt(thermal) * 1e9,
        "noise_in_band_uv": math.sqrt(in_band) * 1e6,
        "noise_in_band_v2": in_band,
        "noise_sampled_v2": sampled,
        "current_ua": point.currents["supply"] * 1e6,
        "least_headroom_mv": 1e3 * min(headroom.values()),
        "least_headroom_device": min(headroom, key=headroom.get),
        "tail_v": point.nodes["tail"],
        "sink_v": point.nodes["sink"],
        "folding_v": point.nodes["folding"],
    }
    return Prediction(condition, figures, point)
