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

from kazel import bench, lane, spice  # noqa: E402
from kazel.lane import prbs7  # noqa: E402,F401
from kazel.nrz import (compare, crossings, narrowest_bit, read_waves, sample_bits,  # noqa: E402
                       rising_slot_margins, skew)

UI        = lane.UI
PERIOD    = lane.PHASE_PERIOD
BYTES     = 18
TAIL      = 9e-9       # after the last launch, so the last byte leaves the serializer
SEGMENTS  = 12
LOAD_PIN  = 4e-15
LOAD_WIRE = 50e-15
EXTRACTED = ROOT / "build" / "extracted" / "serializer.spice"
BRANCHES  = [f"xsermain.nb{bit}" for bit in range(4)]
SIGNALS   = ["q", "qb", "n0", "n1", "n2", "n3", "ph0", "ph1", "ph2", "ph3", "clkb", *BRANCHES]


def extraction(path=None):
    """The drawn serializer's extracted netlist, with the complement nibble nets the bench probes."""
    path = Path(path or EXTRACTED)
    if not path.is_file():
        raise FileNotFoundError(f"no extracted serializer at {path}: run 'make extracted' "
                                f"(signoff extract signoff/serializer.toml serializer) first")
    words = set(path.read_text().lower().split())
    missing = [name.split(".")[1] for name in BRANCHES if name.split(".")[1] not in words]
    if missing:
        raise ValueError(f"{path} has no net {', '.join(missing)}, so the slot branches can't be probed")
    return path


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(corner, count=BYTES, serializer=None):
    """Deck text and the bits sent, bit 0 of each byte first."""
    serializer = extraction(serializer)
    sent = prbs7(8 * count)
    stop = lane.FIRST_LAUNCH + lane.BYTE_PERIOD * count + TAIL
    stdcell = Path(os.environ["PDK_ROOT"], spice.STDCELL)
    lines = [
        "* datapath bench, clock buffer, retimers and extracted serializers with PRBS7",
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
        delay = lane.FIRST_PHASE + k * UI
        width = PERIOD / 2 - lane.EDGE
        lines += [f"v{name} {name}_source 0 pulse(0 {{vdd}} {lane.seconds(delay)} 50p 50p "
                  f"{lane.seconds(width)} {lane.seconds(PERIOD)})",
                  f"xbuffer_{name} {name} {name}_source vddb 0 sg13g2_buf_4"]
    lines += [
        "",
        "* reset, released between ck0 edges",
        f"vrstb rstb_source 0 pwl(0 0 {lane.seconds(lane.RESET_RELEASE)} 0 "
        f"{lane.seconds(lane.RESET_RELEASE + lane.EDGE)} {{vdd}})",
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
        lines.append(lane.flop(f"dm{bit}", [sent[8 * k + bit] for k in range(count)]).rstrip())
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


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(waves, sent, vdd):
    time = waves["time"]
    level = vdd / 2
    launch = crossings(time, waves["clkb"], level, 1)
    if launch.size < 2:
        raise ValueError("clkb never toggles")
    bits, first = sample_bits(time, waves["q"], level, launch[0], time[-1])
    checked, errors, offset = compare(sent, bits)
    start = first + offset * UI
    stop = start + checked * UI

    edges = crossings(time, waves["q"], level)
    edges_b = crossings(time, waves["qb"], level)
    found = {
        "bits_checked": checked,
        "bit_errors": errors,
        "latency_ps": (start - launch[0]) * 1e12,
        "clkb_lag_ps": clock_lag(time, waves["ph0"], waves["clkb"], level) * 1e12,
        "narrowest_bit_q_ui": narrowest_bit(edges[(edges >= start) & (edges <= stop)]),
        "narrowest_bit_qb_ui": narrowest_bit(edges_b[(edges_b >= start) & (edges_b <= stop)]),
        "skew_ps": skew(time, waves["q"], waves["qb"], level, start, stop) * 1e12,
    }

    # Nibble at the serializer pins, then the complement nibble at its slot branches
    for data, suffix in (("n{}", ""), ("xsermain.nb{}", "_nb")):
        setups, holds = [], []
        for i in range(4):
            setup, hold = rising_slot_margins(time, waves[data.format(i)], waves[f"ph{i}"],
                                              waves[f"ph{(i + 1) % 4}"], level, start - UI, stop)
            name = f"n{i}" if not suffix else f"nb{i}"
            found[f"setup_{name}_ps"] = setup * 1e12
            found[f"hold_{name}_ps"] = hold * 1e12
            setups.append(setup)
            holds.append(hold)
        found[f"setup{suffix}_min_ps"] = min(setups) * 1e12
        found[f"hold{suffix}_min_ps"] = min(holds) * 1e12

    cycles = int((stop - start) // (2 * PERIOD))
    if cycles < 1:
        raise ValueError("window shorter than one byte clock cycle")
    window = (time >= start) & (time <= start + cycles * 2 * PERIOD)
    span = time[window][-1] - time[window][0]
    for block, source in (("retimer", "i(vret)"), ("serializer", "i(vser)")):
        found[f"supply_current_{block}_ma"] = -np.trapezoid(waves[source][window], time[window]) / span * 1e3
    return found


def run(corner, folder=None, count=BYTES, serializer=None):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "datapath" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    text, sent = deck(corner, count, serializer)
    path = folder / "datapath.sp"
    path.write_text(text)
    spice.run(path, folder)
    waves = read_waves(folder / "datapath.dat")
    return figures(waves, sent, spice.corners()[corner]["vdd"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical", choices=sorted(spice.corners()))
    parser.add_argument("--folder")
    parser.add_argument("--bytes", type=int, default=BYTES)
    parser.add_argument("--serializer", help=f"extracted serializer netlist (default {EXTRACTED.relative_to(ROOT)})")
    options = parser.parse_args()
    watch = bench.Stopwatch()
    try:
        found = run(options.corner, options.folder, options.bytes, options.serializer)
    except (FileNotFoundError, ValueError) as error:
        sys.exit(f"datapath.py: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    watch.lap(f"datapath {options.corner}")


if __name__ == "__main__":
    main()
