#!/usr/bin/env python3
"""Datasheet plots from a finished sign-off run (make plots).

Reads the S-parameter files and the gain_code logs that `signoff run
signoff/glenlo.toml` leaves in build/signoff/glenlo/spec (or in another run's
spec folder given as the argument), and writes doc/sparams_tt.png and
doc/gain_code.png.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from glenlo import rf  # noqa: E402

RUN = ROOT / "build" / "signoff" / "glenlo" / "spec"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
PAIR = {"tx": 1, "rx": 2}


def sparams_plot(folder=RUN, corner="tt"):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for state in ("tx", "rx"):
        net = rf.read_touchstone(folder / "sparams" / corner / f"sp_{state}.s6p", ports=6)
        mixed = rf.mixed_mode(net)
        ghz = net.frequency.f / 1e9
        other = "rx" if state == "tx" else "tx"
        on = rf.db(rf.transmission(mixed, PAIR[state], "differential", "differential"))
        off = rf.db(rf.transmission(mixed, PAIR[other], "differential", "differential"))
        s11 = rf.db(mixed.s[:, 0, 0])
        top.plot(ghz, on, label=f"{state.upper()} on, S21")
        top.plot(ghz, off, "--", label=f"{other.upper()} off, S21")
        bottom.plot(ghz, s11, label=f"S11, {state.upper()} on")
    top.axhline(9, color="grey", lw=0.8)
    bottom.axhline(-6, color="grey", lw=0.8)
    top.set_ylabel("dB (100 ohm differential)")
    bottom.set_ylabel("dB")
    bottom.set_xlabel("GHz")
    top.legend(fontsize=8)
    bottom.legend(fontsize=8)
    top.set_title(f"Glenlo, extracted core, maximum code, {corner}")
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / f"sparams_{corner}.png", dpi=80)


def gain_plot(folder=RUN):
    fig, axis = plt.subplots(figsize=(6, 3.5))
    pattern = re.compile(r"^path (\d) code (\d) s21_db = (\S+)$", re.MULTILINE)
    for corner in CORNERS:
        log = (folder / "gain_code" / corner / "run.log").read_text()
        rows = [(int(p), int(c), float(v)) for p, c, v in pattern.findall(log)]
        if len(rows) != 16:
            raise SystemExit(f"gain_code {corner}: expected 16 values, found {len(rows)}")
        codes = [c for p, c, v in rows if p == 0]
        axis.plot(codes, [v for p, c, v in rows if p == 0], marker="o", label=f"{corner} TX")
    axis.set_xlabel("code")
    axis.set_ylabel("S21 at 32 GHz, dB")
    axis.set_title("Glenlo, extracted core, gain over the code")
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "gain_code.png", dpi=80)


if __name__ == "__main__":
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else RUN
    sparams_plot(run)
    gain_plot(run)
