"""Gain-search logic in d_cosim around the behavioural model, both paths, -5 to -1 dBm,
then with the threshold stepped through every code."""

import argparse
import itertools
import math
import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from model import side_amplitude

ROOT = Path(__file__).resolve().parents[1]
MODEL_CARD = ROOT / "model" / "glenlo_tt.inc"

PERIOD_NS = 5.0
INPUTS_DBM = (-5, -4, -3, -2, -1)
PATHS = ("TX", "RX")
CODE_RESET = 4
VDIG = 1.2

# Input and RX codes of the searches with the threshold between codes
STEPPED_PIN_DBM = -3
STEPPED_RX_CODES = (0, 7)

# The bench's detector must agree with the model run to within this. A code
# whose output lies closer than this to the trip level may go either way.
TOLERANCE_DB = 0.01


def rising(edge):
    """Rising clock edge number edge, in ns."""
    return 2.5 + edge * PERIOD_NS


def before(edge):
    """Between the falling edge and rising edge number edge, where the bench changes inputs."""
    return edge * PERIOD_NS + 1.1


# Stimulus and the steps that the checks walk through

@dataclass
class Wait:
    label: str
    first: int           # edge that starts the wait (reset, or the enables switching)
    path: int
    search: bool         # a search must start right after the wait


@dataclass
class Search:
    path: int
    pin: int
    start: int           # edge that applies the first trial code
    trip: float          # threshold in dBm
    abandon: int = None  # edge of a path change in the middle of the search
    when: str = ""
    stepped: bool = False

    @property
    def label(self):
        return f"{PATHS[self.path]} at {self.pin} dBm{self.when}"


@dataclass
class Plan:
    sel: list
    cal: list
    lo: list
    trip: list
    steps: list
    last: int            # last edge sampled


def threshold(outputs, code):
    """Threshold in dBm halfway between the outputs of code - 1 and code, or half a step
    below code 0 for code 0, and half a step above code 7 (none reaches) for code 7."""
    if code == 0:
        return outputs[0] - (outputs[1] - outputs[0]) / 2
    if code == 7:
        return outputs[7] + (outputs[7] - outputs[6]) / 2
    return (outputs[code - 1] + outputs[code]) / 2


def stepped_label(code):
    if code == 0:
        return ", trip below code 0"
    if code == 7:
        return ", trip above code 7"
    return f", trip between codes {code - 1} and {code}"


def make_plan(powers, trip):
    sel = [(0.0, 0)]
    cal = [(0.0, 1)]
    lo = [(0.0, -5)]
    levels = [(0.0, trip)]
    steps = []

    # Reset with cal high: TX at -5 dBm right after the wait
    steps.append(Wait("wait after reset", 0, 0, True))
    steps.append(Search(0, -5, 4, trip))
    cal.append((before(11), 0))

    # TX at the other levels, one cal pulse each
    edge = 14
    for pin in INPUTS_DBM[1:]:
        lo.append((before(edge - 2), pin))
        cal += [(before(edge), 1), (before(edge + 2), 0)]
        steps.append(Search(0, pin, edge + 2, trip))
        edge += 10

    # Switch to RX on the second trial of a TX search, with cal held high so RX is
    # searched after the wait
    lo.append((before(edge - 2), -3))
    cal.append((before(edge), 1))
    sel.append((before(edge + 4), 1))
    steps.append(Search(0, -3, edge + 2, trip, abandon=edge + 6, when=" before the switch"))
    steps.append(Wait("wait after the switch to RX", edge + 6, 1, True))
    steps.append(Search(1, -3, edge + 10, trip, when=" after the switch"))
    cal.append((before(edge + 18), 0))
    edge += 20

    # RX at every level
    for pin in INPUTS_DBM:
        lo.append((before(edge - 2), pin))
        cal += [(before(edge), 1), (before(edge + 2), 0)]
        steps.append(Search(1, pin, edge + 2, trip))
        edge += 10

    # Back to TX with cal low: enables, wait and no search
    sel.append((before(edge), 0))
    lo.append((before(edge), STEPPED_PIN_DBM))
    steps.append(Wait("wait after the switch back to TX", edge + 2, 0, False))
    edge += 6

    def stepped(path, code, start):
        outputs = [powers[path, STEPPED_PIN_DBM, each] for each in range(8)]
        level = threshold(outputs, code)
        steps.append(Search(path, STEPPED_PIN_DBM, start, level, when=stepped_label(code), stepped=True))
        return level

    # TX with the threshold placed for each final code in turn. Each step comes on
    # the edge of the previous final code, after its last decision.
    for code in range(8):
        levels.append((before(edge), stepped(0, code, edge + 2)))
        cal += [(before(edge), 1), (before(edge + 2), 0)]
        edge += 8

    # To RX with a cal edge during the wait, so RX is searched right after it
    first, *others = STEPPED_RX_CODES
    sel.append((before(edge), 1))
    cal += [(before(edge + 2), 1), (before(edge + 8), 0)]
    steps.append(Wait("wait after the second switch to RX", edge + 2, 1, True))
    levels.append((before(edge), stepped(1, first, edge + 6)))
    edge += 12

    for code in others:
        levels.append((before(edge), stepped(1, code, edge + 2)))
        cal += [(before(edge), 1), (before(edge + 2), 0)]
        edge += 8
    return Plan(sel, cal, lo, levels, steps, edge + 1)


# Model alone: output at every code and level

def model_deck(folder, osdi):
    lines = [
        "Glenlo model alone: fundamental output power at every code, level and path",
        f'.include "{MODEL_CARD}"',
        f".param vdig={VDIG}",
        "vhigh high 0 {vdig}",
        "vtrip trip 0 {trip_dbm}",
    ]
    measures = []
    for path, pin, code in itertools.product(range(2), INPUTS_DBM, range(8)):
        name = f"{PATHS[path].lower()}{-pin}c{code}"
        bits = ["high" if code >> shift & 1 else "0" for shift in (2, 1, 0)]
        off = ["0"] * 3
        tx, rx = (bits, off) if path == 0 else (off, bits)
        enables = ("high", "0") if path == 0 else ("0", "high")
        amplitude = side_amplitude(pin)
        lines += [
            f"vp_{name} sp_{name} 0 sin(0 {amplitude:.6g} 32g)",
            f"vn_{name} sn_{name} 0 sin(0 {-amplitude:.6g} 32g)",
            f"rp_{name} sp_{name} inp_{name} 50",
            f"rn_{name} sn_{name} inn_{name} 50",
            f"n_{name} inp_{name} inn_{name} txp_{name} txn_{name} rxp_{name} rxn_{name} "
            f"{' '.join(tx)} {enables[0]} {' '.join(rx)} {enables[1]} 0 glenlo",
        ]
        for out in ("txp", "txn", "rxp", "rxn"):
            lines.append(f"r{out}_{name} {out}_{name} 0 50")
        both = f"(v(txp_{name})-v(txn_{name})+v(rxp_{name})-v(rxn_{name}))"
        lines += [
            f"bi_{name} i_{name} 0 v={{{both}*cos(2*pi*32e9*time)}}",
            f"bq_{name} q_{name} 0 v={{{both}*sin(2*pi*32e9*time)}}",
        ]
        measures += [
            f"meas tran mi_{name} avg v(i_{name}) from=0 to=31.25p",
            f"meas tran mq_{name} avg v(q_{name}) from=0 to=31.25p",
            f"let dbm_{name} = 10*log10(2*(mi_{name}^2+mq_{name}^2)/100/1e-3)",
            f'echo "model {path} {pin} {code} $&dbm_{name}"',
        ]
    lines += [
        ".control",
        "set num_threads=1",
        f"pre_osdi {osdi}",
        # The model holds no state, so its first LO period is already steady. A fine
        # fixed step is needed, because ngspice's uneven steps bias the average.
        "tran 0.02p 31.25p 0 0.02p",
        "let trip = v(trip)[0]",
        'echo "trip $&trip"',
        *measures,
        ".endc",
        ".end",
    ]
    deck = folder / "sar_bench_model.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_model(log):
    powers = {}
    trip = None
    for line in log.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "model":
            path, pin, code = (int(word) for word in words[1:4])
            powers[path, pin, code] = float(words[4])
        elif len(words) == 2 and words[0] == "trip":
            trip = float(words[1])
    wanted = len(PATHS) * len(INPUTS_DBM) * 8
    if trip is None or len(powers) != wanted:
        raise RuntimeError(f"model run gave {len(powers)} of {wanted} powers and trip {trip}")
    if not all(math.isfinite(value) for value in [trip, *powers.values()]):
        raise RuntimeError("model run gave a power that is not finite")
    return powers, trip


def outcomes(powers, trip):
    """Allowed (final code, trial codes) pairs. A decision within the tolerance may go either way."""
    unsure = [code for code in range(7) if abs(powers[code] - trip) < TOLERANCE_DB]
    found = set()
    for choice in itertools.product((False, True), repeat=len(unsure)):
        flipped = {code for code, flip in zip(unsure, choice) if flip}

        def reaches(code):
            return (powers[code] >= trip) != (code in flipped)

        final = next((code for code in range(7) if reaches(code)), 7)
        trials = []
        result = 0
        for weight in (4, 2, 1):
            trials.append(result + weight - 1)
            if not reaches(result + weight - 1):
                result += weight
        found.add((final, tuple(trials)))
    return found, unsure


# Gain-search loop

SIGNALS = ["code_tx2", "code_tx1", "code_tx0", "en_tx", "code_rx2", "code_rx1", "code_rx0",
           "en_rx", "busy", "done", "known", "cmp"]


def pwl(points, level, ramp_ns):
    text = []
    for at, value in points:
        if at > 0:
            text.append(f"{at:.1f}n {text[-1].split()[-1]}")
            at += ramp_ns
        text.append(f"{at:.1f}n {level(value):.6g}")
    return " ".join(text)


def loop_deck(folder, plan, vvp, osdi):
    stop = rising(plan.last) + 3.0
    digital_out = " ".join(f"{name}_d" for name in SIGNALS)
    analog_out = " ".join(SIGNALS)
    text = f"""Glenlo gain-search logic in d_cosim around the behavioural model
.include "{MODEL_CARD}"
.param vdig={VDIG}

* 200 MHz clock, rising edges at 2.5 + 5k ns; reset held across the first edge
vclk clk 0 pulse(0 {{vdig}} 2.45n 100p 100p 2.4n 5n)
vrst rst_n 0 pwl(0 0 6n 0 6.1n {{vdig}})
vsel sel 0 pwl({pwl(plan.sel, lambda value: value * VDIG, 0.1)})
vcal cal 0 pwl({pwl(plan.cal, lambda value: value * VDIG, 0.1)})

* Threshold in dBm (1 V a dB), stepped between searches
vtrip trip 0 pwl({pwl(plan.trip, lambda value: value, 0.1)})

* LO at 32 GHz, 50 ohm a side, its level stepped while the logic is idle
vamp amp 0 pwl({pwl(plan.lo, side_amplitude, 1.0)})
bsp sp 0 v={{v(amp)*sin(2*pi*32e9*time)}}
bsn sn 0 v={{-v(amp)*sin(2*pi*32e9*time)}}
rsp sp lo_inp 50
rsn sn lo_inn 50

n1 lo_inp lo_inn tx_outp tx_outn rx_outp rx_outn code_tx2 code_tx1 code_tx0 en_tx
+ code_rx2 code_rx1 code_rx0 en_rx 0 glenlo
rtxp tx_outp 0 50
rtxn tx_outn 0 50
rrxp rx_outp 0 50
rrxn rx_outn 0 50

* Detector on both outputs: fundamental by correlation, then two poles of 0.35 ns,
* so a code step settles to 0.01 dB in about 3 ns
bi i0 0 v={{(v(tx_outp)-v(tx_outn)+v(rx_outp)-v(rx_outn))*cos(2*pi*32e9*time)}}
bq q0 0 v={{(v(tx_outp)-v(tx_outn)+v(rx_outp)-v(rx_outn))*sin(2*pi*32e9*time)}}
ri1 i0 i1 1k
ci1 i1 0 0.35p
ei1 i2 0 i1 0 1
ri3 i2 i3 1k
ci3 i3 0 0.35p
rq1 q0 q1 1k
cq1 q1 0 0.35p
eq1 q2 0 q1 0 1
rq3 q2 q3 1k
cq3 q3 0 0.35p
bpout pout 0 v={{10*log10(max(2*(v(i3)^2+v(q3)^2)/100/1e-3, 1e-12))}}

* Comparator: decides at each falling clock edge and holds until the next one
bcmp cmp_level 0 v={{vdig*0.5*(1+tanh(1000*(v(pout)-v(trip))))}}
ain [clk rst_n sel cal cmp_level] [clk_d rst_n_d sel_d cal_d cmp_level_d] bridge_in
.model bridge_in adc_bridge in_low={{vdig/2}} in_high={{vdig/2}} rise_delay=20p fall_delay=20p
aclk_n clk_d clk_n_d inverter
.model inverter d_inverter rise_delay=10p fall_delay=10p
acmp cmp_level_d clk_n_d NULL NULL cmp_d NULL comparator
.model comparator d_dff clk_delay=100p set_delay=100p reset_delay=100p ic=0
+ rise_delay=10p fall_delay=10p

* Logic under test, with its unknown-output flag
asar [clk_d rst_n_d sel_d cal_d cmp_d]
+ [code_tx2_d code_tx1_d code_tx0_d en_tx_d code_rx2_d code_rx1_d code_rx0_d en_rx_d
+ busy_d done_d known_d] sar
.model sar d_cosim simulation="ivlng" sim_args=["./{vvp.name}"] delay=20p

* An unknown output leaves the bridge at half the rail
aout [{digital_out}] [{analog_out}] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={{vdig}} out_undef={{vdig/2}}
+ input_load=1f t_rise=20p t_fall=20p

.control
set num_threads=1
pre_osdi {osdi}
option interp
save {' '.join(f'v({name})' for name in SIGNALS)} v(pout)
* Steps of at most 2 ps keep the detector within 0.001 dB of the model run.
* At 3 ps the harmonics alias and it reads up to 0.06 dB low.
tran 0.5n {stop:.1f}n 0 2p
set wr_singlescale
set wr_vecnames
option numdgt=7
rusage time totiter
wrdata {folder / 'sar_bench.dat'} {' '.join(f'v({name})' for name in SIGNALS)} v(pout)
.endc
.end
"""
    deck = folder / "sar_bench.sp"
    deck.write_text(text)
    return deck


def read_loop(path, plan):
    rows = path.read_text().split("\n")
    names = rows[0].split()
    table = {}
    for row in rows[1:]:
        if row.strip():
            values = [float(value) for value in row.split()]
            table[round(values[0] * 1e10)] = dict(zip(names[1:], values[1:]))

    def at(ns):
        key = round(ns * 10)
        if key not in table:
            raise RuntimeError(f"no sample at {ns} ns in {path}")
        return table[key]

    samples = []
    for edge in range(plan.last + 1):
        row = at(rising(edge) + 1.0)
        levels = {name: row[f"v({name})"] for name in SIGNALS}
        bits = {name: int(value > VDIG / 2) for name, value in levels.items()}
        samples.append({
            "levels": levels,
            "code": (4 * bits["code_tx2"] + 2 * bits["code_tx1"] + bits["code_tx0"],
                     4 * bits["code_rx2"] + 2 * bits["code_rx1"] + bits["code_rx0"]),
            "enables": (bits["en_tx"], bits["en_rx"]),
            "busy": bits["busy"],
            "done": bits["done"],
            "known": bits["known"],
            "cmp": bits["cmp"],
            # detector at the falling edge after this rising edge, where the comparator decides
            "pout": at(rising(edge) + 2.5)["v(pout)"],
        })
    return samples


# Checks

class Checks:
    def __init__(self):
        self.names = []
        self.failed = {}
        self.worst_db = 0.0

    def check(self, name, ok, message):
        if name not in self.names:
            self.names.append(name)
        if not ok and name not in self.failed:
            self.failed[name] = message


def describe(sample):
    code_tx, code_rx = sample["code"]
    en_tx, en_rx = sample["enables"]
    return (f"code_tx {code_tx}, code_rx {code_rx}, en_tx {en_tx}, en_rx {en_rx}, "
            f"busy {sample['busy']}, done {sample['done']}")


def check_loop(samples, plan, powers):
    checks = Checks()
    codes = [CODE_RESET, CODE_RESET]
    path = 0
    done = 0
    edge = 0
    idle_label = "idle after reset"
    finals = []

    def expect(name, at, busy, done_now):
        sample = samples[at]
        want = {"code": tuple(codes), "enables": (1 - path, path), "busy": busy, "done": done_now}
        ok = all(sample[key] == value for key, value in want.items())
        checks.check(name, ok,
                     f"at {rising(at) + 1:.1f} ns {describe(sample)}; expected code_tx {codes[0]}, "
                     f"code_rx {codes[1]}, en_tx {1 - path}, en_rx {path}, busy {busy}, done {done_now}")

    def idle(until):
        nonlocal edge
        while edge < until:
            expect(idle_label, edge, 0, done)
            edge += 1

    for step in plan.steps:
        if isinstance(step, Wait):
            idle(step.first)
            path = step.path
            done = 0
            for at in range(step.first, step.first + 4):
                expect(step.label, at, 1, 0)
            edge = step.first + 4
            idle_label = f"idle after the {step.label}"
            if not step.search:
                expect(f"{step.label}: end", edge, 0, 0)
                edge += 1
            continue

        idle(step.start)
        if edge != step.start or path != step.path:
            raise RuntimeError(f"plan out of order at {step.label}")
        name = step.label
        allowed, unsure = outcomes({code: powers[path, step.pin, code] for code in range(8)}, step.trip)
        for code in unsure:
            print(f"note: {name}, code {code} lies within {TOLERANCE_DB} dB of the trip level, "
                  "so either decision passes")
        end = step.abandon if step.abandon is not None else step.start + 6
        span = range(step.start, end)
        seen = [samples[at]["code"][path] for at in span]
        trials = tuple(seen[0::2])
        steady = seen[0::2] == seen[1::2]
        wanted = sorted({sequence[:len(trials)] for _, sequence in allowed})
        checks.check(f"{name}: trial codes", steady and trials in wanted,
                     f"codes {seen} from {rising(step.start) + 1:.1f} ns, expected "
                     f"{' or '.join(str(list(sequence)) for sequence in wanted)} two periods each")
        other = PATHS[1 - path]
        checks.check(f"{name}: {other} code kept",
                     all(samples[at]["code"][1 - path] == codes[1 - path] for at in span),
                     f"{other} code moved during the search")
        checks.check(f"{name}: busy and done",
                     all(samples[at]["busy"] == 1 and samples[at]["done"] == 0 for at in span),
                     "busy low or done high during the search")
        checks.check(f"{name}: enables",
                     all(samples[at]["enables"] == (1 - path, path) for at in span),
                     "wrong path enabled during the search")

        # The bench's own detector, settled at each decision, against the model run
        for at in span[1::2]:
            code = samples[at]["code"][path]
            model = powers[path, step.pin, code]
            error = samples[at]["pout"] - model
            checks.worst_db = max(checks.worst_db, abs(error))
            checks.check(f"{name}: detector settled at each decision", abs(error) < TOLERANCE_DB,
                         f"{samples[at]['pout']:.4f} dBm at code {code} at {rising(at) + 2.5:.1f} ns, "
                         f"model run gives {model:.4f} dBm")

        if step.abandon is not None:
            edge = end
            continue

        final = samples[end]["code"][path]
        expected = sorted({code for code, _ in allowed})
        finals.append((step, final, expected))
        checks.check(f"{name}: final code", final in expected,
                     f"code {final}, expected {' or '.join(map(str, expected))}")
        codes[path] = final
        done = 1
        expect(f"{name}: busy and done", end, 0, 1)
        edge = end + 1
        idle_label = f"{name}: code held after the search"

    idle(plan.last + 1)

    # Every sample: logic levels and no unknown output
    for signal in SIGNALS:
        bad = [at for at, sample in enumerate(samples)
               if min(sample["levels"][signal], VDIG - sample["levels"][signal]) > 0.1 * VDIG]
        where = f"{samples[bad[0]]['levels'][signal]:.3f} V at {rising(bad[0]) + 1:.1f} ns" if bad else ""
        checks.check(f"{signal} at logic levels", not bad, where)
    unknown = [at for at, sample in enumerate(samples) if not sample["known"]]
    where = f"an output unknown at {rising(unknown[0]) + 1:.1f} ns" if unknown else ""
    checks.check("outputs known", not unknown, where)

    check_coverage(checks, finals)
    return checks, finals


def check_coverage(checks, finals):
    # A model that is no longer monotonic in the code would leave a final code out
    covered = sorted({code for step, _, expected in finals if step.stepped and step.path == 0
                      for code in expected})
    checks.check("TX thresholds give every final code", covered == list(range(8)),
                 f"expected final codes {covered}")


def fail_lines(checks):
    return [f"FAIL {name}: {message}" for name, message in checks.failed.items()]


def run(command, log, timeout, cwd=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, timeout=timeout, cwd=cwd)
    text = Path(log).read_text()
    if result.returncode != 0:
        sys.stdout.write(text[-3000:])
        raise RuntimeError(f"{command[0]} failed with exit code {result.returncode}, log in {log}")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=os.environ.get("SAR_BENCH_RTL") or str(ROOT / "rtl" / "glenlo_sar.sv"),
                        help="gain-search RTL to run (default $SAR_BENCH_RTL, else rtl/glenlo_sar.sv)")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "sar_bench"),
                        help="run folder (default $SIGNOFF_DIR, else build/sar_bench)")
    arguments = parser.parse_args()
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl = Path(arguments.rtl).resolve()
    print(f"sar_bench: {rtl}, run folder {folder}")

    # Logic and model built into the run folder, so a changed source is always what runs
    vvp = folder / "glenlo_sar_cosim.vvp"
    osdi = folder / "glenlo.osdi"
    run(["iverilog", "-g2012", "-o", str(vvp), str(rtl), str(ROOT / "benches" / "glenlo_sar_cosim.sv")],
        folder / "iverilog.log", 120)
    run(["openvaf", str(ROOT / "model" / "glenlo.va"), "-o", str(osdi)], folder / "openvaf.log", 120)

    # Model alone
    deck = model_deck(folder, osdi)
    powers, trip = read_model(run(["ngspice", "-b", str(deck)], folder / "sar_bench_model.log", 300))
    print(f"trip level {trip:.3f} dBm; model output in dBm at codes 0 to 7:")
    for path, pin in itertools.product(range(2), INPUTS_DBM):
        row = " ".join(f"{powers[path, pin, code]:6.2f}" for code in range(8))
        print(f"  {PATHS[path]} at {pin} dBm: {row}")

    # Loop
    plan = make_plan(powers, trip)
    deck = loop_deck(folder, plan, vvp, osdi)
    data = folder / "sar_bench.dat"
    data.unlink(missing_ok=True)
    # ngspice lowers the case of a model's string parameters, so the logic is named relative to
    # the run folder: an absolute path with capitals in it is not found
    run(["ngspice", "-b", str(deck)], folder / "sar_bench.log", 900, cwd=folder)
    if not data.exists():
        raise RuntimeError(f"ngspice wrote no {data}")
    samples = read_loop(data, plan)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = seconds.ru_utime + seconds.ru_stime

    checks, finals = check_loop(samples, plan, powers)
    for step, final, expected in finals:
        print(f"{step.label} ({step.trip:.2f} dBm): code {final}, "
              f"expected {' or '.join(map(str, expected))}")
    print(f"detector within {checks.worst_db:.4f} dB of the model run at every decision")
    print(f"{len(checks.names)} checks; CPU time of the tools {seconds:.1f} s")
    for line in fail_lines(checks):
        print(line)
    print(f"failures = {len(checks.failed)}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"sar_bench: {error}")
        sys.exit(1)
