"""The ngspice gain-search bench passes the RTL and catches each slip and the planted fault."""

import copy
import re
import subprocess
import sys
from types import SimpleNamespace

import pytest

from test_rtl import MUTANTS, ROOT, RTL

sys.path.insert(0, str(ROOT / "benches"))
import sar_bench  # noqa: E402

FAULT = ROOT / "tests" / "faults" / "sar_sample_first_edge.patch"
CASES = ROOT / "tests" / "cases" / "sar"

# A check that each slip must fail, among others
CAUGHT_BY = {
    "early_sample": "TX at -5 dBm: trial codes",
    "short_wait": "wait after reset",
    "plain_binary": "TX at -3 dBm: final code",
    "done_not_reset": "outputs known",
    "planted_fault": "TX at -5 dBm: trial codes",
}


def figure(log, name):
    found = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
    assert len(found) == 1, f"expected one '{name} = N' line in:\n{log}"
    assert log.rstrip().endswith(f"{name} = {found[0]}"), "the figure must come last"
    return int(found[0])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every variant of the RTL at once, one ngspice thread each, to keep the wall time short."""
    folder = tmp_path_factory.mktemp("sar_bench")
    source = RTL.read_text()
    variants = {"clean": folder / "clean.sv"}
    variants["clean"].write_text(source)
    for name, (original, changed) in MUTANTS.items():
        assert source.count(original) == 1, f"mutant {name} no longer applies"
        variants[name] = folder / f"{name}.sv"
        variants[name].write_text(source.replace(original, changed))
    variants["planted_fault"] = folder / "planted_fault.sv"
    subprocess.run(["patch", "-F0", "-o", str(variants["planted_fault"]), str(RTL), str(FAULT)],
                   check=True, capture_output=True, text=True)

    started = {}
    for name, rtl in variants.items():
        log = open(folder / f"{name}.log", "w")
        command = ["sh", "benches/sar_bench.sh", "--rtl", str(rtl), "--out", str(folder / name)]
        started[name] = (subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log)

    results = {}
    for name, (process, log) in started.items():
        code = process.wait(timeout=900)
        log.close()
        results[name] = (code, (folder / f"{name}.log").read_text())
    return results


def test_clean(runs):
    code, log = runs["clean"]
    assert code == 0, log
    assert figure(log, "failures") == 0, log


@pytest.mark.parametrize("name", sorted(CAUGHT_BY))
def test_catches(runs, name):
    code, log = runs[name]
    assert code == 0, log
    assert figure(log, "failures") > 0, log
    assert f"FAIL {CAUGHT_BY[name]}:" in log, log


def test_every_mutant_listed():
    assert set(MUTANTS) <= set(CAUGHT_BY)


# Checks alone, on the saved trace of a clean run (no ngspice)

@pytest.fixture(scope="module")
def trace(tmp_path_factory):
    powers, trip = sar_bench.read_model((CASES / "clean_model.log").read_text())
    plan = sar_bench.make_plan(powers, trip)
    rows = (CASES / "clean_loop.dat").read_text().splitlines(keepends=True)
    data = tmp_path_factory.mktemp("sar_trace") / "sar_bench.dat"
    data.write_text("".join(row for row in rows if not row.startswith("#")))
    return SimpleNamespace(powers=powers, trip=trip, plan=plan, samples=sar_bench.read_loop(data, plan))


def failures(trace, edit):
    samples = copy.deepcopy(trace.samples)
    edit(samples)
    checks, _ = sar_bench.check_loop(samples, trace.plan, trace.powers)
    return sar_bench.fail_lines(checks)


def stepped_finals(powers, trip):
    finals = []
    for step in sar_bench.make_plan(powers, trip).steps:
        if isinstance(step, sar_bench.Search) and step.stepped:
            allowed, _ = sar_bench.outcomes({code: powers[step.path, step.pin, code] for code in range(8)},
                                            step.trip)
            finals.append((step, None, sorted({code for code, _ in allowed})))
    return finals


def test_saved_trace_passes(trace):
    checks, _ = sar_bench.check_loop(trace.samples, trace.plan, trace.powers)
    assert sar_bench.fail_lines(checks) == []
    assert len(checks.names) == 172
    for name in ["TX at -5 dBm: detector settled at each decision", "TX at -5 dBm: RX code kept",
                 "RX at -5 dBm: TX code kept", "TX at -5 dBm: busy and done", "TX at -5 dBm: enables",
                 "en_rx at logic levels", "done at logic levels", "TX thresholds give every final code"]:
        assert name in checks.names


def test_unsettled_detector(trace):
    # The decision at 30 ns reads the detector as it stood 2.5 ns after the code step
    def edit(samples):
        samples[5]["pout"] = samples[4]["pout"]

    assert failures(trace, edit) == [
        "FAIL TX at -5 dBm: detector settled at each decision: "
        "-2.2572 dBm at code 3 at 30.0 ns, model run gives -2.2719 dBm"]


@pytest.mark.parametrize("search, at", [("TX at -5 dBm", 4), ("RX at -5 dBm", 76)])
def test_other_code_moved(trace, search, at):
    # The first trial code written to both paths
    path = sar_bench.PATHS.index(search[:2])
    other = sar_bench.PATHS[1 - path]

    def edit(samples):
        trial = samples[at]["code"][path]
        samples[at]["code"] = (trial, trial)

    assert failures(trace, edit) == [f"FAIL {search}: {other} code kept: {other} code moved during the search"]


@pytest.mark.parametrize("flag, value", [("busy", 0), ("done", 1)])
def test_busy_and_done_in_search(trace, flag, value):
    def edit(samples):
        samples[7][flag] = value

    assert failures(trace, edit) == [
        "FAIL TX at -5 dBm: busy and done: busy low or done high during the search"]


def test_enables_in_search(trace):
    def edit(samples):
        samples[6]["enables"] = (1, 1)

    assert failures(trace, edit) == ["FAIL TX at -5 dBm: enables: wrong path enabled during the search"]


@pytest.mark.parametrize("signal, level", [("en_rx", 0.15), ("done", 1.05)])
def test_level_off_the_rail(trace, signal, level):
    # Off the rail by more than a tenth of the supply, yet read as the same bit
    def edit(samples):
        samples[12]["levels"][signal] = level

    assert failures(trace, edit) == [f"FAIL {signal} at logic levels: {level:.3f} V at 63.5 ns"]


def test_threshold_places_each_final_code(trace):
    outputs = {code: trace.powers[0, sar_bench.STEPPED_PIN_DBM, code] for code in range(8)}
    trials = {0: (3, 1, 0), 1: (3, 1, 0), 2: (3, 1, 2), 3: (3, 1, 2),
              4: (3, 5, 4), 5: (3, 5, 4), 6: (3, 5, 6), 7: (3, 5, 6)}
    for code in range(8):
        assert sar_bench.outcomes(outputs, sar_bench.threshold(outputs, code)) == ({(code, trials[code])}, [])

    # Above code 7 no code reaches, below code 0 every code does
    assert sar_bench.threshold(outputs, 7) > max(outputs.values())
    assert sar_bench.threshold(outputs, 0) < min(outputs.values())


# Code 7 falling below code 6, and code 4 below code 3, at the stepped input
@pytest.mark.parametrize("code, level, covered", [
    (7, 3.0, [0, 1, 2, 3, 4, 5, 6]),
    (4, -2.5, [0, 1, 2, 3, 5, 6, 7]),
])
def test_final_code_left_out(trace, code, level, covered):
    checks = sar_bench.Checks()
    sar_bench.check_coverage(checks, stepped_finals(trace.powers, trace.trip))
    assert checks.names == ["TX thresholds give every final code"]
    assert sar_bench.fail_lines(checks) == []

    powers = dict(trace.powers)
    powers[0, sar_bench.STEPPED_PIN_DBM, code] = level
    checks = sar_bench.Checks()
    sar_bench.check_coverage(checks, stepped_finals(powers, trace.trip))
    assert sar_bench.fail_lines(checks) == [
        f"FAIL TX thresholds give every final code: expected final codes {covered}"]
