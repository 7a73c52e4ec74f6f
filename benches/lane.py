#!/usr/bin/env python3
# ==============================================================================
# lane.py                  Transistor lane at given codes and tap
# ==============================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kazel import bench, lane, spice  # noqa: E402
from kazel import measure as signals  # noqa: E402


def arguments():
    parser = argparse.ArgumentParser(description="PRBS7 through the whole lane at fixed codes and tap; "
                                     "the sign-off's lane bench is 'benches/transmitter.py lane'")
    parser.add_argument("--corner", help="run outside sign-off at this corner")
    parser.add_argument("--out", default=str(ROOT / "build" / "lane"), help="run folder outside sign-off")
    parser.add_argument("--codes", type=int, nargs=2, default=(7, 7), metavar=("PULL_UP", "PULL_DOWN"))
    parser.add_argument("--tap", type=int, default=2)
    parser.add_argument("--step", type=float, default=lane.STEP, help="largest time step in seconds")
    parser.add_argument("--eye", help="write the far-end eye to this PNG")
    return parser.parse_args()


def context(options):
    """Run context from sign-off, or a header of the project's own for --corner."""
    if not options.corner:
        return bench.from_environment()
    folder = Path(options.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(spice.header(options.corner))
    text = header.read_text()
    return bench.Run(header=header, netlist=lane.cell_netlist(folder), folder=folder, corner=options.corner,
                     vdd=lane.supply(header),
                     temp=bench.header_value(text, r"^\s*\.temp\s+([-+0-9.eE]+)", "temperature"))


def main():
    options = arguments()
    try:
        run = context(options)
        controls = lane.Controls.from_codes(*options.codes, options.tap)
        result = lane.transient(run, controls, step=options.step)
        if options.eye:
            lane.plot(options.eye, result["waves"], result, f"KAZEL lane, far end, {run.corner}, transistors")
    except (bench.BenchError, spice.SimulationError, signals.MeasurementError, FileNotFoundError,
            ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
