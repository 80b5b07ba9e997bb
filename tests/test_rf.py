import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from glenlo import rf  # noqa: E402


def network(frequency, s, z0=50.0, name="case"):
    s = np.asarray(s, dtype=complex)
    if s.ndim == 2:
        s = np.repeat(s[None], len(frequency), axis=0)
    return skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(frequency, float), unit="hz"), s=s, z0=z0, name=name)


def below(full, limit):
    keep = full.f <= limit
    return network(full.f[keep], full.s[keep], name=full.name)


def run_script(script, *arguments, env=None):
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / script), *map(str, arguments)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        env=env,
        timeout=120,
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


# Two-port stability, worked out by arithmetic


def test_matched_attenuator():
    # 6 dB pad: S11 = S22 = 0, S21 = S12 = 0.5, delta = -0.25
    # K = (1 + 0.0625) / (2 * 0.25) = 2.125, mu = 1 / (0 + 0.25) = 4
    s = np.array([[0, 0.5], [0.5, 0]])
    assert rf.rollett_k(s) == pytest.approx(2.125, abs=1e-12)
    assert rf.mu_load(s) == pytest.approx(4.0, abs=1e-12)
    assert rf.mu_source(s) == pytest.approx(4.0, abs=1e-12)


def test_series_resistor():
    # 50 ohm in series between 50 ohm ports: S11 = S22 = 1/3, S21 = S12 = 2/3, delta = -1/3
    # K = (1 - 1/9 - 1/9 + 1/9) / (8/9) = 1, mu = (8/9) / (|1/3 + 1/9| + 4/9) = 1
    s = np.array([[1 / 3, 2 / 3], [2 / 3, 1 / 3]])
    assert rf.rollett_k(s) == pytest.approx(1.0, abs=1e-12)
    assert rf.mu(s) == pytest.approx(1.0, abs=1e-12)


def test_l_pad():
    # 50 ohm series then 100 ohm shunt at port 2: S11 = 0.25, S22 = 0, S21 = S12 = 0.5, delta = -0.25
    # K = (1 - 0.0625 + 0.0625) / 0.5 = 2
    # mu load = 0.9375 / (|0 + 0.25 * 0.25| + 0.25) = 3, mu source = 1 / (0.25 + 0.25) = 2
    s = np.array([[0.25, 0.5], [0.5, 0]])
    assert rf.rollett_k(s) == pytest.approx(2.0, abs=1e-12)
    assert rf.mu_load(s) == pytest.approx(3.0, abs=1e-12)
    assert rf.mu_source(s) == pytest.approx(2.0, abs=1e-12)
    assert rf.mu(s) == pytest.approx(2.0, abs=1e-12)


def test_unilateral_amplifier():
    # S12 = 0 leaves K without a denominator (+inf for a positive numerator)
    # S11 = S22 = 0.5, S21 = 4: delta = 0.25, mu = 0.75 / |0.5 - 0.25 * 0.5| = 2
    s = np.array([[0.5, 0], [4, 0.5]])
    assert rf.rollett_k(s) == np.inf
    assert rf.mu(s) == pytest.approx(2.0, abs=1e-12)
    # Matched: mu = 1 / 0
    assert rf.mu(np.array([[0, 0], [4, 0]])) == np.inf


def test_k_above_one_yet_unstable():
    # S11 = S22 = 0, S21 = 2, S12 = 0.6: delta = -1.2, so |delta| > 1
    # K = (1 + 1.44) / 2.4 = 1.016667 while mu = 1 / 1.2 = 0.833333
    s = np.array([[0, 0.6], [2, 0]])
    assert rf.rollett_k(s) == pytest.approx(2.44 / 2.4, abs=1e-12)
    assert rf.mu(s) == pytest.approx(1 / 1.2, abs=1e-12)


def test_reversed_ports_change_the_answer():
    # S11 = 0.2, S12 = 0.05, S21 = 3, S22 = 0.6: delta = 0.12 - 0.15 = -0.03
    # mu load = 0.96 / (0.606 + 0.15) = 1.269841, mu source = 0.64 / (0.218 + 0.15) = 1.739130
    # K = (1 - 0.04 - 0.36 + 0.0009) / 0.3 = 2.003 either way round
    forward = network([32e9], [[0.2, 0.05], [3, 0.6]])
    reverse = forward.renumbered([0, 1], [1, 0])
    assert rf.mu_load(forward.s)[0] == pytest.approx(0.96 / 0.756, abs=1e-9)
    assert rf.mu_load(reverse.s)[0] == pytest.approx(0.64 / 0.368, abs=1e-9)
    assert rf.rollett_k(reverse.s)[0] == pytest.approx(rf.rollett_k(forward.s)[0], abs=1e-12)
    assert rf.db(forward.s[0, 1, 0]) == pytest.approx(9.542425, abs=1e-6)
    assert rf.db(reverse.s[0, 1, 0]) == pytest.approx(-26.020600, abs=1e-6)


def test_complex_non_reciprocal():
    # S11 = 0.6j, S12 = 0.1j, S21 = 2, S22 = 0.4 + 0.3j (|S22| = 0.5), S12 S21 = 0.2j
    # delta = 0.6j (0.4 + 0.3j) - 0.2j = -0.18 + 0.04j, |delta|^2 = 0.034
    # K = (1 - 0.36 - 0.25 + 0.034) / 0.4 = 1.06
    # mu load: delta conj(S11) = (-0.18 + 0.04j)(-0.6j) = 0.024 + 0.108j, S22 less that = 0.376 + 0.192j,
    #   |.| = sqrt(0.17824) = 0.422185, mu = 0.64 / 0.622185 = 1.028633
    # mu source: delta conj(S22) = (-0.18 + 0.04j)(0.4 - 0.3j) = -0.06 + 0.07j, S11 less that = 0.06 + 0.53j,
    #   |.| = sqrt(0.2845) = 0.533385, mu = 0.75 / 0.733385 = 1.022655
    # Without the conjugate mu load is 0.64 / (|0.424 + 0.408j| + 0.2) = 0.8117, and with delta
    # conjugated instead 0.64 / (|0.376 + 0.408j| + 0.2) = 0.8479 (mu source: 0.8892 and 0.8594)
    s = np.array([[0.6j, 0.1j], [2, 0.4 + 0.3j]])
    assert rf.rollett_k(s) == pytest.approx(1.06, abs=1e-9)
    assert rf.mu_load(s) == pytest.approx(0.64 / (np.sqrt(0.17824) + 0.2), abs=1e-9)
    assert rf.mu_load(s) == pytest.approx(1.028633, abs=1e-6)
    assert rf.mu_source(s) == pytest.approx(0.75 / (np.sqrt(0.2845) + 0.2), abs=1e-9)
    assert rf.mu_source(s) == pytest.approx(1.022655, abs=1e-6)
    assert rf.mu(s) == pytest.approx(1.022655, abs=1e-6)


# Mixed mode


def test_mixed_mode_four_port_by_hand():
    # Single-ended ports 1 inp, 2 inn, 3 outp, 4 outn with S31 = 0.5, S42 = 0.3, S41 = 0.1,
    # S11 = 0.2, S22 = 0.4, S12 = S21 = 0.1:
    # Sdd21 = (S31 - S32 - S41 + S42) / 2 = 0.35    Scc21 = (S31 + S32 + S41 + S42) / 2 = 0.45
    # Scd21 = (S31 - S32 + S41 - S42) / 2 = 0.15    Sdc21 = (S31 + S32 - S41 - S42) / 2 = 0.05
    # Sdd11 = (S11 - S12 - S21 + S22) / 2 = 0.2     Scc11 = 0.4    Scd11 = Sdc11 = -0.1
    s = np.zeros((4, 4))
    s[2, 0], s[3, 1], s[3, 0] = 0.5, 0.3, 0.1
    s[0, 0], s[1, 1], s[0, 1], s[1, 0] = 0.2, 0.4, 0.1, 0.1
    mixed = rf.mixed_mode(network([1e9, 2e9], s))
    assert np.allclose(mixed.z0, [100, 100, 25, 25])
    assert rf.transmission(mixed, 1, "differential", "differential") == pytest.approx([0.35] * 2)
    assert rf.transmission(mixed, 1, "common", "common") == pytest.approx([0.45] * 2)
    assert rf.transmission(mixed, 1, "common", "differential") == pytest.approx([0.15] * 2)
    assert rf.transmission(mixed, 1, "differential", "common") == pytest.approx([0.05] * 2)
    assert rf.two_port(mixed, 1, "differential")[0, 0, 0] == pytest.approx(0.2)
    assert rf.two_port(mixed, 1, "common")[0, 0, 0] == pytest.approx(0.4)
    assert rf.transmission(mixed, 0, "common", "differential")[0] == pytest.approx(-0.1)
    assert np.allclose(rf.single_ended(mixed).s, s[None])


def test_pairing_mistakes_show():
    # The outputs crossed (inp to outn) flip the sign of Sdd21 and leave Scc21 alone
    straight = np.zeros((4, 4))
    straight[2, 0] = straight[3, 1] = 1
    crossed = np.zeros((4, 4))
    crossed[3, 0] = crossed[2, 1] = 1
    for s, sign in ((straight, 1), (crossed, -1)):
        mixed = rf.mixed_mode(network([1e9], s))
        assert rf.transmission(mixed, 1, "differential", "differential")[0] == pytest.approx(sign)
        assert rf.transmission(mixed, 1, "common", "common")[0] == pytest.approx(1)


def test_stable_differential_unstable_common():
    # Differential mode: the 6 dB pad, K = 2.125, mu = 4
    # Common mode: S11 = S22 = 0.9, S21 = 2, S12 = 0.2, delta = 0.81 - 0.4 = 0.41
    #   K = (1 - 1.62 + 0.1681) / 0.8 = -0.564875, mu = 0.19 / (|0.9 - 0.369| + 0.4) = 0.204082
    frequency = [1e9, 10e9, 100e9]
    mixed = np.zeros((3, 4, 4), dtype=complex)
    mixed[:, 0, 1] = mixed[:, 1, 0] = 0.5
    mixed[:, 2, 2] = mixed[:, 3, 3] = 0.9
    mixed[:, 3, 2], mixed[:, 2, 3] = 2, 0.2
    single = rf.single_ended(network(frequency, mixed, z0=np.array([100, 100, 25, 25])))
    single.name = "cm_unstable.s4p"

    differential = rf.stability_figures([("tx", single)], modes=("differential",))
    assert differential["k_min"].value == pytest.approx(2.125, abs=1e-9)
    assert differential["mu_min"].value == pytest.approx(4.0, abs=1e-9)

    both = rf.stability_figures([("tx", single)])
    assert both["k_min"].value == pytest.approx(-0.564875, abs=1e-9)
    assert both["mu_min"].value == pytest.approx(0.19 / 0.931, abs=1e-9)
    assert "common mode" in both["k_min"].where


# The ngspice export


def hand_six_port(frequency):
    # tests/cases/sixport_known.sp, ports 1 lo_inp, 2 lo_inn, 3 tx_outp, 4 tx_outn, 5 rx_outp, 6 rx_outn
    # 1-3 L pad: S11 = (83.3 - 50) / 133.3 = 0.25, S33 = (100 || 100 - 50) / 100 = 0, S31 = S13 = 0.5
    # Port 2 sees 150 ohm: S22 = 0.5. Port 6 sees 100 ohm: S66 = 1/3.
    # 30 mS from V2 into 100 || 50 ohm: V6 = 0.75 E * 0.03 * 33.3 = 0.75 E, S62 = 2 V6 / E = 1.5, S26 = 0
    # Port 4 sees 200 ohm: S44 = 0.6. Port 5 sees 0.1 pF: S55 = (1 - jwCZ0) / (1 + jwCZ0), -j at 31.83 GHz
    s = np.zeros((len(frequency), 6, 6), dtype=complex)
    s[:, 0, 0], s[:, 2, 0], s[:, 0, 2] = 0.25, 0.5, 0.5
    s[:, 1, 1], s[:, 5, 5], s[:, 5, 1] = 0.5, 1 / 3, 1.5
    s[:, 3, 3] = 0.6
    x = 2j * np.pi * np.asarray(frequency) * 0.1e-12 * 50
    s[:, 4, 4] = (1 - x) / (1 + x)
    return s


def test_sixport_known_deck(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for the export check"
    result = subprocess.run(
        ["ngspice", "-b", str(CASES / "sixport_known.sp")], cwd=tmp_path, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, result.stdout + result.stderr
    measured = rf.read_touchstone(tmp_path / "sixport_known.s6p", ports=6)

    assert measured.f == pytest.approx(np.linspace(29.15e9, 34.4e9, 22), rel=1e-9)
    assert np.abs(measured.s - hand_six_port(measured.f)).max() < 1e-6
    assert hand_six_port([1e11 / np.pi])[0, 4, 4] == pytest.approx(-1j)

    # Mixed mode worked out from the matrix above:
    # Sdd11 = (0.25 + 0.5) / 2 = 0.375, Scd11 = (0.25 - 0.5) / 2 = -0.125
    # TX: Sdd21 = Scc21 = Scd21 = Sdc21 = S31 / 2 = 0.25
    # RX: Sdd21 = Scc21 = S62 / 2 = 0.75, Scd21 = Sdc21 = -S62 / 2 = -0.75
    mixed = rf.mixed_mode(measured)
    expected = {
        (0, "differential", "differential"): 0.375,
        (0, "common", "differential"): -0.125,
        (1, "differential", "differential"): 0.25,
        (1, "common", "common"): 0.25,
        (1, "common", "differential"): 0.25,
        (1, "differential", "common"): 0.25,
        (2, "differential", "differential"): 0.75,
        (2, "common", "common"): 0.75,
        (2, "common", "differential"): -0.75,
        (2, "differential", "common"): -0.75,
    }
    for (output, out_mode, in_mode), value in expected.items():
        got = rf.transmission(mixed, output, out_mode, in_mode)
        assert np.abs(got - value).max() < 1e-6, (output, out_mode, in_mode)

    # The same file with lo_inp and lo_inn exchanged no longer matches
    swapped = measured.renumbered([0, 1], [1, 0])
    assert np.abs(swapped.s - hand_six_port(measured.f)).max() > 0.1
    assert np.abs(rf.transmission(rf.mixed_mode(swapped), 2, "differential", "differential") + 0.75).max() < 1e-6


# Files


@pytest.mark.parametrize(
    "name, message",
    [
        ("truncated", "truncated, ends 62 values into a frequency record of 73"),
        ("garbled", "'0.12.5' is not a number"),
        ("nan", "'nan' is not finite"),
        ("cut_last_number", "truncated, no line end after the last line"),
    ],
)
def test_broken_files(name, message, tmp_path):
    with pytest.raises(rf.RfDataError, match=re.escape(message)):
        rf.read_touchstone(CASES / "broken" / f"{name}.s6p")

    shutil.copy(CASES / "sparams_a" / "sp_rx.s6p", tmp_path / "sp_rx.s6p")
    shutil.copy(CASES / "broken" / f"{name}.s6p", tmp_path / "sp_tx.s6p")
    result = run_script("sparams_post.py", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


def test_file_checks(tmp_path):
    good = (CASES / "sparams_a" / "sp_tx.s6p").read_text()
    cases = {
        "missing.s6p": None,
        "empty.s6p": "",
        "no_options.s6p": "1e9 " + "0 " * 72,
        "ohms.s6p": good.replace("R 50.0", "R 75"),
        "y.s6p": good.replace("# Hz S", "# Hz Y"),
        "order.s6p": good.replace("29150000000.0", "28000000000.0"),
    }
    for name, text in cases.items():
        if text is not None:
            (tmp_path / name).write_text(text)
        with pytest.raises(rf.RfDataError):
            rf.read_touchstone(tmp_path / name)
    with pytest.raises(rf.RfDataError, match="has 6 ports, 4 expected"):
        rf.read_touchstone(CASES / "sparams_a" / "sp_tx.s6p", ports=4)


@pytest.mark.parametrize(
    "options, problem",
    [
        ("# HZ S R 50", "gives no format"),
        ("# HZ S MA R 50", "gives the format MA"),
        ("# HZ S DB R 50", "gives the format DB"),
        ("# HZ S RI R 50 NOISE", "has the unknown token 'NOISE'"),
        ("# HZ S RI R 75", "gives the reference 75 ohm"),
        ("# GHZ S RI R 50", "gives the frequency unit GHZ"),
        ("# HZ S RI", "gives no reference"),
        ("# HZ S RI RI R 50", "gives a second format"),
    ],
)
def test_option_line_refused(options, problem, tmp_path):
    # The same numbers read as MA would give a wrong S21, not an error
    lines = (CASES / "sparams_a" / "sp_tx.s6p").read_text().splitlines(keepends=True)
    number = next(index for index, line in enumerate(lines, 1) if line.startswith("#"))
    lines[number - 1] = options + "\n"
    (tmp_path / "sp_tx.s6p").write_text("".join(lines))
    message = f"sp_tx.s6p:{number}: option line '{options}' {problem}, only '# HZ S RI R 50' is read"
    with pytest.raises(rf.RfDataError, match=re.escape(message)):
        rf.read_touchstone(tmp_path / "sp_tx.s6p")


def test_option_line_without_format_stops_the_figures(tmp_path):
    shutil.copy(CASES / "sparams_a" / "sp_rx.s6p", tmp_path)
    text = (CASES / "sparams_a" / "sp_tx.s6p").read_text()
    (tmp_path / "sp_tx.s6p").write_text(text.replace("# Hz S RI R 50.0", "# HZ S R 50"))
    result = run_script("sparams_post.py", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "sp_tx.s6p:4: option line '# HZ S R 50' gives no format" in result.stderr


@pytest.mark.parametrize("options", ["# HZ S RI R 50", "# hz s ri r 50", "# Hz S RI R 50.0", "#HZ S RI R 50"])
def test_option_line_accepted(options, tmp_path):
    (tmp_path / "pad.s2p").write_text(f"! 6 dB pad\n{options}\n32e9 0 0 0.5 0 0.5 0 0 0\n")
    pad = rf.read_touchstone(tmp_path / "pad.s2p")
    assert pad.f == pytest.approx([32e9])
    assert pad.s[0] == pytest.approx(np.array([[0, 0.5], [0.5, 0]]))


def test_two_port_column_order(tmp_path):
    # Touchstone 1 writes a two-port as S11 S21 S12 S22
    (tmp_path / "amp.s2p").write_text("# HZ S RI R 50\n32e9 0.1 0 3 0 0.01 0 0.2 0\n")
    amplifier = rf.read_touchstone(tmp_path / "amp.s2p")
    assert amplifier.f[0] == 32e9
    assert amplifier.s[0] == pytest.approx(np.array([[0.1, 0.01], [3, 0.2]]))


def test_generated_cases_are_current(tmp_path):
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.build(tmp_path)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*.s6p"))
    folders = {path.parent for path in written}
    assert written == sorted(path.relative_to(CASES) for folder in folders for path in (CASES / folder).glob("*.s6p"))
    for relative in written:
        fresh, kept = tmp_path / relative, CASES / relative
        assert fresh.read_text().splitlines()[0] == kept.read_text().splitlines()[0] == f"! {module.STAMP}"
        if relative.parent.name != "broken":
            assert np.allclose(rf.read_touchstone(fresh).s, rf.read_touchstone(kept).s, rtol=1e-12, atol=1e-15)


# Band figures


def test_band_figures_pick_the_worst_path_both_ways():
    # make_cases.py: FIRST has 10 dB tilted +2 dB (9 dB at 29.15 GHz) and -33 dB through the
    # other path; SECOND has 11 dB tilted -2.5 dB (9.75 dB at 34.40 GHz) and -36 dB through the other path.
    # ON/OFF: SECOND's path 9.75 + 33 = 42.75 dB beats FIRST's path 9 + 36 = 45 dB.
    # FIRST's tilts give the band highs: S11 -7 + 1 = -6 dB and Sdc21 -28 + 2 = -26 dB at 34.40 GHz,
    # Scd21 -22 + 1.5 = -20.5 dB at 29.15 GHz.
    for case, first, second in (("a", "tx", "rx"), ("b", "rx", "tx")):
        result = run_script("sparams_post.py", CASES / f"sparams_{case}")
        assert result.returncode == 0, result.stderr
        values = figures_of(result.stdout)
        assert values == pytest.approx(
            {
                "s21_min_db": 9.0,
                "onoff_min_db": 42.75,
                "s11_max_db": -6.0,
                "flatness_db": 2.5,
                "scd21_max_db": -20.5,
                "sdc21_max_db": -26.0,
            },
            abs=1e-4,
        )
        text = result.stdout
        assert f"s21_min_db is from sp_{first}.s6p, {first} path, at 29.150 GHz" in text
        assert f"onoff_min_db is from {second} path, sp_{second}.s6p less sp_{first}.s6p, at 34.400 GHz" in text
        assert f"s11_max_db is from sp_{first}.s6p, at 34.400 GHz" in text
        assert f"flatness_db is from sp_{second}.s6p, {second} path" in text
        assert f"scd21_max_db is from sp_{first}.s6p, {first} path, at 29.150 GHz" in text
        assert f"sdc21_max_db is from sp_{first}.s6p, {first} path, at 34.400 GHz" in text


def test_band_figures_need_the_whole_band(tmp_path):
    states = {path: rf.read_touchstone(CASES / "sparams_a" / f"sp_{path}.s6p") for path in rf.PATHS}
    short = below(states["tx"], 34.0e9)
    with pytest.raises(rf.RfDataError, match="does not cover 29.15 to 34.4 GHz"):
        rf.sparams_figures({"tx": short, "rx": states["rx"]})


def test_band_edges_are_interpolated():
    # Samples at 29 and 30 GHz put 29.15 GHz 15 % of the way: 0.1 + 0.15 * 0.2 = 0.13
    frequency = np.array([29e9, 30e9, 34e9, 35e9])
    s = np.zeros((4, 2, 2), dtype=complex)
    s[:, 1, 0] = [0.1, 0.3, 0.5, 0.9j]
    clipped = rf.clip(network(frequency, s), *rf.BAND_HZ)
    assert clipped.f == pytest.approx([29.15e9, 30e9, 34e9, 34.4e9])
    assert clipped.s[0, 1, 0] == pytest.approx(0.13)
    assert clipped.s[-1, 1, 0] == pytest.approx(0.5 * 0.6 + 0.9j * 0.4)


def test_band_needs_matching_frequencies():
    states = {path: rf.read_touchstone(CASES / "sparams_a" / f"sp_{path}.s6p") for path in rf.PATHS}
    thinned = states["rx"][::2]
    with pytest.raises(rf.RfDataError, match="not on the same frequencies"):
        rf.sparams_figures({"tx": states["tx"], "rx": thinned})


# Stability files


def test_stability_files():
    # st_rx_c5 holds the unstable common-mode two-port of test_stable_differential_unstable_common
    # at 10 GHz. st_tx_c2 holds S11 = S22 = 0.5, S21 = 2, S12 = 0.1 at its 7th point:
    # delta = 0.05, K = (1 - 0.5 + 0.0025) / 0.4 = 1.25625, mu = 0.75 / (0.475 + 0.2) = 1.111111
    result = run_script("stability_post.py", CASES / "stability")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == pytest.approx({"k_min": -0.5649, "mu_min": 0.2041}, abs=1e-4)
    assert "k_min is from st_rx_c5.s6p, rx path, common mode, at 10.000 GHz" in result.stdout

    networks = [(path, rf.read_touchstone(CASES / "stability" / name)) for path, name in rf.stability_files()]
    differential = rf.stability_figures(networks, modes=("differential",))
    assert differential["k_min"].value == pytest.approx(1.25625, abs=1e-9)
    assert differential["k_min"].value > 1
    assert differential["mu_min"].value == pytest.approx(0.75 / 0.675, abs=1e-9)
    assert differential["k_min"].where == "st_tx_c2.s6p, tx path, differential mode"

    # Order of the files does not matter
    backwards = rf.stability_figures(networks[::-1])
    assert backwards["k_min"].where == "st_rx_c5.s6p, rx path, common mode"


def test_stability_worst_path_both_ways():
    # K of the 6 dB pad is 2.125 and of the L pad 2; whichever path holds the L pad is reported
    frequency = [1e9, 100e9]
    pad = np.array([[0, 0.5], [0.5, 0]])
    l_pad = np.array([[0.25, 0.5], [0.5, 0]])
    for tx, rx, worst in ((pad, l_pad, "rx"), (l_pad, pad, "tx")):
        networks = []
        for path, block in (("tx", tx), ("rx", rx)):
            mixed = np.zeros((2, 6, 6), dtype=complex)
            output = rf.PATHS[path]
            for mode_offset in (0, 3):
                ports = [mode_offset, mode_offset + output]
                mixed[np.ix_([0, 1], ports, ports)] = block
            single = rf.single_ended(network(frequency, mixed, z0=np.array([100, 100, 100, 25, 25, 25])))
            single.name = f"st_{path}_c0.s6p"
            networks.append((path, single))
        found = rf.stability_figures(networks)
        assert found["k_min"].value == pytest.approx(2.0, abs=1e-12)
        assert found["k_min"].where.startswith(f"st_{worst}_c0.s6p")


def test_stability_missing_file(tmp_path):
    for path in (CASES / "stability").glob("*.s6p"):
        if path.name != "st_tx_c6.s6p":
            shutil.copy(path, tmp_path)
    result = run_script("stability_post.py", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "missing st_tx_c6.s6p" in result.stderr


def test_stability_span(tmp_path):
    for path in (CASES / "stability").glob("*.s6p"):
        shutil.copy(path, tmp_path)
    short = below(rf.read_touchstone(tmp_path / "st_rx_c3.s6p"), 50e9)
    (tmp_path / "st_rx_c3.s6p").write_text(rf.touchstone_text(short))
    result = run_script("stability_post.py", tmp_path)
    assert result.returncode == 1
    assert "st_rx_c3.s6p: data from 1 to" in result.stderr and "does not cover 1 to 100 GHz" in result.stderr


def test_folder_from_environment(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(CASES / "sparams_a"))
    assert run_script("sparams_post.py", env=env).returncode == 0
    env["SIGNOFF_DIR"] = ""
    result = run_script("sparams_post.py", env=env)
    assert result.returncode == 1 and "SIGNOFF_DIR is not set" in result.stderr


def test_nan_and_infinite_results():
    with pytest.raises(rf.RfDataError, match="NaN at 2 GHz"):
        rf.lowest(np.array([1.0, np.nan]), np.array([1e9, 2e9]), "case")
    # Both K terms vanish for a network that is all zeros but S11 = 1
    with pytest.raises(rf.RfDataError):
        rf.lowest(rf.rollett_k(np.array([[[1, 0], [0, 0]]])), np.array([1e9]), "case")
    with pytest.raises(rf.RfDataError, match="k_min is inf"):
        rf.report({"k_min": rf.Extreme(np.inf, "case")})
