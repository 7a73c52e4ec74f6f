#!/usr/bin/env python3
# ==============================================================================
# edge_table.py            Edges of every code and tap at a corner
# ==============================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kazel import bench, model, spice  # noqa: E402

CELLS = ("clkbuf", "ctlreg", "retimer", "serializer", "segment", "calref", "comparator", "pad")


def corner_run(name, folder):
    """Run context of a locked corner on the cell schematics."""
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corners()[name]
    header = folder / "header.sp"
    header.write_text(spice.header(name))
    netlist = folder / "cells.sp"
    netlist.write_text("".join(f".include {ROOT / 'circuits' / cell}.sp\n" for cell in CELLS))
    return bench.Run(header=header, netlist=netlist, folder=folder, corner=name,
                     vdd=float(corner["vdd"]), temp=float(corner["temp"]))


def main():
    parser = argparse.ArgumentParser(description="edge table of every code and tap at one corner")
    parser.add_argument("--corner", default="typical", choices=sorted(spice.corners()))
    parser.add_argument("--out", default=str(ROOT / "build" / "edges"))
    options = parser.parse_args()
    run = corner_run(options.corner, Path(options.out).resolve() / options.corner)
    watch = bench.Stopwatch()
    table, cpu = model.characterise_corner(run)
    path = run.folder / "edges.json"
    table.save(path)
    print(f"# edge table of codes 0 to 15 at taps 0 to 4, {options.corner} corner, written to {path}")
    print(f"# ngspice CPU {cpu:.0f} s in {len(model.TAPS)} stepped runs")
    watch.lap("edge table")
    return 0


if __name__ == "__main__":
    sys.exit(main())
