#!/usr/bin/env python3
# ==============================================================================
# ctlreg_reset.py          Pads in reset from either ctlreg state
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kazel import bench, measure, spice  # noqa: E402

# ------------------------------------------------------------------------------
# Timing and levels
# ------------------------------------------------------------------------------

FIRST_PHASE = 1e-9        # first ck0 rising edge, then every 2 ns
RELEASE     = 4e-9        # rstb rises between ck0 edges
ENABLE      = 7e-9        # en input rises between the first two clkb edges
STOP        = 11e-9
CLEARED     = 3e-9        # en has cleared by then from an enabled start, see below
LEAK        = 10e-6       # pad current that counts as released
BIAS_P      = 0.25        # pad bias as a fraction of vdd, txp below and txn above
BIAS_N      = 0.75
CODE        = 9           # code at the ctlreg inputs after reset
PROBES      = ["v(clkb)", "v(qen)", "i(vbiasp)", "i(vbiasn)",
               *(f"v(q{half}{bit})" for half in ("pu", "pd") for bit in range(4))]

# Starting states forced on the register's storage nodes, en and the codes.
# qen drives the en pins of all twelve segments, so from an enabled start it
# takes about 2 ns to fall, and the pads drive until then.
STARTS = {
    "enabled":  dict(en=1, code=8),
    "disabled": dict(en=0, code=7),
}
CELLS = ("clkbuf", "ctlreg", "segment", "pad", "driver")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def seconds(value):
    return f"{value * 1e9:.4f}n"


def storage(name, level, vdd):
    """Initial state of one ctlreg flop: slave node at q, slave_out opposite."""
    node = f"xcontrol.xflop_{name}"
    high, low = (f"{vdd:g}", "0") if level else ("0", f"{vdd:g}")
    return [f".ic v({node}.slave)={high} v({node}.slave_out)={low} v({node}.slave_fb)={high}"]


def deck(header, output, start, vdd):
    state = STARTS[start]
    root = os.environ["PDK_ROOT"]
    lines = [f"KAZEL ctlreg reset testbench, start {start}",
             f".include {Path(header).resolve()}",
             *(f".include {ROOT / 'circuits' / (cell + '.sp')}" for cell in CELLS),
             f".include {root}/{spice.STDCELL}",
             "",
             "* supplies",
             "vsupply vdd  0 {vdd}",
             "vbench  vddb 0 {vdd}",
             "",
             "* phases and reset through kit buffers"]
    for k, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        delay = FIRST_PHASE + k * 0.5e-9
        lines += [f"v{name} {name}_source 0 pulse(0 {{vdd}} {seconds(delay)} 50p 50p 0.95n 2n)",
                  f"xbuffer_{name} {name} {name}_source vddb 0 sg13g2_buf_4"]
    lines += [f"vrstb rstb_source 0 pwl(0 0 {seconds(RELEASE)} 0 {seconds(RELEASE + 50e-12)} {{vdd}})",
              "xbuffer_rstb rstb rstb_source vddb 0 sg13g2_buf_4",
              "xtie_high high vddb 0 sg13g2_tiehi",
              "xtie_low  low  vddb 0 sg13g2_tielo",
              "",
              "* register inputs: code 9 on both halves, no post tap, en late"]
    bits = ["high" if (CODE >> bit) & 1 else "low" for bit in range(4)]
    lines += [f"ven en_source 0 pwl(0 0 {seconds(ENABLE)} 0 {seconds(ENABLE + 50e-12)} {{vdd}})",
              "xbuffer_en en en_source vddb 0 sg13g2_buf_1",
              "",
              "* clocking, register, driver and pads",
              "xclock ck0 ck90 ck180 ck270 rstb ph0 ph1 ph2 ph3 clkb vdd 0 clkbuf",
              f"xcontrol {' '.join(bits)} {' '.join(bits)} low low low low en clkb rstb",
              "+ qpu0 qpu1 qpu2 qpu3 qpd0 qpd1 qpd2 qpd3 qpost0 qpost1 qpost2 qpost3 qen vdd 0 ctlreg",
              "xdriver m mb p pb qpu0 qpu1 qpu2 qpu3 qpd0 qpd1 qpd2 qpd3 qpost0 qpost1 qpost2 qpost3 qen",
              "+ outp outn vdd vdd 0 driver",
              "xpadp txp outp vdd 0 pad",
              "xpadn txn outn vdd 0 pad",
              "",
              "* static data, m high: an enabled driver pulls txp up and txn down",
              "xbuffer_m  m  high vddb 0 sg13g2_buf_4",
              "xbuffer_mb mb low  vddb 0 sg13g2_buf_4",
              "xbuffer_p  p  low  vddb 0 sg13g2_buf_4",
              "xbuffer_pb pb high vddb 0 sg13g2_buf_4",
              "",
              "* pad bias, each against the level its enabled side drives away from",
              f"vbiasp txp 0 {{{BIAS_P}*vdd}}",
              f"vbiasn txn 0 {{{BIAS_N}*vdd}}",
              "",
              "* forced start of the register"]
    lines += storage("en", state["en"], vdd)
    for half in ("pu", "pd"):
        for bit in range(4):
            lines += storage(f"{half}{bit}", (state["code"] >> bit) & 1, vdd)
    for bit in range(4):
        lines += storage(f"post{bit}", 0, vdd)
    lines += ["",
              ".option klu",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 10p {seconds(STOP)} 0 50p",
              f"wrdata {Path(output).name} " + " ".join(PROBES),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(waves, vdd):
    """Pad currents and register outputs in reset and after en is captured."""
    time = waves["time"]
    edges = measure.crossings(time, waves["v(clkb)"], vdd / 2)
    edges = edges[edges > ENABLE]
    if edges.size == 0:
        raise measure.MeasurementError("no clkb edge captured en")
    capture = edges[0]
    pads = np.maximum(np.abs(waves["i(vbiasp)"]), np.abs(waves["i(vbiasn)"]))
    held = (time >= CLEARED) & (time <= capture)
    driven = time >= capture + 1e-9
    if not np.any(held) or not np.any(driven):
        raise measure.MeasurementError("the run does not cover reset and the enabled driver")
    early = pads[time < capture] > LEAK
    release = time[np.nonzero(early)[0].max()] if np.any(early) else 0.0

    # register outputs over the reset, against code 0111 with en low
    inside = (time >= CLEARED) & (time <= RELEASE)
    wrong = 0
    for half in ("pu", "pd"):
        for bit in range(4):
            wave = waves[f"v(q{half}{bit})"][inside]
            wrong += int(np.any((wave > vdd / 2) != bool((7 >> bit) & 1)))
    wrong += int(np.any(waves["v(qen)"][inside] > vdd / 2))
    return {
        "pad_current_start_ma": float(pads[0] * 1e3),
        "pad_release_ns": float(release * 1e9),
        "pad_leak_held_ua": float(pads[held].max() * 1e6),
        "pad_current_enabled_ma": float(pads[driven].min() * 1e3),
        "reset_output_errors": wrong,
        "en_capture_ns": float(capture * 1e9),
    }


def run(corner, folder, start, header=None):
    folder = Path(folder) / start
    folder.mkdir(parents=True, exist_ok=True)
    if header is None:
        header = folder / "header.sp"
        header.write_text(spice.header(corner))
    output = folder / "reset.txt"
    if output.exists():
        output.unlink()
    vdd = bench.header_value(Path(header).read_text(), r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", "vdd")
    path = folder / "reset.sp"
    path.write_text(deck(header, output, start, vdd))
    spice.run(path, folder, minutes=15)
    return figures(measure.read_table(output, PROBES), vdd)


def main():
    parser = argparse.ArgumentParser(description="ctlreg reset with the driver and pads behind it")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--folder", default=str(ROOT / "build" / "ctlreg_reset"))
    arguments = parser.parse_args()
    watch = bench.Stopwatch()
    for start in STARTS:
        for name, value in run(arguments.corner, Path(arguments.folder) / arguments.corner, start).items():
            print(f"{start}_{name} = {value:.6g}")
        watch.lap(f"start {start}")


if __name__ == "__main__":
    main()
