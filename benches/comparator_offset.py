#!/usr/bin/env python3
# ==============================================================================
# comparator_offset.py     Comparator offset, decision time and divider
# ==============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kazel import spice  # noqa: E402

RUNS = Path("/tmp/kazel/calcomp")
CALREF = ROOT / "circuits" / "calref.sp"
COMPARATOR = ROOT / "circuits" / "comparator.sp"

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

PERIOD_NS   = 64.0     # strobe period, word clock / 8
EDGE_NS     = 0.1      # source edge ahead of the kit buffer
SPAN_MV     = 8.0      # ramp of vin - vref, each side of zero
CYCLES      = 40       # strobes along the ramp, 0.4 mV apart
SOURCE_OHM  = 302      # Rext in parallel with replica A at the calibration point
PAD_FF      = 200      # calibration pad


class ExtractionError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Offset extraction
# ------------------------------------------------------------------------------

def flip_point(difference, decision):
    """Input difference where decisions turn from low to high, fitted as one step."""
    difference = numpy.asarray(difference, dtype=float)
    decision = numpy.asarray(decision)
    if difference.ndim != 1 or difference.shape != decision.shape or difference.size < 2:
        raise ExtractionError("difference and decision must be equal-length sequences")
    if not numpy.all(numpy.isfinite(difference)):
        raise ExtractionError("difference holds a value that is not a number")
    if not numpy.all(numpy.isin(decision, (0, 1, False, True))):
        raise ExtractionError("decisions must be 0 or 1")
    decision = decision.astype(int)
    order = numpy.argsort(difference, kind="stable")
    difference = difference[order]
    decision = decision[order]
    if decision.min() == decision.max():
        raise ExtractionError("no flip: every decision is %d" % decision[0])

    # step position that disagrees with the fewest decisions
    ones_below = numpy.concatenate(([0], numpy.cumsum(decision)))
    zeros_above = numpy.concatenate((numpy.cumsum(1 - decision[::-1])[::-1], [0]))
    errors = ones_below + zeros_above
    best = numpy.flatnonzero(errors == errors.min())
    first, last = best[0], best[-1]
    if first == 0 or last == difference.size:
        raise ExtractionError("decisions fall the wrong way along the ramp")
    return 0.5 * (difference[first - 1] + difference[last])


def strobes(time, clock, threshold):
    """Rising crossings of the clock, interpolated."""
    above = clock > threshold
    index = numpy.flatnonzero(~above[:-1] & above[1:])
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def read_table(path, names):
    """Named columns of an ngspice wrdata file written with one time scale and vector names."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
        table = numpy.loadtxt(path, ndmin=2, skiprows=1)
    except (OSError, ValueError) as error:
        raise ExtractionError(f"unreadable waveform file {path}: {error}") from error
    missing = [name for name in names if name not in header]
    if missing or table.shape[1] != len(header) or table.shape[0] < 10:
        raise ExtractionError(f"waveform file {path} lacks {missing} or has shape {table.shape}")
    return {name: table[:, header.index(name)] for name in names}


def decisions(path, vdd, period):
    """Input difference at each strobe and the decision held before the next one."""
    wave = read_table(path, ["time", "v(cmp_clk)", "difference", "v(cmp_out)"])
    time = wave["time"]
    edges = strobes(time, wave["v(cmp_clk)"], vdd / 2)
    edges = edges[edges + period < time[-1]]
    if edges.size < 2:
        raise ExtractionError(f"fewer than two strobes in {path}")
    difference = numpy.interp(edges - 0.05e-9, time, wave["difference"])
    held = numpy.interp(edges + 0.9 * period, time, wave["v(cmp_out)"])
    if numpy.any((held > 0.2 * vdd) & (held < 0.8 * vdd)):
        raise ExtractionError(f"cmp_out between levels when sampled in {path}")
    return difference, (held > vdd / 2).astype(int), edges


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def corner_lines(corner, seed, mismatch):
    lines = spice.header(corner, mismatch=mismatch)
    if ".option seed=1\n" not in lines:
        raise RuntimeError("corner header no longer sets the seed")
    return lines.replace(".option seed=1\n", f".option seed={seed}\n")


def bench_deck(title, corner, seed, mismatch, pad_wave, stop_ns, waves, step_ns=0.4, select=0):
    vdd = spice.corners()[corner]["vdd"]
    stdcell = Path(os.environ["PDK_ROOT"], spice.STDCELL)
    half = PERIOD_NS / 2 - EDGE_NS
    return f"""* {title}
{corner_lines(corner, seed, mismatch)}
.include {stdcell}
.include {CALREF}
.include {COMPARATOR}
.option method=gear

* supplies
vsupply   vdd       0 {vdd}
vdivider  vdd_ref   0 {vdd}
vground   vss       0 0

* strobe through a kit buffer
vstrobe   strobe_in 0 pulse(0 {vdd} {PERIOD_NS / 2}n {EDGE_NS}n {EDGE_NS}n {half}n {PERIOD_NS}n)
xstrobe   cmp_clk strobe_in vdd vss sg13g2_buf_4

* select
vselect   select_in 0 {vdd * select}
xselect   sel select_in vdd vss sg13g2_buf_1

* calibration pad and replica B
vpad      pad_in    0 {pad_wave}
rpad      pad_in    calpad {SOURCE_OHM}
xpad      calpad    vss cparasitic c={PAD_FF}f
vmid      mid_in    0 {vdd / 2}
rmid      mid_in    calmid {SOURCE_OHM}

xcalref   calpad calmid sel vdd_ref vin vref vdd_ref vss calref
xcomp     vin vref cmp_clk vdd cmp_out vdd vss comparator

* synchroniser input as the load
xsync     sync_q sync_qb vss cmp_out vdd vdd vss sg13g2_dfrbp_1

.control
op
print v(vref) v(xcomp.tail)
tran {step_ns}n {stop_ns}n
let difference = v(vin) - v(vref)
let supply = -i(vsupply)
let divider = -i(vdivider)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata {waves} v(cmp_clk) difference v(cmp_out) supply divider v(vin) v(vref) v(calpad)
.endc
.end
"""


def divider_deck(corner, seed, count):
    vdd = spice.corners()[corner]["vdd"]
    lines = [f"* calref divider mismatch, corner {corner}", corner_lines(corner, seed, True),
             f".include {CALREF}", "", f"vsupply vdd 0 {vdd}", "vground vss 0 0",
             "vselect sel 0 0", f"vpad calpad 0 {vdd / 2}", f"vmid calmid 0 {vdd / 2}", ""]
    lines += [f"xcalref{k} calpad calmid sel vdd vin{k} vref{k} vdd vss calref" for k in range(count)]
    lines += ["", ".control", "op", "let supply = -i(vsupply)", "print supply"]
    lines += [f"print v(vref{k})" for k in range(count)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

SAMPLE = re.compile(r"^v\(vref\)\s*=\s*([-+0-9.eE]+)\s*$.*?^v\(xcomp\.tail\)\s*=\s*([-+0-9.eE]+)\s*$",
                    re.M | re.S)


def ramp_offset(corner, seed, mismatch, folder, span_mv=SPAN_MV, cycles=CYCLES):
    """Flip point of one sample, widening the ramp twice at most when it holds no flip."""
    vdd = spice.corners()[corner]["vdd"]
    for attempt in range(3):
        span = span_mv * 2 ** attempt * 1e-3
        stop = (cycles + 1) * PERIOD_NS
        wave = f"pwl(0 {vdd / 2 - span} {stop}n {vdd / 2 + span})"
        waves = folder / "waves.txt"
        deck = folder / "comparator_offset.sp"
        folder.mkdir(parents=True, exist_ok=True)
        title = f"comparator offset, corner {corner}, seed {seed}"
        deck.write_text(bench_deck(title, corner, seed, mismatch, wave, stop, waves))
        # A strobe that lands within microvolts of the offset regenerates so
        # slowly that ngspice's step control can stall on it, so the same ramp
        # is run once more at half the step.
        log = spice.run_past_stall(
            deck, folder, lambda: bench_deck(title, corner, seed, mismatch, wave, stop, waves, step_ns=0.2),
            f"# seed {seed} at {corner}: the time step stalled, ramp rerun at 0.2 ns")
        found = SAMPLE.search(log)
        if not found:
            raise ExtractionError(f"operating point missing from {folder}")
        difference, decision, _ = decisions(waves, vdd, PERIOD_NS * 1e-9)
        try:
            return flip_point(difference, decision), (float(found.group(1)), float(found.group(2)))
        except ExtractionError:
            if decision.min() != decision.max():
                raise
    raise ExtractionError(f"no flip within +-{4 * span_mv} mV for seed {seed} at {corner}")


def offsets(corner, samples, mismatch=True):
    folder = RUNS / f"offset_{corner}"
    results, points = [], []
    for seed in range(1, samples + 1):
        offset, point = ramp_offset(corner, seed, mismatch, folder / f"seed{seed}")
        results.append(offset * 1e3)
        points.append(point)
        print(f"offset_mv_seed{seed} = {offset * 1e3:.3f}", flush=True)
    if mismatch and samples > 1 and len(set(points)) < samples:
        raise ExtractionError("two seeds gave the same operating point, so mismatch was not drawn")
    results = numpy.array(results)
    print(f"offset_mean_mv = {results.mean():.3f}")
    if samples > 1:
        print(f"offset_sigma_mv = {results.std(ddof=1):.3f}")
    return results


def staircase(levels):
    """Pad levels, one a strobe period, each set while the strobe is low."""
    points = [f"0 {levels[0]}"]
    for k, level in enumerate(levels):
        points += [f"{k * PERIOD_NS + 0.1}n {level}", f"{(k + 1) * PERIOD_NS}n {level}"]
    return "pwl(" + " ".join(points) + ")"


def decide(corner, overdrives_mv, folder):
    """Decisions for a sequence of pad levels about VDD/2, nominal devices."""
    vdd = spice.corners()[corner]["vdd"]
    folder.mkdir(parents=True, exist_ok=True)
    waves = folder / "waves.txt"
    deck = folder / "comparator_decide.sp"
    levels = [vdd / 2 + value * 1e-3 for value in overdrives_mv]
    stop = (len(levels) + 1) * PERIOD_NS
    deck.write_text(bench_deck(f"comparator decisions, corner {corner}", corner, 1, False,
                               staircase(levels), stop, waves))
    spice.run(deck, folder)
    difference, decision, edges = decisions(waves, vdd, PERIOD_NS * 1e-9)
    return difference, decision


def edge_times(time, wave, threshold, rising):
    above = wave > threshold
    index = numpy.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decision_time(corner, overdrive_mv=1.0, cycles=12):
    """Delay from strobe to cmp_out at a small overdrive of either sign, nominal devices."""
    vdd = spice.corners()[corner]["vdd"]
    folder = RUNS / f"decision_{corner}"
    systematic, (divided, _) = ramp_offset(corner, 1, False, folder / "ramp", span_mv=4.0, cycles=32)

    # flip point seen from the pad against the unloaded divider, kickback included
    difference, decision, edges = decisions(folder / "ramp" / "waves.txt", vdd, PERIOD_NS * 1e-9)
    ramp = read_table(folder / "ramp" / "waves.txt", ["time", "v(calpad)"])
    pad = numpy.interp(edges - 0.05e-9, ramp["time"], ramp["v(calpad)"])
    print(f"pad_offset_mv = {flip_point(pad - divided, decision) * 1e3:.3f}")
    ramp = read_table(folder / "ramp" / "waves.txt", ["time", "v(cmp_clk)", "v(vref)"])
    settled = strobes(ramp["time"], ramp["v(cmp_clk)"], vdd / 2)[-1] - 0.1e-9
    reference = numpy.interp(settled, ramp["time"], ramp["v(vref)"])

    levels = [reference + systematic + (1 if k % 2 else -1) * overdrive_mv * 1e-3 for k in range(cycles + 1)]
    wave = staircase(levels)
    waves = folder / "waves.txt"
    deck = folder / "comparator_decision.sp"
    stop = (cycles + 1) * PERIOD_NS
    deck.write_text(bench_deck(f"comparator decision time, corner {corner}", corner, 1, False, wave,
                               stop, waves, step_ns=0.02))
    spice.run(deck, folder)
    table = read_table(waves, ["time", "v(cmp_clk)", "v(cmp_out)", "supply", "divider", "v(vin)",
                               "v(vref)", "difference"])
    time = table["time"]
    edges = strobes(time, table["v(cmp_clk)"], vdd / 2)[2:]
    rises = edge_times(time, table["v(cmp_out)"], vdd / 2, True)
    falls = edge_times(time, table["v(cmp_out)"], vdd / 2, False)
    delays = {True: [], False: []}
    for edge in edges:
        if edge + PERIOD_NS * 1e-9 > time[-1]:
            break
        positive = numpy.interp(edge - 0.05e-9, time, table["difference"]) > systematic
        found = (rises if positive else falls)
        found = found[(found > edge) & (found < edge + PERIOD_NS * 1e-9)]
        if found.size != 1:
            raise ExtractionError(f"strobe at {edge * 1e9:.1f} ns made {found.size} output edges")
        delays[positive].append(found[0] - edge)
    if not delays[True] or not delays[False]:
        raise ExtractionError("decision run holds no decision of one sign")
    print(f"systematic_offset_mv = {systematic * 1e3:.3f}")
    print(f"decision_rise_ns = {max(delays[True]) * 1e9:.3f}")
    print(f"decision_fall_ns = {max(delays[False]) * 1e9:.3f}")
    print(f"decision_ns = {max(delays[True] + delays[False]) * 1e9:.3f}")

    # supply and kickback over whole strobe periods
    period = PERIOD_NS * 1e-9
    first, last = edges[0] - 1e-9, edges[-2] - 1e-9
    window = (time >= first) & (time <= last)
    charge = numpy.trapezoid(table["supply"][window], time[window]) / ((last - first) / period)
    quiet = (time > edges[-2] - 6e-9) & (time < edges[-2] - 1e-9)
    static = table["supply"][quiet].mean()
    print(f"static_ua = {static * 1e6:.3f}")
    print(f"charge_per_decision_fc = {(charge - static * period) * 1e15:.1f}")
    print(f"divider_ua = {table['divider'][window].mean() * 1e6:.2f}")
    kick = {"vin": [], "vref": [], "differential": []}
    for edge in edges[:-1]:
        span = (time > edge - 0.2e-9) & (time < edge + period - 0.2e-9)
        evaluate = (time > edge) & (time < edge + 2e-9)
        before = {name: numpy.interp(edge - 0.1e-9, time, table[name]) for name in ("v(vin)", "v(vref)")}
        kick["vin"].append(numpy.abs(table["v(vin)"][span] - before["v(vin)"]).max())
        kick["vref"].append(numpy.abs(table["v(vref)"][span] - before["v(vref)"]).max())
        step = (table["v(vin)"] - before["v(vin)"]) - (table["v(vref)"] - before["v(vref)"])
        kick["differential"].append(numpy.abs(step[evaluate]).max())
    for name, values in kick.items():
        print(f"kickback_{name}_mv = {max(values) * 1e3:.2f}")


def divider(corner, count=40):
    vdd = spice.corners()[corner]["vdd"]
    folder = RUNS / f"divider_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "calref_divider.sp"
    deck.write_text(divider_deck(corner, 1, count))
    log = spice.run(deck, folder)
    ratios = []
    for k in range(count):
        found = re.search(rf"^v\(vref{k}\)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
        if not found:
            raise ExtractionError(f"vref{k} missing from the divider run")
        ratios.append(float(found.group(1)) / vdd)
    ratios = numpy.array(ratios)
    current = re.search(r"^supply\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if not current or len(set(ratios)) < count:
        raise ExtractionError("divider run lacks its supply current or drew no mismatch")
    print(f"divider_ratio = {ratios.mean():.5f}")
    print(f"divider_sigma_pct = {100 * ratios.std(ddof=1) / ratios.mean():.4f}")
    print(f"divider_current_ua = {float(current.group(1)) / count * 1e6:.2f}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="slow", choices=sorted(spice.corners()))
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--nominal", action="store_true", help="no mismatch models")
    parser.add_argument("--decision", action="store_true", help="decision time, kickback and supply")
    parser.add_argument("--divider", action="store_true", help="calref ratio and its mismatch")
    arguments = parser.parse_args()
    if arguments.decision:
        decision_time(arguments.corner)
    elif arguments.divider:
        divider(arguments.corner)
    else:
        offsets(arguments.corner, arguments.samples, not arguments.nominal)


if __name__ == "__main__":
    main()
