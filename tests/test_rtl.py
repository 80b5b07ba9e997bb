"""Icarus runs of the gain-search testbench, its reset test and synthesis."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "glenlo_sar.sv"
BENCH = ROOT / "rtl" / "glenlo_sar_tb.sv"


def build(rtl, folder):
    binary = folder / "glenlo_sar_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(binary), str(rtl), str(BENCH)],
        check=True, capture_output=True, text=True,
    )
    return binary


def run(binary, *plusargs):
    result = subprocess.run(
        ["vvp", "-n", str(binary), *plusargs],
        capture_output=True, text=True, timeout=120,
    )
    return result.returncode, result.stdout + result.stderr


def figure(log, name):
    found = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
    assert len(found) == 1, f"expected one '{name} = N' line in:\n{log}"
    return int(found[0])


def test_bench(tmp_path):
    code, log = run(build(RTL, tmp_path))
    assert figure(log, "failures") == 0, log
    assert figure(log, "unknown_outputs") == 0, log
    assert code == 0, log


def test_reset(tmp_path):
    code, log = run(build(RTL, tmp_path), "+reset_only")
    assert figure(log, "unknown_outputs") == 0, log
    assert code == 0, log


# Each mutant is a slip the bench must catch: sampling cmp one period after the
# code edge, a three-period wait, a plain binary search and a flag left out of reset
MUTANTS = {
    "early_sample": (
        "assign decide = (state == SEARCH) && hold;",
        "assign decide = (state == SEARCH);",
    ),
    "short_wait": (
        "localparam logic [1:0] WAIT_LAST = 2'd3;",
        "localparam logic [1:0] WAIT_LAST = 2'd2;",
    ),
    "plain_binary": (
        "assign next_code = decided | (next_trial >> 1);",
        "assign next_code = decided | next_trial;",
    ),
    "done_not_reset": (
        "            busy       <= 1'b1;\n            done       <= 1'b0;\n"
        "        end else if (sel_sync != path) begin",
        "            busy       <= 1'b1;\n"
        "        end else if (sel_sync != path) begin",
    ),
}


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_bench_catches(name, tmp_path):
    original, changed = MUTANTS[name]
    source = RTL.read_text()
    assert source.count(original) == 1, f"mutant {name} no longer applies"
    mutant = tmp_path / "glenlo_sar.sv"
    mutant.write_text(source.replace(original, changed))

    code, log = run(build(mutant, tmp_path))
    assert code != 0, log
    if name == "done_not_reset":
        assert figure(log, "unknown_outputs") > 0, log
    else:
        assert figure(log, "failures") > 0, log


def test_synthesis(tmp_path):
    script = f"read_slang {RTL}; synth -top glenlo_sar; check -assert; stat"
    result = subprocess.run(
        ["yosys", "-p", script], cwd=tmp_path,
        capture_output=True, text=True, timeout=300,
    )
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "0 errors, 0 warnings" in log, log
    assert not re.search(r"^Warning:", log, re.MULTILINE), log
    assert not re.search(r"\$_DLATCH|\$dlatch", log), "latch inferred"
    assert re.search(r"\d+\s+\$_DFF", log), "no flip-flops in the netlist"
