#!/usr/bin/env python3
"""Lowest K and mu over both paths, every code and both modes, from the deck's st_<path>_c<code>.s6p files."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from glenlo import rf


def figures(folder: Path) -> dict[str, rf.Extreme]:
    expected = rf.stability_files()
    missing = [name for _, name in expected if not (folder / name).is_file()]
    if missing:
        raise rf.RfDataError(f"{folder}: missing {', '.join(missing)}")
    networks = [(path, rf.read_touchstone(folder / name, ports=6)) for path, name in expected]
    return rf.stability_figures(networks)


if __name__ == "__main__":
    sys.exit(rf.run("stability_post", figures, sys.argv[1:]))
