#!/usr/bin/env python3
"""Glenlo model bench: block runs at one corner, model fit, and the gain search in the model."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"

FREQUENCY = 32e9
CODES = range(8)
FIT_INPUTS = (-5.0, -1.0)
MATCH_INPUT = -2.0
MATCH_CODES = (0, 7)
SEARCH_INPUTS = (-5.0, -4.0, -3.0, -2.0, -1.0)
THRESHOLD_ERROR_DB = 0.8

# Trip level on the circuit: the amplifier at one code drives the detector, the input steps up at
# rising clock edges, and det - ref is read at the falling edges where the comparator decides
TRIP_INPUTS = (-5.0, -3.0, -1.0)
TRIP_CENTRE = -3.0
CLOCK_NS = 5.0
# the first decision comes 5 ns after the operating point, the others 2.5 ns after each step,
# within 0.01 dB of a decision 7.5 ns after it
TRIP_FIRST_NS = 7.5
# a crossing this far past the outputs of the levels is not trusted
TRIP_REACH_DB = 1.0
# past this, a neighbouring code is run too
TRIP_NEIGHBOUR_DB = 0.25
# the comparator must agree with the sign of det - ref wherever it is larger than this
CMP_CLEAR_V = 2e-3

# transient segments: the first settles from the operating point, the rest from the step before
FIRST_NS = 3.0
STEP_NS = 2.5
WINDOW_NS = 0.5

# ngspice runs at once, each on one thread in a folder of its own. signoff counts the bench as one
# core, so more workers crowd the machine (one sign-off run with four took a tenth more CPU).
WORKERS = 2


# LO source resistance and mixer loads, 50 ohm a side
PORTS = """rsp sp lo_inp 50
rsn sn lo_inn 50
rtxp tx_outp 0 50
rtxn tx_outn 0 50
rrxp rx_outp 0 50
rrxn rx_outn 0 50"""


class BenchError(Exception):
    pass


@dataclass
class SearchResult:
    label: str
    target: float
    pin: float
    code: int
    visited: list
    pout: float


def side_amplitude(pin_dbm):
    """Open-circuit amplitude a side for pin_dbm available into 100 ohm differential."""
    return 0.5 * math.sqrt(8 * 100 * 1e-3 * 10 ** (pin_dbm / 10))


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / 200 / 1e-3)


def spiceinit(folder, model_osdi=None):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        lines.append(f"osdi {PDK_OSDI / (name + '.osdi')}")
    if model_osdi:
        lines.append(f"osdi {model_osdi}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def compile_model(folder):
    """The model's OSDI library in folder, built from the source every run."""
    subprocess.run(["openvaf", str(ROOT / "model/glenlo.va"), "-o", str(folder / "glenlo.osdi")],
                   check=True, capture_output=True)


def ngspice(folder, name, deck):
    """Run one deck in its own folder and return its output."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    spiceinit(run, folder / "glenlo.osdi")
    (run / "run.sp").write_text(deck)
    # Normal priority: a niced bench holds its sign-off slot longer and the benches behind it
    # start later, and at nice 10 it once ran past its 30-minute limit
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|Transient solution failed", log, re.M):
        raise BenchError(f"{name}: ngspice failed, see {run / 'run.log'}")
    return log


def values(log, pattern, count, what):
    found = re.findall(pattern, log, re.M)
    if len(found) != count:
        raise BenchError(f"{what}: expected {count} values, found {len(found)}")
    return found


def circuit_deck(title, body):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    body = body.replace("$ROOT", str(ROOT))
    return f"{title}\n.include {header}\n.include {netlist}\n.include {ROOT}/circuits/glenlo.spice\n{body}\n.end\n"


# Block runs on the circuit

def small_signal_deck():
    """S21 over the code on the TX path, and the RX path's leakage at code 7."""
    body = """
.param code=7 sel=0
.include "$ROOT/benches/fixture_dc.inc"
vsp sp 0 dc 0 ac 1
vsn sn 0 dc 0 ac -1
""" + PORTS + """
.control
set num_threads=1
foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  reset
  ac lin 1 32g 32g
  let g = db(v(tx_outp)-v(tx_outn))
  let leak = db(v(rx_outp)-v(rx_outn))
  echo "gain code $c: $&g dB, leakage $&leak dB"
  destroy all
end
.endc
"""
    return circuit_deck("Glenlo model bench: S21 over the code", body)


def small_signal_results(log):
    found = values(log, r"^gain code (\d): (\S+) dB, leakage (\S+) dB$", 8, "small-signal run")
    gains = [float(gain) for _, gain, _ in found]
    return gains, float(found[7][2])


def pwl(times, levels):
    """Levels held between the edges at times[1:], with 50 ps steps."""
    points = [f"0 {levels[0]}"]
    for index in range(1, len(levels)):
        edge = times[index]
        points.append(f"{edge - 0.05}n {levels[index - 1]}")
        points.append(f"{edge}n {levels[index]}")
    return "pwl(" + " ".join(points) + ")"


def stepped_fixture(times, segments, clock):
    """Rails, the TX path on at each segment's code, the LO at each segment's level, and the
    fundamental of the TX output and det - ref as nodes."""
    bits = {bit: [f"{{vdig*{(code >> bit) & 1}}}" for code, _ in segments] for bit in (2, 1, 0)}
    envelope = [f"{side_amplitude(pin):.6g}" for _, pin in segments]
    return [
        '.include "$ROOT/benches/fixture_supplies.inc"',
        # ngspice's default solver: with KLU, the operating point of code 7's deck at ss_hot does
        # not converge on the extracted core (gmin and source stepping both fail, with a gmin of
        # 0.1 nS too; doc/design_notes.rst, section Model bench's operating point at ss_hot)
        f"vc2 c2s 0 {pwl(times, bits[2])}",
        f"vc1 c1s 0 {pwl(times, bits[1])}",
        f"vc0 c0s 0 {pwl(times, bits[0])}",
        "vetx etxs 0 {vdig}",
        "verx erxs 0 0",
        "rc2 c2s c2 1k",
        "rc1 c1s c1 1k",
        "rc0 c0s c0 1k",
        "retx etxs etx 1k",
        "rerx erxs erx 1k",
        *clock,
        "",
        "* LO with a stepped envelope, 50 ohm a side",
        f"venv envelope 0 {pwl(times, envelope)}",
        f"bsp sp 0 v=v(envelope)*sin(2*pi*{FREQUENCY:g}*time)",
        f"bsn sn 0 v=-v(envelope)*sin(2*pi*{FREQUENCY:g}*time)",
        PORTS,
        '.include "$ROOT/benches/fixture_dut.inc"',
        "",
        "* fundamental of the TX output by correlation, and the detector against its replica",
        f"bvc vc 0 v={{(v(tx_outp)-v(tx_outn))*cos(2*pi*{FREQUENCY:g}*time)}}",
        f"bvs vs 0 v={{(v(tx_outp)-v(tx_outn))*sin(2*pi*{FREQUENCY:g}*time)}}",
        "bdr detref 0 v={v(xdut.det)-v(xdut.ref)}",
        "",
        ".control",
        "set num_threads=1",
        "option method=gear reltol=1e-4",
    ]


def fundamental_measures(start, stop):
    return [
        "let ic = 0",
        "let is = 0",
        f"meas tran ic integ v(vc) from={start}n to={stop}n",
        f"meas tran is integ v(vs) from={start}n to={stop}n",
        f"let amp = 2/({stop}n-{start}n)*sqrt(ic^2+is^2)",
    ]


def segments_deck(title, segments):
    """A transient that holds each (code, pin_dbm) segment in turn and measures its last window,
    with the comparator's clock held low."""
    times = [0.0]
    for index in range(len(segments)):
        times.append(times[-1] + (FIRST_NS if index == 0 else STEP_NS))
    lines = stepped_fixture(times, segments, ["vclk clk 0 0"])
    lines += ["save vc vs detref", f"tran 1p {times[-1]}n 0 1p"]
    for index, (code, pin) in enumerate(segments):
        start, stop = times[index + 1] - WINDOW_NS, times[index + 1]
        lines += fundamental_measures(start, stop)
        lines += [
            "let dr = 0",
            f"meas tran dr avg v(detref) from={start}n to={stop}n",
            f'echo "segment {index} code {code} input {pin} amplitude $&amp detref $&dr"',
        ]
    lines.append(".endc")
    return circuit_deck(title, "\n".join(lines))


def trip_deck(code):
    """The TX path held at code with the input stepped up through TRIP_INPUTS, the comparator
    clocked at 200 MHz. Each level steps at a rising edge and is read at the next falling edge,
    where the comparator decides: det - ref at that instant, the output over the 0.5 ns before it,
    and cmp at the following rising edge, where the logic samples it."""
    segments = [(code, pin) for pin in TRIP_INPUTS]
    times = [0.0] + [TRIP_FIRST_NS + CLOCK_NS * index for index in range(len(segments))]
    clock = [
        "* clock as the logic's: falling edges at 5k ns, where the comparator decides, and rising",
        "* edges at 5k + 2.5 ns, where the level steps",
        "vclk clks 0 pulse(0 {vdig} 2.45n 100p 100p 2.4n 5n)",
        "xrclk clks clk 0 rppd w=1u l=1.6u",
    ]
    lines = stepped_fixture(times, segments, clock)
    lines += ["save vc vs detref cmp", f"tran 1p {times[-1]}n 0 1p"]
    for index, (code, pin) in enumerate(segments):
        decision = times[index + 1] - CLOCK_NS / 2 - 0.05
        lines += fundamental_measures(round(decision - WINDOW_NS, 3), decision)
        lines += [
            "let dr = 0",
            "let cmpread = -1",
            f"meas tran dr find v(detref) at={decision}n",
            f"meas tran cmpread find v(cmp) at={decision + CLOCK_NS / 2 - 0.1:g}n",
            f'echo "level {index} code {code} input {pin} amplitude $&amp detref $&dr cmp $&cmpread"',
        ]
    lines.append(".endc")
    return circuit_deck(f"Glenlo model bench: trip level at code {code}", "\n".join(lines))


# Transistor points that the rows need: the fit inputs and the comparison at codes 0 and 7, and
# code 6 against the trip. Code 6 follows 3 ns at code 5, because 3 ns from the operating point
# leaves it about 0.08 dB short of its settled output. The middle codes are information, run only
# with --points.
LARGE_RUNS = {
    "large_code0": [(0, pin) for pin in (-5.0, -2.0, -1.0)],
    "large_code7": [(7, pin) for pin in (-5.0, -2.0, -1.0)],
    "large_code6": [(5, MATCH_INPUT), (6, MATCH_INPUT)],
}
# Code 4 starts a run of its own: 2.5 ns after the step from code 3, where every bit changes, it
# still reads about 0.6 dB high.
POINTS_RUNS = {
    "large_codes1to3": [(code, MATCH_INPUT) for code in (1, 2, 3)],
    "large_codes4to5": [(code, MATCH_INPUT) for code in (4, 5)],
}


def large_signal_decks(runs):
    """Transients that give the transistor output power for each (code, input) pair."""
    return {name: segments_deck(f"Glenlo model bench: {name}", segments) for name, segments in runs.items()}


def large_signal_results(logs, runs):
    """Transistor output power and det - ref for each (code, input) point of the runs."""
    outputs, detector = {}, {}
    for name, log in logs.items():
        found = values(log, r"^segment (\d+) code (\d) input (\S+) amplitude (\S+) detref (\S+)$",
                       len(runs[name]), name)
        for _, code, pin, amplitude, detref in found:
            amplitude = float(amplitude)
            if not amplitude > 0:
                raise BenchError(f"{name}: no output at code {code}, {pin} dBm")
            outputs[(int(code), float(pin))] = dbm(amplitude)
            detector[(int(code), float(pin))] = float(detref)
    return outputs, detector


# Trip level on the circuit

def zero_crossing(points, reach):
    """Output power where det - ref crosses zero, from (pout_dbm, detref_v) points: linear between
    the two outputs either side of it, or past the end pair when every point has one sign, up to
    reach dB beyond the outputs."""
    points = sorted(points)
    if len(points) < 2:
        raise BenchError("the trip level needs two points at least")
    pairs = list(zip(points, points[1:]))
    bracket = [pair for pair in pairs if pair[0][1] < 0 <= pair[1][1]]
    if bracket:
        (low, below), (high, above) = bracket[0]
    elif points[0][1] >= 0:
        (low, below), (high, above) = pairs[0]
    else:
        (low, below), (high, above) = pairs[-1]
    if not above > below:
        raise BenchError(f"det - ref does not rise with the output ({below:.4g} V at {low:.3f} dBm, "
                         f"{above:.4g} V at {high:.3f} dBm)")
    crossing = low + (high - low) * -below / (above - below)
    if not points[0][0] - reach <= crossing <= points[-1][0] + reach:
        raise BenchError(f"the trip level {crossing:.3f} dBm lies more than {reach} dB outside the "
                         f"outputs {points[0][0]:.3f} to {points[-1][0]:.3f} dBm")
    return crossing


def trip_code(model, estimate):
    """The code whose model output at the middle input lies nearest the estimated trip level."""
    return min(CODES, key=lambda code: abs(model[(code, TRIP_CENTRE)] - estimate))


def trip_results(log, vdig):
    """(code, pin, pout_dbm, detref_v, cmp) for each level of a trip run. cmp must agree with the
    sign of det - ref wherever that is clear of the comparator's own offset."""
    pattern = r"^level (\d+) code (\d) input (\S+) amplitude (\S+) detref (\S+) cmp (\S+)$"
    levels = []
    for _, code, pin, amplitude, detref, cmp in values(log, pattern, len(TRIP_INPUTS), "trip run"):
        amplitude, detref, cmp = float(amplitude), float(detref), float(cmp)
        if not amplitude > 0:
            raise BenchError(f"trip run: no output at code {code}, {pin} dBm")
        high = cmp > vdig / 2
        if abs(detref) > CMP_CLEAR_V and high != (detref > 0):
            raise BenchError(f"trip run: cmp {cmp:.3g} V against det - ref {detref * 1e3:.2f} mV "
                             f"at code {code}, {pin} dBm")
        levels.append((int(code), float(pin), dbm(amplitude), detref, int(high)))
    return levels


# Fit

def tanh_fundamental(gain, vsat, amplitude, points=256):
    total = 0.0
    for index in range(points):
        angle = 2 * math.pi * (index + 0.5) / points
        total += vsat * math.tanh(gain * amplitude * math.sin(angle) / vsat) * math.sin(angle)
    return 2 * total / points


def fit_vsat(gain_db, measured):
    """Saturated level whose tanh gives the measured outputs, least squares in dB."""
    gain = 10 ** (gain_db / 20)

    def cost(log_vsat):
        vsat = math.exp(log_vsat)
        return sum((dbm(tanh_fundamental(gain, vsat, side_amplitude(pin))) - pout) ** 2
                   for pin, pout in measured.items())

    low, high = math.log(0.01), math.log(10.0)
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if cost(left) < cost(right):
            high = right
        else:
            low = left
    return math.exp((low + high) / 2)


def model_card(gains, vsat0, vsat7, leak):
    gain_text = " ".join(f"gain{code}_db={gain:.4f}" for code, gain in enumerate(gains))
    return (f".model glenlo glenlo_model\n+ {gain_text}\n"
            f"+ vsat0_v={vsat0:.5f} vsat7_v={vsat7:.5f} leak_db={leak:.3f}\n")


# Model runs

def model_outputs(folder, card, inputs):
    """Model output power at every code for each input, from ngspice with the OSDI model."""
    input_list = " ".join(f"{pin:g}" for pin in inputs)
    deck = f"""Glenlo model bench: the model at every code
.param code=7 pin_dbm=-2
.param vside={{0.5*sqrt(8*100*1e-3*pwr(10,pin_dbm/10))}}
.param b2={{floor(code/4)}} b1={{floor(code/2)-2*floor(code/4)}} b0={{code-2*floor(code/2)}}
{card}
vsp sp 0 sin(0 {{vside}} {FREQUENCY:g})
vsn sn 0 sin(0 {{-vside}} {FREQUENCY:g})
{PORTS}
vc2 c2 0 {{1.2*b2}}
vc1 c1 0 {{1.2*b1}}
vc0 c0 0 {{1.2*b0}}
ven en 0 1.2
voff off 0 0
n1 lo_inp lo_inn tx_outp tx_outn rx_outp rx_outn c2 c1 c0 en off off off off 0 glenlo
bvc vc 0 v={{(v(tx_outp)-v(tx_outn))*cos(2*pi*{FREQUENCY:g}*time)}}
bvs vs 0 v={{(v(tx_outp)-v(tx_outn))*sin(2*pi*{FREQUENCY:g}*time)}}
.control
set num_threads=1
foreach pin {input_list}
  foreach c 0 1 2 3 4 5 6 7
    alterparam code=$c
    alterparam pin_dbm=$pin
    reset
    tran 0.2p 250p 0 0.2p
    let ic = 0
    let is = 0
    meas tran ic integ v(vc) from=0 to=250p
    meas tran is integ v(vs) from=0 to=250p
    let amp = 2/250p*sqrt(ic^2+is^2)
    echo "model code $c input $pin amplitude $&amp"
    destroy all
  end
end
.endc
.end
"""
    log = ngspice(folder, "model_runs", deck)
    found = values(log, r"^model code (\d) input (\S+) amplitude (\S+)$", 8 * len(inputs), "model run")
    return {(int(code), float(pin)): dbm(float(amplitude)) for code, pin, amplitude in found}


def search(outputs, pin, target):
    """The logic's search: the smallest code whose output reaches the target, 7 if none does."""
    result, trial = 0, 4
    visited = []
    while trial:
        code = result | (trial - 1)
        visited.append(code)
        if outputs[(code, pin)] < target:
            result |= trial
        trial >>= 1
    return result, visited


# Figures of the rows

def pout_errors(model, transistor):
    """Model less transistor output at the comparison input, magnitude, at codes 0 and 7."""
    return {code: abs(model[(code, MATCH_INPUT)] - transistor[(code, MATCH_INPUT)]) for code in MATCH_CODES}


def code6_margin(transistor, trip):
    """Code 6's transistor output at -2 dBm above the detector's trip level."""
    return transistor[(6, MATCH_INPUT)] - trip


def calibration(model, trip):
    """The search at every input, with the threshold at its nominal value and its error either side."""
    results = []
    for label, offset in (("low", -THRESHOLD_ERROR_DB), ("nominal", 0.0), ("high", THRESHOLD_ERROR_DB)):
        target = trip + offset
        for pin in SEARCH_INPUTS:
            code, visited = search(model, pin, target)
            results.append(SearchResult(label, target, pin, code, visited, model[(code, pin)]))
    return results


def code_at_strongest_input(model, trip):
    """Final code of the search at the strongest input, with the threshold at its nominal value."""
    return search(model, max(SEARCH_INPUTS), trip)[0]


def curve(levels):
    """(pout_dbm, detref_v) of each trip level."""
    return [(pout, detref) for _, _, pout, detref, _ in levels]


def neighbour_code(code, levels):
    """The next code to run when the crossing that the levels of code give lies more than
    TRIP_NEIGHBOUR_DB beyond their outputs, else None."""
    crossing = zero_crossing(curve(levels), 3.0)
    outputs = [pout for pout, _ in curve(levels)]
    if crossing < min(outputs) - TRIP_NEIGHBOUR_DB and code > 0:
        return code - 1
    if crossing > max(outputs) + TRIP_NEIGHBOUR_DB and code < 7:
        return code + 1
    return None


def circuit_trip(folder, model, transistor, detector, vdig):
    """Trip level on the circuit and the levels it came from. The large-signal points place it
    roughly, and the code whose output lies nearest that is run at the trip inputs; a neighbouring
    code is run as well when the crossing lies beyond the first code's outputs."""
    estimate = zero_crossing([(transistor[point], detector[point]) for point in transistor], 3.0)
    code = trip_code(model, estimate)
    levels = trip_results(ngspice(folder, f"trip_code{code}", trip_deck(code)), vdig)
    neighbour = neighbour_code(code, levels)
    if neighbour is not None:
        levels += trip_results(ngspice(folder, f"trip_code{neighbour}", trip_deck(neighbour)), vdig)
    crossing = zero_crossing(curve(levels), TRIP_REACH_DB)
    return crossing, estimate, levels


def main(argv):
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdig = float(os.environ["SIGNOFF_VDIG"])
    points = "--points" in argv
    compile_model(folder)

    # code 5 is in both sets, and the information run's value (after code 4) is the one kept
    runs = {**LARGE_RUNS, **(POINTS_RUNS if points else {})}
    # longest first
    decks = {**large_signal_decks(runs), "small_signal": small_signal_deck()}
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(ngspice, folder, name, deck) for name, deck in decks.items()}
        logs = {name: future.result() for name, future in futures.items()}
    gains, leak = small_signal_results(logs.pop("small_signal"))
    transistor, detector = large_signal_results(logs, runs)

    vsat = {code: fit_vsat(gains[code], {pin: transistor[(code, pin)] for pin in FIT_INPUTS})
            for code in (0, 7)}
    card = model_card(gains, vsat[0], vsat[7], leak)

    print(f"corner {corner}")
    for code, gain in enumerate(gains):
        print(f"parameter gain{code}_db: {gain:.3f} dB")
    print(f"parameter vsat0_v: {vsat[0]:.4f} V")
    print(f"parameter vsat7_v: {vsat[7]:.4f} V")
    print(f"parameter leak_db: {leak:.2f} dB")

    inputs = sorted(set(SEARCH_INPUTS) | set(FIT_INPUTS) | {MATCH_INPUT, TRIP_CENTRE})
    model = model_outputs(folder, card, inputs)

    trip, estimate, levels = circuit_trip(folder, model, transistor, detector, vdig)
    (folder / "glenlo_fit.inc").write_text(
        f"* Glenlo model parameters fitted at {corner} by benches/model.py\n{card}.param trip_dbm={trip:.4f}\n")
    print(f"trip level placed by the large-signal points: {estimate:.3f} dBm")
    for code, pin, pout, detref, high in levels:
        print(f"trip level: code {code}, input {pin:g} dBm, output {pout:.3f} dBm, "
              f"det - ref {detref * 1e3:.2f} mV, cmp {high}")
    print(f"trip_dbm = {trip:.4f}")

    # fit points and the comparison at -2 dBm, which the fit does not use
    for (code, pin), pout in sorted(transistor.items()):
        print(f"point: code {code}, input {pin:g} dBm, transistor {pout:.3f} dBm, model {model[(code, pin)]:.3f} dBm")
    for code, error in pout_errors(model, transistor).items():
        print(f"pout_error_db = {error:.4f}")
    for code in sorted(code for code, pin in transistor if pin == MATCH_INPUT and code not in MATCH_CODES):
        error = abs(model[(code, MATCH_INPUT)] - transistor[(code, MATCH_INPUT)])
        print(f"model less transistor at code {code}, -2 dBm: {error:.3f} dB (information)")

    print(f"code6_margin_db = {code6_margin(transistor, trip):.4f}")

    for found in calibration(model, trip):
        trials = " ".join(str(trial) for trial in found.visited)
        print(f"search: input {found.pin:g} dBm, threshold {found.label} {found.target:.3f} dBm, "
              f"trials {trials}, final code {found.code}, output {found.pout:.3f} dBm")
        print(f"cal_pout_dbm = {found.pout:.4f}")
    print(f"code_at_strongest_input = {code_at_strongest_input(model, trip)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, KeyError, ValueError, subprocess.CalledProcessError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
