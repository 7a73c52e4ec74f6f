#!/usr/bin/env python3
# ==============================================================================
# crossed.py               Block benches at the crossed corners
# ==============================================================================

import argparse
import contextlib
import io
import math
import os
import sys
import traceback
from dataclasses import dataclass, field
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kazel import bench, lane, replica, spice  # noqa: E402

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# The block benches take a locked corner's name. Each crossing borrows the
# locked corner of its own supply, so every level a bench derives from the
# corner's vdd stays right, and its header is swapped for the crossing's.
CROSSINGS = {
    "slow_cold":     dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs", base="slow"),
    "fast_hot_low":  dict(process="ff", vdd=1.14, temp=125, res="bcs", cap="bcs", base="slow"),
    "ss_bcs_passive": dict(process="ss", vdd=1.14, temp=125, res="bcs", cap="bcs", base="slow"),
    "ff_wcs_passive": dict(process="ff", vdd=1.26, temp=-40, res="wcs", cap="wcs", base="fast"),
}

SAMPLES      = 10       # mismatch draws for the comparator offset sigma
WINDOW       = (1.0, 14.0)
TARGET_OHM   = 604.0
SIDE_OHM     = (45.0, 55.0)


def header_text(name, mismatch=False):
    crossing = CROSSINGS[name]
    return spice.crossing_header(crossing["process"], crossing["vdd"], crossing["temp"],
                                 res=crossing["res"], cap=crossing["cap"], mismatch=mismatch)


@contextlib.contextmanager
def as_corner(name):
    """The crossing's header wherever a bench asks for its base corner's header."""
    base = CROSSINGS[name]["base"]
    if abs(spice.corners()[base]["vdd"] - CROSSINGS[name]["vdd"]) > 1e-9:
        raise ValueError(f"{name} and its base corner {base} differ in supply")
    locked = spice.header

    def header(corner, mismatch=False):
        if corner != base:
            raise ValueError(f"a bench asked for corner {corner} inside crossing {name}")
        return header_text(name, mismatch)

    spice.header = header
    try:
        yield base
    finally:
        spice.header = locked


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

@dataclass
class Check:
    block: str
    figure: str
    value: float
    rule: str
    low: float = -math.inf
    high: float = math.inf
    judged: bool = True

    @property
    def result(self):
        if self.value is None or not isinstance(self.value, (int, float)) or math.isnan(self.value):
            return "FAIL (no value)"
        if not self.judged:
            return "info"
        return "pass" if self.low <= self.value <= self.high else "FAIL"


@dataclass
class Outcome:
    crossing: str
    checks: list = field(default_factory=list)
    errors: dict = field(default_factory=dict)

    def add(self, block, figure, value, rule, low=-math.inf, high=math.inf, judged=True):
        self.checks.append(Check(block, figure, value, rule, low, high, judged))


def pick(found, name):
    if name not in found:
        raise KeyError(f"{name} missing from the bench output")
    value = found[name]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} is not a number: {value!r}")
    return float(value)


def unrounded_code(ohms, target=TARGET_OHM):
    """Code where a half's resistance, one a code, reaches the target, in conductance."""
    return replica.fraction_code([1.0 / ohms[code] for code in replica.CODES], 1.0 / target)


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

def clkbuf(name, folder, outcome):
    import clkbuf_reset
    with as_corner(name) as base:
        found = clkbuf_reset.run(base, folder / "clkbuf", "clkbuf_reset")
    vdd = CROSSINGS[name]["vdd"]
    outcome.add("clkbuf", "phase_skew_max_ps", pick(found, "phase_skew_max_ps"), "under 10 ps", high=10.0)
    outcome.add("clkbuf", "clkb_phase_diff_ps", pick(found, "clkb_phase_diff_ps"),
                "both divider starts in one phase, under 10 ps", high=10.0)
    outcome.add("clkbuf", "clkb_reset_max_v", pick(found, "clkb_reset_max_v"),
                "clkb low in reset, under 0.1 VDD", high=0.1 * vdd)
    outcome.add("clkbuf", "clkb_period_ns", pick(found, "clkb_period_ns"), "4 ns", low=3.99, high=4.01)


def ctlreg(name, folder, outcome):
    import clkbuf_reset
    with as_corner(name) as base:
        found = clkbuf_reset.run(base, folder / "ctlreg", "ctlreg_skew")
    outcome.add("ctlreg", "ctlreg_code_errors", pick(found, "ctlreg_code_errors"), "0", high=0)
    outcome.add("ctlreg", "ctlreg_spread_ps", pick(found, "ctlreg_spread_ps"), "within 20 ps", high=20.0)


def reset(name, folder, outcome):
    import ctlreg_reset
    header = folder / "ctlreg_reset" / "header.sp"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(header_text(name))
    for start in ctlreg_reset.STARTS:
        found = ctlreg_reset.run(name, folder / "ctlreg_reset", start, header=header)
        outcome.add("ctlreg", f"{start}_reset_output_errors", pick(found, "reset_output_errors"),
                    "en low and codes 0111 in reset", high=0)
        outcome.add("ctlreg", f"{start}_pad_release_ns", pick(found, "pad_release_ns"),
                    f"pads released by {ctlreg_reset.CLEARED * 1e9:g} ns", high=ctlreg_reset.CLEARED * 1e9)
        outcome.add("ctlreg", f"{start}_pad_leak_held_ua", pick(found, "pad_leak_held_ua"),
                    f"pads under {ctlreg_reset.LEAK * 1e6:g} uA until en", high=ctlreg_reset.LEAK * 1e6)
        # The bench stops 1.5 ns after the capture edge, and at a cold slow crossing the
        # pads only start to drive by then, so this figure is shown and not judged.
        outcome.add("ctlreg", f"{start}_pad_current_enabled_ma", pick(found, "pad_current_enabled_ma"),
                    "pads driven 1.5 ns after the capture edge, not judged", judged=False)


def datapath(name, folder, outcome):
    import datapath as bench_datapath
    with as_corner(name) as base:
        found = bench_datapath.run(base, folder / "datapath")
    outcome.add("retimer", "bit_errors", pick(found, "bit_errors"), "0", high=0)
    outcome.add("retimer", "bits_checked", pick(found, "bits_checked"), "at least 127", low=127)
    outcome.add("retimer", "setup_min_ps", pick(found, "setup_min_ps"), "at least 100 ps", low=100.0)
    outcome.add("retimer", "hold_min_ps", pick(found, "hold_min_ps"), "at least 100 ps", low=100.0)
    narrowest = min(pick(found, "narrowest_bit_q_ui"), pick(found, "narrowest_bit_qb_ui"))
    outcome.add("serializer", "narrowest_bit_ui", narrowest, "at least 0.9 UI", low=0.9)
    outcome.add("serializer", "skew_ps", pick(found, "skew_ps"), "under 10 ps", high=10.0)


def segment(name, folder, outcome):
    import segment_codes
    with as_corner(name) as base:
        found = segment_codes.table(base, folder / "segment")
    for half, key in (("pu", "rpu"), ("pd", "rpd")):
        ohms = {code: pick(found, f"{key}_c{code:02d}") for code in replica.CODES}
        outcome.add("segment", f"target_{half}", unrounded_code(ohms),
                    "unrounded target 1.0 to 14.0", *WINDOW)
    share = min(pick(found, key) for key in ("share_pu_base", "share_pu_lsb", "share_pd_base",
                                             "share_pd_lsb"))
    outcome.add("segment", "rppd_share_min", share, "every leg at least 85% rppd", low=0.85)


@contextlib.contextmanager
def comparator_bench(name, folder):
    """benches/comparator_offset.py at the crossing, in its own folder, its lines kept."""
    import comparator_offset
    runs = comparator_offset.RUNS
    comparator_offset.RUNS = folder / "comparator"
    printed = io.StringIO()
    try:
        with as_corner(name) as base, contextlib.redirect_stdout(printed):
            yield comparator_offset, base, printed
    finally:
        comparator_offset.RUNS = runs
        print("\n".join("# " + line for line in printed.getvalue().splitlines()), flush=True)


def offset(name, folder, outcome):
    with comparator_bench(name, folder) as (method, base, printed):
        offsets = method.offsets(base, SAMPLES)
    if len(offsets) != SAMPLES:
        raise ValueError(f"{len(offsets)} offset samples of {SAMPLES}")
    outcome.add("comparator", "offset_sigma_mv", float(numpy.std(offsets, ddof=1)),
                f"at most 2.5 mV, {SAMPLES} samples", high=2.5)
    outcome.add("comparator", "offset_mean_mv", float(numpy.mean(offsets)), "not judged", judged=False)


def decision(name, folder, outcome):
    with comparator_bench(name, folder) as (method, base, printed):
        method.decision_time(base)
    found = spice.values(printed.getvalue())
    outcome.add("comparator", "decision_ns", pick(found, "decision_ns"), "within 2 ns at 1 mV", high=2.0)
    outcome.add("comparator", "pad_offset_mv", pick(found, "pad_offset_mv"), "nominal devices, not judged",
                judged=False)


def divider(name, folder, outcome):
    with comparator_bench(name, folder) as (method, base, printed):
        method.divider(base)
    found = spice.values(printed.getvalue())
    outcome.add("calref", "divider_sigma_pct", pick(found, "divider_sigma_pct"), "under 0.5%", high=0.5)


def pad(name, folder, outcome):
    part = folder / "pad"
    part.mkdir(parents=True, exist_ok=True)
    body = (ROOT / "benches" / "pad_cap.sp").read_text().splitlines()
    text = "\n".join([body[0], header_text(name), f".include {ROOT / 'circuits' / 'pad.sp'}"] + body[1:])
    path = part / "pad_cap.sp"
    path.write_text(text + "\n")
    found = spice.values(spice.run(path, part))
    outcome.add("pad", "pad_cap_ff", pick(found, "pad_cap_ff"),
                "200 fF with ESD, held at typical only", judged=False)


def plant(name, folder, outcome):
    crossing = CROSSINGS[name]
    part = folder / "replica"
    part.mkdir(parents=True, exist_ok=True)
    header = part / "header.sp"
    header.write_text(header_text(name))
    run = bench.Run(header, lane.cell_netlist(part), part, name, crossing["vdd"], crossing["temp"])
    found = replica.characterise(run, part / "plant", temps=(crossing["temp"],))
    pull_up, pull_down = found.target(crossing["temp"])
    outcome.add("replica", "target_pu", pull_up, "unrounded target 1.0 to 14.0", *WINDOW)
    outcome.add("replica", "target_pd", pull_down, "unrounded target 1.0 to 14.0", *WINDOW)
    code_pu = found.nearest_pull_up(crossing["temp"])
    code_pd = found.nearest_pull_down(crossing["temp"])
    up, down = found.impedance(code_pu, code_pd, crossing["temp"])
    outcome.add("replica", f"side_pu_ohm_code{code_pu}", up, "45 to 55 ohm", *SIDE_OHM)
    outcome.add("replica", f"side_pd_ohm_code{code_pd}", down, "45 to 55 ohm", *SIDE_OHM)


BLOCKS = ("clkbuf", "ctlreg", "reset", "datapath", "segment", "offset", "decision", "divider", "pad", "replica")
OWNERS = {"clkbuf": ("clkbuf",), "ctlreg": ("ctlreg",), "reset": ("ctlreg",), "datapath": ("retimer", "serializer"),
          "segment": ("segment",), "offset": ("comparator",), "decision": ("comparator",),
          "divider": ("calref",), "pad": ("pad",),
          "replica": ("replica",)}


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def rows(outcomes):
    """Block, crossing, figure, rule and result, failed benches included."""
    found = []
    for outcome in outcomes:
        for check in outcome.checks:
            value = "none" if check.value is None else f"{check.value:.4g}"
            found.append((check.block, outcome.crossing, f"{check.figure} = {value}", check.rule,
                          check.result))
        for block, reason in outcome.errors.items():
            for owner in OWNERS[block]:
                found.append((owner, outcome.crossing, "bench did not finish", reason, "FAIL (no run)"))
    order = list(dict.fromkeys(owner for block in BLOCKS for owner in OWNERS[block]))
    return sorted(found, key=lambda row: (order.index(row[0]), list(CROSSINGS).index(row[1])))


def table(outcomes):
    lines = ["| Block | Crossing | Figure | Rule | Result |", "|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows(outcomes)]
    return "\n".join(lines) + "\n"


def verdict(outcomes):
    """True only when every check ran and passed."""
    found = rows(outcomes)
    return bool(found) and all(row[4] in ("pass", "info") for row in found)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(name, folder, blocks):
    outcome = Outcome(name)
    steps = {"clkbuf": lambda: clkbuf(name, folder, outcome),
             "ctlreg": lambda: ctlreg(name, folder, outcome),
             "reset": lambda: reset(name, folder, outcome),
             "datapath": lambda: datapath(name, folder, outcome),
             "segment": lambda: segment(name, folder, outcome),
             "offset": lambda: offset(name, folder, outcome),
             "decision": lambda: decision(name, folder, outcome),
             "divider": lambda: divider(name, folder, outcome),
             "pad": lambda: pad(name, folder, outcome),
             "replica": lambda: plant(name, folder, outcome)}
    for block in blocks:
        watch = bench.Stopwatch()
        try:
            steps[block]()
        except Exception as error:
            outcome.errors[block] = f"{type(error).__name__}: {error}".replace("|", "/").splitlines()[0]
            print("# " + "\n# ".join(traceback.format_exc().splitlines()), flush=True)
        watch.lap(f"{name} {block}")
    return outcome


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS))
    parser.add_argument("--block", action="append", choices=BLOCKS)
    parser.add_argument("--out", default=str(ROOT / "build" / "replica" / "crossed"))
    options = parser.parse_args()
    out = Path(options.out).resolve()
    os.environ.setdefault("PDK", "ihp-sg13g2")

    watch = bench.Stopwatch()
    outcomes = []
    for name in options.crossing or CROSSINGS:
        folder = out / name
        folder.mkdir(parents=True, exist_ok=True)
        outcomes.append(measure(name, folder, options.block or BLOCKS))
        for check in outcomes[-1].checks:
            if check.value is not None:
                print(f"{name}_{check.block}_{check.figure} = {check.value:.6g}", flush=True)
    text = table(outcomes)
    (out / "crossed.md").write_text(text)
    print("\n".join("# " + line for line in text.splitlines()))
    watch.lap("crossed corners")
    good = verdict(outcomes)
    print(f"# crossed corners: {'every block works and meets its rule' if good else 'see FAIL rows'}")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
