#!/usr/bin/env python3
# ==============================================================================
# lane.py                  Transistor lane bench at one corner
# ==============================================================================

import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kazel import lane, measure, spice  # noqa: E402


def arguments():
    parser = argparse.ArgumentParser(description="PRBS7 through the whole lane at one corner")
    parser.add_argument("--corner", help="run outside sign-off at this corner")
    parser.add_argument("--out", default=str(ROOT / "build" / "lane"), help="run folder outside sign-off")
    parser.add_argument("--eye", help="write the far-end eye to this PNG")
    return parser.parse_args()


def inputs(options):
    """Header, cell netlist, run folder and corner name, from sign-off or the command line."""
    if options.corner:
        folder = Path(options.out).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.sp"
        header.write_text(spice.header(options.corner))
        return header, lane.cell_netlist(folder), folder, options.corner
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
               if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"lane: no --corner and no sign-off environment ({', '.join(missing)})")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"])


def main():
    options = arguments()
    header, netlist, folder, corner = inputs(options)
    try:
        vdd = lane.supply(header)
        waves = lane.simulate(header, netlist, folder)
        result = lane.figures(waves, vdd)
        if options.eye:
            lane.plot(options.eye, waves, result, f"KAZEL lane, far end, {corner}, transistors")
    except (spice.SimulationError, measure.MeasurementError, FileNotFoundError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    tap = "".join(str(bit) for bit in reversed(lane.POST_TAP))
    eye = result["eye"]
    print(f"# transistor lane at corner {corner}, vdd {vdd:.2f} V, cells from {netlist}")
    print(f"# post[3:0] = {tap}, two of twelve segments on the post-cursor")
    print(f"# pull-up and pull-down codes {lane.CODE_BEFORE} then {lane.CODE_AFTER} "
          f"from byte {lane.CODE_LAUNCH} (bit {8 * lane.CODE_LAUNCH})")
    print(f"# replicas at code {lane.REPLICA} with halves off, calsel held low, cmp_clk 15.625 MHz")
    print(f"# first clkb edge {result['origin'] * 1e9:.3f} ns, sampling "
          f"{eye.delay * 1e9:.3f} ns after launch")
    print(f"# energy over {result['energy_bits']} bits, ngspice CPU {used.ru_utime + used.ru_stime:.0f} s")
    print(f"prbs7_errors = {result['prbs7_errors']}")
    print(f"prbs7_bits = {result['prbs7_bits']}")
    print(f"eye_height_mv = {result['eye_height_mv']:.1f}")
    print(f"eye_width_ui = {result['eye_width_ui']:.4f}")
    print(f"energy_pj_per_bit = {result['energy_pj_per_bit']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
