import dataclasses
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT
from hodac import case as case_file
from hodac.case import CaseError, load_case, parse_quantity

GOOD = Path(__file__).parent / "cases" / "case" / "good.toml"
PUBLISHED = """
[published]
source = "test row"
topology = "feed-forward"
order = 2
bits = 2
osr = {}
cs1 = "1 pF"
power = "10 uW"
fom = "0.2 pJ"
"""


def edited(tmp_path, *changes):
    text = GOOD.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "edited.toml"
    path.write_text(text)
    return path


def rejected(path, key):
    with pytest.raises(CaseError) as caught:
        load_case(path)
    assert str(caught.value).startswith(f"{path}: {key}: "), str(caught.value)
    return str(caught.value)


def ntf_rows(orders, bits):
    return "".join(
        f'\n[[ntf]]\norder = {order}\nbits = {row_bits}\nhinf = 1.4\nreason = "test row"\n'
        for order in orders
        for row_bits in bits
    )


# GOOD CASE
def test_good_case_converts_every_field():
    case = load_case(GOOD)
    assert case.name == "good"
    assert case.path == GOOD
    assert case.sndr_db == 98.08
    assert case.bandwidth_hz == 256.0
    assert case.supply_v == 1.0
    assert case.reference_v == 0.9
    assert case.swing == 0.3
    assert case.temperature_k == 300.15
    assert case.min_capacitor_f == 50e-15
    assert case.min_unit_f == 36e-15
    assert case.gate_energy_j == 5e-15
    assert case.cap_matching_m == 2.5e-8
    assert case.cap_density_f_m2 == 2e-3
    assert case.min_length_m == 1.8e-7
    assert case.threshold_v == 0.45
    assert case.topologies == ("feedback", "feed-forward")
    assert case.orders == (2, 3)
    assert case.bits == (1, 2)
    assert case.osrs == (16, 32, 64, 128)
    assert case.hinf == {(2, 1): 1.5, (2, 2): 2.5, (3, 1): 1.45, (3, 2): 3.0, (4, 5): 7.5}
    assert case.hinf_reason[(2, 1)] == "Lee's criterion for a single-bit loop"
    assert isinstance(case.hinf[(3, 2)], float)


@pytest.mark.parametrize(
    "text, kind, value",
    [
        ("1.2V", "voltage", 1.2),
        ("300 mV", "voltage", 0.3),
        ("2 kHz", "frequency", 2e3),
        ("1 MHz", "frequency", 1e6),
        ("3 pF", "capacitance", 3e-12),
        ("2 \u00b5F", "capacitance", 2e-6),
        ("1 nJ", "energy", 1e-9),
        ("310 K", "temperature", 310.0),
        ("2.5 % um", "matching", 2.5e-8),
        ("2 fF/um^2", "density", 2e-3),
        ("0.002 F/m2", "density", 2e-3),
        ("0.13 um", "length", 1.3e-7),
        ("180 nm", "length", 1.8e-7),
    ],
)
def test_quantity_forms(text, kind, value):
    assert parse_quantity(text, kind, "spec.x") == value


# FILE ERRORS
def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(CaseError, match="no such file") as caught:
        load_case(path)
    assert str(caught.value).startswith(str(path))


def test_invalid_toml(tmp_path):
    path = edited(tmp_path, ('bandwidth = "256 Hz"', "bandwidth = 256 Hz"))
    with pytest.raises(CaseError, match=r"invalid TOML.*line 3, column") as caught:
        load_case(path)
    assert str(caught.value).startswith(str(path))


def test_byte_order_mark_is_skipped(tmp_path):
    path = tmp_path / "marked.toml"
    path.write_bytes(b"\xef\xbb\xbf" + GOOD.read_bytes())
    assert load_case(path) == dataclasses.replace(load_case(GOOD), name="marked", path=path)


def test_second_byte_order_mark_is_refused(tmp_path):
    path = tmp_path / "marked.toml"
    path.write_bytes(b"\xef\xbb\xbf" * 2 + GOOD.read_bytes())
    with pytest.raises(CaseError, match="invalid TOML") as caught:
        load_case(path)
    assert str(caught.value).startswith(str(path))


# REJECTIONS
@pytest.mark.parametrize(
    "old, new, key, words",
    [
        ('gate_energy = "5 fJ"\n', "", "spec.gate_energy", "missing"),
        ('min_unit = "36fF"\n', "", "spec.min_unit", "missing"),
        ('min_unit = "36fF"', 'min_unit = "36 fV"', "spec.min_unit", '"50 fF", got "36 fV"'),
        ('min_unit = "36fF"', 'min_unit = "36"', "spec.min_unit", "capacitance"),
        ('min_unit = "36fF"', "min_unit = 36e-15", "spec.min_unit", "capacitance"),
        ('bandwidth = "256 Hz"', 'bandwith = "256 Hz"', "spec.bandwith", "spec.bandwidth"),
        ("[[ntf]]\norder = 2\nbits = 1\n", "[[ntf]]\norder = 2\nbits = 1\nnote = 1\n",
         "ntf[0].note", "unknown"),
        ('bandwidth = "256 Hz"', 'bandwidth = "256 V"', "spec.bandwidth", '"256 Hz", got "256 V"'),
        ('bandwidth = "256 Hz"', 'bandwidth = "256"', "spec.bandwidth", "frequency"),
        ('bandwidth = "256 Hz"', "bandwidth = 256", "spec.bandwidth", "frequency"),
        ('bandwidth = "256 Hz"', 'bandwidth = "256 xHz"', "spec.bandwidth", "frequency"),
        ('sndr = "98.08 dB"', 'sndr = "98.08"', "spec.sndr", "dB"),
        ('swing = "30 %"', 'swing = "0.3"', "spec.swing", "%"),
        ("order = [2, 3]", "order = [2.0, 3]", "sweep.order[0]", "integer"),
        ("order = [2, 3]", "order = [true, 3]", "sweep.order[0]", "integer"),
        ("order = [2, 3]", "order = [3, 2]", "sweep.order", "above max"),
        ("order = [2, 3]", "order = [2, 7]", "sweep.order[1]", "1 to 6"),
        ("order = [2, 3]", "order = [0, 3]", "sweep.order[0]", "1 to 6"),
        ("bits = [1, 2]", "bits = [1, 9]", "sweep.bits[1]", "1 to 8"),
        ('reference = "900 mV"', 'reference = "1.1 V"', "spec.reference", "impossible target"),
        ('supply = "1.0 V"', 'supply = "5.1 V"', "spec.supply", "at most 5 V"),
        ('swing = "30 %"', 'swing = "100.1 %"', "spec.swing", "at most 100 %"),
        ('swing = "30 %"', 'swing = "0 %"', "spec.swing", "above 0 %"),
        ('sndr = "98.08 dB"', 'sndr = "200.1 dB"', "spec.sndr", "200 dB"),
        ('temperature = "27 C"', 'temperature = "500.1 K"', "spec.temperature", "500 K"),
        ('temperature = "27 C"', 'temperature = "-273.15 C"', "spec.temperature", "above 0 K"),
        ('min_capacitor = "50fF"', 'min_capacitor = "1001 pF"', "spec.min_capacitor", "1 nF"),
        ('min_unit = "36fF"', 'min_unit = "1001 pF"', "spec.min_unit", "at most 1 nF"),
        ('min_unit = "36fF"', 'min_unit = "0 fF"', "spec.min_unit", "above 0 F"),
        ('min_unit = "36fF"', 'min_unit = "-36 fF"', "spec.min_unit", "above 0 F"),
        ('gate_energy = "5 fJ"', 'gate_energy = "-5 fJ"', "spec.gate_energy", "above 0 J"),
        ('cap_matching = "2.5 %um"', 'cap_matching = "10.1 %um"', "spec.cap_matching", "10 %um"),
        ('cap_density = "2 fF/um2"', 'cap_density = "101 fF/um2"', "spec.cap_density", "100 fF/um2"),
        ('min_length = "180 nm"', 'min_length = "10.1 um"', "spec.min_length", "at most 10 um"),
        ('min_length = "180 nm"', 'min_length = "180 nF"', "spec.min_length", "length"),
        ('threshold = "450 mV"', 'threshold = "1.0 V"', "spec.threshold", "not below supply"),
        ('threshold = "450 mV"', 'threshold = "0 V"', "spec.threshold", "above 0 V"),
        ("hinf = 1.5", "hinf = 4", "ntf[0].hinf", "below 4"),
        ("hinf = 1.5", "hinf = 1", "ntf[0].hinf", "above 1"),
        ("hinf = 1.5", 'hinf = "1.5"', "ntf[0].hinf", "number"),
        ('reason = "multi-bit third-order loop"', 'reason = " "', "ntf[3].reason", "non-empty"),
        ("osr = [12, 128]", "osr = [17, 31]", "sweep.osr", "no power of two"),
        ("osr = [12, 128]", "osr = [1, 128]", "sweep.osr[0]", "2 or more"),
        ("bits = 2\nhinf = 2.5", "bits = 3\nhinf = 2.5", "ntf", "order 2, bits 2"),
        ("order = 4\nbits = 5", "order = 3\nbits = 1", "ntf[4]", "ntf[2]"),
        ('["feedback", "feed-forward"]', "[]", "sweep.topologies", "at least one"),
        ('["feedback", "feed-forward"]', '["feedback", "feedforward"]', "sweep.topologies[1]",
         "unknown topology"),
        ('["feedback", "feed-forward"]', '["feedback", "feedback"]', "sweep.topologies[1]",
         "twice"),
    ],
)
def test_rejection(tmp_path, old, new, key, words):
    path = edited(tmp_path, (old, new))
    assert words in rejected(path, key)
    assert list(tmp_path.iterdir()) == [path]


def test_missing_section(tmp_path):
    path = tmp_path / "bare.toml"
    path.write_text(GOOD.read_text().split("[sweep]")[0])
    rejected(path, "sweep")


# LIMITS THAT PASS
@pytest.mark.parametrize(
    "old, new",
    [
        ('swing = "30 %"', 'swing = "100 %"'),
        ('reference = "900 mV"', 'reference = "1000 mV"'),
        ('supply = "1.0 V"', 'supply = "5 V"'),
        ('sndr = "98.08 dB"', 'sndr = "200 dB"'),
        ('temperature = "27 C"', 'temperature = "500 K"'),
        ('min_capacitor = "50fF"', 'min_capacitor = "1000 pF"'),
        ('min_unit = "36fF"', 'min_unit = "1 nF"'),
        ('min_unit = "36fF"', 'min_unit = "1e-6 fF"'),
        ('gate_energy = "5 fJ"', 'gate_energy = "1 nJ"'),
        ('cap_matching = "2.5 %um"', 'cap_matching = "10 % um"'),
        ('cap_density = "2 fF/um2"', 'cap_density = "100 fF/um^2"'),
        ('min_length = "180 nm"', 'min_length = "10 um"'),
        ('threshold = "450 mV"', 'threshold = "999 mV"'),
        ("hinf = 1.5", "hinf = 3.999"),
        ("hinf = 1.5", "hinf = 1.001"),
        ("osr = [12, 128]", "osr = [2, 2]"),
    ],
)
def test_limit_passes(tmp_path, old, new):
    load_case(edited(tmp_path, (old, new)))


def test_order_six_passes_and_seven_fails(tmp_path):
    rows = ntf_rows(range(4, 7), (1, 2))
    path = edited(tmp_path, ("order = [2, 3]", "order = [2, 6]"))
    path.write_text(path.read_text() + rows)
    assert load_case(path).orders == (2, 3, 4, 5, 6)

    path = edited(tmp_path, ("order = [2, 3]", "order = [2, 7]"))
    path.write_text(path.read_text() + rows + ntf_rows([7], (1, 2)))
    rejected(path, "sweep.order[1]")


# PUBLISHED ROW
@pytest.mark.parametrize("osr", [3, 6, 100])
def test_published_osr_must_be_a_power_of_two(tmp_path, osr):
    path = edited(tmp_path)
    path.write_text(path.read_text() + PUBLISHED.format(osr))
    assert f"expected a power of two, got {osr}" in rejected(path, "published.osr")


@pytest.mark.parametrize("osr", [2, 4, 128])
def test_published_osr_of_a_power_of_two_passes(tmp_path, osr):
    path = edited(tmp_path)
    path.write_text(path.read_text() + PUBLISHED.format(osr))
    assert load_case(path).published.osr == osr


# KEEP RULE
def test_keep_defaults_to_formula():
    case = load_case(GOOD)
    assert case.keep == "formula"
    assert case.ntf_row == {(2, 1): 0, (2, 2): 1, (3, 1): 2, (3, 2): 3, (4, 5): 4}


@pytest.mark.parametrize("rule", ["formula", "simulated"])
def test_keep_takes_either_rule(tmp_path, rule):
    path = edited(tmp_path, ("osr = [12, 128]", f'osr = [12, 128]\nkeep = "{rule}"'))
    assert load_case(path).keep == rule


@pytest.mark.parametrize("value", ['"Simulated"', '"simulation"', '""', "1", '["formula"]'])
def test_keep_rejects_another_value(tmp_path, value):
    path = edited(tmp_path, ("osr = [12, 128]", f"osr = [12, 128]\nkeep = {value}"))
    assert 'expected "formula" or "simulated"' in rejected(path, "sweep.keep")


def test_keep_belongs_in_the_sweep_table(tmp_path):
    path = edited(tmp_path, ('threshold = "450 mV"', 'threshold = "450 mV"\nkeep = "simulated"'))
    assert "unknown key" in rejected(path, "spec.keep")


# SIZING TABLES
SIZING = """
[target]
topology = "feed-forward"
order = 2
bits = 2
osr = 32

[operating]
vcm = "0.5 V"
refp = "0.95 V"
refn = "50 mV"
vcmi = "0.6 V"
vcmo = "0.45 V"
ibias = "15 uA"

[load]
next_stage = "100 fF"
adder = "50 fF"
wiring = "10 fF"
output_wiring = "0.098 pF"
summing_wiring = "55fF"
folding_wiring = "50 fF"
"""


def sized(tmp_path, *changes):
    text = GOOD.read_text() + SIZING
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "sized.toml"
    path.write_text(text)
    return path


def test_sizing_tables_convert_to_si(tmp_path):
    case = load_case(sized(tmp_path))
    assert case.target == case_file.Target("feed-forward", 2, 2, 32, 16384.0)
    assert case.operating == case_file.Operating(0.5, 0.95, 0.05, 0.6, 0.45, 15e-6)
    assert case.load == case_file.Load(100e-15, 50e-15, 10e-15, 98e-15, 55e-15, 50e-15)


def test_sizing_tables_are_optional():
    case = load_case(GOOD)
    assert (case.target, case.operating, case.load) == (None, None, None)
    hrlb = load_case(ROOT / "cases" / "hrlb.toml")
    assert (hrlb.target, hrlb.operating, hrlb.load) == (None, None, None)


def test_column_tables_hold_the_hand_design():
    case = load_case(ROOT / "cases" / "column.toml")
    params = tomllib.loads((ROOT / "design" / "integrator1" / "params.toml").read_text())
    operating, load = params["operating"], params["load"]
    assert case.target == case_file.Target("feed-forward", 2, 3, 32, operating["fs"])
    assert case.operating == case_file.Operating(*(operating[name] for name in case_file.OPERATING_KEYS))
    assert case.load == case_file.Load(*(load[name] for name in case_file.LOAD_KEYS))


@pytest.mark.parametrize(
    "old, new, key, words",
    [
        ("[target]\n", "[targets]\n", "targets", "did you mean target?"),
        ("osr = 32\n", "osr = 32\nfs = 1\n", "target.fs", "unknown key"),
        ("bits = 2\nosr = 32\n", "osr = 32\n", "target.bits", "missing"),
        ('topology = "feed-forward"\norder = 2', 'topology = "ciff"\norder = 2', "target.topology",
         "unknown topology"),
        ("bits = 2\nosr = 32", "bits = 2\nosr = 48", "target.osr", "not a point of the sweep"),
        ("bits = 2\nosr = 32", "bits = 2\nosr = 256", "target.osr", "[16, 32, 64, 128]"),
        ("order = 2\nbits = 2\nosr", "order = 4\nbits = 2\nosr", "target.order", "[2, 3]"),
        ("bits = 2\nosr = 32", "bits = 3\nosr = 32", "target.bits", "[1, 2]"),
        ("bits = 2\nosr = 32", 'bits = "2"\nosr = 32', "target.bits", "integer"),
        ('vcmo = "0.45 V"\n', "", "operating.vcmo", "missing"),
        ('vcmo = "0.45 V"\n', 'vcmo = "0.45 V"\nvdd = "1.0 V"\n', "operating.vdd", "unknown key"),
        ('vcmi = "0.6 V"', 'vcmi = "0.6"', "operating.vcmi", "voltage"),
        ('vcmi = "0.6 V"', 'vcmi = "0.6 A"', "operating.vcmi", "voltage"),
        ('vcmi = "0.6 V"', 'vcmi = "1.01 V"', "operating.vcmi", "to the supply 1 V"),
        ('vcmi = "0.6 V"', 'vcmi = "-1 mV"', "operating.vcmi", "0 V to the supply"),
        ('refp = "0.95 V"', 'refp = "0.9 V"', "operating.refp", "REFP - REFN is 0.85 V"),
        ('vcm = "0.5 V"', 'vcm = "0.55 V"', "operating.vcm", "centred on 0.5 V"),
        ('ibias = "15 uA"', 'ibias = "15 uV"', "operating.ibias", 'a current such as "15 uA"'),
        ('ibias = "15 uA"', "ibias = 15e-6", "operating.ibias", "current"),
        ('ibias = "15 uA"', 'ibias = "0 uA"', "operating.ibias", "above 0 A"),
        ('ibias = "15 uA"', 'ibias = "1.001 mA"', "operating.ibias", "at most 1 mA"),
        ('adder = "50 fF"\n', "", "load.adder", "missing"),
        ('adder = "50 fF"', 'adder = "50 fF"\nadder_wiring = "1 fF"', "load.adder_wiring", "unknown key"),
        ('adder = "50 fF"', 'adder = "50 fV"', "load.adder", "capacitance"),
        ('adder = "50 fF"', "adder = 50e-15", "load.adder", "capacitance"),
        ('wiring = "10 fF"', 'wiring = "-1 fF"', "load.wiring", "0 F to 1 nF"),
        ('wiring = "10 fF"', 'wiring = "1001 pF"', "load.wiring", "0 F to 1 nF"),
    ],
)
def test_sizing_table_rejection(tmp_path, old, new, key, words):
    path = sized(tmp_path, (old, new))
    assert words in rejected(path, key)


@pytest.mark.parametrize(
    "old, new",
    [
        ('vcmi = "0.6 V"', 'vcmi = "1 V"'),
        ('vcmo = "0.45 V"', 'vcmo = "0 V"'),
        ('ibias = "15 uA"', 'ibias = "1 mA"'),
        ('ibias = "15 uA"', 'ibias = "1 nA"'),
        ('wiring = "10 fF"', 'wiring = "0 fF"'),
        ('wiring = "10 fF"', 'wiring = "1 nF"'),
        ("bits = 2\nosr = 32", "bits = 1\nosr = 128"),
    ],
)
def test_sizing_table_limit_passes(tmp_path, old, new):
    load_case(sized(tmp_path, (old, new)))


@pytest.mark.parametrize("name", ["target", "operating", "load"])
def test_sizing_table_must_be_a_table(tmp_path, name):
    path = tmp_path / "flat.toml"
    path.write_text(f"{name} = 1\n" + GOOD.read_text())
    assert "expected a table, got 1" in rejected(path, name)


def test_target_sample_rate_follows_the_osr(tmp_path):
    case = load_case(sized(tmp_path, ("bits = 2\nosr = 32", "bits = 2\nosr = 16")))
    assert case.target.fs_hz == 2 * 256.0 * 16
