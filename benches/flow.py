#!/usr/bin/env python3
# ==============================================================================
# flow.py                  Flow bench: routed logic timing and checks
# ==============================================================================

import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kazel import bench, flow_reports  # noqa: E402

SCRIPT       = ROOT / "flow" / "flow.sh"
WORK         = ROOT / "build" / "flow"
LOG          = WORK / "flow.log"
CORNERS      = ("slow", "fast")
BYTE_CLOCK   = "clkb"
WORD_CLOCK   = "clkw"
TIME_LIMIT_S = 25 * 60


class FlowBenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Flow run
# ------------------------------------------------------------------------------

def failed_step(log):
    """ORFS step that make reports as failed, with the log's last lines."""
    text = log.read_text(errors="replace") if log.is_file() else ""
    steps = re.findall(r"\*\*\* \[[^\]]*?\b(do-[\w.]+)\] Error", text)
    tail = "\n".join(text.splitlines()[-15:])
    return (steps[0][3:] if steps else "unknown step"), tail


def run_flow():
    """Runs the flow script from a clean folder; wall and CPU seconds."""
    cpu = bench.cpu_seconds()
    wall = time.monotonic()
    # below the lane transient, which is the longest path of a whole sign-off
    process = subprocess.Popen(["nice", "-n", "5", str(SCRIPT)], cwd=ROOT, stdout=subprocess.DEVNULL,
                               stderr=subprocess.DEVNULL, start_new_session=True)
    try:
        code = process.wait(timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()
        raise FlowBenchError(f"flow passed its time limit of {TIME_LIMIT_S} s; see {LOG}") from None
    if code != 0:
        step, tail = failed_step(LOG)
        raise FlowBenchError(f"flow failed at {step} (exit {code}); see {LOG}\n{tail}")
    return time.monotonic() - wall, bench.cpu_seconds() - cpu


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def figures(work):
    folders = flow_reports.Folders.under(work)
    corners = flow_reports.read(folders.reports / "6_corners.rpt")
    slacks = flow_reports.corner_slacks(corners)
    setup, hold = flow_reports.worst_slacks(slacks, CORNERS)
    periods = flow_reports.clock_periods(corners)
    route = flow_reports.read(folders.logs / "5_2_route.log")
    sdc = flow_reports.read(folders.results / "6_final.sdc")
    metrics = flow_reports.final_metrics(flow_reports.read(folders.logs / "6_report.json"))
    return {
        "slacks": slacks,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": flow_reports.route_violations(route),
        "derate_pct": flow_reports.derate_pct(sdc),
        "word_clock_mhz": flow_reports.frequency_mhz(periods, WORD_CLOCK),
        "byte_clock_mhz": flow_reports.frequency_mhz(periods, BYTE_CLOCK),
        **metrics,
    }


def print_clocks(found):
    # Six digits, because four would print 156.25 MHz as 156.2
    bench.figure("word_clock_mhz", found["word_clock_mhz"], digits=6)
    bench.figure("byte_clock_mhz", found["byte_clock_mhz"], digits=6)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    print("# flow bench: kazel_logic through stock ORFS on ihp-sg13g2 (flow/flow.sh), timed")
    print("# after extraction at the slow and fast Liberty corners with the SDC's derates")
    wall, cpu = run_flow()
    print(f"# flow: {cpu:.0f} CPU s, {wall:.0f} s wall")

    found = figures(WORK)
    for corner in CORNERS:
        slack = found["slacks"][corner]
        print(f"# {corner:<5} setup {slack['setup']:8.4f} ns   hold {slack['hold']:8.4f} ns")
    bench.figure("setup_slack_ns", found["setup_slack_ns"])
    bench.figure("hold_slack_ns", found["hold_slack_ns"])
    for corner in CORNERS:
        bench.figure(f"setup_slack_{corner}_ns", found["slacks"][corner]["setup"])
        bench.figure(f"hold_slack_{corner}_ns", found["slacks"][corner]["hold"])
    bench.figure("route_violations", found["route_violations"])
    bench.figure("derate_pct", found["derate_pct"])
    print_clocks(found)
    bench.figure("die_area_um2", float(found["die_area_um2"]), digits=6)
    bench.figure("cell_area_um2", float(found["cell_area_um2"]), digits=6)
    bench.figure("cells", int(found["cells"]))
    bench.figure("flow_wall_s", float(wall), digits=5)
    bench.figure("flow_cpu_s", float(cpu), digits=5)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # a bench that cannot run fails
        print(f"flow: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
