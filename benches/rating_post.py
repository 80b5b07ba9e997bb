#!/usr/bin/env python3
"""Device ratings of a large-signal run: ngspice's SOA warnings, and the worst voltage on the core's thin-oxide devices."""

from __future__ import annotations

import argparse
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PATHS = {0: "TX on, RX off", 1: "RX on, TX off"}
# the switching bench: each run switches one amplifier off and on again, and holds that path alone
SWITCHING = {0: "TX switched off and on again", 1: "RX switched off and on again"}
CORE = "glenlo_core"
THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUND = "vss"
TERMINALS = ("drain", "gate", "source", "bulk")

# The code and enable pins come from the 1.2 V logic. A logic pin above another terminal puts
# at most the logic rail across the oxide (1.32 V at most by the specification's supply, the
# thin oxide's own rating), so those pairs are printed apart. A terminal above a logic pin is
# the 1.5 V domain's doing and counts, as does every pair without a logic pin.
LOGIC_PINS = ("code_tx2", "code_tx1", "code_tx0", "en_tx", "code_rx2", "code_rx1", "code_rx0", "en_rx")

# ngspice's SOA check (option warn=1) prints one such line for each device and
# limit at every converged point where the limit is passed
SOA_LINE = re.compile(r"Instance: (?P<instance>\S+) Model: (?P<model>\S+) (?:Time: (?P<time>\S+) )?(?P<message>.+)")
EXCEEDED = re.compile(r"=(?P<value>[-+.0-9eE]+) .*has exceeded (?P<limit>\w+)=(?P<rating>\S+)")

# r3_cmc, the kit's resistor model, tests its own vmax on every Newton iterate,
# converged or not. The kit sets no vmax, so the model's default of 9.9e9 V
# applies and only an iterate far from any solution reaches it (seen during the
# operating point's gmin stepping). These lines are left out of the count for
# as long as no r3_cmc card of the kit sets vmax.
R3_VMAX = re.compile(r"OSDI\(debug\) (?P<instance>\S+): WARNING: V\(i[12],c\) voltage is greater than specified by vmax")
R3_DEFAULT_VMAX = 9.9e9

# any other line like these is a warning that this script cannot judge
WARNING_WORDS = re.compile(r"has exceeded|greater than specified|OSDI\(debug\)")

PATH_MARK = re.compile(r"path (?P<path>\d+)\b")
OPTION_LINE = re.compile(r"\.?options?\b(?P<settings>.*)", re.IGNORECASE)


class RatingError(Exception):
    """A run whose log, deck or data cannot give a figure."""


def read_text(path: Path) -> str:
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise RatingError(f"{path}: {error}") from error


# SOA warnings

@dataclass
class Flagged:
    path: int
    instance: str
    limit: str
    rating: str
    count: int = 0
    highest: float = float("-inf")
    first: float = float("inf")
    last: float = float("-inf")
    at_operating_point: bool = False

    def when(self) -> str:
        spans = ["at the operating point"] if self.at_operating_point else []
        if self.first <= self.last:
            spans.append(f"from {self.first * 1e9:.3f} to {self.last * 1e9:.3f} ns")
        return " and ".join(spans)


def soa_settings(deck: str, source: Path) -> int:
    """The deck's maxwarns, after checking that it turns the SOA check on."""
    warn = maxwarns = None
    for line in deck.splitlines():
        option = OPTION_LINE.fullmatch(line.strip())
        if not option:
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", option["settings"]):
            if name.lower() == "warn":
                warn = value
            elif name.lower() == "maxwarns":
                maxwarns = value
    if warn != "1":
        raise RatingError(f"{source}: the SOA check is not on (option warn=1)")
    if maxwarns is None or not maxwarns.isdigit():
        raise RatingError(f"{source}: no maxwarns given with warn=1")
    return int(maxwarns)


def kit_sets_r3_vmax(deck: str, source: Path) -> bool:
    """Whether an r3_cmc card in the kit's resistor libraries that the deck loads sets vmax."""
    libraries = [Path(match) for match in re.findall(r"^\.lib\s+(\S*cornerRES\.lib)\b", deck, re.MULTILINE)]
    if not libraries:
        raise RatingError(f"{source}: no cornerRES.lib, so the kit's resistor cards cannot be read")
    cards = []
    for library in libraries:
        for path in sorted(library.parent.glob("resistors_mod*.lib")):
            cards.append(read_text(path))
    if not cards:
        raise RatingError(f"{libraries[0].parent}: no resistors_mod*.lib")
    for text in cards:
        for card in re.split(r"^\.model\s+", text, flags=re.MULTILINE | re.IGNORECASE)[1:]:
            lines = card.splitlines()
            if len(lines[0].split()) < 2 or lines[0].split()[1].lower() != "r3_cmc":
                continue
            body = [lines[0]]
            for line in lines[1:]:
                if not line.startswith("+"):
                    break
                body.append(line.split(";", 1)[0])
            if re.search(r"\bvmax\s*=", " ".join(body), re.IGNORECASE):
                return True
    return False


def soa_figures(folder: Path, labels: dict[int, str], one_path: bool = False) -> list[str]:
    log_path = folder / "run.log"
    deck_path = folder / "run.sp"
    log = read_text(log_path)
    deck = read_text(deck_path)
    maxwarns = soa_settings(deck, deck_path)
    count_r3_vmax = kit_sets_r3_vmax(deck, deck_path)

    # the deck echoes "path N" after each path's analysis, so a warning
    # belongs to the first mark after it; a run of one path holds any one of them
    flagged: dict[tuple[int, str, str], Flagged] = {}
    pending: list[tuple[str, str, str, float, str | None]] = []
    r3_pending: list[str] = []
    excluded: dict[int, list[str]] = {}
    marks = []
    for number, line in enumerate(log.splitlines(), 1):
        line = line.strip()
        mark = PATH_MARK.match(line)
        if mark:
            path = int(mark["path"])
            if path in marks:
                continue
            out_of_order = bool(marks) if one_path else path != len(marks)
            if path not in labels or out_of_order:
                raise RatingError(f"{log_path}:{number}: path {path} out of order")
            marks.append(path)
            for instance, limit, rating, value, time in pending:
                entry = flagged.setdefault((path, instance, limit), Flagged(path, instance, limit, rating))
                entry.count += 1
                entry.highest = max(entry.highest, value)
                if time is None:
                    entry.at_operating_point = True
                else:
                    entry.first = min(entry.first, float(time))
                    entry.last = max(entry.last, float(time))
            excluded[path] = r3_pending
            pending, r3_pending = [], []
            continue
        soa = SOA_LINE.fullmatch(line)
        if soa:
            exceeded = EXCEEDED.search(soa["message"])
            if exceeded:
                pending.append((soa["instance"], exceeded["limit"], exceeded["rating"], float(exceeded["value"]), soa["time"]))
            else:
                pending.append((soa["instance"], soa["message"], "", float("nan"), soa["time"]))
            continue
        r3 = R3_VMAX.fullmatch(line)
        if r3 and not count_r3_vmax:
            r3_pending.append(r3["instance"])
            continue
        if r3:
            pending.append((r3["instance"], "vmax", "r3_cmc card", float("nan"), None))
            continue
        if WARNING_WORDS.search(line):
            raise RatingError(f"{log_path}:{number}: a warning this script does not know: {line}")
    if one_path and len(marks) != 1:
        raise RatingError(f"{log_path}: no path's mark: the run did not finish")
    if not one_path and marks != list(labels):
        raise RatingError(f"{log_path}: the paths' marks read {marks}, not {list(labels)}: the run did not finish")
    if pending or r3_pending:
        raise RatingError(f"{log_path}: warnings after the last path's mark")

    per_limit = Counter()
    for entry in flagged.values():
        per_limit[entry.path, entry.limit] += entry.count
    for (path, limit), count in per_limit.items():
        if count >= maxwarns:
            raise RatingError(f"path {path}: {count} warnings of {limit} reach maxwarns={maxwarns}, so the count is cut short")

    lines = [
        f"soa_warnings = {sum(entry.count for entry in flagged.values())}",
        f"soa_devices = {len({entry.instance for entry in flagged.values()})}",
    ]
    for entry in sorted(flagged.values(), key=lambda entry: (entry.path, entry.instance, entry.limit)):
        past = f"past {entry.limit} {entry.rating}".rstrip()
        highest = f", highest {entry.highest:.4f}" if np.isfinite(entry.highest) else ""
        lines.append(f"soa: path {entry.path} ({labels[entry.path]}), {entry.instance} {past}, {entry.count} warnings{highest}, {entry.when()}")
    for path, instances in excluded.items():
        if instances:
            names = ", ".join(sorted(set(instances)))
            lines.append(f"soa: path {path}, left out {len(instances)} r3_cmc vmax warnings (default vmax {R3_DEFAULT_VMAX:g} V): {names}")
    return lines


# Thin-oxide devices

@dataclass
class Device:
    name: str
    nets: tuple[str, str, str, str]


def core_devices(netlist: str, source: Path) -> list[Device]:
    """The thin-oxide devices of the core as the run simulated it."""
    lines: list[str] = []
    inside = False
    for raw in netlist.splitlines():
        words = raw.split()
        if not words or raw.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == CORE:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside and raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif inside:
            lines.append(raw)
    else:
        raise RatingError(f"{source}: no complete subcircuit {CORE}")

    devices = []
    for line in lines:
        words = [word.lower() for word in line.split() if "=" not in word]
        if len(words) < 2 or words[0][0] != "x" or words[-1] not in THIN_OXIDE:
            continue
        if len(words) != 6:
            raise RatingError(f"{source}: {words[0]} has {len(words) - 2} nets, not four: {line}")
        devices.append(Device(words[0], tuple(words[1:5])))
    if not devices:
        raise RatingError(f"{source}: no {' or '.join(THIN_OXIDE)} in {CORE}")
    return devices


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Vectors of a real binary ngspice raw file, by name, v(...) taken off."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RatingError(f"{path}: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RatingError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    reading_names = False
    for line in header:
        if reading_names:
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                names.append(words[1].lower())
                continue
            reading_names = False
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            reading_names = True
    try:
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise RatingError(f"{path}: header without its counts") from error
    if fields.get("Flags", "").lower() != "real" or len(names) != variables or points < 2:
        raise RatingError(f"{path}: expected {variables} real vectors and some points, read {len(names)} names, {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * variables * points:
        raise RatingError(f"{path}: {len(body)} bytes of data, not {8 * variables * points}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, variables)
    if not np.all(np.isfinite(table)):
        raise RatingError(f"{path}: data not finite")
    vectors = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        vectors[match[1] if match else name] = table[:, index]
    if "time" not in vectors:
        raise RatingError(f"{path}: no time vector")
    return vectors


@dataclass
class Worst:
    value: float
    device: Device
    path: int
    time: float
    high: str
    low: str

    def describe(self) -> str:
        return (f"{self.device.name} ({' '.join(self.device.nets)}), {self.high} to {self.low}, "
                f"path {self.path} ({PATHS[self.path]}) at {self.time * 1e9:.3f} ns")


def thin_oxide_figures(folder: Path) -> list[str]:
    cells = folder / "cells.spice"
    devices = core_devices(read_text(cells), cells)
    worst_by_path = {}
    logic_level = 0.0
    for path in PATHS:
        raw = folder / f"thin_oxide_{path}.raw"
        vectors = read_raw(raw)
        time = vectors["time"]
        for device in devices:
            terminals = []
            for net in device.nets:
                if net == GROUND:
                    terminals.append(np.zeros_like(time))
                elif net in vectors:
                    terminals.append(vectors[net])
                else:
                    raise RatingError(f"{raw}: no voltage of {net}, a net of {device.name}; the deck must write it")
            spread = np.zeros_like(time)
            pair_at = np.zeros((len(time), 2), dtype=int)
            for first in range(4):
                for second in range(first + 1, 4):
                    difference = np.abs(terminals[first] - terminals[second])
                    logic = [index for index in (first, second) if device.nets[index] in LOGIC_PINS]
                    if len(logic) == 1:
                        other = second if logic[0] == first else first
                        logic_high = terminals[logic[0]] >= terminals[other]
                        if logic_high.any():
                            logic_level = max(logic_level, float(difference[logic_high].max()))
                        difference = np.where(logic_high, 0.0, difference)
                    larger = difference > spread
                    spread = np.where(larger, difference, spread)
                    pair_at[larger] = (first, second)
            at = int(np.argmax(spread))
            if path not in worst_by_path or spread[at] > worst_by_path[path].value:
                first, second = pair_at[at]
                if terminals[first][at] < terminals[second][at]:
                    first, second = second, first
                worst_by_path[path] = Worst(float(spread[at]), device, path, float(time[at]),
                                            TERMINALS[first], TERMINALS[second])
    worst = max(worst_by_path.values(), key=lambda entry: entry.value)
    lines = [f"thin_oxide_v_max = {worst.value:.4f}", f"thin_oxide_v_max is from {worst.describe()}"]
    for path, entry in worst_by_path.items():
        lines.append(f"thin oxide: {len(devices)} devices, worst on path {path} {entry.value:.4f} V, {entry.describe()}")
    lines.append(f"thin oxide: code and enable pins above another terminal by at most {logic_level:.4f} V (the logic rail, not in the figure)")
    return lines


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--thin-oxide", action="store_true", help="also the thin-oxide devices, from thin_oxide_<path>.raw")
    parser.add_argument("--switching", action="store_true", help="a run of the switching bench, which holds one path and names it otherwise")
    parser.add_argument("folder", nargs="?", help="the run's folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise RatingError("no folder given and SIGNOFF_DIR is not set")
        folder = Path(folder)
        if not folder.is_dir():
            raise RatingError(f"{folder}: no such folder")
        lines = soa_figures(folder, SWITCHING if arguments.switching else PATHS, one_path=arguments.switching)
        if arguments.thin_oxide:
            lines += thin_oxide_figures(folder)
    except RatingError as error:
        print(f"rating_post: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
