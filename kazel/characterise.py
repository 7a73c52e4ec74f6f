# ==============================================================================
# characterise.py          Edge characterisation deck and its runs
# ==============================================================================

import math
import multiprocessing
import os
import resource
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from kazel import measure, spice, weighted
from kazel.rate import RATE_2G0

ROOT = spice.ROOT
DRIVER = ROOT / "circuits" / "driver.sp"
WIRES = ROOT / "circuits" / "driver_wires.sp"

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

# The bench times follow the unit interval of the run's rate. The names
# below are those of the edge table's rate, 2.0 Gb/s.
RATE          = RATE_2G0
UI            = RATE.ui
PHASE_PERIOD  = RATE.phase_period
BYTE_PERIOD   = RATE.byte_period
EDGE          = 50e-12
PHASE_UI      = 2          # first ck0 rising edge, so bit b sits at 2 + b UI
RELEASE_UI    = 4          # reset release between ck0 edges, so the next one starts clkb
CAPTURE_UI    = 6          # first clkb rising edge, where ctlreg takes code 0
FIRST_PHASE   = PHASE_UI * UI
RESET_RELEASE = RELEASE_UI * UI
FIRST_CAPTURE = CAPTURE_UI * UI
STEP          = 20e-12     # largest time step
FINE_STEP     = 10e-12     # runs at fixed codes; at 20 ps a pad edge sits on steps 2 % of the swing off
SEGMENTS      = 12
TAPS          = range(5)
CODES         = range(16)

# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

# Stepped runs send one byte a code: a rising edge, three high bits, a
# falling edge and four low bits. OFFSET places the byte so that the code
# lines move in the low bits, between the falling edge's record and the next
# rising edge. At the slow corner ctlreg moves 40 ps before a falling record
# ends and its code lines 117 to 292 ps after it, so the lines clear the
# falling record by 125 ps and the next rising record's span by 302 ps
# (edges bench, slow, on the balanced pre-driver). At 4 the move from code
# 14 to 10 reached the pads 0.2 ns into the next rising record.
BYTE          = (0, 1, 1, 1, 0, 0, 0, 0)
OFFSET        = 5          # bit index of the first bit of a byte, modulo 8

# Runs at fixed codes repeat three high and four low bits. The period of 7
# is 3 modulo 4, so four periods put a rising and a falling edge in every
# serializer slot. The first period starts after the first byte, in which
# the pads leave their reset state.
PERIOD        = (1, 1, 1, 0, 0, 0, 0)
PERIODS       = 4
FIRST_RISE    = 8          # bit index of the first rising edge at fixed codes

PRE           = 0.6        # UI of baseline kept before each pad edge
RECORD        = 2.0        # UI kept after each pad edge, one past the post edge
LATENCY       = 1.75e-9    # s, latest pad crossing after its bit boundary that a run leaves room for; gate delays, not bits
SAMPLE        = 5e-12      # edge record grid
SLOTS         = 4          # bit b leaves the serializers in slot b mod 4
PROBES        = (["v(txp)", "v(txn)", "v(m)", "v(clkb)"] + [f"v(qpu{index})" for index in range(4)]
                 + [f"v(qpd{index})" for index in range(4)])
CODE_LINES    = [f"{line}{index}" for line in ("u", "k") for index in range(4)]   # a segment's gated codes, up and down


def bit(index):
    """Bit of the stepped pattern."""
    return BYTE[(index - OFFSET) % 8]


def fixed_bit(index, periods=PERIODS):
    """Bit of the pattern at fixed codes, low before and after its periods."""
    place = index - FIRST_RISE
    return PERIOD[place % len(PERIOD)] if 0 <= place < periods * len(PERIOD) else 0


def code_lines(tap):
    """Code lines of each segment copy of the weighted deck at tap, behind
    the copy's code gating. Each line drives its legs' gates through at most
    three gates, where the data passes five from the mux output, so the
    records are checked against code moves there."""
    copies = ["xmain"] + (["xpost"] if tap else [])
    return [f"v({copy}.{line})" for copy in copies for line in CODE_LINES]


def probes(tap, full=False):
    """Nets a run writes: PROBES, and on the weighted deck its code lines."""
    return list(PROBES) + ([] if full else code_lines(tap))


def first_phase(rate=RATE):
    return PHASE_UI * rate.ui


def first_capture(rate=RATE):
    return CAPTURE_UI * rate.ui


def fixed_stop(periods=PERIODS, rate=RATE):
    """End of a run at fixed codes: the last falling edge and its record."""
    fall = FIRST_RISE + (periods - 1) * len(PERIOD) + PERIOD.index(0)
    return (PHASE_UI + fall + RECORD) * rate.ui + LATENCY


def fixed_slots(periods=PERIODS):
    """Serializer slots of the rising and of the falling data edges in the given periods of the fixed pattern."""
    if not 1 <= periods <= PERIODS:
        raise ValueError(f"{periods} periods of the fixed pattern, not 1 to {PERIODS}")
    found = {"rise": set(), "fall": set()}
    for index in range(FIRST_RISE, FIRST_RISE + periods * len(PERIOD) + 1):
        if fixed_bit(index, periods) != fixed_bit(index - 1, periods):
            found["rise" if fixed_bit(index, periods) else "fall"].add(index % SLOTS)
    return found


def pattern(fixed, periods=PERIODS):
    """Bit of index b in a run, as a function of b."""
    return partial(fixed_bit, periods=periods) if fixed else bit


def stepped_codes():
    """Code taken at each clkb edge, in reflected binary (Gray) order, so
    that one leg moves at each step. In counting order a carry such as 7 to 8
    turns legs off and on through code paths of different delays, and on the
    drawn segment the pad then swung 25 mV for 0.4 ns at typical, into the
    next rising record. The pads leave high impedance during the first byte,
    so the first code is held for two bytes."""
    order = [code ^ (code >> 1) for code in CODES]
    return [order[0]] + order


def stepped_stop():
    """End of a stepped run: the last code's falling edge and its record."""
    last = FIRST_CAPTURE + (len(stepped_codes()) - 1) * BYTE_PERIOD
    first = int(math.ceil((last - FIRST_PHASE) / UI))
    fall = next(b for b in range(first, first + 16) if bit(b - 1) == 1 and bit(b) == 0)
    return FIRST_PHASE + (fall + 3 + RECORD + 1) * UI


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def ports(netlist, cell):
    """Port names of a subcircuit in the cell netlist, continuation lines joined."""
    text = Path(netlist).read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise FileNotFoundError(f"no subcircuit {cell} in {netlist}")


def instance(name, cell, names, nets):
    """Instance lines with each port on its own net; a port not given keeps its name."""
    pins = [nets.get(port, port) for port in names]
    return [f"{name} " + " ".join(pins[:16]), "+ " + " ".join(pins[16:]) + f" {cell}"]


def seconds(value):
    return f"{value * 1e9:.4f}n"


def levels_source(name, changes):
    """PWL of (time, level) changes with 50 ps edges, from level changes[0] at 0."""
    points = [(0.0, changes[0][1])]
    for time, level in changes[1:]:
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
    text = " ".join(f"{seconds(time)} {'{vdd}' if level else '0'}" for time, level in points)
    return f"v{name} {name}_source 0 pwl({text})"


def nibble_flops(stop, sent=bit, rate=RATE):
    """Kit flops that launch the main and post nibbles of the bits sent, one for each slot and stream.

    The flop of slot i is clocked by ph(i-2), so bit b leaves it two UI
    before its own slot and holds until two UI after, well clear of the slot
    whichever delay the serializer's complement inverters add. The post stream
    is the main stream one bit later, with flops of its own, so each flop
    drives one serializer as a retimer does in the lane.
    """
    lines = []
    count = int(stop / rate.ui) + 8
    for stream, late in (("m", 0), ("p", 1)):
        for slot in range(4):
            changes = [(0.0, 0)]
            for index in range(slot, count, 4):
                # D moves to bit index midway between two captures
                time = (PHASE_UI + index - 4) * rate.ui
                level = sent(index - late) if index >= late else 0
                if time <= 0:
                    changes[0] = (0.0, level)
                else:
                    changes.append((time, level))
            name = f"n{stream}{slot}"
            lines += [levels_source(name, changes),
                      f"xbuffer_{name} {name}_d {name}_source vddb 0 sg13g2_buf_1",
                      f"xflop_{name} {name} {name}_bar ph{(slot - 2) % 4} {name}_d reset vddb 0 sg13g2_dfrbp_1"]
    return lines


def code_inputs(name, codes, rate=RATE):
    """Code bits into ctlreg through kit buffers, moving midway between clkb edges."""
    lines = []
    for index in range(4):
        changes = [(0.0, (codes[0] >> index) & 1)]
        for edge, code in enumerate(codes):
            changes.append((first_capture(rate) + (edge - 0.5) * rate.byte_period, (code >> index) & 1))
        lines += [levels_source(f"{name}{index}", changes),
                  f"xbuffer_{name}{index} {name}{index} {name}{index}_source vddb 0 sg13g2_buf_1"]
    return lines


def deck(header, netlist, output, tap, pull_up=None, pull_down=None, full=False, stdcell=None, step=STEP,
         periods=PERIODS, supply_step=0.0, copy=None, rate=RATE):
    """Characterisation deck at one tap setting.

    With no codes given, both codes step through 0 to 15, one byte each; with
    codes the deck holds them and sends the given periods of the fixed
    pattern. The driver is one main and one post segment of copy, the
    weighted copy of the netlist's segment, unless full=True puts the
    12-segment driver in their place. supply_step (V) raises the IP's supply
    alone, the bench's drivers and the load's middle staying at their own.
    The phases run at the rate's phase period. The stepped runs that fill the
    edge table are made at the edge table's rate alone.
    """
    if tap not in TAPS:
        raise ValueError(f"tap {tap} outside 0 to 4")
    if not (isinstance(supply_step, (int, float)) and abs(supply_step) <= 0.1):
        raise ValueError(f"supply step {supply_step!r} V is not a number within 0.1 V")
    if (pull_up is None) != (pull_down is None):
        raise ValueError("give both codes or neither")
    stdcell = Path(stdcell or Path(os.environ["PDK_ROOT"]) / spice.STDCELL)
    if not full and copy is None:
        raise ValueError("the weighted deck needs the weighted copy of the segment")
    parents = [DRIVER] if full else [Path(copy).resolve(), WIRES]
    needed = [header, netlist, stdcell, *parents]
    for path in needed:
        if not Path(path).is_file():
            raise FileNotFoundError(f"characterisation input missing: {path}")

    # one set of code inputs serves both halves when their codes agree
    if pull_up is None:
        if rate != RATE:
            raise ValueError(f"the stepped runs of the edge table are made at {RATE.label()} alone")
        stop, up_codes, down_codes = stepped_stop(), stepped_codes(), None
    else:
        for code in (pull_up, pull_down):
            if code not in CODES:
                raise ValueError(f"code {code} outside 0 to 15")
        if not 1 <= periods <= PERIODS:
            raise ValueError(f"{periods} periods of the fixed pattern, not 1 to {PERIODS}")
        stop, up_codes = fixed_stop(periods, rate), [pull_up]
        down_codes = None if pull_down == pull_up else [pull_down]
    sent = pattern(pull_up is not None, periods)
    up = "cu"
    down = "cu" if down_codes is None else "cd"
    tie = {1: "high", 0: "low"}
    thermometer = [1 if index < tap else 0 for index in range(4)]

    lines = [
        f"KAZEL edge characterisation, tap {tap}, {'full driver' if full else 'weighted segments'}, {rate.label()}",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        *(f".include {path}" for path in parents),
        f".include {stdcell}",
        "",
        "* supplies",
        f"vsupply vdd  0 {{vdd + {supply_step:g}}}" if supply_step else "vsupply vdd  0 {vdd}",
        "vbench  vddb 0 {vdd}",
        "vmiddle middle 0 {vdd/2}",
        "",
        "* phases",
    ]
    for k, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        delay = (PHASE_UI + k) * rate.ui
        width = rate.phase_period / 2 - EDGE
        lines += [f"v{name} {name}_source 0 pulse(0 {{vdd}} {seconds(delay)} 50p 50p {seconds(width)} "
                  f"{seconds(rate.phase_period)})",
                  f"xbuffer_{name} {name} {name}_source vddb 0 sg13g2_buf_4"]
    lines += [
        "",
        "* reset, released between ck0 edges",
        f"vrstb rstb_source 0 pwl(0 0 {seconds(RELEASE_UI * rate.ui)} 0 "
        f"{seconds(RELEASE_UI * rate.ui + EDGE)} {{vdd}})",
        "xbuffer_rstb rstb rstb_source vddb 0 sg13g2_buf_4",
        "xbuffer_reset reset rstb_source vddb 0 sg13g2_buf_4",
        "xtie_high high vddb 0 sg13g2_tiehi",
        "xtie_low  low  vddb 0 sg13g2_tielo",
        "",
        "* nibbles",
        *nibble_flops(stop, sent, rate),
        "",
        "* codes",
        *code_inputs("cu", up_codes, rate),
        *(code_inputs("cd", down_codes, rate) if down_codes else []),
    ]

    pu = " ".join(f"qpu{index}" for index in range(4))
    pd = " ".join(f"qpd{index}" for index in range(4))
    lines += [
        "",
        "* serializers and controls, wired as in the lane",
        "xclock ck0 ck90 ck180 ck270 rstb ph0 ph1 ph2 ph3 clkb vdd 0 clkbuf",
        "xsermain nm0 nm1 nm2 nm3 ph0 ph1 ph2 ph3 m mb vdd 0 serializer",
        "xserpost np0 np1 np2 np3 ph0 ph1 ph2 ph3 p pb vdd 0 serializer",
*instance("xcontrol", "ctlreg", ports(netlist, "ctlreg"), {
            **{f"pu{index}": f"{up}{index}" for index in range(4)},
            **{f"pd{index}": f"{down}{index}" for index in range(4)},
            **{f"post{index}": tie[level] for index, level in enumerate(thermometer)},
            "en": "high", "clkb": "clkb", "rstb": "rstb", "vss": "0",
        }),
        "",
    ]
    if full:
        lines += ["* driver",
                  f"xdriver m mb p pb {pu} {pd} qpost0 qpost1 qpost2 qpost3 qen outp outn vdd vdd 0 driver"]
    else:
        cell = weighted.NAME
        lines += ["* driver as one main and one post segment carrying 12 - k and k",
                  f"xmain m mb p pb low {pu} {pd} low low qen cp cn co vdd cg {cell} weight={SEGMENTS - tap}"]
        if tap:
            lines.append(f"xpost m mb p pb qpost0 {pu} {pd} low low qen cp cn co vdd cg {cell} weight={tap}")
        lines += ["* column and wire loads of the driver parent",
                  "xcolumn cp cn co cg outp outn vdd 0 driver_column_lumped",
                  f"xwires m mb p pb {pu} {pd} qen outp outn 0 driver_wires"]
    lines += [
        "",
        "* wire loads of the lane parent",
        *(f"xwph{k} ph{k} 0 cparasitic c=30f" for k in range(4)),
        "xwclkb clkb 0 cparasitic c=40f",
        *(f"xwl{net} {net} 0 cparasitic c=10f" for net in ("m", "mb", "p", "pb")),
        *(f"xwl{net} {net} 0 cparasitic c=20f"
          for net in [f"qpu{bit}" for bit in range(4)] + [f"qpd{bit}" for bit in range(4)]
          + [f"qpost{bit}" for bit in range(4)] + ["qen", "outp", "outn"]),
        "",
        "* pads and characterisation load, 50 ohm to VDD/2 and 200 fF a side",
        "xpadp txp outp vdd 0 pad",
        "xpadn txn outn vdd 0 pad",
        "rloadp txp middle 50",
        "rloadn txn middle 50",
        "cloadp txp 0 200f",
        "cloadn txn 0 200f",
        "",
        ".option klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(probes(tap, full)),
        f"tran {seconds(step)} {seconds(stop)} 0 {seconds(step)}",
        f"wrdata {Path(output).name} " + " ".join(probes(tap, full)),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"



# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Job:
    name: str
    folder: Path
    text: str
    probes: list


def job(run, name, tap, **options):
    """Characterisation run at the run's own rate."""
    folder = run.part(name)
    output = folder / "waves.txt"
    output.unlink(missing_ok=True)
    copy = None if options.get("full") else weighted.write(run.netlist, folder)
    options.setdefault("rate", run.rate)
    return Job(name, folder, deck(run.header, run.netlist, output, tap, copy=copy, **options),
               probes(tap, options.get("full", False)))


def simulate(job, minutes=20):
    """One job's run and its ngspice CPU time, within a CPU budget of minutes."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    path = job.folder / "deck.sp"
    path.write_text(job.text)
    spice.run(path, job.folder, minutes=minutes)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return measure.read_table(job.folder / "waves.txt", job.probes), cpu


def report(jobs, seconds):
    """Prints each job's ngspice CPU time."""
    for job in jobs:
        print(f"# {job.name}: ngspice CPU {seconds[job.name]:.0f} s", flush=True)


def simulate_all(jobs, workers):
    """Runs the jobs in parallel workers; returns their waves and the ngspice CPU time of each.

    Each worker is a process of its own that runs one job at a time, so the
    CPU time of its finished children is that of its own run. The processes
    are forked, so they keep the bench's settings, such as its niceness.
    """
    if not 1 <= workers <= 7:
        raise ValueError("between 1 and 7 workers")
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=max(1, min(workers, len(jobs))), mp_context=context) as pool:
        done = list(pool.map(simulate, jobs))
    waves = {job.name: wave for job, (wave, _) in zip(jobs, done)}
    seconds = {job.name: cpu for job, (_, cpu) in zip(jobs, done)}
    return waves, seconds
