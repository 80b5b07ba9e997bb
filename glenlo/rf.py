"""S-parameter files, mixed-mode reduction and the RF figures of the Glenlo benches."""

from __future__ import annotations

import functools
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Iterable, Mapping, Sequence

import numpy as np
import skrf

PORTS = ("lo_inp", "lo_inn", "tx_outp", "tx_outn", "rx_outp", "rx_outn")
PATHS = {"tx": 1, "rx": 2}
MODES = ("differential", "common")
CODES = range(8)
BAND_HZ = (29.15e9, 34.40e9)
STABILITY_SPAN_HZ = (1e9, 100e9)
REFERENCE_OHM = 50.0

# Relative slack on band edges, well above the 9 digits that wrdata prints
EDGE_TOLERANCE = 1e-6

# The decks write exactly this option line
OPTION_LINE = "# HZ S RI R 50"

# Touchstone 1 option tokens by kind, with the one of each that is read
_OPTIONS = (
    ("frequency unit", "HZ", ("HZ", "KHZ", "MHZ", "GHZ")),
    ("parameter", "S", ("S", "Y", "Z", "H", "G")),
    ("format", "RI", ("RI", "MA", "DB")),
)


class RfDataError(Exception):
    """A file or a result that cannot give a figure."""


# Touchstone files

def _option_kind(token: str) -> str:
    for kind, _, known in _OPTIONS:
        if token in known:
            return kind
    return ""


def _parse_options(path: Path, number: int, line: str) -> None:
    # Touchstone fills a missing token with a default (GHz, MA), so every token must be given
    def refuse(problem: str) -> RfDataError:
        return RfDataError(f"{path}:{number}: option line '{line}' {problem}, only '{OPTION_LINE}' is read")

    given: dict[str, str] = {}
    tokens = line[1:].upper().split()
    index = 0
    while index < len(tokens):
        token = tokens[index]
        kind = _option_kind(token)
        if token == "R":
            if index + 1 == len(tokens):
                raise refuse("ends in R without a value")
            kind = "reference"
            index += 1
            token = tokens[index]
        elif not kind:
            raise refuse(f"has the unknown token '{token}'")
        if kind in given:
            raise refuse(f"gives a second {kind}")
        given[kind] = token
        index += 1

    for kind, wanted, _ in _OPTIONS:
        if kind not in given:
            raise refuse(f"gives no {kind}")
        if given[kind] != wanted:
            raise refuse(f"gives the {kind} {given[kind]}")
    if "reference" not in given:
        raise refuse("gives no reference")
    try:
        reference = float(given["reference"])
    except ValueError:
        raise refuse(f"gives the reference '{given['reference']}', not a number") from None
    if reference != REFERENCE_OHM:
        raise refuse(f"gives the reference {given['reference']} ohm")


def read_touchstone(path: str | Path, ports: int | None = None) -> skrf.Network:
    """Read a Touchstone 1.x S-parameter file, refusing anything incomplete."""
    path = Path(path)
    match = re.fullmatch(r"\.s(\d+)p", path.suffix.lower())
    if not match:
        raise RfDataError(f"{path}: not a Touchstone .sNp name")
    count = int(match.group(1))
    if ports is not None and count != ports:
        raise RfDataError(f"{path}: has {count} ports, {ports} expected")
    if not path.is_file():
        raise RfDataError(f"{path}: missing")

    text = path.read_text(encoding="latin-1")
    options = False
    values: list[float] = []
    lines: list[int] = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            if options:
                raise RfDataError(f"{path}:{number}: second option line")
            if values:
                raise RfDataError(f"{path}:{number}: option line after the data")
            _parse_options(path, number, line)
            options = True
            continue
        if line.startswith("["):
            raise RfDataError(f"{path}:{number}: Touchstone 2 keyword {line.split()[0]} is not read")
        if not options:
            raise RfDataError(f"{path}:{number}: data before the option line")
        for token in line.split():
            try:
                value = float(token)
            except ValueError:
                raise RfDataError(f"{path}:{number}: '{token}' is not a number") from None
            if not math.isfinite(value):
                raise RfDataError(f"{path}:{number}: value '{token}' is not finite")
            values.append(value)
            lines.append(number)

    if not options:
        raise RfDataError(f"{path}: no option line")
    record = 1 + 2 * count * count
    if not values:
        raise RfDataError(f"{path}: holds no data")
    if len(values) % record:
        raise RfDataError(
            f"{path}: truncated, ends {len(values) % record} values into a frequency record "
            f"of {record} (line {lines[-1]})"
        )
    # ngspice ends every line, so a missing line end means the file was cut inside its last number
    if not text.endswith(("\n", "\r")):
        raise RfDataError(f"{path}: truncated, no line end after the last line (line {lines[-1]})")

    data = np.array(values).reshape(-1, record)
    frequency = data[:, 0]
    starts = [lines[index] for index in range(0, len(values), record)]
    backwards = np.flatnonzero(np.diff(frequency) <= 0)
    if backwards.size:
        raise RfDataError(f"{path}:{starts[backwards[0] + 1]}: frequency does not increase")
    if frequency[0] <= 0:
        raise RfDataError(f"{path}:{starts[0]}: frequency is not positive")

    pairs = data[:, 1:].reshape(-1, count, count, 2)
    s = pairs[..., 0] + 1j * pairs[..., 1]
    # Touchstone 1 lists a two-port by columns (S11 S21 S12 S22), larger ones by rows
    if count == 2:
        s = s.transpose(0, 2, 1)

    return skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=REFERENCE_OHM, name=path.name
    )


def touchstone_text(network: skrf.Network, comments: Sequence[str] = ()) -> str:
    """Touchstone 1.x text in RI form at 50 ohm, with our comment lines on top."""
    body = network.write_touchstone(
        filename=network.name or "network", return_string=True, skrf_comment=False, form="ri"
    )
    header = "".join(f"! {comment}\n" for comment in comments)
    return header + body


# Band selection

def clip(network: skrf.Network, low: float, high: float) -> skrf.Network:
    """Samples from low to high inclusive, with an edge interpolated where it was not swept."""
    frequency = network.f
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise RfDataError(
            f"{network.name}: data from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz "
            f"does not cover {low / 1e9:g} to {high / 1e9:g} GHz"
        )
    inside = (frequency >= low * (1 - EDGE_TOLERANCE)) & (frequency <= high * (1 + EDGE_TOLERANCE))
    points = list(frequency[inside])
    s = list(network.s[inside])

    def at(edge: float) -> np.ndarray:
        flat = network.s.reshape(len(frequency), -1)
        real = [np.interp(edge, frequency, column) for column in flat.real.T]
        imaginary = [np.interp(edge, frequency, column) for column in flat.imag.T]
        return (np.array(real) + 1j * np.array(imaginary)).reshape(network.s.shape[1:])

    if not points or points[0] > low * (1 + EDGE_TOLERANCE):
        points.insert(0, low)
        s.insert(0, at(low))
    if points[-1] < high * (1 - EDGE_TOLERANCE):
        points.append(high)
        s.append(at(high))
    return skrf.Network(
        frequency=skrf.Frequency.from_f(np.array(points), unit="hz"),
        s=np.array(s),
        z0=REFERENCE_OHM,
        name=network.name,
    )


# Mixed-mode reduction

def _pairs(network: skrf.Network) -> int:
    if network.nports % 2:
        raise RfDataError(f"{network.name}: {network.nports} ports do not form pairs")
    return network.nports // 2


@functools.cache
def _check_pairing() -> None:
    # The reduction relies on se2gmm pairing adjacent ports, so check that once on a
    # probe (with reflections 0.1, 0.2 pairing to 0.15) rather than trust the version.
    probe = skrf.Network(
        frequency=skrf.Frequency.from_f([1e9], unit="hz"),
        s=np.diag([0.1, 0.2, 0.3, 0.4]).astype(complex)[None],
        z0=REFERENCE_OHM,
    )
    probe.se2gmm(p=2)
    if not np.allclose(np.diag(probe.s[0]), [0.15, 0.35, 0.15, 0.35]):
        raise RfDataError(f"scikit-rf {skrf.__version__}: se2gmm does not pair adjacent ports")


def mixed_mode(network: skrf.Network) -> skrf.Network:
    """Mixed-mode network of ports given as pairs (p1, n1, p2, n2, ...).

    The result holds the differential ports first (100 ohm), then the common ports
    (25 ohm), pair by pair. The differential voltage is p less n.
    """
    _check_pairing()
    result = network.copy()
    result.se2gmm(p=_pairs(network))
    return result


def single_ended(mixed: skrf.Network) -> skrf.Network:
    """Inverse of mixed_mode: single-ended 50 ohm ports in pair order."""
    _check_pairing()
    result = mixed.copy()
    result.gmm2se(p=_pairs(mixed), z0_se=REFERENCE_OHM)
    return result


def mode_port(mixed: skrf.Network, pair: int, mode: str) -> int:
    if mode not in MODES:
        raise ValueError(f"unknown mode {mode}")
    return pair if mode == "differential" else mixed.nports // 2 + pair


def two_port(mixed: skrf.Network, output: int, mode: str, source: int = 0) -> np.ndarray:
    """S of the two-port (source pair, output pair) in one mode, other ports terminated."""
    index = [mode_port(mixed, source, mode), mode_port(mixed, output, mode)]
    return mixed.s[:, index][:, :, index]


def transmission(mixed: skrf.Network, output: int, out_mode: str, in_mode: str, source: int = 0) -> np.ndarray:
    return mixed.s[:, mode_port(mixed, output, out_mode), mode_port(mixed, source, in_mode)]


# An exact zero (a perfectly balanced schematic) would give -inf, so magnitudes are floored
FLOOR = 1e-20


def db(value: np.ndarray) -> np.ndarray:
    return 20 * np.log10(np.maximum(np.abs(value), FLOOR))


# Stability

def _terms(s: np.ndarray):
    s = np.asarray(s)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    return s11, s12, s21, s22, s11 * s22 - s12 * s21


def rollett_k(s: np.ndarray) -> np.ndarray:
    s11, s12, s21, s22, delta = _terms(s)
    numerator = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        return numerator / (2 * abs(s12 * s21))


def mu_load(s: np.ndarray) -> np.ndarray:
    s11, s12, s21, s22, delta = _terms(s)
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def mu_source(s: np.ndarray) -> np.ndarray:
    s11, s12, s21, s22, delta = _terms(s)
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - abs(s22) ** 2) / (abs(s11 - delta * np.conj(s22)) + abs(s12 * s21))


def mu(s: np.ndarray) -> np.ndarray:
    """The lower of the load and source mu at each frequency."""
    return np.minimum(mu_load(s), mu_source(s))


# Worst cases

@dataclass(frozen=True)
class Extreme:
    value: float
    where: str
    frequency: float | None = None

    def describe(self) -> str:
        if self.frequency is None:
            return self.where
        return f"{self.where}, at {self.frequency / 1e9:.3f} GHz"


def lowest(values: np.ndarray, frequency: np.ndarray, where: str) -> Extreme:
    values = np.asarray(values, dtype=float)
    if np.isnan(values).any():
        bad = frequency[np.flatnonzero(np.isnan(values))[0]]
        raise RfDataError(f"{where}: NaN at {bad / 1e9:g} GHz")
    index = int(np.argmin(values))
    return Extreme(float(values[index]), where, float(frequency[index]))


def highest(values: np.ndarray, frequency: np.ndarray, where: str) -> Extreme:
    found = lowest(-np.asarray(values, dtype=float), frequency, where)
    return Extreme(-found.value, found.where, found.frequency)


def worst_low(candidates: Iterable[Extreme]) -> Extreme:
    return min(candidates, key=lambda item: item.value)


def worst_high(candidates: Iterable[Extreme]) -> Extreme:
    return max(candidates, key=lambda item: item.value)


# Figures

def _other(path: str) -> str:
    return next(other for other in PATHS if other != path)


def sparams_figures(states: Mapping[str, skrf.Network], band: tuple[float, float] = BAND_HZ) -> dict[str, Extreme]:
    """Band figures from one single-ended six-port for each path on, keyed by that path."""
    mixed = {path: mixed_mode(clip(states[path], *band)) for path in PATHS}
    frequency = mixed["tx"].f
    same = len(mixed["rx"].f) == len(frequency) and np.allclose(mixed["rx"].f, frequency, rtol=EDGE_TOLERANCE, atol=0)
    if not same:
        raise RfDataError(f"{states['tx'].name} and {states['rx'].name} are not on the same frequencies in the band")

    def gain(state: str, path: str) -> np.ndarray:
        return db(transmission(mixed[state], PATHS[path], "differential", "differential"))

    s21, onoff, s11, flatness, scd21, sdc21 = [], [], [], [], [], []
    for path in PATHS:
        name = states[path].name
        label = f"{name}, {path} path"
        on = gain(path, path)
        off = gain(_other(path), path)
        input_match = db(two_port(mixed[path], PATHS[path], "differential")[:, 0, 0])
        common_out = db(transmission(mixed[path], PATHS[path], "common", "differential"))
        common_in = db(transmission(mixed[path], PATHS[path], "differential", "common"))

        s21.append(lowest(on, frequency, label))
        onoff.append(lowest(on - off, frequency, f"{path} path, {name} less {states[_other(path)].name}"))
        s11.append(highest(input_match, frequency, name))
        flatness.append(Extreme(float(np.max(on) - np.min(on)), label))
        scd21.append(highest(common_out, frequency, label))
        sdc21.append(highest(common_in, frequency, label))

    return {
        "s21_min_db": worst_low(s21),
        "onoff_min_db": worst_low(onoff),
        "s11_max_db": worst_high(s11),
        "flatness_db": worst_high(flatness),
        "scd21_max_db": worst_high(scd21),
        "sdc21_max_db": worst_high(sdc21),
    }


def stability_figures(
    networks: Iterable[tuple[str, skrf.Network]],
    span: tuple[float, float] = STABILITY_SPAN_HZ,
    modes: Sequence[str] = MODES,
) -> dict[str, Extreme]:
    """Lowest K and mu over (path on, six-port) files and the given modes of that path."""
    k_values, mu_values = [], []
    for path, network in networks:
        mixed = mixed_mode(clip(network, *span))
        for mode in modes:
            s = two_port(mixed, PATHS[path], mode)
            where = f"{network.name}, {path} path, {mode} mode"
            k_values.append(lowest(rollett_k(s), mixed.f, where))
            mu_values.append(lowest(mu(s), mixed.f, where))
    if not k_values:
        raise RfDataError("no stability data")
    return {"k_min": worst_low(k_values), "mu_min": worst_low(mu_values)}


def stability_files() -> list[tuple[str, str]]:
    return [(path, f"st_{path}_c{code}.s6p") for path in PATHS for code in CODES]


# Command line

def report(figures: Mapping[str, Extreme]) -> list[str]:
    lines = []
    for name, extreme in figures.items():
        if not math.isfinite(extreme.value):
            raise RfDataError(f"{name} is {extreme.value} ({extreme.describe()})")
        lines.append(f"{name} = {extreme.value:.4f}")
        lines.append(f"{name} is from {extreme.describe()}")
    return lines


def result_folder(argv: Sequence[str]) -> Path:
    if len(argv) > 1:
        raise RfDataError("takes one argument, the folder holding the files")
    if argv:
        folder = argv[0]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        raise RfDataError("no folder given and SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise RfDataError(f"{folder}: no such folder")
    return folder


def run(program: str, figures: Callable[[Path], Mapping[str, Extreme]], argv: Sequence[str]) -> int:
    try:
        lines = report(figures(result_folder(argv)))
    except RfDataError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
