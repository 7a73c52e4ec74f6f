#!/usr/bin/env python3
# ==============================================================================
# driver_check.py          Driver impedance, edges and de-emphasis
# ==============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kazel import spice  # noqa: E402
import segment_codes  # noqa: E402

UI      = 0.5e-9
EDGE    = 30e-12
LOADS   = (5e-3, 7e-3)
PATTERN = [0, 0, 0, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 1, 1]
STDCELL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


# ------------------------------------------------------------------------------
# Common deck parts
# ------------------------------------------------------------------------------

def includes(corner):
    root = Path(os.environ["PDK_ROOT"])
    lines = [spice.header(corner),
             f".include {root / STDCELL}"]
    lines += [f".include {ROOT / 'circuits' / cell}.sp" for cell in ("segment", "pad", "driver")]
    lines += ["vdd vdd 0 {vdd}", "vlo lo 0 0", "vcm cm 0 {vdd/2}"]
    return lines


def code_nets(pull_up, pull_down, post):
    """Static control levels from ideal rails, as a register output would hold them."""
    bits = [(pull_up >> k) & 1 for k in range(4)] + [(pull_down >> k) & 1 for k in range(4)]
    bits += [1 if k < post else 0 for k in range(4)]
    return " ".join("vdd" if bit else "lo" for bit in bits) + " vdd"


def pwl(bits, invert=False):
    points = []
    level = None
    for index, bit in enumerate(bits):
        value = (1 - bit) if invert else bit
        start = index * UI
        if level is None:
            points.append((0.0, value))
        elif value != level:
            points.append((start, level))
            points.append((start + EDGE, value))
        level = value
    return " ".join(f"{time:.4e} {{{value}*vdd}}" for time, value in points)


# ------------------------------------------------------------------------------
# Impedance, two load currents
# ------------------------------------------------------------------------------

def impedance_deck(corner, pull_up, pull_down):
    lines = [f"driver impedance, {corner} corner"] + includes(corner)
    for state, level in (("hi", "vdd"), ("lo", "lo")):
        other = "lo" if level == "vdd" else "vdd"
        lines.append(f"xd_{state} {level} {other} lo vdd {code_nets(pull_up, pull_down, 0)} "
                     f"core_p_{state} core_n_{state} vdd vdd 0 driver")
        lines.append(f"xpp_{state} pad_p_{state} core_p_{state} vdd 0 pad")
        lines.append(f"xpn_{state} pad_n_{state} core_n_{state} vdd 0 pad")

    # High side sources the load current, low side sinks it
    lines += ["vload load 0 {vdd}",
              "ip_hi pad_p_hi 0    dc 0", "in_hi load pad_n_hi dc 0",
              "ip_lo load pad_p_lo dc 0", "in_lo pad_n_lo 0    dc 0"]

    # Supply current on its own rail, data high into the characterisation load
    lines += ["vsupply supply 0 {vdd}",
              f"xd_dc vdd lo lo vdd {code_nets(pull_up, pull_down, 0)} core_p_dc core_n_dc supply supply 0 driver",
              "xpp_dc pad_p_dc core_p_dc supply 0 pad", "xpn_dc pad_n_dc core_n_dc supply 0 pad",
              "rlp_dc pad_p_dc cm 50", "rln_dc pad_n_dc cm 50"]
    lines += [".control"]
    for load in LOADS:
        lines += [f"alter ip_hi dc={load}", f"alter in_hi dc={load}",
                  f"alter ip_lo dc={load}", f"alter in_lo dc={load}", "op"]
        for net in ("pad_p_hi", "pad_n_hi", "pad_p_lo", "pad_n_lo"):
            lines.append(f"print v({net})")
        lines.append("print i(vsupply)")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def series(text, name):
    """Every value printed under one name, in order."""
    found = []
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().lower() == name:
            found.append(float(parts[1]))
    return found


def impedance(volts, loads, sourcing):
    """Output impedance from pad voltages at two load currents."""
    if len(volts) != 2 or len(loads) != 2 or loads[1] <= loads[0]:
        raise ValueError(f"need two voltages at two rising load currents, got {volts}, {loads}")
    drop = volts[0] - volts[1] if sourcing else volts[1] - volts[0]
    if drop <= 0:
        raise ValueError(f"pad voltage moved the wrong way with load: {volts}")
    return drop / (loads[1] - loads[0])


# ------------------------------------------------------------------------------
# Edges and de-emphasis
# ------------------------------------------------------------------------------

def edge_deck(corner, pull_up, pull_down, data_file):
    lines = [f"driver edges and de-emphasis, {corner} corner"] + includes(corner)
    for post in (0, 4):
        sources = {"m": pwl(PATTERN), "mb": pwl(PATTERN, invert=True),
                   "p": pwl([0] + PATTERN[:-1]), "pb": pwl([0] + PATTERN[:-1], invert=True)}
        for name, points in sources.items():
            lines.append(f"v{name}_k{post} a{name}_k{post} 0 pwl({points})")
            lines.append(f"xb{name}_k{post} {name}_k{post} a{name}_k{post} vdd 0 sg13g2_buf_4")
        lines.append(f"xd_k{post} m_k{post} mb_k{post} p_k{post} pb_k{post} "
                     f"{code_nets(pull_up, pull_down, post)} "
                     f"cp_k{post} cn_k{post} vdd vdd 0 driver")
        for side in ("p", "n"):
            lines.append(f"xpad{side}_k{post} tx{side}_k{post} c{side}_k{post} vdd 0 pad")
            lines.append(f"rl{side}_k{post} tx{side}_k{post} cm 50")
            lines.append(f"cl{side}_k{post} tx{side}_k{post} 0 200f")
    stop = len(PATTERN) * UI
    waves = "v(am_k0) v(txp_k0) v(txn_k0) v(txp_k4) v(txn_k4)"

    # A 5 ps step limit keeps the 12-segment deck to minutes; the edges are still
    # resolved by the truncation error control.
    lines += [".control", f"save {waves}", f"tran 5p {stop:.4e}",
              f"wrdata {data_file} {waves}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing(time, wave, level, start, rising):
    """First time after start at which the wave crosses level in the given direction."""
    index = numpy.searchsorted(time, start)
    before, after = wave[index:-1], wave[index + 1:]
    if rising:
        hits = numpy.nonzero((before < level) & (after >= level))[0]
    else:
        hits = numpy.nonzero((before > level) & (after <= level))[0]
    if len(hits) == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {start:.3e} s")
    k = index + hits[0]
    return time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])


def level_at(time, wave, when):
    return float(numpy.interp(when, time, wave))


def edges(time, wave, source, vdd, rise_start, fall_start):
    """Rise and fall (20-80%) at the pad and the delay from the data source."""
    high = level_at(time, wave, fall_start - 0.05 * UI)
    low = level_at(time, wave, rise_start - 0.05 * UI)
    swing = high - low
    if swing < 0.2 * vdd:
        raise ValueError(f"pad swing only {swing:.3f} V")
    figures = {}
    for name, start, rising in (("rise", rise_start, True), ("fall", fall_start, False)):
        first, last = (0.2, 0.8) if rising else (0.8, 0.2)
        t1 = crossing(time, wave, low + first * swing, start, rising)
        t2 = crossing(time, wave, low + last * swing, start, rising)
        launch = crossing(time, source, vdd / 2, start - UI / 4,
                          PATTERN[round(start / UI)] == 1)
        figures[f"{name}_ps"] = (t2 - t1) * 1e12
        figures[f"{name}_delay_ps"] = (crossing(time, wave, low + 0.5 * swing, start, rising) - launch) * 1e12
    return figures


def deemphasis(time, difference, delay):
    """Transition bit over steady bit, each read in the middle of its UI."""
    figures = []
    for first, last in ((3, 7), (8, 12)):
        transition = level_at(time, difference, (first + 0.5) * UI + delay)
        steady = level_at(time, difference, (last + 0.5) * UI + delay)
        if transition * steady <= 0 or abs(transition) <= abs(steady):
            raise ValueError(f"transition {transition:.3f} V against steady {steady:.3f} V")
        figures.append(20 * math.log10(transition / steady))
    return figures


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def check(corner, folder, pull_up=None, pull_down=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    if pull_up is None or pull_down is None:
        table = segment_codes.table(corner, folder)
        pull_up, pull_down = int(table["code_pu"]), int(table["code_pd"])
    figures["code_pu"], figures["code_pd"] = pull_up, pull_down

    path = folder / f"driver_impedance_{corner}.sp"
    path.write_text(impedance_deck(corner, pull_up, pull_down))
    text = spice.run(path, folder)
    vdd = spice.corners()[corner]["vdd"]
    for net, name, sourcing in (("pad_p_hi", "zp_high", True), ("pad_n_hi", "zn_low", False),
                                ("pad_p_lo", "zp_low", False), ("pad_n_lo", "zn_high", True)):
        figures[f"{name}_ohm"] = impedance(series(text, f"v({net})"), LOADS, sourcing)
    supply = series(text, "i(vsupply)")
    if len(supply) != 2 or supply[0] >= 0:
        raise ValueError(f"supply current missing or of the wrong sign: {supply}")
    figures["idd_segment_ua"] = -supply[0] / 12 * 1e6

    data = folder / f"driver_edges_{corner}.txt"
    path = folder / f"driver_edges_{corner}.sp"
    path.write_text(edge_deck(corner, pull_up, pull_down, data.name))
    spice.run(path, folder)
    columns = numpy.loadtxt(data)
    if columns.ndim != 2 or columns.shape[1] != 10:
        raise ValueError(f"unexpected waveform file {data}")
    time = columns[:, 0]
    source, txp0, txn0, txp4, txn4 = (columns[:, k] for k in (1, 3, 5, 7, 9))
    for side, wave, rise_start, fall_start in (("p", txp0, 3 * UI, 8 * UI), ("n", txn0, 8 * UI, 13 * UI)):
        found = edges(time, wave, source, vdd, rise_start, fall_start)
        for name, value in found.items():
            figures[f"{side}_{name}"] = value
    delay = figures["p_rise_delay_ps"] * 1e-12
    steps = deemphasis(time, txp4 - txn4, delay)
    figures["deemphasis_rise_db"], figures["deemphasis_fall_db"] = steps
    figures["deemphasis_db"] = min(steps)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical", choices=sorted(spice.corners()))
    parser.add_argument("--pu", type=int)
    parser.add_argument("--pd", type=int)
    parser.add_argument("--folder", default=str(ROOT / "build" / "segment" / "driver"))
    arguments = parser.parse_args()
    figures = check(arguments.corner, arguments.folder, arguments.pu, arguments.pd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
