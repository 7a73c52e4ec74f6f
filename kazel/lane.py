# ==============================================================================
# lane.py                  Whole-lane transient deck and its figures
# ==============================================================================

import multiprocessing
import os
import re
import resource
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kazel import bench, nrz, search, spice, weighted
from kazel import model as kazel_model
from kazel import measure as signals
from kazel.rate import RATE_2G0

ROOT = spice.ROOT
CELLS = ["clkbuf", "ctlreg", "retimer", "serializer", "segment", "calref", "comparator", "pad", "decap"]
# The lane takes the merged view of the driver, two weighted copies of the
# segment at the deck's static tap; with no mismatch it gives the
# twelve-segment driver's levels and edges from two segments' devices. Its
# runs place the replica's two segments as weighted copies at weight 1, the
# segment with its parallel fingers joined (weighted.write_replica).
PARENTS = {
    "driver":  ROOT / "circuits" / "driver_merged.sp",
    "replica": ROOT / "circuits" / "replica.sp",
    "tx":      ROOT / "circuits" / "tx.sp",
    "channel": ROOT / "channel" / "channel.sp",
}

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

# Bench times in unit intervals follow the rate; the names in seconds are
# those of the 2.0 Gb/s lane. The start-up settles in time, not in bits.
RATE          = RATE_2G0
UI            = RATE.ui
PHASE_PERIOD  = RATE.phase_period
BYTE_PERIOD   = RATE.byte_period
EDGE          = 50e-12
PHASE_UI      = 2          # first ck0 rising edge
RELEASE_UI    = 5          # reset release while ck0 is low, so the next ck0 edge starts clkb
LAUNCH_UI     = 6          # ck0 edge that gives the first clkb rising edge
COMPARED_UI   = 130        # after start-up, so at least 127 bits are compared
SETTLE        = 10e-9      # from the first launch to the first compared sample
STEP          = 20e-12     # largest time step; eye height and width within 0.7 % of a 10 ps cap
CHECKPOINT    = 10e-9


def first_phase(rate=RATE):
    return PHASE_UI * rate.ui


def reset_release(rate=RATE):
    return RELEASE_UI * rate.ui


def first_launch(rate=RATE):
    return LAUNCH_UI * rate.ui


def stop_time(rate=RATE):
    """End of the lane run: start-up, settling and the compared bits."""
    return first_launch(rate) + SETTLE + COMPARED_UI * rate.ui


FIRST_PHASE   = first_phase()
RESET_RELEASE = reset_release()
FIRST_LAUNCH  = first_launch()
STOP          = stop_time()

# Newton tolerances at twice (reltol), ten (vntol) and a hundred (abstol) times
# the defaults cut the operating point from about 1,600 iterations to 400 and
# the transient's iterations by a tenth, with the figures within 0.2 % of a
# run at the defaults.
SOLVER        = ".option reltol=2e-3 vntol=1e-5 abstol=1e-10"

# ------------------------------------------------------------------------------
# Controls
# ------------------------------------------------------------------------------

STEP_BYTE     = 10                   # clkb edge that launches the stepped codes, a word boundary mid-pattern
RESISTOR_REXT = 604                  # off-chip 1 % part, so it holds at every corner
RESISTOR_TERM = 50                   # receiver termination of the far-end model
CENTRE_TAP    = "w=81.6u l=81.6u"    # 10 pF
CODES         = range(1, 15)         # usable codes; an end code means a calibration fault
SEGMENTS      = 12

# ------------------------------------------------------------------------------
# Supply network
# ------------------------------------------------------------------------------

PACKAGE_INDUCTANCE = 0.1e-9         # a rail, bumps and planes
PACKAGE_RESISTANCE = 0.05           # a rail

# Each group of blocks has a supply pin of its own on tx, tied to the on-die
# rail through a zero-volt source, so the lane can split its energy.
GROUPS = {
    "vddo":            "legs",
    "vdd_predriver":   "predriver",
    "vdd_serializer":  "serializer",
    "vdd_retimer":     "retimer",
    "vdd_clock":       "clock",
    "vdd_register":    "register",
    "vdd_calibration": "calibration",
    "vdd_decap":       "decap",
}
SPLIT_TOLERANCE = 0.01      # the groups' sum against the package current's energy

PROBES = (["v(txp)", "v(txn)", "v(rxp)", "v(rxn)", "v(clkb)", "i(vsupply)", "v(vdd)", "v(vss)"]
          + [f"i(vgroup_{pin})" for pin in GROUPS])

# Nibble of each stream at the serializer pins and, complemented, at the
# serializer's slot branches, with the phases that bound its slots
STREAMS = {"main": ("xtx.nm", "xtx.xsermain.nb"), "post": ("xtx.np", "xtx.xserpost.nb")}
PHASES = [f"v(xtx.ph{slot})" for slot in range(4)]
NIBBLE_PROBES = PHASES + [f"v({prefix}{slot})" for pins in STREAMS.values() for prefix in pins for slot in range(4)]



def stepped(code):
    """Code one LSB away that flips the most bits, upwards on a tie, within the usable codes."""
    if code not in CODES:
        raise ValueError(f"code {code} is outside the usable codes {CODES.start} to {CODES.stop - 1}")
    return max((other for other in (code + 1, code - 1) if other in CODES),
               key=lambda other: (bin(other ^ code).count("1"), other > code))


@dataclass(frozen=True)
class Controls:
    """Codes before and after the live step, the byte that launches it, and the tap."""
    pull_up: int = 7
    pull_down: int = 7
    pull_up_after: int = 8
    pull_down_after: int = 8
    step_byte: int = STEP_BYTE
    tap: int = 2

    def __post_init__(self):
        for code in (self.pull_up, self.pull_down, self.pull_up_after, self.pull_down_after):
            if code not in CODES:
                raise ValueError(f"code {code} is outside the usable codes")
        if abs(self.pull_up_after - self.pull_up) != 1 or abs(self.pull_down_after - self.pull_down) != 1:
            raise ValueError("the live step moves each code by one LSB")
        if self.step_byte % 2 or self.step_byte < 2:
            raise ValueError(f"byte {self.step_byte} is not a word boundary after the first word")
        if not 0 <= self.tap <= 4:
            raise ValueError(f"tap {self.tap} is outside 0 to 4")

    @classmethod
    def from_codes(cls, pull_up, pull_down, tap, step_byte=STEP_BYTE):
        return cls(int(pull_up), int(pull_down), stepped(int(pull_up)), stepped(int(pull_down)),
                   step_byte, int(tap))

    def post(self):
        """post0..post3 in thermometer order."""
        return [1 if bit < self.tap else 0 for bit in range(4)]

    def post_weight(self):
        """Weight of the merged driver's copy on post0; at tap 0 it is one more main copy."""
        return max(self.tap, 1)

    def bits(self, stop=STOP, rate=RATE):
        """Level of every pull-up and pull-down code bit at each clkb edge, by pin."""
        found = {}
        for half, before, after in (("pu", self.pull_up, self.pull_up_after),
                                    ("pd", self.pull_down, self.pull_down_after)):
            for bit in range(4):
                found[f"{half}{bit}"] = tuple((before if n < self.step_byte else after) >> bit & 1
                                              for n in range(launches(stop, rate)))
        return found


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


def launches(stop=STOP, rate=RATE):
    return int((stop - first_launch(rate)) / rate.byte_period) + 1


def streams(stop=STOP, rate=RATE):
    """Main and post bytes, bit 0 first; the post stream is the main one a bit late."""
    count = launches(stop, rate)
    main = prbs7(8 * count)
    post = [0] + main[:-1]
    bytes_main = [main[8 * n:8 * n + 8] for n in range(count)]
    bytes_post = [post[8 * n:8 * n + 8] for n in range(count)]
    return main, bytes_main, bytes_post


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def seconds(value):
    return f"{value * 1e9:.4f}n"


def pwl(levels, rate=RATE):
    """Source that holds level n across clkb edge n, changing between edges."""
    points = [(0.0, 0)]
    for n, level in enumerate(levels):
        change = first_launch(rate) + (n - 0.5) * rate.byte_period
        if level != points[-1][1]:
            points += [(change, points[-1][1]), (change + EDGE, level)]
    text = " ".join(f"{seconds(time)} {'{vdd}' if level else '0'}" for time, level in points)
    return f"pwl({text})"


def flop(name, levels, rate=RATE):
    """Bench flop on clkb with its D input from a source through a kit buffer."""
    return (f"v{name} {name}_source 0 {pwl(levels, rate)}\n"
            f"xbuffer_{name} {name}_d {name}_source vddb 0 sg13g2_buf_1\n"
            f"xflop_{name} {name} {name}_n clock {name}_d reset vddb 0 sg13g2_dfrbp_1\n")


def deck(header, netlist, output, parents=None, probes=(), stop=None, step=STEP, stdcell=None,
         controls=Controls(), solver=SOLVER, copy=None, rate=RATE):
    """Text of the corner's lane deck at a line rate; the cell netlist and the
    weighted copy of its segment come before the parents."""
    stop = stop_time(rate) if stop is None else stop
    parents = dict(PARENTS, **(parents or {}))
    stdcell = stdcell or Path(os.environ["PDK_ROOT"]) / spice.STDCELL
    if copy is None:
        raise ValueError("the lane deck needs the weighted copy of the segment")
    for path in [header, netlist, copy, stdcell, *parents.values()]:
        if not Path(path).is_file():
            raise FileNotFoundError(f"lane deck input missing: {path}")
    _, bytes_main, _ = streams(stop, rate)
    tie = {1: "high", 0: "low"}
    if controls.step_byte >= launches(stop, rate) - 2:
        raise ValueError(f"the code step at byte {controls.step_byte} falls outside the run")

    lines = [
        f"KAZEL lane, PRBS7 at {rate.label()} through pads and channel",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {Path(copy).resolve()}",
        *(f".include {Path(path).resolve()}" for path in parents.values()),
        f".include {stdcell}",
        "",
        "* supplies; the IP's vdd and vss reach the source through the package,",
        "* while the bench drivers, the channel and the far end stay on the bench ground",
        "vsupply supply 0 {vdd}",
        f"rpackage_vdd supply      vdd_package {PACKAGE_RESISTANCE * 1e3:g}m",
        f"lpackage_vdd vdd_package vdd         {PACKAGE_INDUCTANCE * 1e9:g}n",
        f"rpackage_vss 0           vss_package {PACKAGE_RESISTANCE * 1e3:g}m",
        f"lpackage_vss vss_package vss         {PACKAGE_INDUCTANCE * 1e9:g}n",
        "vbench  vddb 0 {vdd}",
        "",
        "* supply groups of the IP, each on the on-die rail through its own meter",
        *(f"vgroup_{pin} vdd {pin} 0" for pin in GROUPS),
        "",
        "* phases",
    ]
    for k, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        delay = first_phase(rate) + k * rate.ui
        width = rate.phase_period / 2 - EDGE
        lines += [f"v{name} {name}_source 0 pulse(0 {{vdd}} {seconds(delay)} 50p 50p {seconds(width)} "
                  f"{seconds(rate.phase_period)})",
                  f"xbuffer_{name} {name} {name}_source vddb 0 sg13g2_buf_4"]
    release = reset_release(rate)
    lines += [
        "",
        "* reset, released between ck0 edges",
        f"vrstb rstb_source 0 pwl(0 0 {seconds(release)} 0 {seconds(release + EDGE)} {{vdd}})",
        "xbuffer_rstb rstb rstb_source vddb 0 sg13g2_buf_4",
        "xbuffer_reset reset rstb_source vddb 0 sg13g2_buf_4",
        "",
        "* byte clock to the bench flops",
        "xbuffer_clock clock clkb vddb 0 sg13g2_buf_4",
        "",
    ]
    if controls.tap:
        lines += ["* main byte; the post byte is the main byte one bit later, so dp1..dp7",
                  "* share the dm0..dm6 flops and dp0 registers dm7 as the logic does"]
        post_byte = ["dp0"] + [f"dm{bit}" for bit in range(7)]
    else:
        lines += ["* main byte; with no post tap the logic holds the post byte at zero"]
        post_byte = ["low"] * 8
    for bit in range(8):
        lines.append(flop(f"dm{bit}", [byte[bit] for byte in bytes_main], rate).rstrip())
    if controls.tap:
        lines.append("xflop_dp0 dp0 dp0_n clock dm7 reset vddb 0 sg13g2_dfrbp_1")

    # A code bit that the step leaves alone comes from a tie cell, and the bits
    # that step the same way share one bench flop, which keeps the deck small.
    lines += ["", f"* codes {controls.pull_up} and {controls.pull_down}, then {controls.pull_up_after} "
              f"and {controls.pull_down_after} from clkb edge {controls.step_byte}; replicas follow them"]
    nets = {}
    for pin, levels in controls.bits(stop, rate).items():
        if len(set(levels)) == 1:
            nets[pin] = tie[levels[0]]
        else:
            name = "code_rise" if levels[-1] else "code_fall"
            if name not in nets.values():
                lines.append(flop(name, levels, rate).rstrip())
            nets[pin] = name
    lines += [
        "",
        "* static controls; between searches the logic holds rep_en and cmp_clk low",
        "xtie_high high vddb 0 sg13g2_tiehi",
        "xtie_low  low  vddb 0 sg13g2_tielo",
        "",
        "* segments of the merged driver on post0",
        f".param driver_post_weight = {controls.post_weight()}",
        "",
        "* lane",
    ]
    pull_up = [nets[f"pu{bit}"] for bit in range(4)]
    pull_down = [nets[f"pd{bit}"] for bit in range(4)]
    pins = (["ck0", "ck90", "ck180", "ck270", "rstb"]
            + [f"dm{bit}" for bit in range(8)] + post_byte
            + pull_up + pull_down
            + [tie[level] for level in controls.post()] + ["high"]
            + pull_up + ["low"] + pull_up + pull_down + ["low"]
            + ["low", "low", "low", "clkb", "cmp_out", "txp", "txn", "calpad", *GROUPS, "vss"])
    lines.append("xtx " + " ".join(pins[:21]))
    lines.append("+ " + " ".join(pins[21:-len(GROUPS) - 1]))
    lines.append("+ " + " ".join(pins[-len(GROUPS) - 1:]) + " tx")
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
        "* KLU keeps the matrix factor small next to the 3500 MOSFET evaluations",
        ".option klu",
        solver,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join([*PROBES, *probes]),
    ]

    # The transient starts from the operating point, never with uic, so the
    # package inductors carry their DC current from the first step. The
    # waveforms are written at every checkpoint, so a long run that is stopped
    # keeps what it reached.
    write = f"wrdata {Path(output).name} " + " ".join([*PROBES, *probes])
    marks = np.arange(CHECKPOINT, stop - CHECKPOINT / 2, CHECKPOINT)
    if marks.size:
        lines += [f"stop when time > {seconds(marks[0])}", f"tran {seconds(step)} {seconds(stop)} 0 {seconds(step)}"]
        for mark in marks[1:]:
            lines += [write, "delete all", f"stop when time > {seconds(mark)}", "resume"]
        lines += [write, "delete all", "resume"]
    else:
        lines.append(f"tran {seconds(step)} {seconds(stop)} 0 {seconds(step)}")
    lines += [write, "rusage totiter traniter tranpoints", ".endc", ".end"]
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

def simulate(header, netlist, folder, parents=None, probes=(), stop=None, step=STEP, stdcell=None,
             minutes=60, controls=Controls(), solver=SOLVER, rate=RATE):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "lane.txt"
    if output.exists():
        output.unlink()
    path = folder / "lane.sp"
    copy = weighted.write(netlist, folder)
    parents = {"replica": weighted.write_replica(PARENTS["replica"], folder), **(parents or {})}
    path.write_text(deck(header, netlist, output, parents, probes, stop, step, stdcell, controls, solver, copy,
                         rate))
    spice.run(path, folder, minutes=minutes, niceness=0)
    return signals.read_table(output, [*PROBES, *probes])


def launch_edges(waves, vdd, rate=RATE):
    """clkb rising edges after reset, checked against the bench's byte timing."""
    edges = signals.crossings(waves["time"], waves["v(clkb)"], vdd / 2)
    edges = edges[edges > reset_release(rate)]
    expected = first_launch(rate) + np.arange(edges.size) * rate.byte_period
    if edges.size < launches(waves["time"][-1], rate) - 1:
        raise signals.MeasurementError(f"clkb gave {edges.size} rising edges after reset")
    late = edges - expected
    if np.any(late < 0) or np.any(late > rate.byte_period / 4):
        raise signals.MeasurementError("clkb does not rise with the expected ph0 edges, "
                                       f"offsets {np.round(late * 1e12)} ps")
    return edges


def peak_to_peak(time, wave, window):
    """Peak to peak of a waveform over the window, its ends interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    signals.check_wave(time, wave)
    signals.check_window(time, window)
    inside = (time > window[0]) & (time < window[1])
    values = np.concatenate((np.interp(window, time, wave), wave[inside]))
    return float(values.max() - values.min())


def split_energy(waves, vdd, start, count, total, ui=UI):
    """Energy per bit of each supply group (J), which must sum to the total within the tolerance."""
    missing = [pin for pin in GROUPS if f"i(vgroup_{pin})" not in waves]
    if missing:
        raise signals.MeasurementError(f"the lane waveforms lack the current of {', '.join(missing)}")
    split = {name: signals.energy_per_bit(waves["time"], waves[f"i(vgroup_{pin})"], vdd, start, ui, count)
             for pin, name in GROUPS.items()}
    summed = sum(split.values())
    if not total > 0 or abs(summed - total) > SPLIT_TOLERANCE * total:
        raise signals.MeasurementError(f"the supply groups sum to {summed * 1e12:.3f} pJ a bit against "
                                       f"{total * 1e12:.3f} pJ from the package")
    return split


def figures(waves, vdd, rate=RATE):
    missing = [name for name in ["time", *PROBES] if name not in waves]
    if missing:
        raise signals.MeasurementError(f"the lane waveforms lack {', '.join(missing)}")
    ui = rate.ui
    edges = launch_edges(waves, vdd, rate)
    origin = edges[0]
    time = waves["time"]
    stop = time[-1]
    sent, _, _ = streams(stop, rate)
    far = waves["v(rxp)"] - waves["v(rxn)"]
    window = (origin + SETTLE, stop - ui / 2)
    eye = signals.eye(time, far, sent, origin, ui, window)
    first = int(np.ceil((window[0] - origin - eye.delay) / ui - 1e-9))
    last = int(np.floor((window[1] - origin - eye.delay) / ui + 1e-9))

    count = 8 * int((stop - window[0]) / rate.byte_period)
    energy = signals.energy_per_bit(time, -waves["i(vsupply)"], vdd, window[0], ui, count)
    split = split_energy(waves, vdd, window[0], count, energy, ui)
    offset = signals.edge_offset(time, far, origin, ui, eye.delay, window)

    # pads over the compared bits, at their own latency
    pads = pad_bits(time, waves["v(txp)"] - waves["v(txn)"], sent, origin, ui, window, (first, last))
    common = signals.common_mode_swing(time, waves["v(txp)"], waves["v(txn)"], pads["span"])

    # rail at the IP, and the current in the package's vdd rail
    rail = peak_to_peak(time, waves["v(vdd)"] - waves["v(vss)"], window)
    current = peak_to_peak(time, waves["i(vsupply)"], window)
    return {
        "rate": rate,
        "origin": origin,
        "launch_offset": origin - first_launch(rate),
        "window": window,
        "eye": eye,
        "sent": sent,
        "bits": (first, last),
        "prbs7_errors": eye.errors,
        "prbs7_bits": eye.compared,
        "eye_height_mv": eye.height * 1e3,
        "eye_width_ui": eye.width,
        "energy_pj_per_bit": energy * 1e12,
        "energy_bits": count,
        "split": split,
        "pads": pads,
        "narrowest_pad_bit_ui": pads["runs"].narrowest()[1] / ui,
        "pad_common_mode_pp_mv": common * 1e3,
        "crossing_offset_ps": offset * 1e12,
        "rail_ripple_mv": rail * 1e3,
        "supply_current_pp_ma": current * 1e3,
    }


def pad_bits(time, pad, sent, origin, ui, window, bits):
    """Pad eye, the time span of the compared bits at the pads, and their one-bit runs.

    The pads lead the far end by the channel's delay, so their latency is
    found on their own differential over the far end's window.
    """
    first, last = bits
    eye = signals.eye(time, pad, sent, origin, ui, window)
    span = (origin + (first - 0.5) * ui + eye.delay, origin + (last + 0.5) * ui + eye.delay)
    runs = signals.one_bit_runs(time, pad, sent, origin, ui, eye.delay, first, last)
    return {"eye": eye, "span": span, "runs": runs}


def nibble_margins(waves, vdd, window, streams=tuple(STREAMS)):
    """Setup and hold (s) of every nibble bit of the given streams to its mux
    slot, the true bit at the serializer pin and the complement at its slot
    branch, over the slots that open in the window, by net."""
    missing = [name for name in ["time", *PHASES] if name not in waves]
    if missing:
        raise signals.MeasurementError(f"the lane waveforms lack {', '.join(missing)}")
    found = {}
    for stream in streams:
        for prefix in STREAMS[stream]:
            for slot in range(4):
                name = f"v({prefix}{slot})"
                if name not in waves:
                    raise signals.MeasurementError(f"the lane waveforms lack {name}")
                found[name[2:-1]] = nrz.rising_slot_margins(
                    waves["time"], waves[name], waves[PHASES[slot]], waves[PHASES[(slot + 1) % 4]], vdd / 2,
                    window[0], window[1])
    return found


def worst_margins(margins):
    """Net and value (s) of the smallest setup and of the smallest hold."""
    if not margins:
        raise signals.MeasurementError("no nibble margins to take the worst of")
    setup = min(margins.items(), key=lambda item: item[1][0])
    hold = min(margins.items(), key=lambda item: item[1][1])
    return (setup[0], setup[1][0]), (hold[0], hold[1][1])


def composed_energy(lane_pj, window, interval=search.INTERVAL):
    """Energy per bit of the lane with the replicas off plus one search window's a search interval (pJ)."""
    if not lane_pj > 0:
        raise signals.MeasurementError(f"lane energy {lane_pj!r} pJ a bit")
    return lane_pj + window.per_bit(interval) * 1e12


def model_wave(trained, result, step=None):
    """Model eye on the bits the lane sent, over the same bit indices as the
    lane's eye, with the model's wave and that window; a code step if given."""
    first, last = result["bits"]
    sent = result["sent"]
    ui = result["rate"].ui
    time, wave = trained.waveform(sent, ui) if step is None else trained.waveform(sent, ui, step)
    time = np.asarray(time, dtype=float)

    # The model's latency is its own, so a first pass finds it and the window
    # is then set to sample exactly bits first to last.
    rough = signals.eye(time, wave, sent, 0.0, ui, (SETTLE, min(time[-1], (last + 1) * ui + SETTLE)))
    window = (first * ui + rough.delay - ui / 4, last * ui + rough.delay + ui / 4)
    eye = signals.eye(time, wave, sent, 0.0, ui, window)
    if eye.compared != result["eye"].compared:
        raise signals.MeasurementError(f"the model compared {eye.compared} bits, the lane "
                                       f"{result['eye'].compared}")
    return eye, time, wave, window


def model_eye(trained, result):
    """Model eye on the bits the lane sent, over the same bit indices as the lane's eye."""
    return model_wave(trained, result)[0]


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def transient(run, controls, stop=None, step=STEP, stdcell=None):
    """Whole transistor lane at the run's corner and rate; prints its figures."""
    stop = stop_time(run.rate) if stop is None else stop
    start = children_cpu()
    waves = simulate(run.header, run.netlist, run.part("lane"), probes=NIBBLE_PROBES, stop=stop, step=step,
                     stdcell=stdcell, controls=controls, rate=run.rate)
    cpu = children_cpu() - start
    result = figures(waves, run.vdd, run.rate)

    # the post stream's nibble moves only with a post tap
    streams = ("main", "post") if controls.tap else ("main",)
    result["nibble"] = nibble_margins(waves, run.vdd, result["window"], streams)
    result["waves"] = waves
    eye = result["eye"]
    log = (run.part("lane") / "lane.log").read_text()
    counts = {name: re.search(rf"^{name} = (\d+)", log, re.M) for name in ("Total iterations", "Transient timepoints")}

    tap = "".join(str(bit) for bit in reversed(controls.post()))
    print(f"# transistor lane at {run.rate.label()}, corner {run.corner}, {run.vdd:g} V, {run.temp:g} C, "
          f"{step * 1e12:.0f} ps step cap, {stop * 1e9:.0f} ns")
    print(f"# package {PACKAGE_INDUCTANCE * 1e9:g} nH and {PACKAGE_RESISTANCE * 1e3:g} mohm in each of "
          "vdd and vss, decap on die")
    print(f"# post[3:0] = {tap}, {controls.tap} of {SEGMENTS} segments on the post-cursor")
    print(f"# codes {controls.pull_up} / {controls.pull_down} stepped to {controls.pull_up_after} / "
          f"{controls.pull_down_after} from byte {controls.step_byte} (bit {8 * controls.step_byte}); "
          "replicas at the applied codes")
    print(f"# first clkb edge {result['origin'] * 1e9:.3f} ns, sampling {eye.delay * 1e9:.3f} ns after launch, "
          f"bits {result['bits'][0]} to {result['bits'][1]} compared")
    print("# ngspice " + ", ".join(f"{name.lower()} {found.group(1) if found else 'not reported'}"
                                   for name, found in counts.items()))
    for name in ("prbs7_errors", "prbs7_bits", "eye_height_mv", "eye_width_ui",
                 "crossing_offset_ps", "rail_ripple_mv", "supply_current_pp_ma"):
        bench.figure(name, result[name])
    pads = result["pads"]
    index, width = pads["runs"].narrowest()
    print(f"# pads over bits {result['bits'][0]} to {result['bits'][1]}, {pads['span'][0] * 1e9:.3f} to "
          f"{pads['span'][1] * 1e9:.3f} ns, sampled {pads['eye'].delay * 1e9:.3f} ns after launch; "
          f"{pads['runs'].widths.size} one-bit runs, narrowest at bit {index} {width * 1e12:.1f} ps, mean "
          f"{pads['runs'].mean(1) * 1e12:.1f} ps for a one and {pads['runs'].mean(0) * 1e12:.1f} ps for a zero")
    bench.figure("narrowest_pad_bit_ui", result["narrowest_pad_bit_ui"])
    bench.figure("pad_common_mode_pp_mv", result["pad_common_mode_pp_mv"])
    print(f"# energy over {result['energy_bits']} bits by supply group, replicas off:")
    for name, energy in result["split"].items():
        bench.figure(f"energy_{name}_pj_per_bit", energy * 1e12)
    bench.figure("energy_lane_pj_per_bit", result["energy_pj_per_bit"])
    setup, hold = worst_margins(result["nibble"])
    print(f"# nibble to mux slot over the {' and '.join(streams)} stream{'s' if len(streams) > 1 else ''}: "
          f"smallest setup at {setup[0]}, smallest hold at {hold[0]}")
    bench.figure("nibble_setup_ps", setup[1] * 1e12)
    bench.figure("nibble_hold_ps", hold[1] * 1e12)
    bench.figure("lane_pull_up_code", controls.pull_up)
    bench.figure("lane_pull_down_code", controls.pull_down)
    bench.figure("lane_pull_up_code_after", controls.pull_up_after)
    bench.figure("lane_pull_down_code_after", controls.pull_down_after)
    bench.figure("lane_step_byte", controls.step_byte)
    bench.figure("lane_tap", controls.tap)
    bench.figure("lane_ngspice_cpu_s", cpu)
    return result


def measure(run, found, trained, stop=None, step=STEP, stdcell=None):
    """Lane at the found codes and the trained tap, its energy composed with one search
    window's, and the model's eye over the lane's."""
    controls = Controls.from_codes(found.pull_up, found.pull_down, trained.tap)

    # The search window runs in a process of its own beside the transient, so
    # its ngspice time stays out of the transient's count.
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=1, mp_context=context) as pool:
        pending = pool.submit(search.window, run, found, stdcell=stdcell)
        result = transient(run, controls, stop, step, stdcell)
        window = pending.result()
    search.report(window, run, found)
    composed = composed_energy(result["energy_pj_per_bit"], window)
    print(f"# energy per bit composed: the lane with the replicas off, {result['energy_pj_per_bit']:.3f} pJ, "
          f"plus one search window every {search.INTERVAL} words, {window.per_bit() * 1e12:.3f} pJ")
    bench.figure("energy_pj_per_bit", composed)
    result["energy_composed_pj_per_bit"] = composed

    eye = result["eye"]
    if not eye.height > 0:
        raise signals.MeasurementError("the lane eye is closed, so the model has no ratio to it")
    model, time, wave, window = model_wave(trained, result)
    print(f"# model eye {model.height * 1e3:.1f} mV over the same {model.compared} bits, "
          f"{model.errors} errors, at the found codes alone")
    bench.figure("model_eye_height_bare_mv", model.height * 1e3)
    bench.figure("model_eye_ratio_bare", model.height / eye.height)
    result["model_terms"] = model_terms(run, found, trained, controls, result)

    # crossing offset of the model on the same bits, beside the lane's
    offset = signals.edge_offset(time, wave, 0.0, run.rate.ui, model.delay, window) * 1e12
    bench.figure("model_crossing_offset_ps", offset)
    print(f"# model less lane crossing offset {offset - result['crossing_offset_ps']:+.2f} ps (plan: within 2 ps)")
    return result


def model_terms(run, found, trained, controls, result):
    """Model eye height with the lane's code step, then also with its rail, each over the lane's.

    The code step is composed from the found codes' edges and the replica
    plant's impedances at both code pairs, with no transistor run of the
    second pair. The rail enters as the statistical eye takes it, every
    edge moved by the supply sensitivity times half the lane's ripple, here
    at the sign that closes the eye more.
    """
    lane_height = result["eye"].height
    if trained.sensitivity is None:
        raise signals.MeasurementError("the model holds no supply sensitivity for the rail term")
    if trained.source is None:
        raise signals.MeasurementError("the model keeps no source impedance for the code step")
    gain = kazel_model.step_gain(trained.source, found.plant,
                                 (controls.pull_up, controls.pull_down),
                                 (controls.pull_up_after, controls.pull_down_after), run.temp)
    step = kazel_model.CodeStep(index=8 * controls.step_byte, gain=gain)
    stepped, time, wave, window = model_wave(trained, result, step)
    shift = trained.sensitivity.bounded(result["rail_ripple_mv"] * 1e-3)
    railed = signals.worst_height(time, wave, result["sent"], 0.0, result["rate"].ui, stepped.delay, window,
                                  shift)

    print(f"# model term code step: codes {controls.pull_up} / {controls.pull_down} to "
          f"{controls.pull_up_after} / {controls.pull_down_after} from bit {step.index}, "
          f"pad swing times {gain:.4f} from the replica plant's impedances")
    bench.figure("model_eye_height_code_step_mv", stepped.height * 1e3)
    bench.figure("model_eye_ratio_code_step", stepped.height / lane_height)
    print(f"# model term rail: {result['rail_ripple_mv']:.1f} mV peak to peak moves every edge "
          f"{shift * 1e12:.2f} ps, at the worse sign, with the code step")
    bench.figure("model_eye_height_rail_mv", railed * 1e3)
    bench.figure("model_eye_ratio_rail", railed / lane_height)
    print("# model_eye_ratio is the model with every term it carries: the code step and the rail")
    bench.figure("model_eye_ratio", railed / lane_height)
    return {"code_step": stepped.height, "rail": railed, "gain": gain, "shift": shift}


def statistical(run, trained, result):
    """Statistical eye of the trained tap with the supply term of this lane's rail."""
    rail = result["rail_ripple_mv"] * 1e-3
    found = kazel_model.with_supply(trained, rail)
    found.save(run.part("lane") / "bathtub.json", corner=run.corner, tap=trained.tap)
    print(f"# statistical eye with the lane's rail of {rail * 1e3:.1f} mV: {found.describe()}; "
          f"lowest rate 10^{found.log10_rates.min():.1f} {found.best / found.ui:+.3f} UI from the sampling phase")
    bench.figure("eye_height_1e12_mv", found.height * 1e3)
    bench.figure("eye_width_1e12_ui", found.width)
    bench.figure("ber_log10_estimate", found.estimate)
    return found


def plot(path, waves, result, title):
    far = waves["v(rxp)"] - waves["v(rxn)"]
    signals.plot_eye(path, waves["time"], far, result["origin"], result["rate"].ui, result["eye"].delay,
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
