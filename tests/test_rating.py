"""benches/rating_post.py on runs with known warnings and voltages, and on runs it must refuse."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rating"


def run_folder(folder, log=None, deck="soa_on.sp", kit="kit", cells=None):
    """A run folder as signoff leaves it: the deck after the kit's .lib lines, the log and the cells."""
    folder.mkdir(exist_ok=True)
    text = (CASES / deck).read_text()
    (folder / "run.sp").write_text(f"* rating case\n.lib {CASES / kit / 'cornerRES.lib'} res_typ\n{text}")
    if log:
        shutil.copy(CASES / log, folder / "run.log")
    if cells:
        shutil.copy(CASES / cells, folder / "cells.spice")
    return folder


def post(folder, *options, env=None):
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "rating_post.py"), *options, str(folder)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=120,
        env=env,
    )


def figures_of(stdout):
    values = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            values[match[1]] = float(match[2])
        else:
            assert "=" not in line, line
    return values


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    """tests/cases/rating/known.sp run by ngspice in a folder of its own."""
    assert shutil.which("ngspice"), "ngspice is needed for the known deck"
    folder = tmp_path_factory.mktemp("known")
    result = subprocess.run(
        ["ngspice", "-b", str(CASES / "known.sp")], cwd=folder, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, result.stdout + result.stderr
    (folder / "run.log").write_text(result.stdout)
    run_folder(folder, deck="known.sp", cells="cells.spice")
    return folder


def known_with_cells(known, tmp_path, cells):
    """A copy of the known run folder with another core as the run's cells."""
    folder = tmp_path / "run"
    shutil.copytree(known, folder)
    shutil.copy(CASES / cells, folder / "cells.spice")
    return folder


# SOA warnings as ngspice prints them


def test_known_deck_warnings(known):
    result = post(known)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)

    # |Vr| above 1 V for 0.2 ns twice in each 2 ns run, on 10 ps steps: about 40 a path
    per_path = [line for line in result.stdout.splitlines() if line.startswith("soa: path")]
    assert len(per_path) == 2
    for path, line in enumerate(per_path):
        count = int(re.search(r"(\d+) warnings", line)[1])
        assert 30 <= count <= 50, line
        assert f"path {path} " in line and "rbv past Bv_max 1," in line
        assert float(re.search(r"highest (\S+),", line)[1]) == pytest.approx(1.1, abs=2e-3)
        assert re.search(r"from 0\.1\d\d to 1\.3\d\d ns", line), line
    assert figures["soa_warnings"] == sum(int(re.search(r"(\d+) warnings", line)[1]) for line in per_path)
    assert figures["soa_devices"] == 1


def test_clean_run_is_zero(tmp_path):
    result = post(run_folder(tmp_path, "clean.log"))
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == {"soa_warnings": 0, "soa_devices": 0}


def test_operating_point_and_paths(tmp_path):
    result = post(run_folder(tmp_path, "operating_point.log"))
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == {"soa_warnings": 5, "soa_devices": 2}
    lines = result.stdout.splitlines()
    assert (
        "soa: path 0 (TX on, RX off), q.xdut.xcore.x380.qnpn13g2 past Vce_max 1.6, 3 warnings, highest 1.6537, "
        "at the operating point and from 0.000 to 0.000 ns" in lines
    )
    assert "soa: path 0 (TX on, RX off), q.xdut.xcore.x381.qnpn13g2 past Vbe_max 1.6, 1 warnings, highest 1.6100, from 0.000 to 0.000 ns" in lines
    assert "soa: path 1 (RX on, TX off), q.xdut.xcore.x380.qnpn13g2 past Vce_max 1.6, 1 warnings, highest 1.6100, from 3.000 to 3.000 ns" in lines


def test_switching_run_holds_one_path_named(tmp_path):
    result = post(run_folder(tmp_path, "switching_one_path.log"), "--switching")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == {"soa_warnings": 2, "soa_devices": 1}
    lines = result.stdout.splitlines()
    assert "soa: path 1 (RX switched off and on again), q.xdut.xcore.x380.qnpn13g2 past Vce_max 1.6, 2 warnings, highest 1.6200, from 3.000 to 5.000 ns" in lines
    assert not any("RX on, TX off" in line for line in lines)


def test_switching_run_of_two_paths_refused(tmp_path):
    result = post(run_folder(tmp_path, "operating_point.log"), "--switching")
    assert result.returncode == 1
    assert "path 1 out of order" in result.stderr


# r3_cmc's vmax


def test_r3_vmax_left_out_while_the_kit_sets_none(tmp_path):
    result = post(run_folder(tmp_path, "r3_vmax.log"))
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == {"soa_warnings": 0, "soa_devices": 0}
    assert "left out 3 r3_cmc vmax warnings" in result.stdout
    assert "n.xdut.xcore.x143.nr1, n.xdut.xcore.x349.nr1" in result.stdout


def test_r3_vmax_counted_once_the_kit_sets_it(tmp_path):
    result = post(run_folder(tmp_path, "r3_vmax.log", kit="kit_vmax"))
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == {"soa_warnings": 3, "soa_devices": 2}


# Runs that give no figure


@pytest.mark.parametrize(
    "log, deck, message",
    [
        (None, "soa_on.sp", "run.log"),
        ("clean.log", "soa_off.sp", "SOA check is not on"),
        ("unknown_warning.log", "soa_on.sp", "does not know"),
        ("unfinished.log", "soa_on.sp", "did not finish"),
    ],
)
def test_refused(tmp_path, log, deck, message):
    result = post(run_folder(tmp_path, log, deck=deck))
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_refused_when_the_cap_is_reached(known, tmp_path):
    folder = run_folder(tmp_path, deck="soa_capped.sp")
    shutil.copy(known / "run.log", folder / "run.log")
    result = post(folder)
    assert result.returncode != 0 and result.stdout == ""
    assert "reach maxwarns=3" in result.stderr


def test_refused_without_a_folder():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "rating_post.py")], cwd=ROOT, capture_output=True, text=True, env=env
    )
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


# Thin-oxide devices


def test_known_deck_thin_oxide(known):
    result = post(known, "--thin-oxide")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)

    # xa: n1 against its grounded source, 1.1 V at the sine's peak (0.25 ns); xb: n3 to ground, 0.6 V.
    # The thick-oxide device and the comparator's thin-oxide device are not read.
    assert figures["thin_oxide_v_max"] == pytest.approx(1.1, abs=2e-3)
    assert "thin_oxide_v_max is from xa (n1 n2 vss vss), drain to source, path 0 (TX on, RX off) at 0.2" in result.stdout
    assert result.stdout.count("thin oxide: 2 devices") == 2


def test_thin_oxide_logic_pin_above_left_out(known, tmp_path):
    result = post(known_with_cells(known, tmp_path, "cells_logic.spice"), "--thin-oxide")
    assert result.returncode == 0, result.stderr

    # xe's gate is a logic pin above every other terminal (1.35 V over its grounded bulk), so
    # none of its pairs counts; n2 is above no logic pin
    assert figures_of(result.stdout)["thin_oxide_v_max"] == pytest.approx(1.1, abs=2e-3)
    assert "code and enable pins above another terminal by at most 1.3500 V" in result.stdout
    assert result.stdout.count("thin oxide: 3 devices") == 2


def test_thin_oxide_terminal_above_logic_pin_counts(known, tmp_path):
    result = post(known_with_cells(known, tmp_path, "cells_logic_low.spice"), "--thin-oxide")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["thin_oxide_v_max"] == pytest.approx(1.3, abs=2e-3)
    assert "thin_oxide_v_max is from xg (n1 code_tx1 n2 vss), drain to gate" in result.stdout


def test_thin_oxide_net_not_written(known, tmp_path):
    result = post(known_with_cells(known, tmp_path, "cells_unsaved_net.spice"), "--thin-oxide")
    assert result.returncode != 0 and result.stdout == ""
    assert "no voltage of n4, a net of xd" in result.stderr


@pytest.mark.parametrize("cut", [1, 100])
def test_thin_oxide_raw_cut_short(known, tmp_path, cut):
    folder = tmp_path / "run"
    shutil.copytree(known, folder)
    raw = folder / "thin_oxide_1.raw"
    raw.write_bytes(raw.read_bytes()[:-cut])
    result = post(folder, "--thin-oxide")
    assert result.returncode != 0 and result.stdout == ""
    assert "thin_oxide_1.raw" in result.stderr


def test_thin_oxide_raw_missing(known, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(known, folder)
    (folder / "thin_oxide_0.raw").unlink()
    result = post(folder, "--thin-oxide")
    assert result.returncode != 0 and "thin_oxide_0.raw" in result.stderr
