#!/usr/bin/env python3
# ==============================================================================
# lane_taps.py             Lane transient at other taps
# ==============================================================================

# Reruns the transient of a finished lane bench folder at the taps given, on
# that run's header, cells and codes, so that the datasheet can set the energy
# and eye of each tap side by side, for example
#   python3 benches/lane_taps.py build/signoff/kazel/spec/lane/typical --taps 0 1

import argparse
import contextlib
import io
import multiprocessing
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kazel import bench, lane, rate  # noqa: E402

HEADLINE = re.compile(r"^# lane(?:_2g5)? bench at corner (\w+), vdd ([0-9.]+) V, (-?[0-9.]+) C, ([0-9.]+) Gb/s$", re.M)


def figure(text, name):
    found = re.findall(rf"^{name} = (-?[0-9.eE+]+)$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"the lane log holds {len(found)} values of {name}, not one")
    return float(found[0])


def source(folder):
    """Run of a finished lane bench folder: its header, cells, corner, rate and codes."""
    folder = Path(folder)
    log = (folder / "command.log").read_text()
    found = HEADLINE.findall(log)
    if len(found) != 1:
        raise ValueError(f"{folder / 'command.log'} names no single lane corner")
    corner, vdd, temp, gbps = found[0]
    rates = [known for known in rate.RATES.values() if f"{known.gbps:.1f}" == gbps]
    if len(rates) != 1:
        raise ValueError(f"{folder / 'command.log'} names no known rate ({gbps} Gb/s)")
    for name in ("header.spice", "cells.spice"):
        if not (folder / name).is_file():
            raise FileNotFoundError(f"lane input missing: {folder / name}")
    codes = (int(figure(log, "lane_pull_up_code")), int(figure(log, "lane_pull_down_code")))
    search = figure(log, "search_energy_pj_per_bit")
    return corner, float(vdd), float(temp), rates[0], codes, search


def one(folder, out, tap):
    corner, vdd, temp, line_rate, (pull_up, pull_down), search = source(folder)
    run = bench.Run(header=Path(folder) / "header.spice", netlist=Path(folder) / "cells.spice",
                    folder=Path(out) / f"{corner}_{line_rate.name}_k{tap}", corner=corner, vdd=vdd, temp=temp,
                    rate=line_rate)
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        result = lane.transient(run, lane.Controls.from_codes(pull_up, pull_down, tap))
        bench.figure("energy_pj_per_bit", result["energy_pj_per_bit"] + search)
    return text.getvalue()


def main():
    parser = argparse.ArgumentParser(description="lane transient of a lane bench folder at other taps")
    parser.add_argument("folders", nargs="+", help="lane bench folders, one a corner")
    parser.add_argument("--taps", nargs="+", type=int, required=True)
    parser.add_argument("--out", default=str(ROOT / "build" / "lane_taps"))
    parser.add_argument("--workers", type=int, default=1)
    options = parser.parse_args()
    jobs = [(folder, options.out, tap) for folder in options.folders for tap in options.taps]
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=max(1, min(options.workers, len(jobs))), mp_context=context) as pool:
        for (folder, _, tap), text in zip(jobs, pool.map(one, *zip(*jobs))):
            print(f"# {folder} at tap {tap}, search window composed from that run")
            print(text, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
