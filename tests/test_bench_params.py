import re
from pathlib import Path

import pytest

from hodac.backend.params import load_params

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "integrator1"
BENCHES = sorted((DESIGN / "benches").glob("*.sp"))
COPIES = sorted((DESIGN / "benches").glob("*.inc"))
COPY = re.compile(r"^\.param\s+p_\w+\s*=\s*(\S+)\s+\$\s+(\w+)\.(\w+)(?:\.(\w+))?\s*$")
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([fpnumk]?)", text)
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


def expected(params, devices, section, key, field):
    if section == "device":
        value = devices[key][field]
        return value if field == "ng" else value * 1e-6
    return params[key]


def test_benches_found():
    assert {path.name for path in BENCHES} >= {"current.sp", "settling.sp"}
    assert {path.name for path in COPIES} == {"common.inc"}
    for bench in BENCHES:
        assert ".include $ROOT/design/integrator1/benches/common.inc" in bench.read_text(), bench.name


@pytest.mark.parametrize("bench", COPIES, ids=[path.stem for path in COPIES])
def test_bench_copies_match_params(bench):
    params, devices = load_params(DESIGN / "params.toml")
    rows = copied_values(bench)
    assert rows, f"{bench.name} copies no value of params.toml"
    for line, section, key, field, value in rows:
        assert value == pytest.approx(expected(params, devices, section, key, field), rel=1e-9, abs=0), line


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
