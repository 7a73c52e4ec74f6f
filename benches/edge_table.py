#!/usr/bin/env python3
# ==============================================================================
# edge_table.py            Edges of every code and tap at a corner
# ==============================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kazel import bench, model, spice  # noqa: E402
from logic import corner_run  # noqa: E402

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
