#!/usr/bin/env python3
# ==============================================================================
# transmitter.py           Driver, model, lane and edges benches at one corner
# ==============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kazel import bench  # noqa: E402
from kazel.rate import RATE_2G0, RATE_2G5  # noqa: E402

STAGES = ("driver", "model", "lane", "lane_2g5", "edges", "supply")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in STAGES:
        print(f"usage: transmitter.py {'|'.join(STAGES)}", file=sys.stderr)
        return 2
    stage = sys.argv[1]
    if stage.startswith("lane"):
        # the longest path of a whole sign-off: every run of it at the lane's priority
        from kazel import spice
        spice.NICENESS = 0
    run = bench.from_environment(RATE_2G5 if stage == "lane_2g5" else RATE_2G0)
    watch = bench.Stopwatch()
    print(f"# {stage} bench at corner {run.corner}, vdd {run.vdd:g} V, {run.temp:g} C, {run.rate.label()}")
    print(f"# {bench.check_segment(run)}")
    measure(stage, run, watch)
    bench.check_decks(run)
    return 0


def measure(stage, run, watch):
    # each bench finds its own codes from its own runs
    from kazel import calibration, replica
    found = calibration.calibrate(run, replica.TEMPS if stage == "model" else None)
    found.report()
    watch.lap("calibration")

    if stage == "driver":
        # Away from the corner's own supply and temperature, and with mismatch,
        # only the impedance rows read this bench, so the return loss and the
        # de-emphasis states are left out there.
        from kazel import driver, spice
        driver.measure(run, found, bench.at_corner(run, spice.corners()))
        driver.trim_linearity(found.plant, run.temp)
        watch.lap("driver")
        return

    if stage == "edges":
        from kazel import edges
        edges.measure(run, found)
        watch.lap("edge table")
        return

    if stage == "supply":
        from kazel import supply
        supply.measure_run(run, found)
        watch.lap("supply step")
        return

    from kazel import model
    trained = model.build(run, found, sensitivity=stage.startswith("lane"))
    trained.report(figures=stage == "model")
    watch.lap("model")
    if stage == "model":
        bench.figure("ramp_impedance_error_pct", calibration.ramp(run, found))
        from views import ibis
        ibis.column(run, found, trained)
        watch.lap("IBIS column")
        return

    from kazel import lane
    result = lane.measure(run, found, trained)
    lane.statistical(run, trained, result)
    watch.lap("lane")

    # The kit's edges are the 2.0 Gb/s ones; at 2.5 Gb/s its AMI model
    # equalises the bench's own edges at that rate.
    from kazel import ami
    table = model.EdgeTable.load(run.part("model") / "edges.json",
                                 codes=sorted({trained.pull_up, trained.pull_down}), ui=run.rate.ui)
    bench.figure("ami_eye_ratio", ami.eye_ratio(trained, table, result))
    watch.lap("AMI comparison")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # any failed step voids the run
        print(f"transmitter: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
