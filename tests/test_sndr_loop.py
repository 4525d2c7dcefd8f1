import math
import time
from concurrent.futures import ThreadPoolExecutor
from importlib import resources
from pathlib import Path

import numpy as np
import pytest

from conftest import GATE_RESULTS
from hodac import modulator
from hodac.spice import run_ngspice

LIBRARY = Path(str(resources.files("hodac") / "spice" / "sndr_loop.lib"))

# LOOP
A1 = 0.5
G2 = 4.4797
C1 = 3.7728
C2 = 0.4088
BITS = 3
UNITS = 7

# CLOCK AND LEVELS
PERIOD = 50e-9
EDGE = 0.2e-9
VREF = 0.4
VHIGH = 1.2
VCM = 0.6
VCMO = 0.55
PHD_HIGH = 0.6e-9  # flat top of the PHD pulse
INPUT_STEP = 37e-9  # input staircase moves here, inside phase 2

# RECORD
PERIODS = 600
TONE_BIN = 9
RECORD = 512
AMPLITUDE = 0.708 * VREF  # -3 dBFS, differential
CODE_TIME = 37.5e-9
PHASE2_TIMES = (25.6e-9, 30e-9, 37.5e-9, 45e-9, 49.6e-9)
LEVEL_TOLERANCE = 1e-6  # volts, for a bit at 0 or VHIGH
BITS_NAMES = [f"d{i}" for i in range(UNITS)]


class LoopError(AssertionError):
    pass


def input_volts():
    n = np.arange(PERIODS)
    return AMPLITUDE * np.sin(2 * math.pi * TONE_BIN / RECORD * n)


def reference_codes(inputs_volts, a1=A1, g2=G2, c1=C1, c2=C2):
    x1 = x2 = 0.0
    codes = []
    for u in 7 * np.asarray(inputs_volts) / VREF:
        v = modulator.quantise(u + c1 * x1 + c2 * x2, BITS)
        codes.append(v)
        x1, x2 = x1 + a1 * (u - v), x2 + g2 * x1
    return np.array(codes)


def dwa_patterns(codes):
    pointer = 0
    patterns = []
    for code in codes:
        count = (round(code) + UNITS) // 2
        patterns.append([int((i - pointer) % UNITS < count) for i in range(UNITS)])
        pointer = (pointer + count) % UNITS
    return np.array(patterns)


# DECK
def staircase(values):
    """PWL points that hold values[n] from the input step of cycle n-1 to that of cycle n."""
    values = [float(value) for value in values]
    points = [(0.0, values[0])]
    for n in range(1, len(values)):
        start = (n - 1) * PERIOD + INPUT_STEP
        points += [(start, values[n - 1]), (start + EDGE, values[n])]
    return "\n+ ".join(f"{t!r} {v!r}" for t, v in points)


def write_deck(path, inputs_volts, loop_params=""):
    stop = len(inputs_volts) * PERIOD
    dac = "+".join(f"v({name})" for name in BITS_NAMES)
    lines = [
        "* sndr_loop around an ideal first integrator",
        f".include {LIBRARY}",
        "",
        "* CLOCKS",
        f"vph1e ph1e 0 pulse({VHIGH} 0 23.5n {EDGE!r} {EDGE!r} 26.8n {PERIOD!r})",
        f"vph2 ph2 0 pulse(0 {VHIGH} 25.5n {EDGE!r} {EDGE!r} 23.8n {PERIOD!r})",
        f"vph2e ph2e 0 pulse(0 {VHIGH} 25.5n {EDGE!r} {EDGE!r} 22.8n {PERIOD!r})",
        f"vphd phd 0 pulse(0 {VHIGH} 24.5n {EDGE!r} {EDGE!r} {PHD_HIGH!r} {PERIOD!r})",
        f"bt1 t1 0 v=v(ph1e)/{VHIGH}",
        f"bt2 t2 0 v=v(ph2)/{VHIGH}",
        "",
        "* INPUT",
        f"vud ud 0 pwl({staircase(inputs_volts)})",
        f"binp inp 0 v={VCM}+v(ud)/2",
        f"binn inn 0 v={VCM}-v(ud)/2",
        "",
        "* IDEAL FIRST INTEGRATOR",
        "buin uin 0 v=v(inp)-v(inn)",
        "xuin uin uheld t1 loop_hold",
        f"bdac dac 0 v={VREF / UNITS!r}*(2*({dac})/{VHIGH}-{UNITS})",
        f"bnext next 0 v=v(x1old)+{A1}*(v(uheld)-v(dac))",
        "xx1 next x1 t2 loop_hold",
        "xx1old x1 x1old t1 loop_hold",
        f"boutp outp 0 v={VCMO}+v(x1)/2",
        f"boutn outn 0 v={VCMO}-v(x1)/2",
        "",
        "* LOOP",
        "xloop outp outn inp inn ph1e ph2e phd " + " ".join(BITS_NAMES) + " code sndr_loop" + loop_params,
        "",
        ".options reltol=1e-5 abstol=1e-13 vntol=1e-7",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(code) " + " ".join(f"v({name})" for name in BITS_NAMES),
        f"tran 10p {stop!r} 0 2n",
        "wrdata waves.txt v(code) " + " ".join(f"v({name})" for name in BITS_NAMES),
        ".endc",
        ".end",
        "",
    ]
    Path(path).write_text("\n".join(lines))


def run_deck(folder, inputs_volts, loop_params=""):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_deck(folder / "loop.sp", inputs_volts, loop_params)
    start = time.perf_counter()
    run_ngspice(folder, "loop.sp")
    return folder / "waves.txt", time.perf_counter() - start


# READING
def read_waves(path, periods):
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: not found")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise LoopError(f"{path}: {error}") from None
    if table.shape[1] != 2 + UNITS:
        raise LoopError(f"{path}: {table.shape[1]} columns, expected {2 + UNITS}")
    if not np.all(np.isfinite(table)):
        raise LoopError(f"{path}: a value is not finite")
    end = periods * PERIOD
    if table.shape[0] < 2 or not table[-1, 0] >= end * (1 - 1e-9):
        raise LoopError(f"{path}: the record ends at {table[-1, 0]:.4g} s, before {end:.4g} s")
    return table


def sample(table, offset, periods):
    times = np.arange(periods) * PERIOD + offset
    return np.column_stack([np.interp(times, table[:, 0], table[:, column]) for column in range(1, table.shape[1])])


def codes_at(table, periods):
    codes = sample(table, CODE_TIME, periods)[:, 0]
    rounded = np.round(codes)
    levels = set(range(-UNITS, UNITS + 1, 2))
    bad = next((n for n, (code, level) in enumerate(zip(codes, rounded))
                if abs(code - level) > LEVEL_TOLERANCE or level not in levels), None)
    if bad is not None:
        raise LoopError(f"code {codes[bad]!r} in cycle {bad} is not a quantiser level")
    return rounded


def patterns_at(table, offset, periods):
    volts = sample(table, offset, periods)[:, 1:]
    high = np.abs(volts - VHIGH) <= LEVEL_TOLERANCE
    low = np.abs(volts) <= LEVEL_TOLERANCE
    if not np.all(high | low):
        cycle, bit = np.argwhere(~(high | low))[0]
        raise LoopError(f"d{bit} is {volts[cycle, bit]!r} V in cycle {cycle} at {offset * 1e9:g} ns")
    return high.astype(int)


def first_difference(found, expected):
    differing = np.flatnonzero(np.any(np.atleast_2d(found.T != expected.T), axis=0))
    return None if differing.size == 0 else int(differing[0])


# RUNS
@pytest.fixture(scope="module")
def runs(request, tmp_path_factory):
    inputs = input_volts()
    folder = tmp_path_factory.mktemp("sndr_loop")
    cases = {"nominal": "", "c1_high": f" params: c1={1.1 * C1!r}"}
    with ThreadPoolExecutor(2) as pool:
        futures = {name: pool.submit(run_deck, folder / name, inputs, params) for name, params in cases.items()}
    results = {name: future.result() for name, future in futures.items()}
    seconds = results["nominal"][1]
    request.config.stash[GATE_RESULTS].append(
        f"sndr loop: {PERIODS} periods in {seconds:.1f} s, {1e3 * seconds / PERIODS:.2f} ms per period")
    return inputs, {name: read_waves(path, PERIODS) for name, (path, _) in results.items()}


# CODES AGAINST THE SCALED LOOP
def test_codes_follow_the_scaled_loop(runs):
    inputs, tables = runs
    codes = codes_at(tables["nominal"], PERIODS)
    expected = reference_codes(inputs)
    assert len(set(expected)) >= 6
    bad = first_difference(codes, expected)
    assert bad is None, f"cycle {bad}: code {codes[bad]:+g}, scaled loop {expected[bad]:+g}"


def test_scaled_loop_equals_the_unit_loop():
    # the scaled states are x1 = a1 x1' and x2 = a1 g2 x2' of the unit-weight chain
    inputs = input_volts()
    unit = modulator.simulate_loop(7 * inputs / VREF, (A1 * C1, A1 * G2 * C2), "feed-forward", BITS)
    assert np.array_equal(reference_codes(inputs), unit)


# DWA PATTERN
def test_bits_follow_dwa(runs):
    inputs, tables = runs
    codes = codes_at(tables["nominal"], PERIODS)
    patterns = patterns_at(tables["nominal"], CODE_TIME, PERIODS)
    assert np.array_equal(patterns.sum(axis=1), (codes + UNITS) // 2)
    expected = dwa_patterns(codes)
    bad = first_difference(patterns, expected)
    assert bad is None, f"cycle {bad}: bits {patterns[bad]}, DWA {expected[bad]}"


def test_bits_hold_through_phase_2(runs):
    _, tables = runs
    reference = patterns_at(tables["nominal"], CODE_TIME, PERIODS)
    for offset in PHASE2_TIMES:
        bad = first_difference(patterns_at(tables["nominal"], offset, PERIODS), reference)
        assert bad is None, f"cycle {bad}: bits at {offset * 1e9:g} ns differ from those at {CODE_TIME * 1e9:g} ns"


def test_bits_start_low(runs):
    _, tables = runs
    start = sample(tables["nominal"], 20e-9, 1)
    assert start[0, 0] == -UNITS
    assert np.all(start[0, 1:] == 0.0)


# FAILURE CASE
def test_wrong_c1_changes_the_codes(runs):
    inputs, tables = runs
    codes = codes_at(tables["c1_high"], PERIODS)
    assert first_difference(codes, reference_codes(inputs)) is not None
    assert first_difference(codes, reference_codes(inputs, c1=1.1 * C1)) is None


def test_comparison_catches_one_code():
    expected = reference_codes(input_volts())
    found = expected.copy()
    found[PERIODS - 1] = -found[PERIODS - 1] if found[PERIODS - 1] else 1
    assert first_difference(found, expected) == PERIODS - 1
    assert first_difference(found[::-1], expected[::-1]) == 0


def test_dwa_rotates():
    patterns = dwa_patterns([-1, 1, 7, -7, -5])
    assert patterns.tolist() == [
        [1, 1, 1, 0, 0, 0, 0],
        [0, 0, 0, 1, 1, 1, 1],
        [1, 1, 1, 1, 1, 1, 1],
        [0, 0, 0, 0, 0, 0, 0],
        [1, 0, 0, 0, 0, 0, 0],
    ]


# BROKEN RECORDS
def good_table(periods=2, code=1.0, bit=VHIGH):
    times = np.linspace(0, periods * PERIOD, 4 * periods + 1)
    return np.column_stack([times, np.full_like(times, code)] + [np.full_like(times, bit)] * UNITS)


def write_table(path, table):
    header = "time code " + " ".join(BITS_NAMES)
    np.savetxt(path, table, header=header, comments="")


def test_missing_waves_fail(tmp_path):
    with pytest.raises(LoopError, match="not found"):
        read_waves(tmp_path / "waves.txt", 2)


def test_short_waves_fail(tmp_path):
    write_table(tmp_path / "waves.txt", good_table(2))
    read_waves(tmp_path / "waves.txt", 2)
    with pytest.raises(LoopError, match="record ends"):
        read_waves(tmp_path / "waves.txt", 3)


def test_garbled_waves_fail(tmp_path):
    (tmp_path / "waves.txt").write_text("time code\n0 1\n1e-9 x\n")
    with pytest.raises(LoopError):
        read_waves(tmp_path / "waves.txt", 1)
    write_table(tmp_path / "waves.txt", good_table(2)[:, :-1])
    with pytest.raises(LoopError, match="columns"):
        read_waves(tmp_path / "waves.txt", 2)


@pytest.mark.parametrize("code", [2.0, 9.0, 1.0 + 2 * LEVEL_TOLERANCE, math.nan])
def test_codes_off_the_levels_fail(code):
    with pytest.raises(LoopError, match="not a quantiser level"):
        codes_at(good_table(code=code), 2)


def test_codes_on_the_levels_pass():
    assert codes_at(good_table(code=1.0 + 0.5 * LEVEL_TOLERANCE), 2).tolist() == [1.0, 1.0]


@pytest.mark.parametrize("bit", [VHIGH - 2 * LEVEL_TOLERANCE, 2 * LEVEL_TOLERANCE, VHIGH / 2])
def test_bits_between_levels_fail(bit):
    with pytest.raises(LoopError, match="d0 is"):
        patterns_at(good_table(bit=bit), CODE_TIME, 2)
