"""The ngspice gain-search bench passes the RTL and catches each slip and the planted fault."""

import re
import subprocess

import pytest

from test_rtl import MUTANTS, ROOT, RTL

FAULT = ROOT / "tests" / "faults" / "sar_sample_first_edge.patch"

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
