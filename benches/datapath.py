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

from kazel import spice  # noqa: E402
from kazel.lane import prbs7  # noqa: E402,F401
from kazel.nrz import (compare, crossings, narrowest_bit, read_waves, sample_bits,  # noqa: E402
                       rising_slot_margins, skew)

UI        = 0.5e-9
PERIOD    = 2e-9
BYTES     = 18
SEGMENTS  = 12
LOAD_PIN  = 4e-15
LOAD_WIRE = 50e-15
SIGNALS   = ["q", "qb", "n0", "n1", "n2", "n3", "ph0", "ph1", "ph2", "ph3", "clkb"]


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def data_source(name, bits, vdd, edge=50e-12):
    """PWL for one flop D pin, changing midway between launching edges."""
    points = [(0.0, bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            time = 1e-9 + 4e-9 * k
            points += [(time, bits[k - 1]), (time + edge, bits[k])]
    text = " ".join(f"{time * 1e9:.3f}n {level * vdd:.3f}" for time, level in points)
    return f"v{name} {name} 0 pwl({text})"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(corner, count=BYTES):
    """Deck text and the bits sent, bit 0 of each byte first."""
    vdd = spice.corners()[corner]["vdd"]
    sent = prbs7(8 * count)
    stop = 4e-9 * count + 12e-9
    stdcell = Path(os.environ["PDK_ROOT"], spice.STDCELL)
    lines = [
        "* datapath bench, retimer and serializer with PRBS7",
        spice.header(corner).rstrip(),
        f".include {stdcell}",
        f".include {ROOT / 'circuits' / 'retimer.sp'}",
        f".include {ROOT / 'circuits' / 'serializer.sp'}",
        "",
        "* supplies",
        "vbench vddb 0 {vdd}",
        "vret   vddr 0 {vdd}",
        "vser   vdds 0 {vdd}",
        "vrstb  rstin 0 pwl(0 0 2.4n 0 2.45n {vdd})",
        "",
        "* phases through kit buffers",
    ]
    for k in range(4):
        delay = 1e-9 + k * UI
        lines.append(f"vck{k} ck{k} 0 pulse(0 {{vdd}} {delay * 1e9:.3f}n 50p 50p 0.95n 2n)")
        lines.append(f"xbck{k} ph{k} ck{k} vddb 0 sg13g2_buf_4")
        lines.append(f"xcph{k} ph{k} 0 cparasitic c=20f")  # second slice and wire
    lines += [
        "",
        "* byte clock, ph0 divided by two",
        "xbrst rstb rstin vddb 0 sg13g2_buf_4",
        "xdiv  half halfb ph0 halfb rstb vddb 0 sg13g2_dfrbp_1",
        "xbclk clkb half vddb 0 sg13g2_buf_4",
        "xcclk clkb 0 cparasitic c=30f",
        "",
        "* byte launch flops",
    ]
    for j in range(8):
        lines.append(data_source(f"dd{j}", [sent[8 * k + j] for k in range(count)], vdd))
        lines.append(f"xfd{j} d{j} db{j} clkb dd{j} rstb vddb 0 sg13g2_dfrbp_1")
    lines += [
        "",
        "* device under test",
        "xret d0 d1 d2 d3 d4 d5 d6 d7 clkb ph0 ph1 ph2 ph3 n0 n1 n2 n3 vddr 0 retimer",
        "xser n0 n1 n2 n3 ph0 ph1 ph2 ph3 q qb vdds 0 serializer",
        "",
        "* 12 segment inputs at the 4 fF upper estimate, plus 50 fF of wire",
        f"cpinq  q  0 {SEGMENTS * LOAD_PIN * 1e15:.1f}f",
        f"cpinqb qb 0 {SEGMENTS * LOAD_PIN * 1e15:.1f}f",
        f"xcwq   q  0 cparasitic c={LOAD_WIRE * 1e15:.1f}f",
        f"xcwqb  qb 0 cparasitic c={LOAD_WIRE * 1e15:.1f}f",
        "",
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

    setups, holds = [], []
    for i in range(4):
        setup, hold = rising_slot_margins(time, waves[f"n{i}"], waves[f"ph{i}"],
                                          waves[f"ph{(i + 1) % 4}"], level, start - UI, stop)
        found[f"setup_n{i}_ps"] = setup * 1e12
        found[f"hold_n{i}_ps"] = hold * 1e12
        setups.append(setup)
        holds.append(hold)
    found["setup_min_ps"] = min(setups) * 1e12
    found["hold_min_ps"] = min(holds) * 1e12

    cycles = int((stop - start) // (2 * PERIOD))
    if cycles < 1:
        raise ValueError("window shorter than one byte clock cycle")
    window = (time >= start) & (time <= start + cycles * 2 * PERIOD)
    span = time[window][-1] - time[window][0]
    for block, source in (("retimer", "i(vret)"), ("serializer", "i(vser)")):
        found[f"supply_current_{block}_ma"] = -np.trapezoid(waves[source][window], time[window]) / span * 1e3
    return found


def run(corner, folder=None, count=BYTES):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "datapath" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    text, sent = deck(corner, count)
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
    options = parser.parse_args()
    found = run(options.corner, options.folder, options.bytes)
    for name, value in found.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
