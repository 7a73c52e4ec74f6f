# ==============================================================================
# model.py                 Lane model from characterised driver edges
# ==============================================================================

import dataclasses
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kazel import bench, characterise, measure, spice, stateye, supply, weighted

ROOT = spice.ROOT
CHANNEL = ROOT / "channel" / "channel.sp"
TX = ROOT / "circuits" / "tx.sp"
FIGURE = ROOT / "doc" / "figures" / "training_taps.png"

UI        = characterise.UI
SAMPLE    = characterise.SAMPLE
TAPS      = characterise.TAPS
CODES     = characterise.CODES
SIDES     = ("p", "n")
KINDS     = ("rise", "fall")
SLOTS     = range(characterise.SLOTS)
DIRECT    = (0, 4)         # taps run at the found codes; taps 1 to 3 are composed from them

# The edges bench runs the taps between the direct ones at the found codes only
# to check the composition and the weighted deck, so one period of the fixed
# pattern does there: a rise in slot 0 and a fall in slot 3 on each side. At
# typical a record's composition error moved by under 0.02 % of the swing from
# slot to slot.
BETWEEN_PERIODS = 1

# ------------------------------------------------------------------------------
# Loads and channel transfer
# ------------------------------------------------------------------------------

LOAD         = 50.0        # ohm to VDD/2, characterisation load
LOAD_CAP     = 200e-15     # F, characterisation load
TERMINATION  = 50.0        # ohm a side to the centre tap, far end
CENTRE_TAP   = "w=81.6u l=81.6u"   # cap_cmim, 10 pF
RECORD       = 20e-9       # s, far-end record of one edge, sets the 50 MHz sweep step
SWEEP_STOP   = 20e9        # Hz; the edges hold nothing of note above it

# ------------------------------------------------------------------------------
# Training and error-rate estimate
# ------------------------------------------------------------------------------

PERIODS        = 3         # PRBS7 periods in a model pattern, the first one discarded
PATTERN_BITS   = 4         # D, bits of each pattern: the decided bit and three before it
JITTER_RMS     = 5e-12     # s, random jitter at the sampler
QUADRATURE     = 5e-12     # s, most that a clock phase is off its place
NOISE_RMS      = 10e-3     # V, noise at the far end, differential

# The edges' own duty and slot errors are in the waveform, so the budget holds
# only what the superposition leaves out.
BUDGET         = stateye.Budget(random=JITTER_RMS, quadrature=QUADRATURE, noise=NOISE_RMS)

# The full driver of the equivalence check runs beside the edge runs, before
# training names a tap, at k = 1: the tap whose thermometer a post segment on
# the wrong bit moves most.
EQUIVALENCE_TAP = 1

# Every post segment costs energy on repeated bits, so training takes the
# smallest tap whose eye at 1e-12 comes within this fraction of the best
# height and of the best width over all taps.
TAP_MARGIN     = 0.05

# A pad record that moves less than the far-end noise of the estimate holds
# nothing that the model could tell from noise, so it is refused as no edge.
MOVES          = NOISE_RMS


class ModelError(ValueError):
    pass


def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits in the order they are sent."""
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


# ------------------------------------------------------------------------------
# Edge table
# ------------------------------------------------------------------------------

@dataclass
class Edge:
    """One single-ended pad record: steady levels, and the pad less its level
    before, SAMPLE apart from start, seconds after its bit boundary. start
    keeps the record's own fractional delay. The response ends at the step,
    which a post tap as strong as the main one can bring to nothing; the pad
    then moves and returns."""
    before: float
    after: float
    response: np.ndarray
    start: float = 0.0

    @property
    def step(self):
        return self.after - self.before


def _scale(step, peak):
    """What the record's tolerances are fractions of: the step, unless a post
    tap has taken it under MOVES, and then the record's own excursion."""
    return abs(step) if abs(step) >= MOVES else peak


def _check_edge(edge, what, ui=UI):
    response = np.asarray(edge.response, dtype=float)
    if response.ndim != 1 or response.size < 8 or not np.all(np.isfinite(response)):
        raise ModelError(f"{what}: response is not a finite record")
    if not (math.isfinite(edge.before) and math.isfinite(edge.after)):
        raise ModelError(f"{what}: levels are not finite")
    peak = float(np.max(np.abs(response)))
    if peak < MOVES:
        raise ModelError(f"{what}: the pad moves only {peak * 1e3:.1f} mV")
    step = edge.after - edge.before
    scale = _scale(step, peak)
    if abs(response[0]) > 0.02 * scale or abs(response[-1] - step) > 0.02 * scale:
        raise ModelError(f"{what}: response runs {response[0] * 1e3:.1f} to {response[-1] * 1e3:.1f} mV, "
                         f"not 0 to its step of {step * 1e3:.1f} mV")
    if not math.isfinite(edge.start) or abs(edge.start) > 4 * ui:
        raise ModelError(f"{what}: record start {edge.start} s")
    return Edge(float(edge.before), float(edge.after), response, float(edge.start))


@dataclass
class EdgeTable:
    """Pad edges into the characterisation load, by tap, code, side, kind and slot.

    The kind names the pad's intended direction: txp rises and txn falls when
    the data rises. A rising pad edge belongs to the pull-up code and a
    falling one to the pull-down code. The slot is the serializer slot of the
    edge's bit. Each record starts at its own delay after the bit boundary of
    the bench phases, its window placed by the pad crossing of the same bit in
    the run at k = 0. The direction is not enforced, so a pad that moves the
    wrong way reaches the eye and closes it there.
    """
    corner: str
    vdd: float
    edges: dict = field(default_factory=dict)        # (tap, code, side, kind, slot) -> Edge
    ui: float = UI                                   # unit interval of the runs

    def edge(self, tap, code, side, kind, slot):
        key = (tap, code, side, kind, slot)
        if key not in self.edges:
            raise ModelError(f"no {kind} edge on side {side} in slot {slot} at tap {tap}, code {code}")
        return self.edges[key]

    def slots(self, tap, code, side, kind):
        return sorted(key[4] for key in self.edges if key[:4] == (tap, code, side, kind))

    def holds(self, tap, code):
        """Whether both kinds of edge of both sides are held in some slot."""
        return all(self.slots(tap, code, side, kind) for side in SIDES for kind in KINDS)

    def check(self, taps=TAPS, codes=CODES, slots=SLOTS, kinds=KINDS):
        """Every record sound, and those asked for present: every slot given,
        or with slots=None at least one slot of each."""
        for key, edge in self.edges.items():
            tap, code, side, kind, slot = key
            if tap not in TAPS or code not in CODES or side not in SIDES or kind not in KINDS or slot not in SLOTS:
                raise ModelError(f"edge table key {key} outside the characterised settings")
            _check_edge(edge, f"tap {tap} code {code} {side} {kind} slot {slot}", self.ui)
        for tap in taps:
            for code in codes:
                for side in SIDES:
                    for kind in kinds:
                        held = self.slots(tap, code, side, kind)
                        if slots is None and not held:
                            raise ModelError(f"no {kind} edge on side {side} at tap {tap}, code {code}")
                        missing = [slot for slot in slots or () if slot not in held]
                        if missing:
                            raise ModelError(f"no {kind} edge on side {side} in slots {missing} at tap {tap}, "
                                             f"code {code}")
        return self

    def save(self, path):
        rows = [{"tap": tap, "code": code, "side": side, "kind": kind, "slot": slot,
                 "before": edge.before, "after": edge.after, "start": edge.start,
                 "response": [round(v, 7) for v in edge.response]}
                for (tap, code, side, kind, slot), edge in sorted(self.edges.items())]
        Path(path).write_text(json.dumps({"corner": self.corner, "vdd": self.vdd, "ui": self.ui,
                                          "sample": SAMPLE, "edges": rows}))

    @classmethod
    def load(cls, path, taps=TAPS, codes=CODES, slots=SLOTS, ui=UI):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"no edge table {path}")
        try:
            data = json.loads(path.read_text())
            if data["ui"] != ui or data["sample"] != SAMPLE:
                raise ModelError(f"{path} was written for another UI or record grid")
            table = cls(corner=str(data["corner"]), vdd=float(data["vdd"]), ui=ui)
            for row in data["edges"]:
                key = (int(row["tap"]), int(row["code"]), str(row["side"]), str(row["kind"]), int(row["slot"]))
                if key in table.edges:
                    raise ModelError(f"edge {key} twice")
                table.edges[key] = Edge(float(row["before"]), float(row["after"]),
                                        np.asarray(row["response"], dtype=float), float(row["start"]))
        except (ValueError, KeyError, TypeError) as error:
            raise ModelError(f"garbled edge table {path}: {error}") from None
        return table.check(taps, codes, slots)


# ------------------------------------------------------------------------------
# Edges from the characterisation runs
# ------------------------------------------------------------------------------

def record_grid(start=0.0, ui=UI):
    """Record times after a bit boundary; start is the pad edge's own delay."""
    count = int(round((characterise.PRE + characterise.RECORD) * ui / SAMPLE)) + 1
    return start - characterise.PRE * ui + np.arange(count) * SAMPLE


def data_edges(waves, vdd, sent, what, rate=characterise.RATE):
    """Bit index, kind, bit boundary and crossing of every edge of the main
    serializer in a run, in time order.

    Each crossing is matched with the latest data edge of its direction in
    the pattern sent whose bit boundary comes before it. Every crossing lags
    its boundary by the same latency, to within a small part of a UI, and
    that latency is well under the pattern's repeat of 7 or 8 bits.
    """
    time = waves["time"]
    ui = rate.ui
    first_phase, first_capture = characterise.first_phase(rate), characterise.first_capture(rate)
    found = []
    for kind, level in (("rise", 1), ("fall", 0)):
        for crossing in measure.crossings(time, waves["v(m)"], vdd / 2, rising=level == 1):
            if crossing <= first_capture:
                continue
            last = int(math.floor((crossing - first_phase) / ui))
            index = next((b for b in range(last, last - 8, -1) if sent(b) == level and sent(b - 1) != level), None)
            if index is None:
                raise ModelError(f"{what}: serializer {kind} at {crossing * 1e9:.3f} ns follows no data {kind}")
            found.append((index, kind, first_phase + index * ui, float(crossing)))
    if not found:
        raise ModelError(f"{what}: no serializer edge after the first clkb edge")
    found.sort()
    indices = [index for index, _, _, _ in found]
    lags = np.array([crossing - origin for _, _, origin, crossing in found])
    if len(set(indices)) != len(indices):
        raise ModelError(f"{what}: the serializer crosses twice on one data edge")
    if np.ptp(lags) > 0.2 * ui or np.max(lags) > characterise.LATENCY:
        raise ModelError(f"{what}: serializer edges lag their bits by {np.min(lags) / ui:.2f} to "
                         f"{np.max(lags) / ui:.2f} UI")

    # every data edge of the pattern inside the run must reach the serializer
    lag = float(np.mean(lags))
    first = int(math.ceil((first_capture - lag - first_phase) / ui + 0.2))
    last = int(math.floor((time[-1] - lag - first_phase) / ui - 0.2))
    missing = [b for b in range(first, last + 1) if sent(b) != sent(b - 1) and b not in indices]
    if missing:
        raise ModelError(f"{what}: the serializer sends no data edge at bits {missing}")
    return found


def pad_delays(waves, vdd, sent, what="tap 0", rate=characterise.RATE):
    """Delay from each data edge's bit boundary to the next pad crossing of
    its direction, by bit index.

    A delay more than 0.2 UI off the median of its kind, as the pads can give
    while they leave their reset state, is left out, and so is its record.
    """
    time = waves["time"]
    difference = waves["v(txp)"] - waves["v(txn)"]
    crossings = {kind: measure.crossings(time, difference, 0.0, rising=kind == "rise") for kind in KINDS}
    delays = {kind: {} for kind in KINDS}
    ui = rate.ui
    for index, kind, origin, _ in data_edges(waves, vdd, sent, what, rate):
        after = crossings[kind][crossings[kind] > origin]
        if after.size:
            delays[kind][index] = float(after[0] - origin)
    kept = {}
    for kind, found in delays.items():
        if not found:
            raise ModelError(f"{what}: the pads never cross after a serializer {kind}")
        middle = float(np.median(list(found.values())))
        agree = {index: delay for index, delay in found.items() if abs(delay - middle) <= 0.2 * ui}
        if len(agree) < 0.75 * len(found) or middle > characterise.LATENCY:
            raise ModelError(f"{what}: pad delays of the {kind}s spread {min(found.values()) / ui:.2f} to "
                             f"{max(found.values()) / ui:.2f} UI")
        kept.update(agree)
    return kept


def cut(time, wave, origin, kind, what, delay=0.0, ui=UI):
    """One pad record around its bit origin, checked to move and to be steady
    at both ends."""
    grid = origin + record_grid(delay, ui)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise ModelError(f"{what}: record outside the run")
    values = np.interp(grid, time, wave)
    before, after = values[0], values[-1]
    peak = np.max(np.abs(values - before))
    if peak < MOVES:
        raise ModelError(f"{what}: the pad moves only {peak * 1e3:.1f} mV in its {kind} record")
    settle = int(round(0.15 * ui / SAMPLE))
    scale = _scale(after - before, peak)
    for end, value in ((values[:settle], before), (values[-settle:], after)):
        if np.max(np.abs(end - value)) > 0.01 * scale:
            raise ModelError(f"{what}: the pad is not steady at the ends of the record")
    return Edge(float(before), float(after), values - before, float(grid[0] - origin))


def held_code(waves, prefix, at, vdd):
    """Code on ctlreg's outputs at one time."""
    return sum(int(np.interp(at, waves["time"], waves[f"v(q{prefix}{index})"]) > vdd / 2) << index
               for index in range(4))


def edges_of_run(waves, vdd, tap, codes=CODES, pair=None, delays=None, periods=characterise.PERIODS,
                 rate=characterise.RATE):
    """Rising and falling pad records of one run, by the slot of their bit.

    A stepped run sends one code a byte, which is read from ctlreg's outputs;
    the last record of each code and kind is kept. A run at fixed codes gives
    pair = (pull_up, pull_down) and the periods of the fixed pattern it sent,
    and must hold each kind in every slot where those periods place it. No
    code may move inside a record on the code lines of a segment copy, which
    are behind the segment's code gating. A line drives its legs' gates
    through at most three gates and the data passes five from the mux
    output, so a record spans, on the lines, from its lead before the mux
    output's crossing to its end at the pads. Rising pad records are filed
    under the pull-up code and falling ones under the pull-down code. The
    records sit at the pad delays given, those of the same bits in the run
    at k = 0, or at the run's own: with a post tap the pads need not cross
    at all.
    """
    what = f"tap {tap}"
    time = waves["time"]
    sent = characterise.pattern(pair is not None, periods)
    if delays is None:
        delays = pad_delays(waves, vdd, sent, what, rate)

    lines = characterise.code_lines(tap)
    missing = [name for name in lines if name not in waves]
    if missing:
        raise ModelError(f"{what}: the run holds no code lines {missing}")
    changes = np.concatenate([measure.crossings(time, waves[name], vdd / 2, rising=rising)
                              for name in lines for rising in (True, False)])
    kept = {}
    for index, kind, origin, crossing in data_edges(waves, vdd, sent, what, rate):
        if index not in delays:
            continue
        grid = origin + record_grid(delays[index], rate.ui)
        start = min(grid[0], crossing - characterise.PRE * rate.ui)
        if grid[-1] > time[-1] or np.any((changes > start) & (changes < grid[-1])):
            continue
        up, down = (held_code(waves, half, (grid[0] + grid[-1]) / 2, vdd) for half in ("pu", "pd"))
        if pair is None and up != down:
            raise ModelError(f"{what}: ctlreg holds codes {up} and {down} in a stepped run")
        kept[((up, down), kind, index % characterise.SLOTS)] = (origin, delays[index])

    if pair is not None:
        wanted = [key for key in kept if key[0] == tuple(pair)]
        placed = characterise.fixed_slots(periods)
        missing = [(kind, slot) for kind in KINDS for slot in sorted(placed[kind])
                   if (tuple(pair), kind, slot) not in kept]
    else:
        wanted = [key for key in kept if key[0][0] in codes]
        missing = [(code, kind) for code in codes for kind in KINDS
                   if not any(key[:2] == ((code, code), kind) for key in kept)]
    if missing:
        raise ModelError(f"{what}: no clean record of {missing}")

    table = {}
    for key in wanted:
        (up, down), data_kind, slot = key
        origin, delay = kept[key]
        for side, wave in (("p", waves["v(txp)"]), ("n", waves["v(txn)"])):
            # data rising lifts txp and drops txn
            kind = data_kind if side == "p" else KINDS[1 - KINDS.index(data_kind)]
            code = up if kind == "rise" else down
            table[(tap, code, side, kind, slot)] = cut(time, wave, origin, kind,
                                                       f"{what} codes {up}/{down} {side} slot {slot}", delay,
                                                       rate.ui)
    return table


def source_impedance(table, pull_up, pull_down, vdd):
    """Driver impedance of one side from its tap-0 levels into 50 ohm to VDD/2."""
    middle = vdd / 2
    high, low = (float(np.mean([table.edge(0, code, "p", kind, slot).after for slot in SLOTS]))
                 for code, kind in ((pull_up, "rise"), (pull_down, "fall")))
    if not (0 < high < vdd and 0 < low < vdd) or min(abs(high - middle), abs(low - middle)) < 0.01:
        raise ModelError(f"pad levels {low:.3f} and {high:.3f} V give no impedance")
    up = LOAD * (middle - abs(high - middle)) / abs(high - middle)
    down = LOAD * (middle - abs(middle - low)) / abs(middle - low)
    return up, down


# ------------------------------------------------------------------------------
# Live code step
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class CodeStep:
    """Codes that change from one sent bit on, and what that does to the pad swing."""
    index: int          # first bit sent at the new codes
    gain: float         # differential swing after the step over that before

    def check(self, count):
        if int(self.index) != self.index or not 0 < self.index < count:
            raise ModelError(f"code step at bit {self.index} outside the {count} bits sent")
        if not (math.isfinite(self.gain) and 0.5 < self.gain < 2):
            raise ModelError(f"code step gain {self.gain}")


def step_gain(source, plant, before, after, temp, load=LOAD):
    """Differential swing into the characterisation load after a code step over that before.

    Each side's source impedance at the found codes is moved by the ratio
    of the replica plant's impedances at the two code pairs, and each side
    holds the pad at load / (load + impedance) of half the supply from the
    middle. The edges keep their shape and delay and the far end's transfer
    is kept, so the small change in the source's match to the channel is
    left out.
    """
    up, down = source
    if not (up > 0 and down > 0):
        raise ModelError(f"source impedances {up} and {down} ohm")
    old = plant.impedance(*before, temp)
    new = plant.impedance(*after, temp)
    if min(*old, *new) <= 0 or not all(math.isfinite(value) for value in (*old, *new)):
        raise ModelError(f"plant impedances {old} and {new} ohm")

    def swing(ratios):
        return sum(load / (load + impedance * ratio) for impedance, ratio in zip((up, down), ratios))

    return swing((new[0] / old[0], new[1] / old[1])) / swing((1.0, 1.0))


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

AC_DECK = """KAZEL model transfers, characterisation load and lane
.include {header}
.include {netlist}
.include {channel}
vsupply vdd 0 {{vdd}}
vmiddle middle 0 {{vdd/2}}

* characterisation load behind the driver's source impedance
vsc sc 0 dc {{vdd/2}} ac 1
rsc sc cc {source}
ccc cc 0 {wires}
xpadc padc cc vdd 0 pad
rlc padc middle {load}
clc padc 0 {load_cap}

* lane: pads, channel and far end
vsp sp 0 dc {{vdd/2}} ac 0.5
vsn sn 0 dc {{vdd/2}} ac -0.5
rsp sp cp {source}
rsn sn cn {source}
ccp cp 0 {wires}
ccn cn 0 {wires}
xpadp txp cp vdd 0 pad
xpadn txn cn vdd 0 pad
xchannel txp txn rxp rxn 0 channel
xpad_rxp rxp rxp vdd 0 pad
xpad_rxn rxn rxn vdd 0 pad
rterm_rxp rxp centre {termination}
rterm_rxn rxn centre {termination}
xcentre centre 0 cap_cmim {centre}

.control
set wr_singlescale
ac lin {points} 0 {stop}
let loaded = v(padc)
let far = v(rxp) - v(rxn)
wrdata transfer.txt loaded far
quit
.endc
.end
"""


def core_wires(netlist):
    """Wire capacitance (F) on each driver output: the output bus in the twelve
    segments' extractions, the driver's jog to its pins and the lane's strap
    to the pad, each read from its netlist."""
    text = Path(netlist).read_text()
    bus = max(weighted.port_wire(text, port, Path(netlist).name) for port in ("outp", "outn"))
    return (characterise.SEGMENTS * bus + weighted.parent_wire(characterise.WIRES, "xcoutp")
            + weighted.parent_wire(TX, "xwoutp"))


def transfers(run, folder, source):
    """Pad over source voltage in the characterisation load, and far-end
    differential over differential source voltage in the lane, from 0 Hz."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "transfer.txt"
    output.unlink(missing_ok=True)
    points = int(round(SWEEP_STOP * RECORD)) + 1
    deck = folder / "transfer.sp"
    deck.write_text(AC_DECK.format(header=Path(run.header).resolve(), netlist=Path(run.netlist).resolve(),
                                   channel=CHANNEL, source=f"{source:.4g}", wires=f"{core_wires(run.netlist):.4g}",
                                   load=LOAD, load_cap=f"{LOAD_CAP:.4g}", termination=TERMINATION,
                                   centre=CENTRE_TAP, points=points, stop=f"{SWEEP_STOP:g}"))
    spice.run(deck, folder)
    table = read_transfer(output)
    return table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]


def read_transfer(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no transfer table {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"garbled transfer table {path}: {error}") from None
    if table.shape[0] < 8 or table.shape[1] != 5 or not np.all(np.isfinite(table)):
        raise ModelError(f"transfer table {path} has shape {table.shape}")
    return table


def conversion(frequencies, loaded, far):
    """Far-end differential over pad differential in the characterisation load."""
    frequencies = np.asarray(frequencies, dtype=float)
    step = frequencies[1] - frequencies[0]
    if frequencies[0] != 0 or not np.allclose(np.diff(frequencies), step, rtol=1e-6):
        raise ModelError("transfers must start at 0 Hz on a uniform grid")
    if np.any(np.abs(loaded) < 1e-6):
        raise ModelError("the characterisation load transfer vanishes")
    return np.asarray(far) / np.asarray(loaded)


def far_step(record, frequencies, transfer, sample=SAMPLE):
    """Response of a transfer to a record that runs from 0 to a steady end.

    The record's derivative is filtered by FFT over the length of the sweep
    grid and summed again. The transfer is cut above its last frequency, so a
    record must hold nothing of note there.
    """
    record = np.asarray(record, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    length = 1.0 / (frequencies[1] - frequencies[0])
    count = int(round(length / sample))
    if record.size > count // 2:
        raise ModelError("edge record longer than half the transfer's time span")
    slope = np.zeros(count)
    slope[1:record.size] = np.diff(record)
    spectrum = np.fft.rfft(slope)
    grid = np.fft.rfftfreq(count, sample)
    inside = grid <= frequencies[-1]
    gain = np.zeros(grid.size, dtype=complex)
    gain[inside] = (np.interp(grid[inside], frequencies, transfer.real)
                    + 1j * np.interp(grid[inside], frequencies, transfer.imag))
    response = np.cumsum(np.fft.irfft(spectrum * gain, count)) + record[0] * transfer[0].real
    return response


# ------------------------------------------------------------------------------
# Superposition
# ------------------------------------------------------------------------------

@dataclass
class Lane:
    """Far-end differential responses of a data rise and fall at one code pair and tap, by slot."""
    tap: int
    low: float                  # far-end differential with data held low
    start: float                # time of the first sample after the bit boundary
    rise: np.ndarray            # far-end change for a data rise, mean of the slots, on the SAMPLE grid
    fall: np.ndarray
    rises: tuple = ()           # one response a slot; with none, rise and fall serve every slot
    falls: tuple = ()
    ui: float = UI              # unit interval the edges were characterised at

    def waveform(self, bits, ui=None, step=None):
        """Far-end wave of a bit stream; a code step scales every edge from its bit on."""
        bits = measure.check_bits(bits)
        ui = self.ui if ui is None else ui
        if not math.isclose(ui, self.ui, rel_tol=1e-9):
            raise ModelError(f"the edges were characterised at {self.ui * 1e9:g} ns a bit, not {ui * 1e9:g}")
        rises = self.rises or (self.rise,) * len(SLOTS)
        falls = self.falls or (self.fall,) * len(SLOTS)
        length = self.rise.size
        if len(rises) != len(SLOTS) or len(falls) != len(SLOTS) or any(
                response.size != length for response in (*rises, *falls, self.fall)):
            raise ModelError("the lane needs responses of one length for each of the four slots")
        if step is not None:
            step.check(bits.size)
            if abs(self.rise[-1]) < MOVES:
                raise ModelError("the lane's rise settles too near zero to shape a code step")
        steps = int(round(ui / SAMPLE))
        count = bits.size * steps + length
        wave = np.full(count, self.low)

        def add(index, response):
            first = index * steps
            wave[first:first + length] += response
            wave[first + length:] += response[-1]

        previous, level, gain = 0, self.low, 1.0
        for index, bit in enumerate(bits):
            if step is not None and index == step.index:
                # The legs change while the data holds, so the settled level
                # moves to its new size along the mean rise's shape.
                gain = step.gain
                add(index, (gain - 1) * level * self.rise / self.rise[-1])
                level *= gain
            if bit != previous:
                # Bit k goes out in serializer slot k mod 4, as the transistor
                # lane's sent bit k does: its retimers hand byte bit j to
                # serializer input j mod 4, and a byte is two nibbles.
                slot = index % len(SLOTS)
                response = gain * (rises[slot] if bit else falls[slot])
                add(index, response)
                level += response[-1]
            previous = bit
        time = self.start + np.arange(count) * SAMPLE
        return time, wave


def placed(parts):
    """Responses that start at different times, on one grid from the earliest.

    Each response is interpolated onto the grid at its own start, so a
    record's fractional delay survives.
    """
    first = min(start for start, _ in parts)
    length = max(int(math.ceil((start - first) / SAMPLE)) + response.size for start, response in parts)
    grid = first + np.arange(length) * SAMPLE
    result = []
    for start, response in parts:
        own = start + np.arange(response.size) * SAMPLE
        result.append(np.interp(grid, own, response, left=response[0], right=response[-1]))
    return first, result


def lane_model(table, pull_up, pull_down, tap, frequencies, transfer):
    """Superposition parts at one code pair and tap, a pair for each slot; levels from the steady pads."""
    gain = transfer[0].real
    kinds = ((pull_up, "p", "rise"), (pull_down, "p", "fall"), (pull_up, "n", "rise"), (pull_down, "n", "fall"))
    records = [table.edge(tap, code, side, kind, slot) for slot in SLOTS for code, side, kind in kinds]
    start, far = placed([(edge.start, far_step(edge.response, frequencies, transfer)) for edge in records])

    # data rising lifts txp and drops txn; data falling does the opposite
    rises, falls, lows = [], [], []
    for slot in SLOTS:
        far_rise_p, far_fall_p, far_rise_n, far_fall_n = far[len(kinds) * slot:len(kinds) * (slot + 1)]
        _, fall_p, rise_n, _ = records[len(kinds) * slot:len(kinds) * (slot + 1)]
        rises.append(far_rise_p - far_fall_n)
        falls.append(far_fall_p - far_rise_n)
        lows.append(gain * (fall_p.after - rise_n.after))
    return Lane(tap=tap, low=float(np.mean(lows)), start=start, rise=np.mean(rises, axis=0),
                fall=np.mean(falls, axis=0), rises=tuple(rises), falls=tuple(falls), ui=table.ui)


def model_eye(lane):
    """Eye of a model lane on PRBS7, the first period discarded."""
    bits = prbs7(127 * PERIODS)
    ui = lane.ui
    time, wave = lane.waveform(bits, ui)
    window = (127 * ui, (len(bits) - 0.5) * ui)
    return measure.eye(time, wave, bits, 0.0, ui, window), time, wave, bits


# ------------------------------------------------------------------------------
# Statistical eye
# ------------------------------------------------------------------------------

def statistical_eye(time, wave, bits, delay, budget=BUDGET, ui=UI):
    """Statistical eye of a model pattern at its sampling delay, the first period discarded."""
    window = (127 * ui, (len(bits) - 0.5) * ui)
    return stateye.statistical_eye(time, wave, bits, 0.0, ui, window, budget, delay=delay, depth=PATTERN_BITS)


# ------------------------------------------------------------------------------
# Result
# ------------------------------------------------------------------------------

@dataclass
class Trained:
    corner: str
    pull_up: int
    pull_down: int
    tap: int
    eye: measure.Eye
    heights: dict
    statistical: stateye.StatisticalEye
    cpu_seconds: float
    lane: Lane
    channel: tuple = None       # frequencies and far-end over pad transfer
    sensitivity: supply.Sensitivity = None
    by_tap: dict = None         # statistical eye of every tap
    source: tuple = None        # ohm, pull-up and pull-down source impedance at the found codes

    def waveform(self, bits, ui, step=None):
        """Far-end differential of a bit stream, bit k launched at k * ui."""
        return self.lane.waveform(bits, ui, step)

    @property
    def ui(self):
        return self.lane.ui

    def report_taps(self):
        if not self.by_tap:
            return
        print(f"# model at corner {self.corner}, eyes at 1e-12 by tap: "
              + ", ".join(f"k={k} {eye.height * 1e3:.1f} mV {eye.width:.4f} UI"
                          for k, eye in sorted(self.by_tap.items()))
              + f"; trained k={self.tap}, " + (f"the smallest within {TAP_MARGIN:.0%} of the best height and width"
                                               if self.tap in near_taps(self.by_tap) else
                                               f"the tallest, as no tap is within {TAP_MARGIN:.0%} of both"))

    def report(self, figures=True):
        """Model figures; with figures=False, as comment lines for a bench whose own eye
        figures carry the same names."""
        statistical = self.statistical
        if not figures:
            print(f"# model at corner {self.corner}: tap {self.tap}, eye {self.eye.height * 1e3:.1f} mV, "
                  f"{self.eye.width:.4f} UI, at 1e-12 {statistical.height * 1e3:.1f} mV, {statistical.width:.4f} UI, "
                  f"error-rate estimate 10^{statistical.estimate:.1f} at the sampling phase "
                  f"({statistical.describe()}), ngspice CPU {self.cpu_seconds:.0f} s")
            self.report_taps()
            return
        print(f"# model at corner {self.corner}, codes {self.pull_up}/{self.pull_down}, "
              f"eye heights by tap: " + ", ".join(f"k={k} {h * 1e3:.1f} mV" for k, h in sorted(self.heights.items())))
        self.report_taps()
        print(f"# statistical eye: {statistical.describe()}; lowest rate 10^{statistical.log10_rates.min():.1f} "
              f"{statistical.best / statistical.ui:+.3f} UI from the sampling phase")
        print(f"# characterisation and model ngspice CPU {self.cpu_seconds:.0f} s")
        bench.figure("tap", self.tap)
        bench.figure("eye_height_mv", self.eye.height * 1e3)
        bench.figure("eye_width_ui", self.eye.width)
        bench.figure("eye_height_1e12_mv", statistical.height * 1e3)
        bench.figure("eye_width_1e12_ui", statistical.width)
        bench.figure("ber_log10_estimate", statistical.estimate)


# ------------------------------------------------------------------------------
# Equivalence of the weighted deck
# ------------------------------------------------------------------------------

def equivalence(full, weighted, ui=UI):
    """Largest pad difference over the last rising and falling edge, in percent of the swing.

    Each edge's window is a record's length about the full driver's own pad
    crossing. The difference is taken at that run's own time points. Its
    steps reach 16 ps on a 60 ps edge, so a linear interpolation of that run
    alone would stand 3% of the swing off its own solution.
    """
    time = weighted["time"]
    points = full["time"]
    difference = full["v(txp)"] - full["v(txn)"]
    rises = measure.crossings(points, difference, 0.0, rising=True)
    falls = measure.crossings(points, difference, 0.0, rising=False)
    begin = max(time[0], points[0]) + characterise.PRE * ui
    end = min(time[-1], points[-1]) - characterise.RECORD * ui

    # last whole byte: a rise, its fall and the fall's record inside both runs
    chosen = None
    for rise in rises[::-1]:
        later = falls[falls > rise]
        if rise >= begin and later.size and later[0] <= end:
            chosen = rise, later[0]
            break
    if chosen is None:
        raise ModelError("the equivalence run holds no whole byte")

    inside = np.zeros(points.size, dtype=bool)
    for crossing in chosen:
        inside |= (points >= crossing - characterise.PRE * ui) & (points <= crossing + characterise.RECORD * ui)
    if np.count_nonzero(inside) < 16:
        raise ModelError("the full driver run has too few points on its edges")
    worst = 0.0
    for probe in ("v(txp)", "v(txn)"):
        reference = full[probe][inside]
        reduced = np.interp(points[inside], time, weighted[probe])
        swing = np.max(reference) - np.min(reference)
        if swing < 0.05:
            raise ModelError(f"{probe} of the full driver swings only {swing * 1e3:.1f} mV")
        worst = max(worst, float(np.max(np.abs(reduced - reference)) / swing))
    return 100 * worst


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def workers():
    return bench.workers("KAZEL_MODEL_WORKERS", 5, 5)


def compose(table, ends=DIRECT):
    """Table with the taps between two run taps composed, linear in k.

    The SST pad is, to first order, linear in the share of segments that pull
    up, so a record at tap k is the record at the lower run tap moved by
    (k - low) / (high - low) of its difference to the record at the upper
    one, point by point. Both records must sit on one grid, which holds when
    the runs share their pattern and their record delays.
    """
    low, high = ends
    composed = EdgeTable(corner=table.corner, vdd=table.vdd,
                         edges={key: edge for key, edge in table.edges.items() if not low < key[0] < high},
                         ui=table.ui)
    for (tap, code, side, kind, slot), first in table.edges.items():
        if tap != low:
            continue
        what = f"code {code} {side} {kind} slot {slot}"
        last = table.edges.get((high, code, side, kind, slot))
        if last is None:
            raise ModelError(f"no record at tap {high} to compose with tap {low} at {what}")
        if first.response.size != last.response.size or not math.isclose(first.start, last.start, abs_tol=1e-15):
            raise ModelError(f"the records of taps {low} and {high} at {what} sit on different grids")
        for between in range(low + 1, high):
            share = (between - low) / (high - low)
            composed.edges[(between, code, side, kind, slot)] = Edge(
                first.before + share * (last.before - first.before), first.after + share * (last.after - first.after),
                first.response + share * (last.response - first.response), first.start)
    return composed


def code_periods(tap, periods=None):
    """Periods of the fixed pattern in the run at the found codes at a tap,
    unless one count is given for every tap."""
    if periods is not None:
        return periods
    return characterise.PERIODS if tap in DIRECT else BETWEEN_PERIODS


def code_jobs(run, pull_up, pull_down, taps=TAPS, periods=None):
    """Runs at the found codes at the finer step. At the 20 ps cap ngspice
    crosses a pad edge in two or three steps, and records composed from two
    taps then stood 2.4 % of the swing off the direct run at typical."""
    return [characterise.job(run, f"edges_k{tap}", tap, pull_up=pull_up, pull_down=pull_down,
                             step=characterise.FINE_STEP, periods=code_periods(tap, periods)) for tap in taps]


def equivalence_job(run, pull_up, pull_down):
    """The full driver's side of the equivalence pair at the finer step, one
    period of the fixed pattern. Its weighted side is the direct run at the
    same tap, whose first period carries the same bits. At the 20 ps cap the
    two netlists took different steps, and the weighted deck then led the
    full driver by about 1 ps on every edge, 2.1 % of the swing at fast."""
    return characterise.job(run, "equivalence_full", EQUIVALENCE_TAP, pull_up=pull_up, pull_down=pull_down,
                            full=True, step=characterise.FINE_STEP, periods=1)


def code_table(run, waves, pull_up, pull_down, taps=TAPS, periods=None):
    """Edge table at the found codes from the runs at the given taps, any
    other tap composed; records sit at the delays of the run at k = 0. A tap
    run at fewer periods holds only the slots that its pattern reaches."""
    table = EdgeTable(corner=run.corner, vdd=run.vdd, ui=run.rate.ui)
    sent = characterise.pattern(True, code_periods(0, periods))
    delays = pad_delays(waves["edges_k0"], run.vdd, sent, rate=run.rate)
    for tap in taps:
        table.edges.update(edges_of_run(waves[f"edges_k{tap}"], run.vdd, tap, pair=(pull_up, pull_down),
                                        delays=delays, periods=code_periods(tap, periods), rate=run.rate))
    if set(taps) != set(TAPS):
        table = compose(table)

    # rises are filed under the pull-up code and falls under the pull-down code;
    # a composed tap holds the slots of the runs it is composed from
    short = [tap for tap in TAPS
             if code_periods(tap if tap in taps else DIRECT[0], periods) < characterise.PERIODS]
    for kind, code in (("rise", pull_up), ("fall", pull_down)):
        table.check(taps=[tap for tap in TAPS if tap not in short], codes=[code], kinds=(kind,))
        table.check(taps=short, codes=[code], slots=None, kinds=(kind,))
    return table


def build(run, found, sensitivity=False):
    """Trained model at the found codes; with sensitivity, also the pad
    crossing shift for a supply step, from a short run beside the tap-0 run
    compared with that run's first period."""
    pull_up, pull_down = int(found.pull_up), int(found.pull_down)
    for code in (pull_up, pull_down):
        if code not in CODES:
            raise ModelError(f"found code {code} outside 0 to 15")

    # The edges bench holds the composed taps to the direct runs at the found
    # codes, within 1 % of the swing, at every corner.
    jobs = code_jobs(run, pull_up, pull_down, DIRECT)
    if sensitivity:
        jobs += supply.jobs(run, pull_up, pull_down, nominal=False, periods=supply.PERIODS)
    waves, seconds = characterise.simulate_all(jobs, workers())
    characterise.report(jobs, seconds)
    table = code_table(run, waves, pull_up, pull_down, DIRECT)
    cpu = sum(seconds.values())
    table.save(run.part("model") / "edges.json")
    print(f"# edge characterisation at {run.rate.label()}: runs at codes {pull_up}/{pull_down} and taps "
          + " and ".join(map(str, DIRECT)) + f", taps between them composed, ngspice CPU {cpu:.0f} s", flush=True)

    trained = train(run, pull_up, pull_down, table, cpu)
    if sensitivity:
        delays = pad_delays(waves["edges_k0"], run.vdd, characterise.pattern(True), rate=run.rate)
        delay = float(np.median(list(delays.values())))
        trained.sensitivity = supply.sensitivity(waves["edges_k0"], waves[supply.STEPPED], ui=run.rate.ui,
                                                 start=characterise.first_capture(run.rate),
                                                 stop=supply.window_end(supply.PERIODS, delay, run.rate))
        trained.sensitivity.report()
    return trained


def with_supply(trained, rail):
    """Statistical eye of the trained tap with the supply term of a rail of the given peak to peak (V)."""
    if trained.sensitivity is None:
        raise ModelError("the model holds no supply sensitivity")
    eye, time, wave, bits = model_eye(trained.lane)
    budget = dataclasses.replace(BUDGET, supply=trained.sensitivity.bounded(rail))
    return statistical_eye(time, wave, bits, eye.delay, budget, trained.ui)


def train(run, pull_up, pull_down, table, cpu):
    """Channel, training and estimate on a corner's edge table."""

    # channel
    up, down = source_impedance(table, pull_up, pull_down, run.vdd)
    source = (up + down) / 2
    before = bench.cpu_seconds()
    frequencies, loaded, far = transfers(run, run.part("model_transfer"), source)
    cpu += bench.cpu_seconds() - before
    transfer = conversion(frequencies, loaded, far)
    print(f"# source impedance {up:.1f} ohm up, {down:.1f} ohm down; far-end DC gain {transfer[0].real:.3f}")

    # training
    lanes, eyes, by_tap = {}, {}, {}
    for tap in TAPS:
        lanes[tap] = lane_model(table, pull_up, pull_down, tap, frequencies, transfer)
        eyes[tap] = model_eye(lanes[tap])
        eye, time, wave, bits = eyes[tap]
        by_tap[tap] = statistical_eye(time, wave, bits, eye.delay, ui=table.ui)
    heights = {tap: eyes[tap][0].height for tap in TAPS}
    tap = choose_tap(by_tap)
    eye = eyes[tap][0]
    statistical = by_tap[tap]
    statistical.save(run.part("model") / "bathtub.json", corner=run.corner, tap=tap)

    trained = Trained(corner=run.corner, pull_up=pull_up, pull_down=pull_down, tap=tap, eye=eye,
                      heights=heights, statistical=statistical,
                      cpu_seconds=cpu, lane=lanes[tap], channel=(frequencies, transfer), by_tap=by_tap,
                      source=(up, down))
    plot_training({run.corner: (by_tap, tap)}, run.part("model") / "training.png")
    return trained


def near_taps(by_tap, margin=TAP_MARGIN):
    """Taps whose eye at 1e-12 is within the margin of the best height and of the best
    width over all taps, in order; none where every eye is closed."""
    if not by_tap or any(tap not in TAPS for tap in by_tap):
        raise ModelError(f"no statistical eyes to train on, or a tap outside {TAPS.start} to {TAPS.stop - 1}")
    for tap, eye in by_tap.items():
        if not (np.isfinite(eye.height) and np.isfinite(eye.width)):
            raise ModelError(f"the eye at tap {tap} is not a number")
    height = max(eye.height for eye in by_tap.values())
    width = max(eye.width for eye in by_tap.values())
    if not (height > 0 and width > 0):
        return []
    return sorted(tap for tap, eye in by_tap.items()
                  if eye.height >= (1 - margin) * height and eye.width >= (1 - margin) * width)


def choose_tap(by_tap, margin=TAP_MARGIN):
    """Smallest tap within the margin of the best height and width at 1e-12, else the tallest."""
    near = near_taps(by_tap, margin)
    if near:
        return near[0]

    # Where no tap holds both, or every eye is closed, the tallest is named,
    # so the bench still prints the eye figures that its rows judge.
    return max(sorted(by_tap), key=lambda tap: (by_tap[tap].height, by_tap[tap].width, -tap))


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

def plot_training(traces, path):
    """Model eye height and width at 1e-12 against the post tap, one trace a corner,
    with a star on the trained tap. traces maps a corner to its eyes by tap and its tap."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(4.0, 4.2), dpi=100, sharex=True)
    for corner, (by_tap, trained) in sorted(traces.items()):
        taps = sorted(by_tap)
        heights = [by_tap[k].height * 1e3 for k in taps]
        widths = [by_tap[k].width for k in taps]
        line, = top.plot(taps, heights, marker="o", label=corner)
        top.plot([trained], [by_tap[trained].height * 1e3], marker="*", markersize=12, color=line.get_color())
        bottom.plot(taps, widths, marker="o", color=line.get_color())
        bottom.plot([trained], [by_tap[trained].width], marker="*", markersize=12, color=line.get_color())
    top.axhline(180, color="gray", linestyle=":", linewidth=1)
    bottom.axhline(0.6, color="gray", linestyle=":", linewidth=1)
    bottom.set_xticks(list(TAPS))
    bottom.set_xlabel("post-cursor segments k")
    top.set_ylabel("height at 1e-12 (mV)")
    bottom.set_ylabel("width at 1e-12 (UI)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    top.legend(fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)
    return path
