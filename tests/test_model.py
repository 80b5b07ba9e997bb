import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)


def log(name):
    return (CASES / name).read_text()


# Power and amplitude


def test_dbm_of_a_differential_amplitude():
    # 0.2 V into 100 ohm differential: 0.2^2 / (2 * 100) = 0.2 mW = -6.9897 dBm
    assert model.dbm(0.2) == pytest.approx(10 * math.log10(0.2), abs=1e-9)
    assert model.dbm(0.2) == pytest.approx(-6.98970, abs=1e-5)
    # Twice the amplitude is 6.0206 dB more
    assert model.dbm(0.4) - model.dbm(0.2) == pytest.approx(6.0206, abs=1e-4)


def test_side_amplitude():
    # 0 dBm available into 100 ohm: open-circuit 0.8944 V differential, 0.4472 V a side,
    # which is also the differential amplitude across a matched load
    assert model.side_amplitude(0.0) == pytest.approx(math.sqrt(0.2), abs=1e-12)
    assert model.dbm(model.side_amplitude(-2.0)) == pytest.approx(-2.0, abs=1e-9)


# Fit


def fundamental(gain, vsat, amplitude, points=4096):
    angle = 2 * np.pi * (np.arange(points) + 0.5) / points
    wave = vsat * np.tanh(gain * amplitude * np.sin(angle) / vsat)
    return 2 * np.mean(wave * np.sin(angle))


def test_fit_vsat_in_deep_saturation():
    # At 60 dB of gain the output is a square wave of +-vsat, whose fundamental is 4 vsat / pi:
    # 0.63662 V for vsat = 0.5 V, so 0.63662^2 / 200 = 2.0264 mW = 3.0677 dBm at either input
    measured = {-5.0: 3.0677, -1.0: 3.0677}
    assert model.fit_vsat(60.0, measured) == pytest.approx(0.5, abs=1e-3)


def test_fit_vsat_in_compression():
    # vsat = 0.3 V after 6 dB of gain: 2.65 times vsat at -1 dBm, deep in the tanh's knee
    gain = 10 ** (6.0 / 20)
    measured = {}
    for pin in (-5.0, -1.0):
        side = 0.5 * math.sqrt(8 * 100 * 1e-3 * 10 ** (pin / 10))
        amplitude = fundamental(gain, 0.3, side)
        measured[pin] = 10 * math.log10(amplitude**2 / 200 / 1e-3)
    assert model.fit_vsat(6.0, measured) == pytest.approx(0.3, abs=1e-3)


# Search


OUTPUTS = [-4.1, -3.2, -2.0, -1.1, 0.3, 1.2, 2.6, 3.1]


def outputs(ascending=True):
    # a second input 2 dB lower, so that a mixed-up input shows
    table = {}
    codes = range(8) if ascending else reversed(range(8))
    for code in codes:
        table[(code, -2.0)] = OUTPUTS[code]
        table[(code, -4.0)] = OUTPUTS[code] - 2.0
    return table


@pytest.mark.parametrize("ascending", [True, False])
def test_search_finds_the_smallest_code_that_reaches(ascending):
    table = outputs(ascending)
    assert model.search(table, -2.0, 0.0) == (4, [3, 5, 4])
    assert model.search(table, -4.0, 0.0) == (6, [3, 5, 6])
    # every target below, between and above the outputs
    targets = [-5.0] + [(low + high) / 2 for low, high in zip(OUTPUTS, OUTPUTS[1:])] + [4.0]
    for expected, target in zip([0, 1, 2, 3, 4, 5, 6, 7, 7], targets):
        assert model.search(table, -2.0, target)[0] == expected, target


def test_search_output_equal_to_target_reaches():
    assert model.search(outputs(), -2.0, 1.2) == (5, [3, 5, 4])


def test_search_none_and_all():
    assert model.search(outputs(), -2.0, 10.0) == (7, [3, 5, 6])
    assert model.search(outputs(), -2.0, -10.0) == (0, [3, 1, 0])


# Logs


def test_small_signal_log():
    gains, leak = model.small_signal_results(log("small_signal.log"))
    assert gains == [4.5, 6.25, 7.5, 9.0, 10.25, 11.5, 12.75, 14.0]
    assert leak == -37.0


def test_small_signal_log_with_a_line_missing():
    with pytest.raises(model.BenchError, match="expected 8 values, found 7"):
        model.small_signal_results(log("small_signal_short.log"))


def test_values_count():
    with pytest.raises(model.BenchError, match="expected 2 values, found 1"):
        model.values("trip_dbm = 1\n", r"^trip_dbm = (\S+)$", 2, "case")


def test_large_signal_log():
    # 0.1, 0.2 and 0.4 V into 100 ohm: 0.05, 0.2 and 0.8 mW
    found, detector = model.large_signal_results({"large_code0": log("large_code0.log")}, model.LARGE_RUNS)
    assert found == pytest.approx({(0, -5.0): -13.0103, (0, -2.0): -6.9897, (0, -1.0): -0.9691}, abs=1e-4)
    assert detector == {(0, -5.0): -0.15, (0, -2.0): -0.12, (0, -1.0): -0.11}


def test_large_signal_log_garbled():
    with pytest.raises(ValueError):
        model.large_signal_results({"large_code0": log("large_garbled.log")}, model.LARGE_RUNS)


def test_large_signal_log_without_output():
    with pytest.raises(model.BenchError, match="no output at code 0, -1.0 dBm"):
        model.large_signal_results({"large_code0": log("large_no_output.log")}, model.LARGE_RUNS)


def test_trip_log():
    # 0.2 V is -6.9897 dBm, and each level 1 dB up in amplitude
    levels = model.trip_results(log("trip.log"), 1.2)
    assert [(code, pin, high) for code, pin, _, _, high in levels] == [(5, -5.0, 0), (5, -3.0, 1), (5, -1.0, 1)]
    assert [pout for _, _, pout, _, _ in levels] == pytest.approx([-6.9897, -5.9897, -4.9897], abs=1e-3)
    assert [detref for _, _, _, detref, _ in levels] == [-0.01, -0.0005, 0.01]


def test_trip_log_cmp_against_det_less_ref():
    # cmp high with det 10 mV below ref is a reading that cannot be trusted
    with pytest.raises(model.BenchError, match="cmp 1.2 V against det - ref -10.00 mV"):
        model.trip_results(log("trip_cmp_disagrees.log"), 1.2)
    with pytest.raises(model.BenchError, match="expected 3 values, found 0"):
        model.trip_results(log("small_signal.log"), 1.2)


def test_large_signal_log_counts_the_run_segments():
    # large_code6 holds two segments, so a log of three is refused
    with pytest.raises(model.BenchError, match="expected 2 values, found 3"):
        model.large_signal_results({"large_code6": log("large_code0.log")}, model.LARGE_RUNS)


def test_rows_need_only_their_points():
    points = {point for segments in model.LARGE_RUNS.values() for point in segments}
    needed = {(code, pin) for code in (0, 7) for pin in (*model.FIT_INPUTS, model.MATCH_INPUT)}
    assert points == needed | {(5, model.MATCH_INPUT), (6, model.MATCH_INPUT)}
    assert model.LARGE_RUNS["large_code6"][-1] == (6, model.MATCH_INPUT)
    extra = {point for segments in model.POINTS_RUNS.values() for point in segments}
    assert extra == {(code, model.MATCH_INPUT) for code in (1, 2, 3, 4, 5)}
    assert [segments[0][0] for segments in model.POINTS_RUNS.values()] == [1, 4]


# Trip level


def test_zero_crossing_between_the_outputs_either_side():
    # 20 mV/dB, zero at 1.5 dBm; the points come in any order
    points = [(2.0, 0.010), (1.0, -0.010), (0.5, -0.020)]
    assert model.zero_crossing(points, 1.0) == pytest.approx(1.5, abs=1e-12)


def test_zero_crossing_past_the_outputs():
    # all below: from the top pair, 0.5 dB above; all above: from the bottom pair, 0.25 dB below
    assert model.zero_crossing([(0.0, -0.03), (1.0, -0.01)], 1.0) == pytest.approx(1.5, abs=1e-12)
    assert model.zero_crossing([(1.0, 0.005), (2.0, 0.025)], 1.0) == pytest.approx(0.75, abs=1e-12)
    with pytest.raises(model.BenchError, match="more than 1.0 dB outside"):
        model.zero_crossing([(0.0, -0.05), (1.0, -0.03)], 1.0)


def test_zero_crossing_refuses_a_falling_or_single_reading():
    with pytest.raises(model.BenchError, match="does not rise"):
        model.zero_crossing([(0.0, 0.01), (1.0, 0.005)], 1.0)
    with pytest.raises(model.BenchError, match="two points"):
        model.zero_crossing([(0.0, 0.01)], 1.0)


def test_trip_code_is_nearest_at_the_middle_input():
    table = {(code, pin): -4.5 + 1.5 * code + 0.25 * (pin + 3.0) for code in range(8) for pin in (-5.0, -3.0, -1.0)}
    # code 4 gives 1.5 dBm and code 5 3.0 dBm at -3 dBm
    assert model.trip_code(table, 2.1) == 4
    assert model.trip_code(table, 2.4) == 5
    assert model.trip_code(table, 20.0) == 7


def trip_levels(code, points):
    return [(code, pin, pout, detref, int(detref > 0)) for pin, (pout, detref) in zip((-5.0, -3.0, -1.0), points)]


def test_neighbour_code_past_either_end():
    # 20 mV/dB over 0 to 1 dBm: zero at 0.5, 1.5 and -0.5 dBm
    assert model.neighbour_code(5, trip_levels(5, [(0.0, -0.01), (0.5, 0.0), (1.0, 0.01)])) is None
    assert model.neighbour_code(5, trip_levels(5, [(0.0, -0.03), (0.5, -0.02), (1.0, -0.01)])) == 6
    assert model.neighbour_code(5, trip_levels(5, [(0.0, 0.01), (0.5, 0.02), (1.0, 0.03)])) == 4
    # within 0.25 dB past the end, no second run
    assert model.neighbour_code(5, trip_levels(5, [(0.0, -0.024), (0.5, -0.014), (1.0, -0.004)])) is None


def test_neighbour_code_far_past_the_outputs():
    # a crossing 2 dB past the outputs, beyond the final reach, still asks for the next code
    assert model.neighbour_code(3, trip_levels(3, [(-2.5, -0.06), (-2.0, -0.05), (-1.5, -0.04)])) == 4
    assert model.neighbour_code(0, trip_levels(0, [(0.0, 0.01), (0.5, 0.02), (1.0, 0.03)])) is None
    assert model.neighbour_code(7, trip_levels(7, [(0.0, -0.03), (0.5, -0.02), (1.0, -0.01)])) is None


# Figures of the rows


def test_pout_errors_are_magnitudes_at_codes_0_and_7():
    # the model is 0.3 dB low at code 0 and 0.2 dB high at code 7; code 3 and the other inputs
    # differ more and must not count
    transistor = {(0, -2.0): -6.0, (7, -2.0): 3.0, (3, -2.0): 0.0, (0, -5.0): -9.0}
    fitted = {(0, -2.0): -6.3, (7, -2.0): 3.2, (3, -2.0): 2.0, (0, -5.0): -5.0}
    assert model.pout_errors(fitted, transistor) == pytest.approx({0: 0.3, 7: 0.2}, abs=1e-12)


def test_code6_margin_is_the_output_above_the_trip():
    transistor = {(6, -2.0): 2.1, (6, -1.0): 3.0, (7, -2.0): 3.4, (5, -2.0): 1.0}
    assert model.code6_margin(transistor, 1.2) == pytest.approx(0.9, abs=1e-12)
    assert model.code6_margin(transistor, 2.5) == pytest.approx(-0.4, abs=1e-12)


def search_table():
    # outputs 1 dB apart over the code, and 1 dB more for each dB of input
    return {(code, pin): -4.5 + code + (pin + 2.0) for code in range(8) for pin in model.SEARCH_INPUTS}


def test_calibration_searches_at_the_trip_and_its_error_either_side():
    found = model.calibration(search_table(), 0.0)
    assert [(result.label, result.pin) for result in found] == [
        (label, pin) for label in ("low", "nominal", "high") for pin in model.SEARCH_INPUTS]
    targets = {result.label: result.target for result in found}
    assert targets == pytest.approx({"low": -0.8, "nominal": 0.0, "high": 0.8}, abs=1e-12)

    # at -2 dBm the codes give -4.5 ... 2.5 dBm: the least code reaching -0.8 dBm is 4 (-0.5),
    # 0 dBm is 5 (0.5) and 0.8 dBm is 5 (0.5 misses, so 6 at 1.5)
    at_match = {result.label: (result.code, result.pout) for result in found if result.pin == -2.0}
    assert at_match == {"low": (4, -0.5), "nominal": (5, 0.5), "high": (6, 1.5)}


def test_calibration_outputs_are_those_of_the_final_codes():
    table = search_table()
    for result in model.calibration(table, 0.3):
        assert result.pout == table[(result.code, result.pin)]
        assert result.visited[-1] in (result.code, result.code - 1, result.code + 1)


def test_code_at_strongest_input_takes_the_strongest_input_and_the_nominal_threshold():
    # at -1 dBm the codes give -3.5 ... 3.5 dBm, so 0 dBm needs code 4 (0.5 dBm); at -5 dBm it
    # would be code 7, and with the threshold 0.8 dB higher code 5
    assert model.code_at_strongest_input(search_table(), 0.0) == 4
    assert model.code_at_strongest_input(search_table(), -0.8) == 3


def test_curves_script_finds_what_it_uses():
    # benches/model_curves.py imports the bench and uses these names
    text = (ROOT / "benches" / "model_curves.py").read_text()
    for name in ("CODES", "THRESHOLD_ERROR_DB", "compile_model", "model_outputs", "search"):
        assert f"model.{name}" in text
        assert hasattr(model, name), name
