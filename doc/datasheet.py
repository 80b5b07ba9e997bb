#!/usr/bin/env python3
"""Glenlo datasheet, doc/datasheet.rst and its plots, from a finished sign-off run (make datasheet)."""

import argparse
import csv
import io
import json
import math
import re
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import flow_figures  # noqa: E402
from glenlo import rf  # noqa: E402

DOC = ROOT / "doc"
LIMITS = ROOT / "signoff" / "glenlo.limits.toml"
CONFIG = ROOT / "signoff" / "glenlo.toml"
PENDING = ROOT / "signoff" / "pending"
LAYOUT_PNG = DOC / "layout_core.png"
MODEL_PLOTS = ("pout_pin.png", "calibrated.png")

DPI = 80
VCE_MAX_V = 1.6
EXTRACTED_LINE = "* {cell}, extracted by the project"
# Drawn blocks, which a testbench holds as extracted when its cells.spice marks them so
DRAWN_BLOCKS = {"glenlo_core": "core", "glenlo_detector": "detector", "glenlo_comparator": "comparator"}
# Blocks that stay schematics beside the extracted ones, as a row's source names them
SCHEMATIC_BLOCKS = {
    "glenlo_comparator": "comparator",
    "glenlo_inductor": "coils",
    "glenlo_detector": "detector",
}
# Rows of the model bench that come from its transistor runs, not from the model
ROW_SOURCES = {
    "code6_margin": "extracted core and comparator, coils schematic",
    "threshold_trip": "extracted core and comparator, coils schematic",
}
FIXED_SOURCES = {
    "model": "model",
    "sar_bench": "model and RTL (ngspice, d_cosim)",
    "sar_reset": "RTL (Icarus)",
    "flow": "OpenROAD flow",
}
POINT = re.compile(
    r"^point: code (\d+), input (\S+) dBm, transistor (\S+) dBm, model (\S+) dBm\s*$", re.MULTILINE
)
# The lines that benches/stability_post.py prints for mu_min, the second from glenlo.rf.Extreme.describe
MU_VALUE = re.compile(r"^mu_min = (\S+)\s*$", re.MULTILINE)
MU_WHERE = re.compile(
    r"^mu_min is from (st_(?:tx|rx)_c(\d)\.s6p), (tx|rx) path, (differential|common) mode, at (\S+) GHz\s*$",
    re.MULTILINE,
)

# The model bench prints each search and then its figure, for inputs from -5 to -1 dBm at three thresholds
SEARCH = re.compile(
    r"^search: input (\S+) dBm, threshold (low|nominal|high) (\S+) dBm, trials [\d ]+, final code (\d), "
    r"output \S+ dBm\ncal_pout_dbm = (\S+)$", re.MULTILINE)
THRESHOLDS = ("low", "nominal", "high")
FLOW_FIGURES = {"flow_setup": "setup", "flow_hold": "hold"}
CMP_DELAY = re.compile(r"^set_input_delay (\S+) -clock \[get_clocks \{clk\}\] -clock_fall -max -add_delay "
                       r"\[get_ports \{cmp\}\]$", re.MULTILINE)

# The pout bench prints the off path's current in mA with its sign, which reads better in uA
SHOWN_UNITS = {"current_off": (1000, "uA")}

PORTS = [
    ("lo_inp, lo_inn", "in", "RF, 100 ohm differential", "LO input, -5 to -1 dBm"),
    ("tx_outp, tx_outn", "out", "RF, 100 ohm differential", "TX mixer LO"),
    ("rx_outp, rx_outn", "out", "RF, 100 ohm differential", "RX mixer LO"),
    ("vcc_tx, vcc_rx", "supply", "1.4 to 1.6 V", "amplifier rails, separate so that each path's current can be measured"),
    ("vcc_bias", "supply", "1.4 to 1.6 V", "bias reference and detector"),
    ("vdig", "supply", "1.08 to 1.32 V", "comparator and logic"),
    ("vss", "ground", "", ""),
    ("iref", "in", "50 uA into the pin, constant over temperature", "bias reference"),
    ("vlevel", "in", "1.30 V DC through 100 ohm; the output target moves about 0.08 dB per percent of vlevel",
     "replica input, sets the output-power target"),
    ("code_tx[2:0], en_tx, code_rx[2:0], en_rx", "in", "1.2 V CMOS", "DAC codes and path enables, driven by the gain search"),
    ("clk", "in", "200 MHz, 1.2 V", "comparator clock"),
    ("cmp", "out", "1.2 V CMOS", "1 when the detected output is above the target"),
]

LOGIC_PORTS = [
    ("clk", "in", "200 MHz, 1.2 V", "the comparator's clock; codes change on its rising edge"),
    ("rst_n", "in", "1.2 V CMOS, low active", "asynchronous reset, codes to 3'b100, both enables low"),
    ("sel", "in", "1.2 V CMOS", "path select, 0 for TX and 1 for RX"),
    ("cal", "in", "1.2 V CMOS", "starts a search after reset and after every change of sel"),
    ("cmp", "in", "1.2 V CMOS", "the comparator's output"),
    ("code_tx[2:0], en_tx, code_rx[2:0], en_rx", "out", "1.2 V CMOS", "DAC codes and path enables"),
    ("busy", "out", "1.2 V CMOS", "high during a search and the wait before it"),
    ("done", "out", "1.2 V CMOS", "high once a search has ended, until the next starts"),
]

INTRODUCTION = """\
Glenlo is a 29.15 to 34.40 GHz LO switch amplifier for a 5G FR2 frequency-conversion IC
in IHP SG13G2, which sends the LO to either the TX or the RX mixer. Two identical
tailless npn13G2 cascodes share one R-C-L input network, and the path is selected by
powering one of them down, so there is no series switch or splitter in the signal path.
Each path's gain is set through its bias by a 3-bit DAC, and a closed loop (peak detector
and replica, StrongARM comparator and a successive-approximation search) picks the least
bias that puts the LO between 0 and 4 dBm."""


class DatasheetError(Exception):
    pass


def shown(path):
    path = path.resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def need(path, what):
    if not path.exists():
        raise DatasheetError(f"{what}: {path} is missing")
    return path


def both_paths(log, where, figures):
    """Each figure's matches in a log that prints it once for each path: {what: pattern} in, lists out."""
    found = [re.findall(pattern, log, re.MULTILINE) for pattern in figures.values()]
    if any(len(values) != 2 for values in found):
        raise DatasheetError(f"{where}: expected {', '.join(figures)} of both paths, "
                             f"found {', '.join(str(len(values)) for values in found)}")
    return found


# Inputs

def read_rows():
    limits = tomllib.loads(need(LIMITS, "locked limits").read_text())
    config = tomllib.loads(need(CONFIG, "sign-off configuration").read_text())
    return limits["corner"], limits["spec"], config.get("spec", [])


def read_pending():
    rows, parts = {}, {}
    for line in need(PENDING, "open rows").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if ":" in key:
            rows[key.rsplit(":", 1)[1]] = reason.strip()
        else:
            parts[key] = reason.strip()
    return rows, parts


def read_values(spec):
    values = defaultdict(lambda: defaultdict(list))
    with open(need(spec / "values.csv", "run values"), newline="") as handle:
        for record in csv.DictReader(handle):
            corner = re.split(r"[ ,]", record["where"].strip(), maxsplit=1)[0]
            values[record["row"]][corner].append(float(record["value"]))
    return values


def read_report(run):
    report = json.loads(need(run / "report.json", "run report").read_text())
    if report.get("name") != "glenlo":
        raise DatasheetError(f"{run / 'report.json'} is the report of {report.get('name')}, not of glenlo")
    spec = report["checks"]["spec"]
    states = {}
    for item in spec["items"]:
        if item["status"] == "pass":
            states[item["name"]] = ("met", None)
        elif item["status"] == "fail":
            states[item["name"]] = ("open" if item.get("pending") else "not met", item.get("pending"))
        else:
            states[item["name"]] = (item["status"], None)
    for note in spec["notes"]:
        match = re.match(r"stretch row (\w+), (met|missed)\b", note)
        if match:
            states[match[1]] = ("met" if match[2] == "met" else "not met", None)
    return report["verdict"], states


def bench_sources(spec):
    sources = {}
    for folder in sorted(path for path in spec.iterdir() if path.is_dir()):
        if folder.name in FIXED_SOURCES:
            sources[folder.name] = FIXED_SOURCES[folder.name]
            continue
        sources[folder.name] = netlist_kind(folder)
    return sources


def netlist_kind(folder):
    kinds = set()
    for cells in folder.glob("*/cells.spice"):
        text = cells.read_text()
        lines = text.splitlines()
        drawn = [name for cell, name in DRAWN_BLOCKS.items() if EXTRACTED_LINE.format(cell=cell) in lines]
        schematic = [name for cell, name in SCHEMATIC_BLOCKS.items()
                     if re.search(rf"^\.subckt {cell}\b", text, re.MULTILINE | re.IGNORECASE)
                     and EXTRACTED_LINE.format(cell=cell) not in lines]
        if not drawn:
            kinds.add("schematic")
        elif schematic:
            kinds.add(f"extracted {list_words(drawn)}, {list_words(schematic)} schematic")
        else:
            kinds.add(f"extracted {list_words(drawn)}")
    if not kinds:
        raise DatasheetError(f"{folder}: no cells.spice in any corner folder")
    return " and ".join(sorted(kinds))


def list_words(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def row_source(row, sources):
    if row["name"] in ROW_SOURCES:
        return ROW_SOURCES[row["name"]]
    bench = row["figure"].split(".")[0]
    if bench in FIXED_SOURCES:
        return FIXED_SOURCES[bench]
    return sources.get(bench)


def first_sentence(reason):
    """The part of a pending reason before its first semicolon, as a sentence."""
    head = reason.split("; ", 1)[0].rstrip(". ")
    return head[:1].upper() + head[1:] + "."


def read_log_value(path, name):
    match = re.search(rf"^{name} = (\S+)$", need(path, name).read_text(), re.MULTILINE)
    if not match:
        raise DatasheetError(f"{path}: no line '{name} = ...'")
    return float(match[1])


def gain_codes(spec, corner):
    log = need(spec / "gain_code" / corner / "run.log", "gain_code log").read_text()
    found = re.findall(r"^path (\d) code (\d) s21_db = (\S+)$", log, re.MULTILINE)
    if len(found) != 16:
        raise DatasheetError(f"gain_code {corner}: expected 16 values, found {len(found)}")
    gain = {0: [None] * 8, 1: [None] * 8}
    for path, code, value in found:
        gain[int(path)][int(code)] = float(value)
    return gain


def model_points(spec, corner):
    log = need(spec / "model" / corner / "command.log", "model bench log").read_text()
    points = [(int(c), float(p), float(t), float(m)) for c, p, t, m in POINT.findall(log)]
    if not points:
        raise DatasheetError(f"model bench {corner}: no 'point:' lines in its command.log")
    return points


def same_values(found, recorded, where):
    """The figures read from a log against those of values.csv, to the four decimals that both print."""
    if sorted({round(value, 4) for value in found}) != sorted({round(value, 4) for value in recorded}):
        raise DatasheetError(f"{where}: the log's figures {sorted(set(found))} are not the run's values "
                             f"{sorted(set(recorded))}")


def calibration_cells(spec, corners, recorded):
    """The calibration row at each corner, split by the threshold that each search ran with."""
    cells, steps = {}, set()
    for corner in corners:
        log = need(spec / "model" / corner / "command.log", "model bench log").read_text()
        found = SEARCH.findall(log)
        if sorted({threshold for _, threshold, _, _, _ in found}) != sorted(THRESHOLDS):
            raise DatasheetError(f"model bench {corner}: expected searches at the thresholds {', '.join(THRESHOLDS)}")
        same_values([float(value) for *_, value in found], recorded.get(corner, []), f"model bench {corner}")
        parts = []
        for threshold in THRESHOLDS:
            outputs = [float(value) for _, name, _, _, value in found if name == threshold]
            codes = sorted({int(code) for _, name, _, code, _ in found if name == threshold})
            code_text = f"code {codes[0]}" if len(codes) == 1 else f"codes {codes[0]} to {codes[-1]}"
            parts.append(f"{threshold}: {number(min(outputs))} to {number(max(outputs))}, {code_text}")
        cells[corner] = "; ".join(parts)
        levels = {name: float(level) for _, name, level, _, _ in found}
        steps.update({round(levels["nominal"] - levels["low"], 2), round(levels["high"] - levels["nominal"], 2)})
    if len(steps) != 1:
        raise DatasheetError(f"model bench: the thresholds lie {sorted(steps)} dB from the nominal, not one step either side")
    label = (f" (at each corner the outputs and final codes of the searches with the threshold {number(steps.pop())} dB "
             "low, nominal and as much high)")
    return {"cells": cells, "label": label}


def flow_details(spec, values):
    """The flow rows' slack at each of the flow's own library corners, and the cmp delay that the run budgeted."""
    folders = [path for path in need(spec / "flow", "flow run folder").iterdir() if path.is_dir()]
    if len(folders) != 1:
        raise DatasheetError(f"{spec / 'flow'}: expected the flow's one run folder, found {len(folders)}")
    folder = folders[0]
    found = flow_figures.corner_slack(folder / "reports" / flow_figures.RUN / "6_corner_slack.rpt")
    delays = {match for sdc in folder.glob("results/*/*/*/*.sdc") for match in CMP_DELAY.findall(sdc.read_text())}
    if len(delays) != 1:
        raise DatasheetError(f"{folder}: expected one cmp input delay in the flow's constraints, found {len(delays)}")
    delay = float(delays.pop())
    details = {}
    for name, kind in FLOW_FIGURES.items():
        slack = {corner: found[kind, corner] for corner in flow_figures.CORNERS}
        same_values([min(slack.values())], values.get(name, {}).get(folder.name, []), f"{folder}, {name}")
        worst = min(slack, key=slack.get)
        details[name] = {
            "cells": {folder.name: f"{number(slack['slow'])} (slow), {number(slack['fast'])} (fast)"},
            "margin": f"{slack[worst]:+.3g} ns ({worst} library corner)",
            "label": " (one flow run, which times the kit's slow and fast library corners"
                     + (f"; cmp budgeted {number(delay)} ns after the falling clock edge)" if kind == "setup" else ")"),
        }
    return details


def mu_lowest(spec, corner):
    """Where the stability bench found its lowest mu at one corner, and that two-port's terms there."""
    folder = need(spec / "stability" / corner, "stability run folder")
    found, printed = set(), set()
    for log in sorted(folder.glob("*.log")):
        text = log.read_text()
        found.update(MU_WHERE.findall(text))
        printed.update(float(value) for value in MU_VALUE.findall(text))
    if len(found) != 1 or len(printed) != 1:
        raise DatasheetError(f"{folder}: expected one 'mu_min = ...' and one 'mu_min is from ...' line in its logs, "
                             f"found {len(printed)} and {len(found)}")
    name, code, path, mode, ghz = found.pop()
    network = rf.mixed_mode(rf.read_touchstone(need(folder / name, "stability S-parameters"), ports=6))
    hertz = float(ghz) * 1e9
    index = int(np.argmin(abs(network.f - hertz)))

    # The log prints the frequency to 1 MHz
    if abs(network.f[index] - hertz) > 1e6:
        raise DatasheetError(f"{folder / name}: no sample at {ghz} GHz")
    s = rf.two_port(network, rf.PATHS[path], mode)[index]
    value = float(rf.mu(s[np.newaxis])[0])

    # The log prints mu to four decimals
    if abs(value - printed.pop()) > 6e-5:
        raise DatasheetError(f"{folder / name}: mu at {ghz} GHz is {value:.5f}, not the printed mu_min")
    return {
        "path": path.upper(), "code": int(code), "mode": mode, "ghz": float(ghz),
        "mu": value, "s11": abs(s[0, 0]), "s22": abs(s[1, 1]),
        "loop": abs(s[0, 1] * s[1, 0]),
    }


def read_table(path, columns):
    with open(need(path, "model curves"), newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != columns:
            raise DatasheetError(f"{path}: columns {reader.fieldnames}, expected {columns}")
        records = list(reader)
    if not records:
        raise DatasheetError(f"{path}: no data")
    return records


# Numbers

def number(value, places=None):
    text = f"{value:.4g}"
    if places is not None and "e" not in text:
        decimals = len(text.partition(".")[2])
        if places > decimals:
            text = f"{value:.{places}f}".rstrip("0").rstrip(".")
    return text


def places_for(row, by_corner):
    # Show enough decimals for a small margin to be seen (mu is 1.0004 against 1)
    found = [abs(margin(row, value)) for values in by_corner.values() for value in values]
    if not found or min(found) == 0:
        return None
    return max(0, 1 - math.floor(math.log10(min(found))))


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    return f"at most {number(row['max'])}{unit}"


def margin(row, value):
    candidates = []
    if "min" in row:
        candidates.append(value - row["min"])
    if "max" in row:
        candidates.append(row["max"] - value)
    return min(candidates)


def worst_margin(row, by_corner):
    found = [(margin(row, value), corner) for corner, values in by_corner.items() for value in values]
    if not found:
        return ""
    least, corner = min(found)
    unit = f" {row['unit']}" if row.get("unit") else ""
    return f"{least:+.3g}{unit} ({corner})"


def shown_in(row, by_corner):
    """A row and its values in the unit of SHOWN_UNITS, sign kept."""
    scale, unit = SHOWN_UNITS[row["name"]]
    row = dict(row, unit=unit)
    for bound in ("min", "max"):
        if bound in row:
            row[bound] = row[bound] * scale
    return row, {corner: [value * scale for value in values] for corner, values in by_corner.items()}


def corner_cell(row, values, places):
    if not values:
        return ""
    if row.get("statistic") and len(values) == 2:
        low, high = sorted(values)
        return f"{number(low, places)} to {number(high, places)}"
    return ", ".join(number(value, places) for value in values)


# RST

def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for record in [header] + rows:
        for index, cell in enumerate(record):
            lead = "   * - " if index == 0 else "     - "
            lines.append((lead + str(cell)).rstrip())
    return lines + [""]


def heading(text, mark="="):
    return [text, mark * len(text), ""]


def paragraph(text):
    return [text, ""]


def row_table(rows, corners, values, states, sources, pending, details):
    header = ["Row", "Limit"] + corners + ["Worst margin", "Source", "State"]
    body = []
    for row in rows:
        name = row["name"]
        by_corner = values.get(name, {})
        label = f"``{name}``, {row['about']}"
        if name in SHOWN_UNITS:
            row, by_corner = shown_in(row, by_corner)
            label += f" (in {row['unit']}, negative where the path returns current into its rail)"
        if "at" in row:
            # temperature and supply with their units; any other deck parameter by its name and values
            condition = ", ".join(
                f"{value} {'C' if key == 'temp' else 'V'}" if key in ("temp", "vdd")
                else f"{key} = {' and '.join(str(item) for item in (value if isinstance(value, list) else [value]))}"
                for key, value in row["at"].items())
            label += f" (run at {condition})"
        if row.get("statistic"):
            label += f" ({row['statistic']} of {row['samples']} samples)"
        if name not in states:
            raise DatasheetError(f"row {name} is not in the run's report")
        state, reason = states[name]
        if state in ("open", "not met"):
            reason = pending.get(name, reason)
            if reason:
                state = f"{state}, {re.split(r'; | [(]|: ', reason, maxsplit=1)[0]}"
        elif not by_corner:
            raise DatasheetError(f"row {name} is {state} in the run's report but has no value in values.csv")
        unknown = set(by_corner) - set(corners)
        if unknown:
            raise DatasheetError(f"row {name}: values at {', '.join(sorted(unknown))}, which is no corner of the limits")
        source = row_source(row, sources)
        if source is None:
            if name not in pending:
                raise DatasheetError(f"row {name}: bench {row['figure'].split('.')[0]} has no run folder")
            source = "not run"
        places = places_for(row, by_corner)
        cells = [corner_cell(row, by_corner.get(corner, []), places) for corner in corners]
        least = worst_margin(row, by_corner)
        if name in details:
            shown_cells = details[name].get("cells", {})
            cells = [shown_cells.get(corner, cell) for corner, cell in zip(corners, cells)]
            least = details[name].get("margin", least)
            label += details[name].get("label", "")
        body.append([label, limit_text(row)] + cells + [least, source, state])
    return list_table(header, body, [30, 10] + [7] * len(corners) + [10, 9, 12])


# Plots

def save(figure, name, stamp):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # A 64-colour palette keeps each plot to a few tens of kB
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", stamp)
    image.save(DOC / name, optimize=True, pnginfo=info)
    return name


def sparams_plot(spec, corners, limits, source, run_name, stamp):
    figure, (gain, ratio, match) = plt.subplots(3, 1, figsize=(6.5, 7.5), sharex=True)
    for index, corner in enumerate(corners):
        color = f"C{index}"
        mixed = {}
        for state in rf.PATHS:
            path = spec / "sparams" / corner / f"sp_{state}.s6p"
            mixed[state] = rf.mixed_mode(rf.read_touchstone(need(path, "S-parameters"), ports=6))
        ghz = mixed["tx"].f / 1e9
        for state, style in (("tx", "-"), ("rx", "--")):
            other = "rx" if state == "tx" else "tx"
            on = rf.db(rf.transmission(mixed[state], rf.PATHS[state], "differential", "differential"))
            off = rf.db(rf.transmission(mixed[other], rf.PATHS[state], "differential", "differential"))
            s11 = rf.db(mixed[state].s[:, 0, 0])
            label = f"{corner}, {state.upper()}"
            gain.plot(ghz, on, style, color=color, label=label)
            ratio.plot(ghz, on - off, style, color=color, label=label)
            match.plot(ghz, s11, style, color=color, label=label)
    for axis, row, text in ((gain, "s21", "S21, dB"), (ratio, "onoff", "ON/OFF ratio, dB"), (match, "s11", "S11, dB")):
        bound = limits[row].get("min", limits[row].get("max"))
        axis.axhline(bound, color="grey", lw=0.8)
        axis.set_ylabel(text)
        axis.grid(alpha=0.3)
    gain.legend(fontsize=7, ncol=4)
    match.set_xlabel("GHz")
    gain.set_title(f"Glenlo, {source}, code 7, 100 ohm differential\n{run_name}", fontsize=9)
    return save(figure, "sparams.png", stamp)


def gain_plot(spec, corners, source, run_name, stamp):
    figure, axis = plt.subplots(figsize=(6.5, 3.5))
    for index, corner in enumerate(corners):
        gain = gain_codes(spec, corner)
        axis.plot(range(8), gain[0], "-o", color=f"C{index}", ms=4, label=f"{corner}, TX")
        axis.plot(range(8), gain[1], "--", color=f"C{index}", label=f"{corner}, RX")
    axis.set_xlabel("code")
    axis.set_ylabel("S21 at 32 GHz, dB")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    axis.set_title(f"Glenlo, {source}, gain over the code\n{run_name}", fontsize=9)
    return save(figure, "gain_code.png", stamp)


def panels(count):
    columns = 2 if count > 1 else 1
    rows = math.ceil(count / columns)
    figure, axes = plt.subplots(rows, columns, figsize=(6.5, 2.8 * rows + 0.6), sharex=True, sharey=True, squeeze=False)
    return figure, axes.flatten()


def finish_panels(figure, axes, count, ylabel, title):
    """Legend in the first panel, spare panels hidden, shared labels and title."""
    axes[0].legend(fontsize=7)
    for axis in axes[count:]:
        axis.set_visible(False)
    figure.supxlabel("input, dBm", fontsize=9)
    figure.supylabel(ylabel, fontsize=9)
    figure.suptitle(title, fontsize=9)


def pout_plot(spec, model, corners, transistor_source, run_name, stamp):
    figure, axes = panels(len(corners))
    for axis, corner in zip(axes, corners):
        records = read_table(model / "curves" / f"{corner}.csv", ["code", "pin_dbm", "pout_dbm"])
        points = model_points(spec, corner)
        for code, color in ((0, "C0"), (7, "C3")):
            curve = sorted((float(r["pin_dbm"]), float(r["pout_dbm"])) for r in records if int(r["code"]) == code)
            if not curve:
                raise DatasheetError(f"{model / 'curves' / corner}.csv: no curve at code {code}")
            axis.plot(*zip(*curve), color=color, label=f"code {code}, model")
            marks = [(p, t) for c, p, t, m in points if c == code]
            if not marks:
                raise DatasheetError(f"model bench {corner}: no transistor point at code {code}")
            axis.plot(*zip(*marks), "o", color=color, ms=5, mfc="none", label=f"code {code}, {transistor_source}")
        axis.set_title(corner, fontsize=9)
        axis.grid(alpha=0.3)
    finish_panels(figure, axes, len(corners), "output at 32 GHz, dBm",
                  f"Glenlo, output against input, model curves and transistor points\n{run_name}")
    return save(figure, MODEL_PLOTS[0], stamp)


def calibrated_plot(model, corners, window, run_name, stamp):
    figure, axes = panels(len(corners))
    columns = ["pin_dbm", "threshold", "final_code", "pout_dbm"]
    for axis, corner in zip(axes, corners):
        records = read_table(model / "calibrated" / f"{corner}.csv", columns)
        curves = {}
        for threshold in ("nominal", "low", "high"):
            curve = sorted((float(r["pin_dbm"]), float(r["pout_dbm"])) for r in records if r["threshold"] == threshold)
            if not curve:
                raise DatasheetError(f"{model / 'calibrated' / corner}.csv: no rows at threshold {threshold}")
            curves[threshold] = dict(curve)
        inputs = sorted(set.intersection(*(set(curve) for curve in curves.values())))
        outputs = [[curve[p] for curve in curves.values()] for p in inputs]
        axis.fill_between(inputs, [min(o) for o in outputs], [max(o) for o in outputs], step="mid",
                          color="C0", alpha=0.2, label="threshold 0.8 dB either side")
        for threshold in ("low", "high"):
            axis.step(*zip(*sorted(curves[threshold].items())), where="mid", color="C0", lw=0.7, ls="--")
        axis.step(*zip(*sorted(curves["nominal"].items())), where="mid", color="C0", label="nominal threshold")
        for bound in window:
            axis.axhline(bound, color="grey", lw=0.8)
        axis.axvspan(-5, -1, color="grey", alpha=0.08)
        axis.set_title(corner, fontsize=9)
        axis.grid(alpha=0.3)
    finish_panels(figure, axes, len(corners), "output after the search, dBm",
                  f"Glenlo model, output after the gain search\n{run_name}")
    return save(figure, MODEL_PLOTS[1], stamp)


def figure_lines(name, caption):
    return [f".. figure:: {name}", f"   :alt: {caption}", "", f"   {caption}", ""]


# Document

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "glenlo"),
                        help="finished sign-off run folder (the one that holds report.json and spec/)")
    parser.add_argument("--name", help="the run's name as printed in the datasheet")
    parser.add_argument("--model", default=str(ROOT / "build" / "model"), help="folder of the model's curves and calibrated sweeps")
    parser.add_argument("--no-model", action="store_true", help="leave out the model's figures (development only)")
    arguments = parser.parse_args()

    run = Path(arguments.run)
    spec = need(run / "spec", "run folder")
    model = Path(arguments.model)
    run_name = arguments.name
    if not run_name:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        run_name = f"signoff run of commit {commit.stdout.strip()}"

    corner_entries, locked, own = read_rows()
    corners = [entry["name"] for entry in corner_entries]

    # Model inputs, checked before any file is written
    has_model_bench = (spec / "model").is_dir()
    if not arguments.no_model:
        if not has_model_bench:
            raise DatasheetError(f"{spec / 'model'} is missing: this run has no model bench (--no-model leaves the model out)")
        for corner in corners:
            need(spec / "model" / corner / "command.log", "model bench log")
            need(model / "curves" / f"{corner}.csv", "model curves (make model-curves)")
            need(model / "calibrated" / f"{corner}.csv", "calibrated model sweeps (make model-curves)")
    limits = {row["name"]: row for row in locked + own}
    pending, parts = read_pending()
    verdict, states = read_report(run)
    values = read_values(spec)
    sources = bench_sources(spec)
    need(LAYOUT_PNG, "core layout picture")

    stamp = f"Generated by doc/datasheet.py from a sign-off run folder ({run_name})"
    if not arguments.no_model:
        stamp += f" and the model curves in {shown(model)}"

    # Plots
    sparams_source = sources["sparams"]
    plots = [
        (sparams_plot(spec, corners, limits, sparams_source, run_name, stamp),
         f"S21, ON/OFF ratio and S11 of either path on at code 7 over the band, every corner ({sparams_source})."),
        (gain_plot(spec, corners, sources["gain_code"], run_name, stamp),
         f"S21 at 32 GHz over the code, both paths, every corner ({sources['gain_code']})."),
    ]
    if not arguments.no_model:
        transistor_source = netlist_kind(spec / "model")
        window = (limits["calibration"]["min"], limits["calibration"]["max"])
        plots += [
            (pout_plot(spec, model, corners, transistor_source, run_name, stamp),
             f"Output against input at codes 0 and 7 (model curves, {transistor_source} points as markers)."),
            (calibrated_plot(model, corners, window, run_name, stamp),
             "Output after the gain search against input (model), with the detector threshold at its "
             "nominal value and 0.8 dB either side."),
        ]
    plots.append((LAYOUT_PNG.name, "The drawn core, from layout/glenlo_core.py (make layout-png)."))

    # Text
    lines = [f".. {stamp}; do not edit.", ""]
    lines += ["================", "Glenlo datasheet", "================", ""]
    lines += paragraph(INTRODUCTION)

    lines += heading("Ports")
    lines += list_table(["Port", "Direction", "Level", "Function"], [list(port) for port in PORTS], [25, 10, 30, 35])
    lines += paragraph("The gain-search logic (``glenlo_sar``) is part of the IP and drives the codes and enables.")
    lines += list_table(["Logic port", "Direction", "Level", "Function"], [list(port) for port in LOGIC_PORTS],
                        [25, 10, 30, 35])

    lines += heading("Operating conditions")
    lines += paragraph(
        "The amplifiers, the bias and the detector run from 1.5 V (1.4 to 1.6 V), and the comparator and "
        "the logic from 1.2 V (1.08 to 1.32 V). The temperature range is -40 to 105 C, and the LO "
        "input is -5 to -1 dBm from 29.15 to 34.40 GHz. Every row is judged at the corners below, unless "
        "its table entry says otherwise.")
    corner_rows = []
    for entry in corner_entries:
        passives = entry.get("res", "typical")
        corner_rows.append([entry["name"], entry["process"], passives, entry.get("hbt", "typical"),
                            f"{entry['vdd']} V", f"{entry['params']['vdig']} V", f"{entry['temp']} C"])
    lines += list_table(["Corner", "MOS", "res and cap", "HBT", "vcc", "vdig", "Temperature"], corner_rows,
                        [12, 8, 12, 8, 8, 8, 12])

    lines += heading("Results")
    lines += paragraph(
        f"Every figure in this datasheet comes from one run ({run_name}), whose verdict was "
        f"SIGNOFF {verdict}. Limits are the specification's, and the margin is the distance to the "
        "nearer limit at the worst value (negative when the limit is missed).")
    lines += paragraph(
        "The source of a row follows from its testbench's run folder. A testbench whose ``cells.spice`` "
        f"holds the line ``{EXTRACTED_LINE.format(cell='glenlo_core')}`` simulated the core as extracted "
        "from its layout (capacitance only), and the same line for ``glenlo_detector`` or "
        "``glenlo_comparator`` marks the detector alone or the comparator. The row names the drawn blocks and those that the testbench held as schematics "
        "beside them (the coils are not drawn). The other transistor "
        "testbenches are marked schematic. The model testbench gives the model rows, and its transistor "
        "runs give threshold_trip and code6_margin, ``sar_bench`` runs the RTL around the model in ngspice through d_cosim, "
        "``sar_reset`` runs the RTL in Icarus, and the flow rows come from the OpenROAD flow. Note that "
        "signoff itself records every transistor row as schematic in its ``values.csv``.")

    stretch = [row for row in locked if row.get("stretch")]
    lines += heading("Rows of the specification", "-")
    details = flow_details(spec, values)
    if has_model_bench:
        details["calibration"] = calibration_cells(spec, corners, values.get("calibration", {}))
    lines += row_table([row for row in locked if not row.get("stretch")], corners, values, states, sources, pending,
                       details)
    lines += heading("Rows of the project", "-")
    lines += paragraph("These rows check that the loop acts in every whole-circuit run, and hold the detector, "
                       "the comparator and the logic to the numbers that the loop needs.")
    lines += row_table(own, corners, values, states, sources, pending, details)

    lines += heading("Stretch rows")
    lines += paragraph("Stretch rows are reported and gate nothing.")
    lines += row_table(stretch, corners, values, states, sources, pending, details)

    lines += heading("Not met")
    unmet = [row["name"] for row in locked + own
             if not row.get("stretch") and states[row["name"]][0] in ("open", "not met")]
    if unmet:
        lines += paragraph("These rows stand open in ``signoff/pending``, each with its reason.")
        for name in unmet:
            reason = pending.get(name) or states[name][1] or "no reason is recorded in signoff/pending"
            lines += [f"``{name}``", f"   {first_sentence(reason)}", ""]
    else:
        lines += paragraph("Every row is met.")
    missed = [row for row in stretch if states[row["name"]][0] == "not met"]
    if missed:
        lines += paragraph("These stretch rows are missed, which gates nothing:")
        for row in missed:
            lines += [f"``{row['name']}``", f"   {row['about']}, {limit_text(row)}: worst margin "
                      f"{worst_margin(row, values.get(row['name'], {}))}.", ""]
    if parts:
        lines += paragraph("These parts are not built yet:")
        for key, reason in parts.items():
            lines += [f"``{key}``", f"   {reason}", ""]

    lines += heading("Stability")
    lowest = {corner: mu_lowest(spec, corner) for corner in corners}
    lines += paragraph(
        "Rollett K and mu are taken from 1 to 100 GHz over both paths, every code and the differential-mode and "
        f"common-mode two-ports (rows rollett_k and mu, stability testbench, {sources['stability']}). The table "
        "gives where mu is lowest at each corner, as the testbench's log names it, and the terms of that "
        "two-port there (port 1 the LO input, port 2 the output of the path that is on).")
    lines += list_table(
        ["Corner", "mu", "Path on", "Code", "Mode", "GHz", "``|S11|``", "``|S22|``", "``|S12 S21|``"],
        [[corner, number(found["mu"], 5), found["path"], found["code"], found["mode"], f"{found['ghz']:.3f}",
          f"{found['s11']:.4f}", f"{found['s22']:.4f}", f"{found['loop']:.2g}"] for corner, found in lowest.items()],
        [12, 10, 8, 7, 12, 10, 10, 10, 11])

    # mu of a two-port with no reverse transmission is 1/|S11| or 1/|S22|, whichever is lower
    reflecting = {"input" if found["s11"] > found["s22"] else "output" for found in lowest.values()}
    unilateral = all(abs(found["mu"] * max(found["s11"], found["s22"]) - 1) < 0.01 for found in lowest.values())
    if unilateral:
        largest = max(max(found["s11"], found["s22"]) for found in lowest.values())
        nearest = min(found["mu"] for found in lowest.values())
        lines += paragraph(
            "The cascode passes almost nothing backwards, and with S12 near zero mu reduces to ``1/|S11|`` or "
            "``1/|S22|``, whichever port reflects more, so it approaches 1 from above wherever that port is nearly "
            f"lossless. At the points above that is the {' or the '.join(sorted(reflecting))}, whose reflection "
            f"reaches {largest:.4f}, so mu comes within {nearest - 1:.2g} of 1.")
    else:
        lines += paragraph(
            "At some of these points mu differs from ``1/|S11|`` and ``1/|S22|`` by more than 1 %, so the reverse "
            "transmission takes part in setting it.")

    lines += heading("Cascode and off path")
    harmonics = []
    for corner, entry in zip(corners, corner_entries):
        log = need(spec / "headroom" / corner / "run.log", f"headroom log at {corner} on its own rail").read_text()
        (second,) = both_paths(log, f"headroom log at {corner}", {
            "the second harmonic": r"^path \d: second harmonic at the pins (\S+) dBc common mode, (\S+) dBc differential$"})
        common = max(float(cm) for cm, _ in second)
        differential = max(float(dm) for _, dm in second)
        harmonics.append([corner, f"{entry['vdd']} V", f"{common:.1f}", f"{differential:.1f}"])
    lines += paragraph(
        "With code 7 and a -1 dBm input, row upper_vce_max gives the highest instantaneous Vce of the upper "
        f"devices of both amplifiers, each corner on its own rail (headroom testbench, {sources['headroom']}), "
        f"against the kit's vce_max of {VCE_MAX_V} V for npn13G2. The collector swings above the rail, so the "
        "highest rail is the worst case.")
    lines += paragraph(
        "In the same runs the amplifier that is off keeps its collectors at the rail, its lower bases low and "
        "its upper bases at about half the rail, while the LO reaches its upper emitters through its lower "
        "pair. Row upper_vce_off_max gives its upper devices' highest Vce.")
    while_off, turning_on, at_turn_on, node, warnings = [], [], [], [], []
    for corner in corners:
        # one run for each amplifier switched off (the rows' at = {first = [0, 1]})
        runs = [spec / "switch_off" / f"{corner}_first_{first}" for first in (0, 1)]
        log = "".join(need(run / "run.log", f"switching log at {corner}").read_text() for run in runs)
        whole, parts, settled = both_paths(log, f"switching logs at {corner}", {
            "the upper Vce": r"^upper_vce_max_v = (\S+)$",
            "the switched-off amplifier's": r"^path \d: the amplifier switched off, upper Vce at most (\S+) V while off "
                                            r"and (\S+) V while it turns on again$",
            "its cascode node": r"^path \d: 2 ns before it is switched on again, upper Vce \S+ V, cascode node (\S+) V, "})
        same_values([max(float(value) for value in whole)],
                    [max(values.get("upper_vce_switch_off", {}).get(corner, [math.nan]))], f"switching logs at {corner}")
        while_off.append(number(max(float(off) for off, _ in parts)))
        turning_on.append(number(max(float(on) for _, on in parts)))
        at_turn_on.append(turning_on[-1] == number(max(float(value) for value in whole)))
        low, high = sorted(float(value) for value in settled)
        node.append(f"{number(low)} to {number(high)} V" if number(low) != number(high) else f"{number(low)} V")
        warnings.append(sum(read_log_value(run / "post.log", "soa_warnings") for run in runs))
    flagged = ("flags nothing" if not any(warnings) else
               f"gives {', '.join(f'{count:g}' for count in warnings)} warnings at {', '.join(corners)}")
    if all(at_turn_on):
        phases = (f"At every corner that highest Vce comes while the amplifier switched off turns on again. While "
                  f"it is off, it reaches {', '.join(while_off)} V")
    else:
        phases = (f"The amplifier switched off reaches {', '.join(while_off)} V while it is off and "
                  f"{', '.join(turning_on)} V while it turns on again")
    lines += paragraph(
        "A switch-off reaches a state that runs from the operating point do not: the lower pair of the "
        "amplifier switched off keeps conducting while its bases discharge, and the LO at its bases drives it "
        "after that, so its upper devices must carry that current with their emitters clear of ground. The "
        "switching testbench switches each amplifier off and, 66 ns later, on again through its enable, the "
        "other amplifier switching on and off on the same edges, with code 7 on both paths and a -1 dBm "
        "input. Row upper_vce_switch_off gives the highest instantaneous Vce of every upper device over those "
        f"runs ({sources['switch_off']}). {phases} at {', '.join(corners)}, and its cascode node sits at "
        f"{', '.join(node)} 2 ns before it is switched on again. Over these runs ngspice's SOA check {flagged} "
        "(row device_rating_warnings_switch).")
    lines += paragraph(
        "The table gives the second harmonic at the output pins in the same runs, against the fundamental at "
        "a pin, for the worse path. The common-mode part is the same at both pins of a port, and a "
        "differential mixer input rejects it.")
    lines += list_table(["Corner", "Rail", "Common mode (dBc)", "Differential (dBc)"], harmonics, [10, 6, 19, 20])
    lines += paragraph(
        "A path that is off has its bias DAC powered down by its enable, which holds its lower bases low and "
        "its cascode bases at about half the rail through a divider. Row current_off gives the off path's "
        f"current with the other path on at code 7 and a -2 dBm input (pout testbench, {sources['pout']}).")

    lines += heading("Plots")
    if arguments.no_model:
        for name in MODEL_PLOTS:
            (DOC / name).unlink(missing_ok=True)
        why = "the run has no model testbench" if not has_model_bench else "it was made without the model's curves"
        lines += paragraph("This datasheet leaves out the model's plots (output against input, and output after "
                           f"the gain search), because {why}.")
    for name, caption in plots:
        lines += figure_lines(name, caption)

    (DOC / "datasheet.rst").write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote doc/datasheet.rst and {len(plots) - 1} plots under doc/ from {run}")


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, rf.RfDataError, flow_figures.FlowError) as error:
        sys.exit(f"datasheet: {error}")
