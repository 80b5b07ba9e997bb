#!/usr/bin/env python3
"""Band figures of the switch from sp_tx.s6p and sp_rx.s6p written by the deck."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from glenlo import rf


def figures(folder: Path) -> dict[str, rf.Extreme]:
    states = {path: rf.read_touchstone(folder / f"sp_{path}.s6p", ports=6) for path in rf.PATHS}
    return rf.sparams_figures(states)


if __name__ == "__main__":
    sys.exit(rf.run("sparams_post", figures, sys.argv[1:]))
