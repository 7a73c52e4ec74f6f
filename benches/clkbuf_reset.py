#!/usr/bin/env python3
# ==============================================================================
# clkbuf_reset.py          Clocking testbenches at one corner
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kazel import spice  # noqa: E402

DECKS = ("clkbuf_reset", "ctlreg_skew")
CELLS = ("clkbuf", "ctlreg")


def corner_file(corner, folder):
    root = os.environ["PDK_ROOT"]
    lines = [spice.header(corner), f".include {root}/{spice.STDCELL}"]
    lines += [f".include {ROOT / 'circuits' / (cell + '.sp')}" for cell in CELLS]
    path = Path(folder) / "corner.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(corner, folder, deck="clkbuf_reset"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner_file(corner, folder)
    text = spice.run(ROOT / "benches" / f"{deck}.sp", folder, minutes=10)
    return spice.values(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--deck", choices=DECKS, action="append")
    arguments = parser.parse_args()
    folder = arguments.folder or ROOT / "build" / "clocking" / arguments.corner
    for deck in arguments.deck or DECKS:
        for name, value in run(arguments.corner, folder, deck).items():
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
