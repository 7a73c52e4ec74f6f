# ==============================================================================
# datapath.py              Retimer and serializer bench with PRBS7
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kazel import bench, lane, rate, spice  # noqa: E402
from kazel.lane import prbs7, seconds  # noqa: E402,F401
from kazel.measure import MeasurementError  # noqa: E402
from kazel.nrz import (compare, crossings, narrowest_bit, read_waves, sample_bits,  # noqa: E402
                       rising_slot_margins, skew, window_margins)

BYTES     = 18
SEGMENTS  = 12
LOAD_PIN  = 4e-15
LOAD_WIRE = 50e-15
EXTRACTED = ROOT / "build" / "extracted" / "serializer.spice"

TAIL      = 18     # UI after the last launch, so the last byte leaves the serializer

# Main and post slices: nibble pins, complement slot branches, bit latch inputs
SLICES = {
    "main": {"pins": "n{}",  "branches": "xsermain.nb{}", "latches": "xretmain.k{}"},
    "post": {"pins": "np{}", "branches": "xserpost.nb{}", "latches": "xretpost.k{}"},
}
BRANCHES = [SLICES[name]["branches"].format(bit) for name in SLICES for bit in range(4)]
SIGNALS  = ["q", "qb", "ph0", "ph1", "ph2", "ph3", "clkb",
            *(SLICES[name][kind].format(bit) for name in SLICES
              for kind in ("pins", "branches", "latches") for bit in range(4))]


def extraction(path=None):
    """The drawn serializer's extracted netlist, with the complement nibble nets the bench probes."""
    path = Path(path or EXTRACTED)
    if not path.is_file():
        raise FileNotFoundError(f"no extracted serializer at {path}: run 'make extracted' "
                                f"(signoff extract signoff/serializer.toml serializer) first")
    words = set(path.read_text().lower().split())
    nets = sorted({name.split(".")[1] for name in BRANCHES})
    missing = [net for net in nets if net not in words]
    if missing:
        raise ValueError(f"{path} has no net {', '.join(missing)}, so the slot branches can't be probed")
    return path


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(corner, count=BYTES, serializer=None, speed=rate.RATE_2G0):
    """Deck text and the bits sent, bit 0 of each byte first."""
    serializer = extraction(serializer)
    sent = prbs7(8 * count)
    ui, period = speed.ui, speed.phase_period
    stop = lane.first_launch(speed) + TAIL * ui + speed.byte_period * count
    release = lane.reset_release(speed)
    stdcell = Path(os.environ["PDK_ROOT"], spice.STDCELL)
    lines = [
        f"* datapath bench at {speed.label()}, clock buffer, retimers and extracted serializers with PRBS7",
        spice.header(corner).rstrip(),
        f".include {stdcell}",
        f".include {serializer}",
        f".include {ROOT / 'circuits' / 'clkbuf.sp'}",
        f".include {ROOT / 'circuits' / 'retimer.sp'}",
        f".include {ROOT / 'circuits' / 'ctlreg.sp'}",
        "",
        "* supplies; the main slice's retimer and serializer have meters of their own",
        "vbench vddb 0 {vdd}",
        "vclock vddc 0 {vdd}",
        "vpost  vddp 0 {vdd}",
        "vret   vddr 0 {vdd}",
        "vser   vdds 0 {vdd}",
        "",
        "* phases",
    ]
    for k, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        delay = lane.first_phase(speed) + k * ui
        width = period / 2 - lane.EDGE
        lines += [f"v{name} {name}_source 0 pulse(0 {{vdd}} {seconds(delay)} 50p 50p "
                  f"{seconds(width)} {seconds(period)})",
                  f"xbuffer_{name} {name} {name}_source vddb 0 sg13g2_buf_4"]
    lines += [
        "",
        "* reset, released between ck0 edges",
        f"vrstb rstb_source 0 pwl(0 0 {seconds(release)} 0 {seconds(release + lane.EDGE)} {{vdd}})",
        "xbuffer_rstb rstb rstb_source vddb 0 sg13g2_buf_4",
        "xbuffer_reset reset rstb_source vddb 0 sg13g2_buf_4",
        "",
        "* byte clock to the bench flops",
        "xbuffer_clock clock clkb vddb 0 sg13g2_buf_4",
        "",
        "* main byte; the post byte is the main byte one bit later, so dp1..dp7",
        "* share the dm0..dm6 flops and dp0 registers dm7 as the logic does",
    ]
    for bit in range(8):
        lines.append(lane.flop(f"dm{bit}", [sent[8 * k + bit] for k in range(count)], speed).rstrip())
    lines.append("xflop_dp0 dp0 dp0_n clock dm7 reset vddb 0 sg13g2_dfrbp_1")

    main_byte = " ".join(f"dm{bit}" for bit in range(8))
    post_byte = " ".join(["dp0"] + [f"dm{bit}" for bit in range(7)])
    lines += [
        "",
        "* clock buffer and both slices as in the lane; the main slice is measured",
        "xclock ck0 ck90 ck180 ck270 rstb ph0 ph1 ph2 ph3 clkb vddc 0 clkbuf",
        f"xretmain {main_byte} clkb ph0 ph1 ph2 ph3 n0 n1 n2 n3 vddr 0 retimer",
        f"xretpost {post_byte} clkb ph0 ph1 ph2 ph3 np0 np1 np2 np3 vddp 0 retimer",
        "xsermain n0 n1 n2 n3 ph0 ph1 ph2 ph3 q qb vdds 0 serializer",
        "xserpost np0 np1 np2 np3 ph0 ph1 ph2 ph3 p pb vddp 0 serializer",
        "",
        "* control register on clkb, codes 0111, tap 0, enabled",
        "xtie_high high vddb 0 sg13g2_tiehi",
        "xtie_low  low  vddb 0 sg13g2_tielo",
        "xcontrol high high high low high high high low low low low low high clkb rstb",
        "+ qpu0 qpu1 qpu2 qpu3 qpd0 qpd1 qpd2 qpd3 qpost0 qpost1 qpost2 qpost3 qen vddp 0 ctlreg",
        "",
        "* wire loads of the lane parent",
        *(f"xwph{k} ph{k} 0 cparasitic c=30f" for k in range(4)),
        "xwclkb clkb 0 cparasitic c=40f",
        "",
        "* 12 segment inputs at the 4 fF upper estimate, plus 50 fF of wire",
    ]
    for net in ("q", "qb", "p", "pb"):
        lines += [f"cpin{net} {net} 0 {SEGMENTS * LOAD_PIN * 1e15:.1f}f",
                  f"xcw{net} {net} 0 cparasitic c={LOAD_WIRE * 1e15:.1f}f"]
    lines += [
        "",
        ".option klu",
        f".tran 20p {stop * 1e9:.1f}n",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata datapath.dat " + " ".join(f"v({name})" for name in SIGNALS) + " i(vret) i(vser)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", sent


# ------------------------------------------------------------------------------
# Waveform measurements
# ------------------------------------------------------------------------------

def clock_lag(time, phase, clock, level):
    """Mean delay of each clock rising edge after the phase rising edge before it, in s."""
    phases = crossings(time, phase, level, 1)
    clocks = crossings(time, clock, level, 1)
    clocks = clocks[clocks > phases[0]] if phases.size else clocks[:0]
    if clocks.size == 0:
        raise ValueError("no clock edge after a phase edge")
    before = phases[np.searchsorted(phases, clocks) - 1]
    return float(np.mean(clocks - before))


def latch_margins(time, data, gate, level, start, stop):
    """Smallest setup and hold of data around each transparent time of a latch
    (rising to falling gate), in s, over the times that open in [start, stop].

    Data that moves while the latch is transparent gives negative margins.
    """
    return window_margins(crossings(time, data, level), crossings(time, gate, level, 1),
                          crossings(time, gate, level, -1), start, stop, "transparent time")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def slice_margins(waves, names, level, start, stop, ui):
    """Setup and hold in ps of one slice's nibble at the pins and at the complement
    slot branches, for the slots that open in [start, stop], and at the bit latch
    inputs, whose transparent time ends as the bit's slot opens."""
    time = waves["time"]
    found = {}
    for kind in ("pins", "branches", "latches"):
        for i in range(4):
            data = waves[names[kind].format(i)]
            if kind == "latches":
                margins = latch_margins(time, data, waves[f"ph{(i + 2) % 4}"], level,
                                        start - 2 * ui, stop - 2 * ui)
            else:
                margins = rising_slot_margins(time, data, waves[f"ph{i}"], waves[f"ph{(i + 1) % 4}"],
                                              level, start, stop)
            found[kind, i] = tuple(value * 1e12 for value in margins)
    return found


def worst(margins, kind):
    """Smallest setup and smallest hold over the four bits of one kind."""
    return (min(margins[kind, i][0] for i in range(4)),
            min(margins[kind, i][1] for i in range(4)))


def figures(waves, sent, vdd, speed=rate.RATE_2G0):
    missing = [name for name in ["time", *SIGNALS, "i(vret)", "i(vser)"] if name not in waves]
    if missing:
        raise MeasurementError(f"the run wrote no {', '.join(missing)}")
    time = waves["time"]
    ui = speed.ui
    level = vdd / 2
    launch = crossings(time, waves["clkb"], level, 1)
    if launch.size < 2:
        raise ValueError("clkb never toggles")
    bits, first = sample_bits(time, waves["q"], level, launch[0], time[-1], ui)
    checked, errors, offset = compare(sent, bits)
    start = first + offset * ui
    stop = start + checked * ui

    edges = crossings(time, waves["q"], level)
    edges_b = crossings(time, waves["qb"], level)
    found = {
        "bits_checked": checked,
        "bit_errors": errors,
        "latency_ps": (start - launch[0]) * 1e12,
        "clkb_lag_ps": clock_lag(time, waves["ph0"], waves["clkb"], level) * 1e12,
        "narrowest_bit_q_ui": narrowest_bit(edges[(edges >= start) & (edges <= stop)], ui),
        "narrowest_bit_qb_ui": narrowest_bit(edges_b[(edges_b >= start) & (edges_b <= stop)], ui),
        "skew_ps": skew(time, waves["q"], waves["qb"], level, start, stop) * 1e12,
    }

    # Slots from a UI before the first checked bit
    labels = {"pins": ("n{}", ""), "branches": ("nb{}", "_nb"), "latches": ("k{}", "_k")}
    for name, names in SLICES.items():
        margins = slice_margins(waves, names, level, start - ui, stop, ui)
        prefix = "" if name == "main" else "_post"
        for kind, (bit, suffix) in labels.items():
            if name == "main":
                for i in range(4):
                    found[f"setup_{bit.format(i)}_ps"], found[f"hold_{bit.format(i)}_ps"] = margins[kind, i]
            found[f"setup{prefix}{suffix}_min_ps"], found[f"hold{prefix}{suffix}_min_ps"] = worst(margins, kind)

    cycles = int((stop - start) // speed.byte_period)
    if cycles < 1:
        raise ValueError("window shorter than one byte clock cycle")
    window = (time >= start) & (time <= start + cycles * speed.byte_period)
    span = time[window][-1] - time[window][0]
    for block, source in (("retimer", "i(vret)"), ("serializer", "i(vser)")):
        found[f"supply_current_{block}_ma"] = -np.trapezoid(waves[source][window], time[window]) / span * 1e3
    return found


def run(corner, folder=None, count=BYTES, serializer=None, speed=rate.RATE_2G0):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "datapath" / speed.name / corner)
    folder.mkdir(parents=True, exist_ok=True)
    text, sent = deck(corner, count, serializer, speed)
    path = folder / "datapath.sp"
    path.write_text(text)
    spice.run(path, folder)
    waves = read_waves(folder / "datapath.dat")
    return figures(waves, sent, spice.corners()[corner]["vdd"], speed)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical", choices=sorted(spice.corners()))
    parser.add_argument("--folder")
    parser.add_argument("--rate", default=rate.RATE_2G0.name, choices=sorted(rate.RATES))
    parser.add_argument("--bytes", type=int, default=BYTES)
    parser.add_argument("--serializer", help=f"extracted serializer netlist (default {EXTRACTED.relative_to(ROOT)})")
    options = parser.parse_args()
    watch = bench.Stopwatch()
    try:
        found = run(options.corner, options.folder, options.bytes, options.serializer,
                    rate.by_name(options.rate))
    except (FileNotFoundError, ValueError) as error:
        sys.exit(f"datapath.py: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    watch.lap(f"datapath {options.corner} {options.rate}")


if __name__ == "__main__":
    main()
