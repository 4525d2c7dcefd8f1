import re
from pathlib import Path

import pytest

from hodac.backend.params import load_params

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "integrator1"
TEMPLATES = DESIGN / "templates" / "benches"
BENCHES = sorted((DESIGN / "benches").glob("*.sp"))
COPIES = sorted((DESIGN / "benches").glob("*.inc"))
DECKS = sorted((DESIGN / "benches").glob("*.*"))
COPY = re.compile(r"^\.param\s+p_\w+\s*=\s*(\S+)\s+\$\s+(\w+)\.(\w+)(?:\.(\w+))?\s*$")
PARAM = re.compile(r"^\.param\s+p_\w+\s*=")
PLACEHOLDER = re.compile(r"^\.param\s+p_\w+\s*=\s*@\{[\w.]+\}\s*$")
SIZE = re.compile(r"(?i)\b(w|l|ng)=(\S+)")
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)(meg|[fpnumkg]?)", text)
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match[1]) * PREFIXES[match[2]]


def copied_values(path):
    """Each .param that names its params.toml key after a $, with the key and the value in SI units."""
    rows = []
    for line in path.read_text().splitlines():
        match = COPY.match(line)
        if match:
            value, section, key, field = match.groups()
            rows.append((line, section, key, field, spice_number(value)))
    return rows


def restated_values(path):
    """The .param lines of a deck template that hold a number of their own, not a placeholder."""
    return [line for line in path.read_text().splitlines() if PARAM.match(line) and not PLACEHOLDER.match(line)]


def fixed_sizes(path):
    """Device sizes in a deck that are numbers, not parameters."""
    return [line for line in path.read_text().splitlines() if line[:1].upper() == "X"
            for _, value in SIZE.findall(line) if not re.fullmatch(r"\{p_\w+\}", value)]


def expected(params, devices, section, key, field):
    if section == "device":
        value = devices[key][field]
        return value if field == "ng" else value * 1e-6
    return params[key]


def test_benches_found():
    assert {path.name for path in BENCHES} >= {"current.sp", "settling.sp"}
    assert {path.name for path in COPIES} == {"common.inc"}
    assert {path.name for path in TEMPLATES.glob("*.*")} == {path.name for path in DECKS}
    for bench in BENCHES:
        assert ".include $ROOT/design/integrator1/benches/common.inc" in bench.read_text(), bench.name


@pytest.mark.parametrize("bench", COPIES, ids=[path.stem for path in COPIES])
def test_bench_copies_match_params(bench):
    params, devices = load_params(DESIGN / "params.toml")
    rows = copied_values(bench)
    assert rows, f"{bench.name} copies no value of params.toml"
    for line, section, key, field, value in rows:
        assert value == pytest.approx(expected(params, devices, section, key, field), rel=1e-9, abs=0), line


@pytest.mark.parametrize("template", sorted(TEMPLATES.glob("*.*")), ids=lambda path: path.name)
def test_templates_take_values_from_params(template):
    assert restated_values(template) == []


@pytest.mark.parametrize("deck", DECKS, ids=[path.name for path in DECKS])
def test_bench_devices_are_sized_by_parameters(deck):
    assert fixed_sizes(deck) == []


def test_value_restated_in_a_template_is_caught(tmp_path):
    template = tmp_path / "common.inc"
    template.write_text(".param p_vcm=@{operating.vcm}\n.param p_vcmo=0.55\n")
    assert restated_values(template) == [".param p_vcmo=0.55"]


def test_fixed_bench_size_is_caught(tmp_path):
    deck = tmp_path / "common.inc"
    deck.write_text("XTSPN outp ph2 lsp 0 sg13_lv_nmos w={p_sw_top_n_w} l={p_sw_top_n_l} ng=1 m=1\n")
    assert len(fixed_sizes(deck)) == 1


def test_changed_value_is_caught(tmp_path):
    params, devices = load_params(DESIGN / "params.toml")
    bench = tmp_path / "bench.sp"
    bench.write_text(".param p_vcmo=0.56                       $ operating.vcmo\n")
    (line, section, key, field, value), = copied_values(bench)
    assert value != pytest.approx(expected(params, devices, section, key, field), rel=1e-9, abs=0)


def test_garbled_number_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text(".param p_vcmo=0.55V                      $ operating.vcmo\n")
    with pytest.raises(ValueError):
        copied_values(bench)
