# ==============================================================================
# pulse_widths.py          One-bit pulse widths along the segment's pre-driver
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kazel import characterise, measure, spice, weighted  # noqa: E402
from kazel.rate import by_name  # noqa: E402

SEGMENTS = 12
LEAD     = [0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 1, 1, 1, 1]

# Each code window sends one-bit highs after four lows and one-bit lows after
# four highs, one of each in every serializer slot, and ends high so that the
# next window opens on a falling edge.
WINDOW   = ([0, 0, 0, 0, 1] * 4 + [0, 0, 0, 0]
            + [1, 1, 1, 1, 0] * 4 + [1, 1, 1, 1])
BYTES    = len(WINDOW) // 8

STAGES = {
    "serializer": "m",
    "select":     "s3",
    "spine":      "datab",
    "light data": "data",
}
LEGS = ["ab", "gb", "g3", "g2", "g1", "g0"]


# ------------------------------------------------------------------------------
# Pattern and deck
# ------------------------------------------------------------------------------

def pattern(codes):
    return LEAD + WINDOW * len(codes)


def code_list(codes):
    """Code at each clkb edge: one window's bytes a code, the first from the start."""
    found = [codes[0]]
    for code in codes:
        found += [code] * BYTES
    return found + [codes[-1]] * 4


def nodes(copy=None):
    """Probed nets of the weighted copy by stage name; with a copy, only the nets that it holds."""
    text = Path(copy).read_text() if copy else None
    names = {}
    for side in ("xsp", "xsn"):
        for stage, net in STAGES.items():
            if net == "m":
                continue
            names[f"{side} {stage}"] = f"xmain.xcore_{side}_{net}"
        for half in ("xup", "xdn"):
            for leg in LEGS:
                names[f"{side} {half}.{leg}"] = f"xmain.xcore_{side}_{half}_{leg}"
    if text is None:
        return names
    return {name: net for name, net in names.items() if f" {net.split('.', 1)[1]} " in text}


def deck(header, netlist, copy, output, codes, rate):
    sent = pattern(codes)
    bits = sent + [1] * 12
    stop = (characterise.PHASE_UI + len(sent) + 8) * rate.ui + characterise.LATENCY
    probes = (["v(m)", "v(mb)", "v(txp)", "v(txn)", "i(vpredriver)", "i(vlegs)"]
              + [f"v({net})" for net in nodes(copy).values()])
    ctl = characterise.ports(netlist, "ctlreg")
    lines = [
        f"KAZEL pre-driver pulse widths, codes {' '.join(map(str, codes))}, {rate.label()}",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {Path(copy).resolve()}",
        f".include {characterise.WIRES}",
        f".include {Path(os.environ['PDK_ROOT']) / spice.STDCELL}",
        "",
        "* supplies, the segments' logic and legs on meters of their own",
        "vsupply vdd 0 {vdd}",
        "vbench  vddb 0 {vdd}",
        "vpredriver vdd vdd_predriver 0",
        "vlegs      vdd vddo 0",
        "vmiddle middle 0 {vdd/2}",
        "",
        "* phases",
    ]
    for k, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        delay = (characterise.PHASE_UI + k) * rate.ui
        width = rate.phase_period / 2 - characterise.EDGE
        lines += [f"v{name} {name}_source 0 pulse(0 {{vdd}} {characterise.seconds(delay)} 50p 50p "
                  f"{characterise.seconds(width)} {characterise.seconds(rate.phase_period)})",
                  f"xbuffer_{name} {name} {name}_source vddb 0 sg13g2_buf_4"]
    release = characterise.RELEASE_UI * rate.ui
    lines += [
        "",
        "* reset",
        f"vrstb rstb_source 0 pwl(0 0 {characterise.seconds(release)} 0 "
        f"{characterise.seconds(release + characterise.EDGE)} {{vdd}})",
        "xbuffer_rstb rstb rstb_source vddb 0 sg13g2_buf_4",
        "xbuffer_reset reset rstb_source vddb 0 sg13g2_buf_4",
        "xtie_high high vddb 0 sg13g2_tiehi",
        "xtie_low  low  vddb 0 sg13g2_tielo",
        "",
        "* nibbles and codes",
        *characterise.nibble_flops(stop, lambda index: bits[index] if index < len(bits) else 1, rate),
        *characterise.code_inputs("cu", code_list(codes), rate),
        "",
        "* serializers, controls and the driver as one main segment of weight 12",
        "xclock ck0 ck90 ck180 ck270 rstb ph0 ph1 ph2 ph3 clkb vdd 0 clkbuf",
        "xsermain nm0 nm1 nm2 nm3 ph0 ph1 ph2 ph3 m mb vdd 0 serializer",
        "xserpost np0 np1 np2 np3 ph0 ph1 ph2 ph3 p pb vdd 0 serializer",
        *characterise.instance("xcontrol", "ctlreg", ctl, {
            **{f"pu{index}": f"cu{index}" for index in range(4)},
            **{f"pd{index}": f"cu{index}" for index in range(4)},
            **{f"post{index}": "low" for index in range(4)},
            "en": "high", "clkb": "clkb", "rstb": "rstb", "vss": "0"}),
        f"xmain m mb p pb low qpu0 qpu1 qpu2 qpu3 qpd0 qpd1 qpd2 qpd3 low low qen outp outn vddo "
        f"vdd_predriver 0 {weighted.NAME} weight={SEGMENTS}",
        "xwires m mb p pb qpu0 qpu1 qpu2 qpu3 qpd0 qpd1 qpd2 qpd3 qen outp outn 0 driver_wires",
        *(f"xwph{k} ph{k} 0 cparasitic c=30f" for k in range(4)),
        "xwclkb clkb 0 cparasitic c=40f",
        *(f"xwl{net} {net} 0 cparasitic c=10f" for net in ("m", "mb", "p", "pb")),
        *(f"xwl{net} {net} 0 cparasitic c=20f" for net in
          [f"qpu{bit}" for bit in range(4)] + [f"qpd{bit}" for bit in range(4)] + ["qen", "outp", "outn"]),
        "",
        "* pads and characterisation load",
        "xpadp txp outp vdd 0 pad",
        "xpadn txn outn vdd 0 pad",
        "rloadp txp middle 50",
        "rloadn txn middle 50",
        "cloadp txp 0 200f",
        "cloadn txn 0 200f",
        "",
        ".option klu",
        ".option reltol=2e-3 vntol=1e-5 abstol=1e-10",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(probes),
        f"tran 20p {characterise.seconds(stop)} 0 20p",
        f"wrdata {Path(output).name} " + " ".join(probes),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", probes


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def crossings(time, wave, level):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def transitions(sent, rate):
    """Ideal time of every bit change at the serializer's slot edges, and the run length it opens."""
    found = []
    for index in range(1, len(sent)):
        if sent[index] != sent[index - 1]:
            length = 1
            while index + length < len(sent) and sent[index + length] == sent[index]:
                length += 1
            found.append(((characterise.PHASE_UI + index) * rate.ui, length, index))
    return found


def matched(cross, ideal, ui):
    """Crossing nearest each ideal transition after the node's own latency, or None."""
    if len(cross) < 4:
        return [None] * len(ideal)
    times = np.array([item[0] for item in ideal])
    best, latency = None, 0.0
    for trial in np.arange(0.0, 3.0e-9, 2e-12):
        distance = np.abs(cross[:, None] - times[None, :] - trial).min(axis=1)
        score = np.minimum(distance, 0.5 * ui).sum()
        if best is None or score < best:
            best, latency = score, trial
    found = []
    for time in times:
        near = np.abs(cross - time - latency)
        k = int(near.argmin())
        found.append(cross[k] if near[k] < 0.4 * ui else None)
    return found


def widths(cross, ideal, ui, window, sent):
    """Width and sent bit of the one-bit runs opened inside window (first, last bit index)."""
    times = matched(cross, ideal, ui)
    result = []
    for k, (time, length, index) in enumerate(ideal[:-1]):
        if length == 1 and window[0] <= index < window[1] and times[k] is not None and times[k + 1] is not None:
            result.append((times[k + 1] - times[k], sent[index]))
    return result


def latencies(cross, ideal, ui, window, sent):
    """Mean delay of the crossings that follow a run of two bits or more, for sent rising and falling edges."""
    times = matched(cross, ideal, ui)
    found = {1: [], 0: []}
    for k, (time, length, index) in enumerate(ideal):
        if window[0] <= index < window[1] and times[k] is not None and index >= 2 and sent[index - 2] == sent[index - 1]:
            found[sent[index]].append(times[k] - time)
    if not found[1] or not found[0]:
        return "-"
    return f"{np.mean(found[1]) * 1e12:7.1f} {np.mean(found[0]) * 1e12:7.1f}"


def summary(found):
    if not found:
        return "-"
    cells = []
    for level in (1, 0):
        chosen = [width for width, bit in found if bit == level]
        cells.append(f"{min(chosen) * 1e12:6.1f}" if chosen else "     -")
    return " ".join(cells) + f" {np.mean([width for width, _ in found]) * 1e12:6.1f}"


def report(waves, codes, rate, vdd, copy):
    sent = pattern(codes)
    ideal = transitions(sent, rate)
    ui = rate.ui
    time = waves["time"]
    signals = {"xsp serializer": waves["v(m)"], "xsn serializer": waves["v(mb)"]}
    signals.update({name: waves[f"v({net})"] for name, net in nodes(copy).items() if f"v({net})" in waves})
    pad = waves["v(txp)"] - waves["v(txn)"]
    common = (waves["v(txp)"] + waves["v(txn)"]) / 2
    order = ["serializer", *list(STAGES)[1:], *[f"{half}.{leg}" for half in ("xup", "xdn") for leg in LEGS]]

    print(f"# one-bit runs sent high and sent low, narrowest of each and mean of all in ps, {rate.label()}, "
          f"UI {ui * 1e12:.0f} ps")
    print(f"{'code':>5} {'node':<16} {'xsp high low mean':>22} {'xsn high low mean':>22}")
    for number, code in enumerate(codes):
        start = len(LEAD) + number * len(WINDOW)
        window = (start, start + len(WINDOW))
        for stage in order:
            cells = []
            if f"xsp {stage}" not in signals:
                continue
            for side in ("xsp", "xsn"):
                found = widths(crossings(time, signals[f"{side} {stage}"], vdd / 2), ideal, ui, window, sent)
                cells.append(summary(found))
            print(f"{code:>5} {stage:<16} {cells[0]:>22} {cells[1]:>22}")
        found = widths(crossings(time, pad, 0.0), ideal, ui, window, sent)
        if len(found) == 8:
            narrowest = min(width for width, _ in found)
            print(f"{code:>5} {'pads':<16} {summary(found):>22}  narrowest {narrowest / ui:.3f} UI")
        else:
            print(f"{code:>5} {'pads':<16} {len(found)} of 8 one-bit runs found")

    print("# crossing after the bit boundary on settled edges, sent rising / falling, ps, first window")
    window = (len(LEAD), len(LEAD) + len(WINDOW))
    for stage in order:
        if f"xsp {stage}" not in signals:
            continue
        cells = []
        for side in ("xsp", "xsn"):
            found = latencies(crossings(time, signals[f"{side} {stage}"], vdd / 2), ideal, ui, window, sent)
            cells.append(found)
        print(f"{stage:<16} {cells[0]:>16} {cells[1]:>16}")
    print(f"{'pads':<16} {latencies(crossings(time, pad, 0.0), ideal, ui, window, sent):>16}")

    print("# pads' common mode, peak to peak in mV, from the code step to the next")
    for number, code in enumerate(codes):
        step = (characterise.CAPTURE_UI * ui + (1 + number * BYTES) * rate.byte_period)
        end = step + BYTES * rate.byte_period
        inside = (time >= step) & (time < end)
        settled = (time >= step + 1.5e-9) & (time < end)
        previous = codes[number - 1] if number else code
        jump = abs(code - previous) > 1
        print(f"code {previous:>2} -> {code:>2}  {np.ptp(common[inside]) * 1e3:6.1f} step included  "
              f"{np.ptp(common[settled]) * 1e3:6.1f} from 1.5 ns after{'  (not one LSB)' if jump else ''}")

    first = characterise.CAPTURE_UI * ui + rate.byte_period
    inside = time >= first
    span = time[inside]
    energy = {}
    for name in ("predriver", "legs"):
        current = waves[f"i(v{name})"][inside]
        energy[name] = np.trapezoid(current, span) * vdd
    changes = sum(1 for k in range(len(LEAD) + 1, len(sent)) if sent[k] != sent[k - 1])
    print(f"# energy over {len(sent) - len(LEAD)} bits with {changes} transitions: pre-drivers "
          f"{energy['predriver'] * 1e12 / changes:.3f} pJ a transition, "
          f"{energy['predriver'] * 1e12 / changes * 0.504:.3f} pJ a PRBS bit at 0.504 transitions a bit; "
          f"legs {energy['legs'] * 1e12 / (len(sent) - len(LEAD)):.3f} pJ a bit")


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def cells(segment, folder):
    parts = [(ROOT / "circuits" / f"{cell}.sp").read_text() for cell in ("clkbuf", "ctlreg", "pad")]
    parts.append((ROOT / "build" / "extracted" / "serializer.spice").read_text())
    parts.append(Path(segment).read_text())
    path = Path(folder) / "cells.sp"
    path.write_text("\n".join(parts))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="One-bit pulse widths stage by stage in the segment.")
    parser.add_argument("folder", help="run folder")
    parser.add_argument("--segment", default=str(ROOT / "build" / "extracted" / "segment.spice"))
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--rate", default="2g5")
    parser.add_argument("--codes", default="7", help="comma-separated codes, one window each")
    parser.add_argument("--report", action="store_true", help="measure an earlier run only")
    args = parser.parse_args(argv)
    rate = by_name(args.rate)
    codes = [int(code) for code in args.codes.split(",")]
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(spice.header(args.corner))
    vdd = spice.corners()[args.corner]["vdd"]
    netlist = cells(args.segment, folder)
    copy = weighted.write(netlist, folder)
    text, probes = deck(header, netlist, copy, folder / "waves.txt", codes, rate)
    if args.report:
        written = (folder / "waves.txt").read_text().split("\n", 1)[0].split()[1:]
        probes = [name for name in probes if name in written]
    else:
        (folder / "deck.sp").write_text(text)
        spice.run(folder / "deck.sp", folder, minutes=60, niceness=5)
    waves = measure.read_table(folder / "waves.txt", probes)
    print(f"# {folder.name}: {args.corner}, {rate.label()}, segment {args.segment}")
    report(waves, codes, rate, vdd, copy)


if __name__ == "__main__":
    main()
