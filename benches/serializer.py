#!/usr/bin/env python3
# ==============================================================================
# serializer.py            Serializer cell at both rates with phase errors
# ==============================================================================

import argparse
import multiprocessing
import os
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kazel import bench, measure, nrz, spice  # noqa: E402
from kazel.lane import first_phase, prbs7, reset_release  # noqa: E402
from kazel.rate import RATE_2G0, RATES, by_name  # noqa: E402

TAIL          = 2          # UI run on after the last cycle
EDGE          = 50e-12
SKIPPED       = 4          # first cycle, while the phases start up
COMPARED      = 127        # a whole PRBS7 period
CYCLES        = 33
SEGMENTS      = 12
SPINE         = 51e-15     # trunk of twelve drawn segments (3.9 fF a cell extracted) and the driver's 4 fF jog
ROUTE         = 10e-15     # serializer output to the driver edge, as the lane parent models it
PHASE         = 30e-15     # phase wire of the lane parent
CLOCK         = 40e-15     # byte clock wire of the lane parent
STEP          = 20e-12     # within 1 ps of a 5 ps step on widths and skew
QUADRATURE    = 5e-12      # on ck90 alone
DUTY          = 0.02       # of the period, on all four phases
SHIFTED       = 1          # phase that carries the quadrature error
WORKERS       = 4          # at most, KAZEL_SERIALIZER_WORKERS fewer; in a whole check each run also waits for a shared core
PINS          = ["n0", "n1", "n2", "n3", "ph0", "ph1", "ph2", "ph3", "q", "qb", "vdd", "vss"]
SIGNALS       = ["q", "qb", "ph0", "ph1", "ph2", "ph3", "n0", "n1", "n2", "n3"]
CLOCKS        = ["ck0", "ck90", "ck180", "ck270"]

# ------------------------------------------------------------------------------
# Phase errors
# ------------------------------------------------------------------------------

# Every sign combination of the two errors, as (quadrature in s on the
# shifted phase, duty error as a fraction). A run with ideal phases cost a
# fifth more CPU and never set a worst figure.
RUNS = {
    "ph1_late_duty_high":  (QUADRATURE, DUTY),
    "ph1_late_duty_low":   (QUADRATURE, -DUTY),
    "ph1_early_duty_high": (-QUADRATURE, DUTY),
    "ph1_early_duty_low":  (-QUADRATURE, -DUTY),
}


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def select_gate(path=ROOT / "circuits" / "segment.sp", instance="xs1"):
    """Subcircuit and sizes of the segment's main-input select gate, as the segment places it."""
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0] == instance:
            heads = [word for word in words if "=" not in word]
            sizes = [word for word in words if "=" in word and not word.startswith("weight=")]
            if len(heads) != 7 or not sizes:
                raise ValueError(f"{instance} in {path} is not a two-input gate with sizes: {line!r}")
            return " ".join([heads[-1], *sizes])
    raise ValueError(f"no {instance} in {path}")


def slot_start(rate, cycle, slot):
    """Source time of the ph(slot) rising edge that opens the slot, without phase error."""
    return first_phase(rate) + cycle * rate.phase_period + slot * rate.ui


def clock_source(rate, phase, vdd, quadrature=0.0, duty=0.0):
    """Pulse source of one ck input, its rising edge moved by the quadrature error
    when it is the shifted phase and its high time set by the duty error."""
    if abs(duty) >= 0.25:
        raise ValueError(f"duty error {duty} leaves no phase")
    period = rate.phase_period
    delay = slot_start(rate, 0, phase) + (quadrature if phase == SHIFTED else 0.0)
    width = period * (0.5 + duty) - EDGE
    return (f"v{CLOCKS[phase]} {CLOCKS[phase]}_source 0 pulse(0 {vdd:g} {delay * 1e9:.4f}n "
            f"{EDGE * 1e12:g}p {EDGE * 1e12:g}p {width * 1e9:.4f}n {period * 1e9:g}n)")


def data_source(rate, slot, bits, vdd):
    """PWL of one data pin, changing midway between two of its slots."""
    points = [(0.0, bits[0])]
    for cycle in range(1, len(bits)):
        if bits[cycle] != bits[cycle - 1]:
            time = slot_start(rate, cycle, slot) - (rate.phase_period - rate.ui) / 2
            points += [(time, bits[cycle - 1]), (time + EDGE, bits[cycle])]
    text = " ".join(f"{time * 1e9:.4f}n {level * vdd:.4f}" for time, level in points)
    return f"vd{slot} d{slot} 0 pwl({text})"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def cell_pins(netlist):
    """Pin order of the serializer subcircuit in the netlist that sign-off hands over."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found = re.search(r"^\s*\.subckt\s+serializer\s+([^\n]*)", text, re.I | re.M)
    if not found:
        raise bench.BenchError(f"{netlist} defines no serializer subcircuit")
    pins = [word.lower() for word in found.group(1).split() if "=" not in word]
    if sorted(pins) != sorted(PINS):
        raise bench.BenchError(f"serializer pins are {pins}, expected {PINS}")
    return pins


def stop_time(rate):
    return slot_start(rate, CYCLES, 0) + TAIL * rate.ui


def deck(run, sent, rate, quadrature=0.0, duty=0.0):
    stdcell = Path(os.environ["PDK_ROOT"], spice.STDCELL)
    nets = {pin: pin for pin in PINS} | {"vdd": "vdds", "vss": "0"}
    release = reset_release(rate)
    lines = [
        f"* serializer bench, {rate.label()} PRBS7, {quadrature * 1e12:+g} ps on {CLOCKS[SHIFTED]}, "
        f"{duty * 100:+g} % duty",
        f".include {run.header}",
        f".include {stdcell}",
        f".include {run.netlist}",
        f".include {ROOT / 'circuits' / 'clkbuf.sp'}",
        f".include {ROOT / 'circuits' / 'segment.sp'}",
        "",
        "* supplies",
        f"vbench vddb 0 {run.vdd:g}",
        f"vser   vdds 0 {run.vdd:g}",
        "",
        "* phase sources through kit buffers into the phase buffers",
    ]
    for phase, name in enumerate(CLOCKS):
        lines += [clock_source(rate, phase, run.vdd, quadrature, duty),
                  f"xbuffer_{name} {name} {name}_source vddb 0 sg13g2_buf_4"]
    lines += [
        "",
        "* reset, released between ck0 edges",
        f"vrstb rstb_source 0 pwl(0 0 {release * 1e9:.4f}n 0 "
        f"{(release + EDGE) * 1e9:.4f}n {run.vdd:g})",
        "xbuffer_rstb rstb rstb_source vddb 0 sg13g2_buf_4",
        "xclock ck0 ck90 ck180 ck270 rstb ph0 ph1 ph2 ph3 clkb vddb 0 clkbuf",
        f"xwclkb clkb 0 cparasitic c={CLOCK * 1e15:g}f",
        "",
        "* data through kit buffers, bit 4c+i in slot i of cycle c",
    ]
    for slot in range(4):
        lines.append(data_source(rate, slot, sent[slot::4], run.vdd))
        lines.append(f"xbd{slot} n{slot} d{slot} vddb 0 sg13g2_buf_4")
    pins = cell_pins(run.netlist)
    twin = nets | {"q": "pq", "qb": "pqb", "vdd": "vddb"}
    lines += [
        "",
        "* device under test",
        "xdut " + " ".join(nets[pin] for pin in pins) + " serializer",
        "",
        "* The post serializer shares the phases in the lane, so a second copy",
        "* loads them here too. It sits on the bench supply.",
        "xtwin " + " ".join(twin[pin] for pin in pins) + " serializer",
        "",
        "* phase wires of the lane parent",
        *(f"xwph{slot} ph{slot} 0 cparasitic c={PHASE * 1e15:g}f" for slot in range(4)),
        "",
        "* route to the driver, data spine and the main-input NAND2 of twelve segment sides",
    ]
    gate = select_gate()
    for net in ("q", "qb", "pq", "pqb"):
        lines += [f"xl{net} {net} vddb y{net} vddb 0 {gate} weight={SEGMENTS}",
                  f"xw{net} {net} 0 cparasitic c={(SPINE + ROUTE) * 1e15:g}f"]
    lines += [
        "",
        f".tran {STEP * 1e12:g}p {stop_time(rate) * 1e9:.3f}n 0 {STEP * 1e12:g}p",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata serializer.dat " + " ".join(f"v({name})" for name in SIGNALS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------

def measure_run(waves, sent, vdd, rate):
    missing = [name for name in ["time"] + SIGNALS if name not in waves]
    if missing:
        raise nrz.MeasurementError(f"waveform lacks {', '.join(missing)}")
    time = waves["time"]
    level = vdd / 2
    ui = rate.ui

    # bits at q and inverted at qb
    expected = sent[SKIPPED:SKIPPED + COMPARED]
    starts, found = [], {"bits_compared": 0, "bit_errors": 0}
    for name, wanted in (("q", expected), ("qb", [1 - bit for bit in expected])):
        bits, first = nrz.sample_bits(time, waves[name], level, first_phase(rate), time[-1], ui)
        checked, errors, offset = nrz.compare(wanted, bits)
        found["bits_compared"] += checked
        found["bit_errors"] += errors
        starts.append(first + offset * ui)
    if found["bit_errors"]:
        return found
    if abs(starts[1] - starts[0]) > ui / 2:
        raise nrz.MeasurementError(f"qb carries the stream {(starts[1] - starts[0]) / ui:.1f} UI away from q")

    # window from a quarter UI before the first compared bit to a quarter after the last
    start = starts[0] - ui / 4
    stop = starts[0] + COMPARED * ui + ui / 4

    # widths, skew and crossing offset of q - qb, sampled mid-bit on the bit grid of q
    q, qb, worst = nrz.bit_widths(time, waves["q"], waves["qb"], level, start, stop, ui)
    offset = measure.edge_offset(time, waves["q"] - waves["qb"], starts[0], ui, ui / 2, (start, stop))
    found |= {"narrowest_bit_q_ui": q, "narrowest_bit_qb_ui": qb, "narrowest_bit_ui": worst,
              "skew_ps": nrz.skew(time, waves["q"], waves["qb"], level, start, stop, ui) * 1e12,
              "crossing_offset_ps": offset * 1e12}

    # data around its slots at the cell pins, slot i from ph(i) rising to ph(i+1) rising
    margins = [nrz.rising_slot_margins(time, waves[f"n{slot}"], waves[f"ph{slot}"], waves[f"ph{(slot + 1) % 4}"],
                                       level, start - ui, stop) for slot in range(4)]
    found["data_setup_ps"] = min(setup for setup, _ in margins) * 1e12
    found["data_hold_ps"] = min(hold for _, hold in margins) * 1e12
    return found


# ------------------------------------------------------------------------------
# Worst over the runs
# ------------------------------------------------------------------------------

LOWEST   = ("narrowest_bit_ui", "narrowest_bit_q_ui", "narrowest_bit_qb_ui", "data_setup_ps", "data_hold_ps")
LARGEST  = ("skew_ps",)
FARTHEST = ("crossing_offset_ps",)


def worst(results):
    """Bits and errors summed over the runs, every other figure at its worst run.

    The crossing offset keeps its sign, taken from the run farthest from zero.
    Returns the figures and, for each, the run that set it.
    """
    if not results:
        raise nrz.MeasurementError("no run to take the worst of")
    found = {"bits_compared": 0, "bit_errors": 0}
    for name, figures in results.items():
        for key in ("bits_compared", "bit_errors"):
            if key not in figures:
                raise nrz.MeasurementError(f"run {name} gives no {key}")
            found[key] += figures[key]
    if found["bit_errors"]:
        return found, {}
    picks = [(key, min) for key in LOWEST] + [(key, max) for key in LARGEST]
    picks += [(key, lambda values: max(values, key=abs)) for key in FARTHEST]
    which = {}
    for key, pick in picks:
        missing = [name for name, figures in results.items() if key not in figures]
        if missing:
            raise nrz.MeasurementError(f"runs {', '.join(missing)} give no {key}")
        value = pick([figures[key] for figures in results.values()])
        found[key] = value
        which[key] = next(name for name, figures in results.items() if figures[key] == value)
    return found, which


# ------------------------------------------------------------------------------
# Figure names
# ------------------------------------------------------------------------------

UNITS = ("_ui", "_ps")


def named(key, rate):
    """Figure name at a rate. The 2.0 Gb/s figures keep their names, and the
    others carry the rate ahead of the unit (narrowest_bit_2g5_ui)."""
    if rate == RATE_2G0:
        return key
    if key.endswith(UNITS):
        stem, unit = key.rsplit("_", 1)
        return f"{stem}_{rate.name}_{unit}"
    return f"{key}_{rate.name}"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(job):
    """One run in its own folder; its figures and the ngspice CPU time."""
    label, folder, text, sent, vdd, rate = job
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    path = Path(folder) / "serializer.sp"
    path.write_text(text)
    spice.run(path, folder, minutes=8)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return label, measure_run(nrz.read_waves(Path(folder) / "serializer.dat"), sent, vdd, rate), cpu


def simulate_all(jobs, workers):
    """Runs the jobs in forked worker processes, one ngspice thread each."""
    if not 1 <= workers <= 4:
        raise ValueError("between 1 and 4 workers")
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs)), mp_context=context) as pool:
        return list(pool.map(simulate, jobs))


def main(argv=None):
    parser = argparse.ArgumentParser(description="serializer bench")
    parser.add_argument("--workers", type=int, default=bench.workers("KAZEL_SERIALIZER_WORKERS", WORKERS, WORKERS))
    parser.add_argument("--rate", type=by_name, action="append", metavar="NAME",
                        help=f"line rate to run ({', '.join(RATES)}); every rate unless given")
    options = parser.parse_args(argv)
    rates = list(dict.fromkeys(options.rate or RATES.values()))
    run = bench.from_environment()
    watch = bench.Stopwatch()
    print(f"# serializer bench at corner {run.corner}, vdd {run.vdd:g} V, {run.temp:g} C, netlist {run.netlist}")

    # slower rate first, as its runs are the longest
    sent = prbs7(4 * CYCLES)
    jobs, runs = [], {}
    for rate in sorted(rates, key=lambda rate: rate.bits_per_second):
        for name, (quadrature, duty) in RUNS.items():
            label = f"{rate.name}_{name}"
            runs[label] = (rate, name)
            jobs.append((label, run.part(label), deck(run, sent, rate, quadrature, duty), sent, run.vdd, rate))

    results = {rate: {} for rate in rates}
    spent = {rate: 0.0 for rate in rates}
    for label, found, cpu in simulate_all(jobs, options.workers):
        rate, name = runs[label]
        quadrature, duty = RUNS[name]
        text = ", ".join(f"{key} {value:.4g}" for key, value in found.items())
        print(f"# {rate.label()} {name} ({quadrature * 1e12:+g} ps on {CLOCKS[SHIFTED]}, {duty * 100:+g} % duty): "
              f"{text}, {cpu:.0f} CPU s", flush=True)
        results[rate][name] = found
        spent[rate] += cpu

    wrong = []
    for rate in rates:
        print(f"# {rate.label()}: {len(results[rate])} transients, {spent[rate]:.0f} ngspice CPU s")
        found, which = worst(results[rate])
        for key, name in which.items():
            print(f"# worst {named(key, rate)} in run {name}")
        for key, value in found.items():
            bench.figure(named(key, rate), value)
        if found["bit_errors"]:
            wrong.append(f"{found['bit_errors']} of {found['bits_compared']} at {rate.label()}")
    if wrong:
        raise nrz.MeasurementError(f"bits wrong at q and qb ({', '.join(wrong)}), so no bit width is measured "
                                   "at that rate")
    bench.figure("cpu_s", watch.lap(f"{len(jobs)} transients in {min(options.workers, len(jobs))} workers"), 3)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # any failed step voids the run
        print(f"serializer: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
