#!/usr/bin/env python3
# ==============================================================================
# logic.py                 Logic bench: cocotb cases and the reset test
# ==============================================================================

import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kazel import bench, calibration, spice  # noqa: E402
from kazel.rate import RATE_2G0, RATE_2G5  # noqa: E402

CASES   = ROOT / "tests" / "logic" / "logic_cases.py"
RESET   = ROOT / "tests" / "logic" / "reset_bench.sv"
CELLS   = ("clkbuf", "ctlreg", "retimer", "serializer", "segment", "calref", "comparator", "pad")
CORNERS = ("typical", "slow", "fast")
RAMP    = "typical"


class LogicBenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Plants
# ------------------------------------------------------------------------------

def corner_run(name, folder):
    """Run context of one locked corner for the replica runs, schematics of every cell."""
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corners()[name]
    header = folder / "header.sp"
    header.write_text(spice.header(name))
    netlist = folder / "cells.sp"
    netlist.write_text("".join(f".include {ROOT / 'circuits' / cell}.sp\n" for cell in CELLS))
    return bench.Run(header=header, netlist=netlist, folder=folder, corner=name,
                     vdd=float(corner["vdd"]), temp=float(corner["temp"]))


def plants(folder):
    """Replica plants: five temperatures at the ramp's corner, the corner's own elsewhere."""
    from kazel import replica
    corners = {}
    for name in CORNERS:
        run = corner_run(name, folder / name)
        temps = replica.TEMPS if name == RAMP else (run.temp,)
        plant = replica.characterise(run, run.part("plant"), temps=temps)
        path = run.folder / "plant.json"
        plant.save(path)
        corners[name] = {"plant": str(path), "temp": run.temp, "vdd": run.vdd}
    return corners


# ------------------------------------------------------------------------------
# cocotb cases
# ------------------------------------------------------------------------------

def declared_cases():
    return re.findall(r"^@cocotb\.test\(\)\s*\nasync def (\w+)", CASES.read_text(), re.M)


def results(path, names):
    """Per case: passed or the reason it failed. A declared case with no result failed."""
    outcome = {name: "no result" for name in names}
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise LogicBenchError(f"unreadable cocotb results {path}: {error}") from error
    for case in tree.iter("testcase"):
        name = case.get("name")
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        outcome[name] = "skipped" if skipped else ("failed" if failed else "passed")
    return outcome


def cocotb_cases(folder, corners):
    settings = folder / "cases.json"
    settings.write_text(json.dumps({"corners": corners, "ramp_corner": RAMP}))
    notes = Path(f"{settings}.notes")
    if notes.exists():
        notes.unlink()
    sim = folder / "sim"
    runner = calibration.build(sim)
    path = calibration.cocotb_run(runner, sim, "logic_cases", env={"KAZEL_LOGIC_CASES": str(settings)},
                                  paths=[CASES.parent])
    for line in (notes.read_text().splitlines() if notes.exists() else []):
        print(f"# {line}")
    return results(path, declared_cases())


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def reset_test(folder):
    """Icarus run of the reset testbench; unknown output bits after reset."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    sources = [str(ROOT / "rtl" / f"{name}.sv") for name in calibration.SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_bench", str(RESET), *sources],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                          timeout=300)
    (folder / "reset.log").write_text(done.stdout + done.stderr)
    found = re.search(r"^reset_unknowns = (\d+)$", done.stdout, re.M)
    if done.returncode != 0 or not found or "reset test done" not in done.stdout:
        raise LogicBenchError(f"reset test did not finish; see {folder / 'reset.log'}")
    return int(found.group(1))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    watch = bench.Stopwatch()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    print("# logic bench: RTL in Icarus 13 through cocotb, beside the bit-by-bit Python model,")
    print("# on replica plants from DC runs at the typical, slow and fast corners (schematic,")
    print("# five temperatures at typical for the ramp, the corner's own at slow and fast)")
    print("# and on made-up plants for the end codes, faults and dither. Comparator strobe and")
    print("# decision limit run at their hardware values (word clock / 8, 64 decisions); the")
    print(f"# temperature ramp is compressed into {calibration.RAMP_WORDS} words at a search interval")
    print(f"# of {calibration.RAMP_INTERVAL} words, and the hot end is held {calibration.RAMP_SETTLE} words.")
    print(f"# Cases run on the {RATE_2G0.label()} word clock ({1e9 * RATE_2G0.word_period:.1f} ns) and the typical bring-up")
    print(f"# and the ramp again on the {RATE_2G5.label()} one ({1e9 * RATE_2G5.word_period:.1f} ns), with every limit")
    print("# counted in words. Register reads expect the data one word after the address.")

    corners = plants(folder / "plants")
    watch.lap("replica plants")

    outcome = cocotb_cases(folder, corners)
    watch.lap("cocotb cases")
    unknowns = reset_test(folder / "reset")
    outcome["reset"] = "passed" if unknowns == 0 else "failed"
    watch.lap("reset test")

    for name, verdict in outcome.items():
        print(f"# {name:<24} {verdict}")
    failures = sum(verdict != "passed" for verdict in outcome.values())
    bench.figure("failures", failures)
    bench.figure("tests", len(outcome))
    bench.figure("reset_unknowns", unknowns)
    print(f"# total CPU time {bench.cpu_seconds():.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # a bench that cannot run fails
        print(f"logic: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
