from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff" / "pending"
MISS = "hodac:miss:"
GATE_RESULTS = pytest.StashKey[list]()


def listed_misses(path=PENDING):
    misses = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        key, _, reason = line.strip().partition(" ")
        if key.startswith(MISS):
            name = key[len(MISS):]
            if not name or not reason.strip():
                raise pytest.UsageError(f"{path}:{number}: a miss row needs a test name and a reason")
            misses[name] = reason.strip()
    return misses


def miss_name(item):
    base = getattr(item, "originalname", None) or item.name
    base = base.removeprefix("test_")
    callspec = getattr(item, "callspec", None)
    return f"{base}[{callspec.id}]" if callspec else base


def pytest_configure(config):
    config.stash[GATE_RESULTS] = []


# LISTED MISSES
# A listed miss runs as a strict xfail: it must fail by assertion, and it
# fails the run once it passes, so its row has to go.
def pytest_collection_modifyitems(config, items):
    misses = listed_misses()
    names = {miss_name(item): item for item in items}
    functions = {name.partition("[")[0] for name in names}
    for name, reason in misses.items():
        if name in names:
            names[name].add_marker(pytest.mark.xfail(reason=reason, strict=True, raises=AssertionError))
        elif name.partition("[")[0] in functions:
            raise pytest.UsageError(f"{PENDING}: {MISS}{name} names no test case")


def pytest_terminal_summary(terminalreporter, config):
    results = config.stash[GATE_RESULTS]
    if not results:
        return
    terminalreporter.section("behavioural gates")
    for line in results:
        terminalreporter.write_line(line)
