# ==============================================================================
# lane.py                  Whole-lane transient deck and its figures
# ==============================================================================

import os
import re
from pathlib import Path

import numpy as np

from kazel import measure, spice

ROOT = spice.ROOT
CELLS = ["clkbuf", "ctlreg", "retimer", "serializer", "segment", "calref", "comparator", "pad"]
PARENTS = {
    "driver":  ROOT / "circuits" / "driver.sp",
    "replica": ROOT / "circuits" / "replica.sp",
    "tx":      ROOT / "circuits" / "tx.sp",
    "channel": ROOT / "channel" / "channel.sp",
}

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

UI            = 0.5e-9
PHASE_PERIOD  = 2e-9
BYTE_PERIOD   = 4e-9
EDGE          = 50e-12
FIRST_PHASE   = 1e-9       # first ck0 rising edge
RESET_RELEASE = 6e-9       # between ck0 edges, so the next one starts clkb
FIRST_LAUNCH  = 7e-9       # ck0 edge that gives the first clkb rising edge
STOP          = 88e-9      # 137 compared bits after start-up and latency
STEP          = 10e-12     # largest time step; edges are refined by the truncation error
SETTLE        = 12e-9      # from the first launch to the first compared sample
CMP_PERIOD    = 64e-9      # word clock divided by 8
CMP_START     = 10e-9
CHECKPOINT    = 10e-9

# ------------------------------------------------------------------------------
# Controls
# ------------------------------------------------------------------------------

CODE_BEFORE   = 7
CODE_AFTER    = 8
CODE_LAUNCH   = 11                   # clkb edge that launches the new codes, mid-pattern
POST_TAP      = (1, 1, 0, 0)         # post0..post3, two of twelve segments on the post-cursor
REPLICA       = 7
RESISTOR_REXT = 604                  # off-chip 1 % part, so it holds at every corner
RESISTOR_TERM = 50                   # receiver termination of the far-end model
CENTRE_TAP    = "w=81.6u l=81.6u"    # 10 pF

PROBES = ["v(txp)", "v(txn)", "v(rxp)", "v(rxn)", "v(clkb)", "i(vsupply)"]


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits in the order they are sent."""
    if not 0 < state < 128:
        raise ValueError("PRBS7 state must be 1 to 127")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def launches(stop=STOP):
    return int((stop - FIRST_LAUNCH) / BYTE_PERIOD) + 1


def streams(stop=STOP):
    """Main and post bytes, bit 0 first; the post stream is the main one a bit late."""
    count = launches(stop)
    main = prbs7(8 * count)
    post = [0] + main[:-1]
    bytes_main = [main[8 * n:8 * n + 8] for n in range(count)]
    bytes_post = [post[8 * n:8 * n + 8] for n in range(count)]
    return main, bytes_main, bytes_post


def codes(stop=STOP):
    """Pull-up and pull-down code launched at each clkb edge."""
    return [CODE_BEFORE if n < CODE_LAUNCH else CODE_AFTER for n in range(launches(stop))]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def seconds(value):
    return f"{value * 1e9:.4f}n"


def pwl(levels):
    """Source that holds level n across clkb edge n, changing between edges."""
    points = [(0.0, 0)]
    for n, level in enumerate(levels):
        change = FIRST_LAUNCH + n * BYTE_PERIOD - BYTE_PERIOD / 2
        if level != points[-1][1]:
            points += [(change, points[-1][1]), (change + EDGE, level)]
    text = " ".join(f"{seconds(time)} {'{vdd}' if level else '0'}" for time, level in points)
    return f"pwl({text})"


def flop(name, levels):
    """Bench flop on clkb with its D input from a source through a kit buffer."""
    return (f"v{name} {name}_source 0 {pwl(levels)}\n"
            f"xbuffer_{name} {name}_d {name}_source vddb 0 sg13g2_buf_1\n"
            f"xflop_{name} {name} {name}_n clock {name}_d reset vddb 0 sg13g2_dfrbp_1\n")


def deck(header, netlist, output, parents=None, probes=(), stop=STOP, step=STEP, stdcell=None):
    """Text of the corner's lane deck; the cell netlist comes before the parents."""
    parents = dict(PARENTS, **(parents or {}))
    stdcell = stdcell or Path(os.environ["PDK_ROOT"]) / spice.STDCELL
    for path in [header, netlist, stdcell, *parents.values()]:
        if not Path(path).is_file():
            raise FileNotFoundError(f"lane deck input missing: {path}")
    _, bytes_main, _ = streams(stop)
    code_levels = codes(stop)
    tie = {1: "high", 0: "low"}

    lines = [
        "KAZEL lane, PRBS7 through pads and channel",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        *(f".include {Path(path).resolve()}" for path in parents.values()),
        f".include {stdcell}",
        "",
        "* supplies, the IP alone on vdd",
        "vsupply vdd  0 {vdd}",
        "vbench  vddb 0 {vdd}",
        "",
        "* phases",
    ]
    for k, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        delay = FIRST_PHASE + k * UI
        width = PHASE_PERIOD / 2 - EDGE
        lines += [f"v{name} {name}_source 0 pulse(0 {{vdd}} {seconds(delay)} 50p 50p {seconds(width)} 2n)",
                  f"xbuffer_{name} {name} {name}_source vddb 0 sg13g2_buf_4"]
    lines += [
        "",
        "* reset, released between ck0 edges",
        f"vrstb rstb_source 0 pwl(0 0 {seconds(RESET_RELEASE)} 0 {seconds(RESET_RELEASE + EDGE)} {{vdd}})",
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
        lines.append(flop(f"dm{bit}", [byte[bit] for byte in bytes_main]).rstrip())
    lines.append("xflop_dp0 dp0 dp0_n clock dm7 reset vddb 0 sg13g2_dfrbp_1")
    lines += ["", f"* pull-up and pull-down codes, {CODE_BEFORE} then {CODE_AFTER} from clkb edge {CODE_LAUNCH}"]
    for bit in range(4):
        levels = [(code >> bit) & 1 for code in code_levels]
        lines.append(flop(f"code{bit}", levels).rstrip())
    lines += [
        "",
        "* static controls",
        "xtie_high high vddb 0 sg13g2_tiehi",
        "xtie_low  low  vddb 0 sg13g2_tielo",
        "",
        "* comparator clock",
        f"vcmp_clk cmp_clk_source 0 pulse(0 {{vdd}} {seconds(CMP_START)} 50p 50p "
        f"{seconds(CMP_PERIOD / 2 - EDGE)} {seconds(CMP_PERIOD)})",
        "xbuffer_cmp_clk cmp_clk cmp_clk_source vddb 0 sg13g2_buf_4",
        "",
        "* lane",
    ]
    replica = [tie[(REPLICA >> bit) & 1] for bit in range(4)]
    pins = (["ck0", "ck90", "ck180", "ck270", "rstb"]
            + [f"dm{bit}" for bit in range(8)] + ["dp0"] + [f"dm{bit}" for bit in range(7)]
            + [f"code{bit}" for bit in range(4)] * 2
            + [tie[level] for level in POST_TAP] + ["high"]
            + replica + ["low"] + replica + replica + ["low"]
            + ["low", "cmp_clk", "clkb", "cmp_out", "txp", "txn", "calpad", "vdd", "0"])
    lines.append("xtx " + " ".join(pins[:21]))
    lines.append("+ " + " ".join(pins[21:]) + " tx")
    lines += [
        "",
        "* calibration resistor",
        f"rext calpad 0 {RESISTOR_REXT}",
        "",
        "* channel and far end",
        "xchannel txp txn rxp rxn 0 channel",
        "xpad_rxp rxp rxp vddb 0 pad",
        "xpad_rxn rxn rxn vddb 0 pad",
        f"rterm_rxp rxp centre {RESISTOR_TERM}",
        f"rterm_rxn rxn centre {RESISTOR_TERM}",
        f"xcentre centre 0 cap_cmim {CENTRE_TAP}",
        "",
        "* KLU keeps the matrix factor small next to the 4000 MOSFET evaluations",
        ".option klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join([*PROBES, *probes]),
    ]

    # The waveforms are written at every checkpoint, so a long run that is
    # stopped keeps what it reached.
    write = f"wrdata {Path(output).name} " + " ".join([*PROBES, *probes])
    marks = np.arange(CHECKPOINT, stop - CHECKPOINT / 2, CHECKPOINT)
    if marks.size:
        lines += [f"stop when time > {seconds(marks[0])}", f"tran {seconds(step)} {seconds(stop)} 0 {seconds(step)}"]
        for mark in marks[1:]:
            lines += [write, "delete all", f"stop when time > {seconds(mark)}", "resume"]
        lines += [write, "delete all", "resume"]
    else:
        lines.append(f"tran {seconds(step)} {seconds(stop)} 0 {seconds(step)}")
    lines += [write, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def supply(header):
    """Supply voltage set by the header's .param vdd line."""
    found = re.search(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", Path(header).read_text(), re.M | re.I)
    if not found:
        raise ValueError(f"{header} sets no .param vdd")
    return float(found.group(1))


# ------------------------------------------------------------------------------
# Run and figures
# ------------------------------------------------------------------------------

def simulate(header, netlist, folder, parents=None, probes=(), stop=STOP, step=STEP, stdcell=None,
             minutes=40):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "lane.txt"
    if output.exists():
        output.unlink()
    path = folder / "lane.sp"
    path.write_text(deck(header, netlist, output, parents, probes, stop, step, stdcell))
    spice.run(path, folder, minutes=minutes)
    return measure.read_table(output, [*PROBES, *probes])


def launch_edges(waves, vdd):
    """clkb rising edges after reset, checked against the bench's byte timing."""
    edges = measure.crossings(waves["time"], waves["v(clkb)"], vdd / 2)
    edges = edges[edges > RESET_RELEASE]
    expected = FIRST_LAUNCH + np.arange(edges.size) * BYTE_PERIOD
    if edges.size < launches(waves["time"][-1]) - 1:
        raise measure.MeasurementError(f"clkb gave {edges.size} rising edges after reset")
    late = edges - expected
    if np.any(late < 0) or np.any(late > BYTE_PERIOD / 4):
        raise measure.MeasurementError("clkb does not rise with the expected ph0 edges, "
                                       f"offsets {np.round(late * 1e12)} ps")
    return edges


def figures(waves, vdd):
    edges = launch_edges(waves, vdd)
    origin = edges[0]
    time = waves["time"]
    stop = time[-1]
    sent, _, _ = streams(stop)
    far = waves["v(rxp)"] - waves["v(rxn)"]
    window = (origin + SETTLE, stop - UI / 2)
    eye = measure.eye(time, far, sent, origin, UI, window)

    count = 8 * int((stop - window[0]) / BYTE_PERIOD)
    energy = measure.energy_per_bit(time, -waves["i(vsupply)"], vdd, window[0], UI, count)
    return {
        "origin": origin,
        "launch_offset": origin - FIRST_LAUNCH,
        "window": window,
        "eye": eye,
        "prbs7_errors": eye.errors,
        "prbs7_bits": eye.compared,
        "eye_height_mv": eye.height * 1e3,
        "eye_width_ui": eye.width,
        "energy_pj_per_bit": energy * 1e12,
        "energy_bits": count,
    }


def plot(path, waves, result, title):
    far = waves["v(rxp)"] - waves["v(rxn)"]
    measure.plot_eye(path, waves["time"], far, result["origin"], UI, result["eye"].delay,
                     result["window"], title)


def cell_netlist(folder, directory=ROOT / "circuits"):
    """The eight leaf cells in sign-off order, as one file."""
    path = Path(folder) / "cells.sp"
    parts = []
    for cell in CELLS:
        source = Path(directory) / f"{cell}.sp"
        if not source.is_file():
            raise FileNotFoundError(f"cell missing: {source}")
        parts.append(source.read_text())
    path.write_text("\n".join(parts))
    return path
