import difflib
import json
import math
import re
import tomllib
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

TOPOLOGIES = ("feedback", "feed-forward")
ORDER_LIMITS = (1, 6)
BITS_LIMITS = (1, 8)
OSR_MINIMUM = 2

PREFIXES = {
    "": 0, "f": -15, "p": -12, "n": -9, "u": -6, "\u00b5": -6, "\u03bc": -6,
    "m": -3, "k": 3, "M": 6, "G": 9,
}
PREFIX_PATTERN = "(f|p|n|u|\u00b5|\u03bc|m|k|M|G)?"

EXAMPLES = {
    "voltage": 'a voltage such as "1.0 V"',
    "frequency": 'a frequency such as "256 Hz"',
    "capacitance": 'a capacitance such as "50 fF"',
    "energy": 'an energy such as "5 fJ"',
    "temperature": 'a temperature such as "300 K" or "27 C"',
    "decibel": 'a level in dB such as "98.08 dB"',
    "percent": 'a share in % such as "30 %"',
    "matching": 'a matching constant such as "2.5 %um"',
    "density": 'a capacitance density such as "2 fF/um2"',
    "length": 'a length such as "180 nm"',
    "power": 'a power such as "9.5 uW"',
    "current": 'a current such as "15 uA"',
}
SI_UNITS = {
    "voltage": "V", "frequency": "Hz", "capacitance": "F", "energy": "J", "length": "m", "power": "W",
    "current": "A",
}

NUMBER = re.compile(r"\s*([+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?)\s*(.*?)\s*")
MATCHING_UNIT = re.compile(f"%\\s*{PREFIX_PATTERN}m")
DENSITY_UNIT = re.compile(f"{PREFIX_PATTERN}F/{PREFIX_PATTERN}m(?:2|\\^2)")
CELSIUS_OFFSET = Decimal("273.15")

# SPEC KEYS
# Every lower limit is an exclusive zero. Upper limits are inclusive and in SI units.
SPEC_KEYS = {
    "sndr": ("decibel", Decimal(200), "above 0 dB and at most 200 dB"),
    "bandwidth": ("frequency", None, "above 0 Hz"),
    "supply": ("voltage", Decimal(5), "above 0 V and at most 5 V"),
    "reference": ("voltage", Decimal(5), "above 0 V and at most 5 V"),
    "swing": ("percent", Decimal(1), "above 0 % and at most 100 %"),
    "temperature": ("temperature", Decimal(500), "above 0 K and at most 500 K"),
    "min_capacitor": ("capacitance", Decimal("1e-9"), "above 0 F and at most 1 nF"),
    "min_unit": ("capacitance", Decimal("1e-9"), "above 0 F and at most 1 nF"),
    "gate_energy": ("energy", Decimal("1e-9"), "above 0 J and at most 1 nJ"),
    "cap_matching": ("matching", Decimal("1e-7"), "above 0 and at most 10 %um"),
    "cap_density": ("density", Decimal("0.1"), "above 0 and at most 100 fF/um2"),
    "min_length": ("length", Decimal("1e-5"), "above 0 m and at most 10 um"),
    "threshold": ("voltage", Decimal(5), "above 0 V and at most 5 V"),
}
SWEEP_KEYS = ("topologies", "order", "bits", "osr")
SWEEP_OPTIONAL_KEYS = ("keep",)
KEEP_RULES = ("formula", "simulated")
NTF_KEYS = ("order", "bits", "hinf", "reason")
TOP_KEYS = ("spec", "sweep", "ntf")
OPTIONAL_KEYS = ("published", "target", "operating", "load")
PUBLISHED_KEYS = ("source", "topology", "order", "bits", "osr", "cs1", "power", "fom")

# SIZING TABLES
TARGET_KEYS = ("topology", "order", "bits", "osr")
OPERATING_VOLTAGES = ("vcm", "refp", "refn", "vcmi", "vcmo")
OPERATING_KEYS = OPERATING_VOLTAGES + ("ibias",)
IBIAS_LIMIT = Decimal("1e-3")
LOAD_KEYS = ("next_stage", "adder", "wiring", "output_wiring", "summing_wiring", "folding_wiring")
LOAD_LIMIT = Decimal("1e-9")


class CaseError(ValueError):
    def __init__(self, detail, key=None, path=None):
        self.detail = detail
        self.key = key
        self.path = path
        parts = [str(part) for part in (path, key) if part is not None]
        super().__init__(": ".join(parts + [detail]))

    def at(self, path):
        return CaseError(self.detail, self.key, path)


@dataclass(frozen=True)
class Case:
    name: str
    path: Path
    sndr_db: float
    bandwidth_hz: float
    supply_v: float
    reference_v: float
    swing: float
    temperature_k: float
    min_capacitor_f: float
    min_unit_f: float
    gate_energy_j: float
    cap_matching_m: float
    cap_density_f_m2: float
    min_length_m: float
    threshold_v: float
    topologies: tuple[str, ...]
    orders: tuple[int, ...]
    bits: tuple[int, ...]
    osrs: tuple[int, ...]
    hinf: dict[tuple[int, int], float] = field(hash=False)
    hinf_reason: dict[tuple[int, int], str] = field(hash=False)
    published: "Published | None" = None
    keep: str = "formula"  # Step 1 keeps a point on the formula's SQNR at OL or on the simulated one
    ntf_row: dict[tuple[int, int], int] = field(default_factory=dict, hash=False)
    target: "Target | None" = None
    operating: "Operating | None" = None
    load: "Load | None" = None


@dataclass(frozen=True)
class Target:
    topology: str
    order: int
    bits: int
    osr: int
    fs_hz: float  # 2 * bandwidth * osr


@dataclass(frozen=True)
class Operating:
    vcm_v: float
    refp_v: float
    refn_v: float
    vcmi_v: float
    vcmo_v: float
    ibias_a: float


@dataclass(frozen=True)
class Load:
    next_stage_f: float
    adder_f: float
    wiring_f: float
    output_wiring_f: float
    summing_wiring_f: float
    folding_wiring_f: float


@dataclass(frozen=True)
class Published:
    source: str
    topology: str
    order: int
    bits: int
    osr: int
    cs1_f: float
    power_w: float
    fom_j: float


def _show(value):
    return json.dumps(value, ensure_ascii=False, default=str)


# QUANTITIES
def _quantity(text, kind, key):
    if kind not in EXAMPLES:
        raise ValueError(f"unknown quantity kind {kind!r}")
    wrong = CaseError(f"expected {EXAMPLES[kind]}, got {_show(text)}", key)
    if not isinstance(text, str):
        raise wrong
    match = NUMBER.fullmatch(text)
    if match is None:
        raise wrong
    number, unit = Decimal(match.group(1)), match.group(2)

    if kind in SI_UNITS:
        base = SI_UNITS[kind]
        prefix = unit[: -len(base)]
        if unit.endswith(base) and prefix in PREFIXES:
            return number.scaleb(PREFIXES[prefix])
    elif kind == "temperature":
        if unit == "K":
            return number
        if unit in ("C", "\u00b0C"):
            return number + CELSIUS_OFFSET
    elif kind == "decibel":
        if unit == "dB":
            return number
    elif kind == "percent":
        if unit == "%":
            return number.scaleb(-2)
    elif kind == "matching":
        units = MATCHING_UNIT.fullmatch(unit)
        if units:
            return number.scaleb(-2 + PREFIXES[units.group(1) or ""])
    elif kind == "density":
        units = DENSITY_UNIT.fullmatch(unit)
        if units:
            charge, length = (PREFIXES[group or ""] for group in units.groups())
            return number.scaleb(charge - 2 * length)
    raise wrong


def parse_quantity(text, kind, key):
    return float(_quantity(text, kind, key))


# TABLE HELPERS
def _table(value, key):
    if not isinstance(value, dict):
        raise CaseError(f"expected a table, got {_show(value)}", key)
    return value


def _check_keys(table, allowed, prefix, optional=()):
    for name in table:
        if name not in allowed and name not in optional:
            detail = "unknown key"
            close = difflib.get_close_matches(name, allowed + optional, n=1)
            if close:
                detail += f", did you mean {_join(prefix, close[0])}?"
            raise CaseError(detail, _join(prefix, name))
    for name in allowed:
        if name not in table:
            raise CaseError("required key is missing", _join(prefix, name))


def _join(prefix, name):
    return f"{prefix}.{name}" if prefix else name


def _integer(value, key, low, high=None):
    if isinstance(value, bool) or not isinstance(value, int):
        raise CaseError(f"expected an integer, got {_show(value)}", key)
    if value < low or (high is not None and value > high):
        allowed = f"{low} to {high}" if high is not None else f"{low} or more"
        raise CaseError(f"out of range, allowed {allowed}, got {value}", key)
    return value


def _text(value, key):
    if not isinstance(value, str) or not value.strip():
        raise CaseError(f"expected a non-empty string, got {_show(value)}", key)
    return value


def _topology(name, key):
    if name not in TOPOLOGIES:
        raise CaseError(f'unknown topology {_show(name)}, expected "feedback" or "feed-forward"', key)
    return name


def _range(value, key, low, high=None):
    if not isinstance(value, list) or len(value) != 2:
        raise CaseError(f"expected [min, max], got {_show(value)}", key)
    first = _integer(value[0], f"{key}[0]", low, high)
    last = _integer(value[1], f"{key}[1]", low, high)
    if first > last:
        raise CaseError(f"min {first} is above max {last}", key)
    return first, last


# SECTIONS
def _spec(table):
    _check_keys(table, tuple(SPEC_KEYS), "spec")
    values = {}
    for name, (kind, high, allowed) in SPEC_KEYS.items():
        key = f"spec.{name}"
        value = _quantity(table[name], kind, key)
        outside = value <= 0 or (high is not None and value > high)
        if outside or not 0 < float(value) < math.inf:
            raise CaseError(f"out of range, allowed {allowed}, got {_show(table[name])}", key)
        values[name] = value

    if values["reference"] > values["supply"]:
        raise CaseError(
            f"impossible target, reference {_show(table['reference'])} "
            f"is above supply {_show(table['supply'])}",
            "spec.reference",
        )
    if values["threshold"] >= values["supply"]:
        raise CaseError(
            f"impossible target, threshold {_show(table['threshold'])} "
            f"is not below supply {_show(table['supply'])}",
            "spec.threshold",
        )
    return values


def _sweep(table):
    _check_keys(table, SWEEP_KEYS, "sweep", SWEEP_OPTIONAL_KEYS)

    topologies = table["topologies"]
    if not isinstance(topologies, list):
        raise CaseError(f"expected a list of topologies, got {_show(topologies)}", "sweep.topologies")
    if not topologies:
        raise CaseError("expected at least one topology", "sweep.topologies")
    for index, name in enumerate(topologies):
        key = f"sweep.topologies[{index}]"
        _topology(name, key)
        if name in topologies[:index]:
            raise CaseError(f"topology {_show(name)} is listed twice", key)

    order_low, order_high = _range(table["order"], "sweep.order", *ORDER_LIMITS)
    bits_low, bits_high = _range(table["bits"], "sweep.bits", *BITS_LIMITS)
    osr_low, osr_high = _range(table["osr"], "sweep.osr", OSR_MINIMUM)

    osrs = []
    osr = OSR_MINIMUM
    while osr <= osr_high:
        if osr >= osr_low:
            osrs.append(osr)
        osr *= 2
    if not osrs:
        raise CaseError(f"the range [{osr_low}, {osr_high}] holds no power of two", "sweep.osr")

    keep = table.get("keep", KEEP_RULES[0])
    if keep not in KEEP_RULES:
        raise CaseError(f'unknown rule {_show(keep)}, expected "formula" or "simulated"', "sweep.keep")

    return (
        tuple(topologies),
        tuple(range(order_low, order_high + 1)),
        tuple(range(bits_low, bits_high + 1)),
        tuple(osrs),
        keep,
    )


def _ntf(rows, orders, bits):
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise CaseError(f"expected an array of tables [[ntf]], got {_show(rows)}", "ntf")

    hinf, reasons, first_row = {}, {}, {}
    for index, row in enumerate(rows):
        prefix = f"ntf[{index}]"
        _check_keys(row, NTF_KEYS, prefix)
        order = _integer(row["order"], f"{prefix}.order", *ORDER_LIMITS)
        row_bits = _integer(row["bits"], f"{prefix}.bits", *BITS_LIMITS)

        value = row["hinf"]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CaseError(f"expected a number, got {_show(value)}", f"{prefix}.hinf")
        if not 1 < value < 2**order:
            raise CaseError(
                f"out of range, allowed above 1 and below {2**order} for order {order}, "
                f"got {_show(value)}",
                f"{prefix}.hinf",
            )

        reason = _text(row["reason"], f"{prefix}.reason")

        pair = (order, row_bits)
        if pair in first_row:
            raise CaseError(
                f"order {order}, bits {row_bits} is already given by ntf[{first_row[pair]}]", prefix
            )
        first_row[pair] = index
        hinf[pair] = float(value)
        reasons[pair] = reason

    for order in orders:
        for row_bits in bits:
            if (order, row_bits) not in hinf:
                raise CaseError(f"no row for order {order}, bits {row_bits}", "ntf")
    return hinf, reasons, first_row


def _published(table):
    _check_keys(table, PUBLISHED_KEYS, "published")
    source = _text(table["source"], "published.source")
    topology = _topology(table["topology"], "published.topology")
    osr = _integer(table["osr"], "published.osr", OSR_MINIMUM)
    if osr & (osr - 1):
        raise CaseError(f"expected a power of two, got {osr}", "published.osr")
    values = {}
    for name, kind in (("cs1", "capacitance"), ("power", "power"), ("fom", "energy")):
        value = _quantity(table[name], kind, f"published.{name}")
        if not 0 < value < math.inf:
            raise CaseError(f"out of range, allowed above 0, got {_show(table[name])}", f"published.{name}")
        values[name] = float(value)
    return Published(
        source=source,
        topology=topology,
        order=_integer(table["order"], "published.order", *ORDER_LIMITS),
        bits=_integer(table["bits"], "published.bits", *BITS_LIMITS),
        osr=osr,
        cs1_f=values["cs1"],
        power_w=values["power"],
        fom_j=values["fom"],
    )


def _target(table, spec, topologies, orders, bits, osrs):
    _check_keys(table, TARGET_KEYS, "target")
    topology = _topology(table["topology"], "target.topology")
    if topology not in topologies:
        raise CaseError(f"{_show(topology)} is not a topology of the sweep, {_show(list(topologies))}",
                        "target.topology")
    order = _integer(table["order"], "target.order", *ORDER_LIMITS)
    target_bits = _integer(table["bits"], "target.bits", *BITS_LIMITS)
    osr = _integer(table["osr"], "target.osr", OSR_MINIMUM)
    for name, value, allowed in (("order", order, orders), ("bits", target_bits, bits), ("osr", osr, osrs)):
        if value not in allowed:
            raise CaseError(f"{value} is not a point of the sweep, which has {_show(list(allowed))}",
                            f"target.{name}")
    return Target(topology, order, target_bits, osr, float(2 * spec["bandwidth"] * osr))


def _operating(table, spec):
    _check_keys(table, OPERATING_KEYS, "operating")
    values = {}
    for name in OPERATING_VOLTAGES:
        key = f"operating.{name}"
        value = _quantity(table[name], "voltage", key)
        if not 0 <= value <= spec["supply"]:
            raise CaseError(f"out of range, allowed 0 V to the supply {float(spec['supply']):g} V, "
                            f"got {_show(table[name])}", key)
        values[name] = value

    if values["refp"] - values["refn"] != spec["reference"]:
        raise CaseError(f"REFP - REFN is {float(values['refp'] - values['refn']):g} V, "
                        f"not the reference of the spec, {float(spec['reference']):g} V", "operating.refp")
    if values["refp"] + values["refn"] != 2 * values["vcm"]:
        raise CaseError(f"REFP and REFN are centred on {float(values['refp'] + values['refn']) / 2:g} V, "
                        f"not on VCM {_show(table['vcm'])}", "operating.vcm")

    ibias = _quantity(table["ibias"], "current", "operating.ibias")
    if not 0 < ibias <= IBIAS_LIMIT:
        raise CaseError(f"out of range, allowed above 0 A and at most 1 mA, got {_show(table['ibias'])}",
                        "operating.ibias")
    return Operating(*(float(values[name]) for name in OPERATING_VOLTAGES), ibias_a=float(ibias))


def _load(table):
    _check_keys(table, LOAD_KEYS, "load")
    values = []
    for name in LOAD_KEYS:
        key = f"load.{name}"
        value = _quantity(table[name], "capacitance", key)
        if not 0 <= value <= LOAD_LIMIT:
            raise CaseError(f"out of range, allowed 0 F to 1 nF, got {_show(table[name])}", key)
        values.append(float(value))
    return Load(*values)


# LOADING
def load_case(path):
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8").removeprefix("\ufeff")
    except FileNotFoundError:
        raise CaseError("no such file", path=path) from None
    except OSError as error:
        raise CaseError(f"cannot read file, {error.strerror or error}", path=path) from None
    except UnicodeDecodeError as error:
        raise CaseError(f"not UTF-8 text, {error.reason} at byte {error.start}", path=path) from None

    try:
        document = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"invalid TOML, {error}", path=path) from None

    try:
        _check_keys(document, TOP_KEYS, "", OPTIONAL_KEYS)
        spec = _spec(_table(document["spec"], "spec"))
        topologies, orders, bits, osrs, keep = _sweep(_table(document["sweep"], "sweep"))
        hinf, reasons, rows = _ntf(document["ntf"], orders, bits)
        published = _published(_table(document["published"], "published")) if "published" in document else None
        target = operating = load = None
        if "target" in document:
            target = _target(_table(document["target"], "target"), spec, topologies, orders, bits, osrs)
        if "operating" in document:
            operating = _operating(_table(document["operating"], "operating"), spec)
        if "load" in document:
            load = _load(_table(document["load"], "load"))
    except CaseError as error:
        raise error.at(path) from None

    return Case(
        name=path.stem,
        path=path,
        sndr_db=float(spec["sndr"]),
        bandwidth_hz=float(spec["bandwidth"]),
        supply_v=float(spec["supply"]),
        reference_v=float(spec["reference"]),
        swing=float(spec["swing"]),
        temperature_k=float(spec["temperature"]),
        min_capacitor_f=float(spec["min_capacitor"]),
        min_unit_f=float(spec["min_unit"]),
        gate_energy_j=float(spec["gate_energy"]),
        cap_matching_m=float(spec["cap_matching"]),
        cap_density_f_m2=float(spec["cap_density"]),
        min_length_m=float(spec["min_length"]),
        threshold_v=float(spec["threshold"]),
        topologies=topologies,
        orders=orders,
        bits=bits,
        osrs=osrs,
        hinf=hinf,
        hinf_reason=reasons,
        published=published,
        keep=keep,
        ntf_row=rows,
        target=target,
        operating=operating,
        load=load,
    )
