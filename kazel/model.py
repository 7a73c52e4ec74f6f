# ==============================================================================
# model.py                 Lane model from characterised driver edges
# ==============================================================================

import json
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kazel import bench, characterise, measure, spice

ROOT = spice.ROOT
CHANNEL = ROOT / "channel" / "channel.sp"
FIGURE = ROOT / "doc" / "figures" / "training_taps.png"

UI        = characterise.UI
SAMPLE    = characterise.SAMPLE
TAPS      = characterise.TAPS
CODES     = characterise.CODES
SIDES     = ("p", "n")
KINDS     = ("rise", "fall")

# ------------------------------------------------------------------------------
# Loads and channel transfer
# ------------------------------------------------------------------------------

LOAD         = 50.0        # ohm to VDD/2, characterisation load
LOAD_CAP     = 200e-15     # F, characterisation load
TERMINATION  = 50.0        # ohm a side to the centre tap, far end
CENTRE_TAP   = "w=81.6u l=81.6u"   # cap_cmim, 10 pF
CORE_WIRES   = 122e-15     # F, output bus 30 fF, lane strap 20 fF, 12 segment rows of 6 fF
RECORD       = 20e-9       # s, far-end record of one edge, sets the 50 MHz sweep step
SWEEP_STOP   = 20e9        # Hz; the edges hold nothing of note above it

# ------------------------------------------------------------------------------
# Training and error-rate estimate
# ------------------------------------------------------------------------------

PERIODS        = 3         # PRBS7 periods in a model pattern, the first one discarded
PATTERN_BITS   = 4         # D, bits of each pattern: the decided bit and three before it
JITTER_RMS     = 5e-12     # s, random jitter at the sampler
NOISE_RMS      = 10e-3     # V, noise at the far end, differential
JITTER_NODES   = 41

# The equivalence pair runs beside the edge runs, before training names a tap,
# at k = 1: the tap that training takes at every corner and the lane runs,
# and the one whose thermometer a post segment on the wrong bit moves most.
EQUIVALENCE_TAP = 1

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
    before, in volts from start, seconds after its bit boundary, on the SAMPLE
    grid. The response ends at the step, which a post tap as strong as the
    main one can bring to nothing; the pad then moves and returns."""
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


def _check_edge(edge, what):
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
    if not math.isfinite(edge.start) or abs(edge.start) > 4 * UI:
        raise ModelError(f"{what}: record start {edge.start} s")
    return Edge(float(edge.before), float(edge.after), response, float(edge.start))


@dataclass
class EdgeTable:
    """Pad edges into the characterisation load, by tap, code, side and kind.

    The kind names the pad's intended direction: txp rises and txn falls when
    the data rises. A rising pad edge belongs to the pull-up code and a
    falling one to the pull-down code. Each record starts at its own delay
    after the bit boundary of the bench phases, its window placed by the pad
    crossings of the run at k = 0. The direction is not
    enforced, so a pad that moves the wrong way reaches the eye and closes it
    there.
    """
    corner: str
    vdd: float
    edges: dict = field(default_factory=dict)        # (tap, code, side, kind) -> Edge

    def edge(self, tap, code, side, kind):
        key = (tap, code, side, kind)
        if key not in self.edges:
            raise ModelError(f"no {kind} edge on side {side} at tap {tap}, code {code}")
        return self.edges[key]

    def check(self, taps=TAPS, codes=CODES):
        for tap in taps:
            for code in codes:
                for side in SIDES:
                    for kind in KINDS:
                        _check_edge(self.edge(tap, code, side, kind), f"tap {tap} code {code} {side} {kind}")
        return self

    def save(self, path):
        rows = [{"tap": tap, "code": code, "side": side, "kind": kind,
                 "before": edge.before, "after": edge.after, "start": edge.start,
                 "response": [round(v, 7) for v in edge.response]}
                for (tap, code, side, kind), edge in sorted(self.edges.items())]
        Path(path).write_text(json.dumps({"corner": self.corner, "vdd": self.vdd, "ui": UI,
                                          "sample": SAMPLE, "edges": rows}))

    @classmethod
    def load(cls, path, taps=TAPS, codes=CODES):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"no edge table {path}")
        try:
            data = json.loads(path.read_text())
            if data["ui"] != UI or data["sample"] != SAMPLE:
                raise ModelError(f"{path} was written for another UI or record grid")
            table = cls(corner=str(data["corner"]), vdd=float(data["vdd"]))
            for row in data["edges"]:
                key = (int(row["tap"]), int(row["code"]), str(row["side"]), str(row["kind"]))
                table.edges[key] = Edge(float(row["before"]), float(row["after"]),
                                        np.asarray(row["response"], dtype=float), float(row["start"]))
        except (ValueError, KeyError, TypeError) as error:
            raise ModelError(f"garbled edge table {path}: {error}") from None
        return table.check(taps, codes)


# ------------------------------------------------------------------------------
# Edges from the characterisation runs
# ------------------------------------------------------------------------------

def record_grid(start=0.0):
    """Record times after a bit boundary; start is the pad edge's own delay."""
    count = int(round((characterise.PRE + characterise.RECORD) * UI / SAMPLE)) + 1
    return start - characterise.PRE * UI + np.arange(count) * SAMPLE


def pad_delay(waves, origins):
    """Median delay from the bit boundaries to the next 0 V crossing of the pad
    differential, rounded to the record grid."""
    time = waves["time"]
    difference = waves["v(txp)"] - waves["v(txn)"]
    crossings = np.sort(np.concatenate([measure.crossings(time, difference, 0.0, rising=rising)
                                        for rising in (True, False)]))
    delays = []
    for origin in origins:
        after = crossings[crossings > origin]
        if after.size:
            delays.append(after[0] - origin)
    if not delays:
        raise ModelError("the pads never cross after a serializer edge")
    # The first byte, while the pads leave high impedance, can cross early
    delays = np.asarray(delays)
    middle = float(np.median(delays))
    agree = np.abs(delays - middle) <= 0.2 * UI
    if np.count_nonzero(agree) < max(1, 0.75 * delays.size) or middle > 3 * UI:
        raise ModelError(f"pad delays spread {np.min(delays) / UI:.2f} to {np.max(delays) / UI:.2f} UI")
    return round(middle / SAMPLE) * SAMPLE


def bit_origins(crossings):
    """Bit boundaries of the bench phases just before each serializer crossing.

    Every crossing lags its boundary by the same latency, to within a small
    part of a UI, so the common fraction is taken out before rounding.
    """
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size == 0:
        raise ModelError("no serializer edge to place on the bit grid")
    phase = (crossings - characterise.FIRST_PHASE) / UI
    angle = np.angle(np.mean(np.exp(2j * math.pi * phase)))
    lag = (angle / (2 * math.pi)) % 1.0
    origins = characterise.FIRST_PHASE + np.round(phase - lag) * UI
    spread = np.abs(crossings - origins - lag * UI)
    if np.max(spread) > 0.2 * UI:
        raise ModelError(f"serializer edges spread {np.max(spread) / UI:.2f} UI about their bit grid")
    return origins


def cut(time, wave, origin, kind, what, delay=0.0):
    """One pad record around its bit origin, checked to move and to be steady
    at both ends."""
    grid = origin + record_grid(delay)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise ModelError(f"{what}: record outside the run")
    values = np.interp(grid, time, wave)
    before, after = values[0], values[-1]
    peak = np.max(np.abs(values - before))
    if peak < MOVES:
        raise ModelError(f"{what}: the pad moves only {peak * 1e3:.1f} mV in its {kind} record")
    settle = int(round(0.15 * UI / SAMPLE))
    scale = _scale(after - before, peak)
    for end, value in ((values[:settle], before), (values[-settle:], after)):
        if np.max(np.abs(end - value)) > 0.01 * scale:
            raise ModelError(f"{what}: the pad is not steady at the ends of the record")
    return Edge(float(before), float(after), values - before, float(grid[0] - origin))


def held_code(waves, prefix, at, vdd):
    """Code on ctlreg's outputs at one time."""
    return sum(int(np.interp(at, waves["time"], waves[f"v(q{prefix}{index})"]) > vdd / 2) << index
               for index in range(4))


def serializer_origins(waves, vdd, tap):
    """Bit boundaries of the serializer's rising and falling edges in a run."""
    time = waves["time"]
    rises = measure.crossings(time, waves["v(m)"], vdd / 2, rising=True)
    falls = measure.crossings(time, waves["v(m)"], vdd / 2, rising=False)
    rises = rises[rises > characterise.FIRST_CAPTURE]
    if rises.size == 0:
        raise ModelError(f"tap {tap}: no serializer edge after the first clkb edge")
    falls = falls[falls > rises[0]]
    count = min(rises.size, falls.size)
    rises, falls = rises[:count], falls[:count]
    if np.any(falls < rises) or np.any(rises[1:] < falls[:-1]):
        raise ModelError(f"tap {tap}: serializer edges out of order")
    return bit_origins(rises), bit_origins(falls)


def pad_delays(waves, vdd, tap=0):
    """Delays of the pad crossings after the serializer's rising and falling edges."""
    origins_rise, origins_fall = serializer_origins(waves, vdd, tap)
    return pad_delay(waves, origins_rise), pad_delay(waves, origins_fall)


def edges_of_run(waves, vdd, tap, codes=CODES, pair=None, delays=None):
    """Rising and falling pad records of one stepped run, one code a byte.

    Each byte's code is read from ctlreg's outputs, and no code bit may move
    inside the byte's records. The last byte of each code is kept. A run at
    fixed codes gives pair = (pull_up, pull_down): its rising pad records are
    filed under the pull-up code and its falling ones under the pull-down code.
    The records sit at the pad delays given, those of the run at k = 0, or at
    the run's own: with a post tap the pads need not cross at all.
    """
    time = waves["time"]
    origins_rise, origins_fall = serializer_origins(waves, vdd, tap)
    if delays is None:
        delays = pad_delay(waves, origins_rise), pad_delay(waves, origins_fall)

    changes = np.concatenate([measure.crossings(time, waves[f"v(q{half}{index})"], vdd / 2, rising=rising)
                              for half in ("pu", "pd") for index in range(4) for rising in (True, False)])
    kept = {}
    for rise, fall in zip(origins_rise, origins_fall):
        span = (rise + record_grid(delays[0])[0], fall + record_grid(delays[1])[-1])
        if span[1] > time[-1] or np.any((changes > span[0]) & (changes < span[1])):
            continue
        up, down = (held_code(waves, half, (rise + fall) / 2, vdd) for half in ("pu", "pd"))
        if pair is None and up != down:
            raise ModelError(f"tap {tap}: ctlreg holds codes {up} and {down} in a stepped run")
        kept[(up, down)] = (rise, fall)
    wanted = [tuple(pair)] if pair is not None else [(code, code) for code in codes]
    missing = [key for key in wanted if key not in kept]
    if missing:
        raise ModelError(f"tap {tap}: no clean byte at codes {missing}")

    table = {}
    for up, down in wanted:
        rise, fall = kept[(up, down)]
        for side, wave in (("p", waves["v(txp)"]), ("n", waves["v(txn)"])):
            # data rising lifts txp and drops txn
            up_kind, down_kind = ("rise", "fall") if side == "p" else ("fall", "rise")
            what = f"tap {tap} codes {up}/{down} {side}"
            for kind, origin, delay in ((up_kind, rise, delays[0]), (down_kind, fall, delays[1])):
                code = up if kind == "rise" else down
                table[(tap, code, side, kind)] = cut(time, wave, origin, kind, what, delay)
    return table


def source_impedance(table, pull_up, pull_down, vdd):
    """Driver impedance of one side from its tap-0 levels into 50 ohm to VDD/2."""
    middle = vdd / 2
    high = table.edge(0, pull_up, "p", "rise").after
    low = table.edge(0, pull_down, "p", "fall").after
    if not (0 < high < vdd and 0 < low < vdd) or min(abs(high - middle), abs(low - middle)) < 0.01:
        raise ModelError(f"pad levels {low:.3f} and {high:.3f} V give no impedance")
    up = LOAD * (middle - abs(high - middle)) / abs(high - middle)
    down = LOAD * (middle - abs(middle - low)) / abs(middle - low)
    return up, down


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
                                   channel=CHANNEL, source=f"{source:.4g}", wires=f"{CORE_WIRES:.4g}",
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
    """Far-end differential responses of the four pad edges at one code pair and tap."""
    tap: int
    low: float                  # far-end differential with data held low
    start: float                # time of the first sample after the bit boundary
    rise: np.ndarray            # far-end change for a data rise, on the SAMPLE grid
    fall: np.ndarray

    def waveform(self, bits, ui=UI):
        bits = measure.check_bits(bits)
        if not math.isclose(ui, UI, rel_tol=1e-9):
            raise ModelError(f"the edges were characterised at {UI * 1e9:g} ns a bit, not {ui * 1e9:g}")
        length = self.rise.size
        steps = int(round(ui / SAMPLE))
        count = bits.size * steps + length
        wave = np.full(count, self.low)
        previous = 0
        for index, bit in enumerate(bits):
            if bit != previous:
                response = self.rise if bit else self.fall
                first = index * steps
                wave[first:first + length] += response
                wave[first + length:] += response[-1]
            previous = bit
        time = self.start + np.arange(count) * SAMPLE
        return time, wave


def placed(parts):
    """Responses that start at different times, on one grid from the earliest."""
    first = min(start for start, _ in parts)
    offsets = [int(round((start - first) / SAMPLE)) for start, _ in parts]
    length = max(offset + response.size for offset, (_, response) in zip(offsets, parts))
    result = []
    for offset, (_, response) in zip(offsets, parts):
        row = np.zeros(length)
        row[offset:offset + response.size] = response
        row[offset + response.size:] = response[-1]
        result.append(row)
    return first, result


def lane_model(table, pull_up, pull_down, tap, frequencies, transfer):
    """Superposition parts at one code pair and tap; levels from the steady pads."""
    rise_p = table.edge(tap, pull_up, "p", "rise")
    fall_p = table.edge(tap, pull_down, "p", "fall")
    rise_n = table.edge(tap, pull_up, "n", "rise")
    fall_n = table.edge(tap, pull_down, "n", "fall")
    gain = transfer[0].real
    start, (far_rise_p, far_fall_p, far_rise_n, far_fall_n) = placed(
        [(edge.start, far_step(edge.response, frequencies, transfer)) for edge in (rise_p, fall_p, rise_n, fall_n)])

    # data rising lifts txp and drops txn; data falling does the opposite
    rise = far_rise_p - far_fall_n
    fall = far_fall_p - far_rise_n
    low = gain * (fall_p.after - rise_n.after)
    return Lane(tap=tap, low=low, start=start, rise=rise, fall=fall)


def model_eye(lane):
    """Eye of a model lane on PRBS7, the first period discarded."""
    bits = prbs7(127 * PERIODS)
    time, wave = lane.waveform(bits, UI)
    window = (127 * UI, (len(bits) - 0.5) * UI)
    return measure.eye(time, wave, bits, 0.0, UI, window), time, wave, bits


# ------------------------------------------------------------------------------
# Error-rate estimate
# ------------------------------------------------------------------------------

def log_q(x):
    """Natural log of the Gaussian tail Q(x), without underflow."""
    if x < 30:
        return math.log(0.5 * math.erfc(x / math.sqrt(2)))
    return -x * x / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log1p(-1 / x ** 2 + 3 / x ** 4)


def log_sum(values):
    top = max(values)
    if top == -math.inf:
        return top
    return top + math.log(sum(math.exp(value - top) for value in values))


def error_rate(time, wave, bits, origin, ui, delay, window, jitter=JITTER_RMS, noise=NOISE_RMS,
               depth=PATTERN_BITS):
    """log10 of the pattern-weighted error rate at the sampling delay.

    The weighting follows "Complex functional blocks of multi-rate
    serial-channel transceivers for CMOS system-on-chip VLSI" (dissertation
    abstract, chapter 2, equations 6 and 7): BER = sum of P_i BER_i over the
    patterns of depth bits (the decided bit and those before it). The patterns
    are counted at every bit, not in blocks of D bits, so P_i = M_i / N where
    the abstract has D M_i / N. BER_i is the Gaussian tail of the weakest
    sample of pattern i against the noise, averaged over a Gaussian sampling
    jitter.
    """
    bits = measure.check_bits(bits)
    if not (jitter >= 0 and noise > 0 and depth >= 1):
        raise ModelError("jitter, noise and pattern length must be positive")
    nodes, weights = np.polynomial.hermite_e.hermegauss(JITTER_NODES)
    weights = weights / weights.sum()
    at = origin + np.arange(bits.size) * ui + delay
    keep = np.nonzero((at >= window[0]) & (at <= window[1]) & (np.arange(bits.size) >= depth - 1))[0]
    if keep.size == 0:
        raise ModelError("no bit falls in the window")
    worst = {}
    counts = {}
    for index in keep:
        pattern = tuple(bits[index - depth + 1:index + 1])
        sign = 1 if bits[index] else -1
        values = sign * np.interp(at[index] + nodes * jitter, time, wave)
        rate = log_sum([math.log(w) + log_q(v / noise) for w, v in zip(weights, values)])
        worst[pattern] = max(worst.get(pattern, -math.inf), rate)
        counts[pattern] = counts.get(pattern, 0) + 1
    total = keep.size
    return log_sum([math.log(counts[p] / total) + worst[p] for p in worst]) / math.log(10), len(worst), total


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
    equivalence_pct: float
    ber_log10: float
    patterns: int
    bits_estimated: int
    cpu_seconds: float
    lane: Lane
    channel: tuple = None       # frequencies and far-end over pad transfer

    def waveform(self, bits, ui):
        """Far-end differential of a bit stream, bit k launched at k * ui."""
        return self.lane.waveform(bits, ui)

    def report(self, figures=True):
        """Model figures; with figures=False, as comment lines for a bench whose own eye
        figures carry the same names."""
        if not figures:
            print(f"# model at corner {self.corner}: tap {self.tap}, eye {self.eye.height * 1e3:.1f} mV, "
                  f"{self.eye.width:.4f} UI, error-rate estimate 10^{self.ber_log10:.1f} "
                  f"(random jitter {JITTER_RMS * 1e12:g} ps rms, noise {NOISE_RMS * 1e3:g} mV rms, "
                  f"{self.bits_estimated} model bits), ngspice CPU {self.cpu_seconds:.0f} s")
            return
        print(f"# model at corner {self.corner}, codes {self.pull_up}/{self.pull_down}, "
              f"eye heights by tap: " + ", ".join(f"k={k} {h * 1e3:.1f} mV" for k, h in sorted(self.heights.items())))
        print(f"# error-rate estimate: random jitter {JITTER_RMS * 1e12:g} ps rms, noise {NOISE_RMS * 1e3:g} mV rms, "
              f"{PATTERN_BITS}-bit patterns ({self.patterns} seen), {self.bits_estimated} model bits simulated")
        print(f"# characterisation and model ngspice CPU {self.cpu_seconds:.0f} s")
        bench.figure("tap", self.tap)
        bench.figure("eye_height_mv", self.eye.height * 1e3)
        bench.figure("eye_width_ui", self.eye.width)
        if self.equivalence_pct is None:
            print("# equivalence of the weighted deck not run in this bench; the model bench runs it")
        else:
            print(f"# equivalence: 12-segment driver against the weighted deck at k = {EQUIVALENCE_TAP}, "
                  "both edges, percent of the swing")
            bench.figure("equivalence_pct", self.equivalence_pct)
        bench.figure("ber_log10_estimate", self.ber_log10)


# ------------------------------------------------------------------------------
# Equivalence of the weighted deck
# ------------------------------------------------------------------------------

def equivalence(full, weighted, vdd):
    """Largest pad difference over the last rising and falling edge, in percent of the swing.

    The difference is taken at the full driver run's own time points. Its
    steps reach 16 ps on a 60 ps edge, so a linear interpolation of that run
    alone would stand 3% of the swing off its own solution.
    """
    time = weighted["time"]
    rises = measure.crossings(time, weighted["v(m)"], vdd / 2, rising=True)
    falls = measure.crossings(time, weighted["v(m)"], vdd / 2, rising=False)
    end = min(time[-1], full["time"][-1])

    # last whole byte: a rise, its fall and the fall's record inside both runs
    chosen = None
    for crossing in rises[::-1]:
        later = falls[falls > crossing]
        if later.size == 0:
            continue
        rise, fall = bit_origins([crossing])[0], bit_origins(later[:1])[0]
        try:
            windows = {rise: record_grid(pad_delay(full, [rise])), fall: record_grid(pad_delay(full, [fall]))}
        except ModelError:
            continue
        if fall + windows[fall][-1] <= end:
            chosen = rise, fall
            break
    if chosen is None:
        raise ModelError("the equivalence run holds no whole byte")

    points = full["time"]
    inside = np.zeros(points.size, dtype=bool)
    for origin in chosen:
        inside |= (points >= origin + windows[origin][0]) & (points <= origin + windows[origin][-1])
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
    value = int(os.environ.get("KAZEL_MODEL_WORKERS", "5"))
    if not 1 <= value <= 5:
        raise ModelError("KAZEL_MODEL_WORKERS must be 1 to 5")
    return value


def characterise_corner(run):
    """Edge table of every code at the corner, one stepped run a tap, in parallel workers."""
    jobs = [characterise.job(run, f"edges_k{tap}", tap) for tap in TAPS]
    waves, cpu = characterise.simulate_all(jobs, workers())
    table = EdgeTable(corner=run.corner, vdd=run.vdd)
    delays = pad_delays(waves["edges_k0"], run.vdd)
    for tap in TAPS:
        table.edges.update(edges_of_run(waves[f"edges_k{tap}"], run.vdd, tap, delays=delays))
    return table.check(), cpu


def characterise_codes(run, pull_up, pull_down, check=False):
    """Edge table at the found codes, one short run a tap, in parallel workers.

    check=True runs the equivalence pair of the full driver and the weighted
    deck beside them and returns its figure, else None.
    """
    # One whole byte after the first, in which the pads leave high impedance,
    # gives records within 0.03 mV of a run one byte longer (typical, k = 0, 1).
    jobs = [characterise.job(run, f"edges_k{tap}", tap, pull_up=pull_up, pull_down=pull_down, short=True)
            for tap in TAPS]
    # Both sides of the equivalence run at the finer step, one byte long. At
    # the 20 ps cap of the edge runs the two netlists take different steps,
    # and the weighted deck then led the full driver by about 1 ps on every
    # edge, 2.1 % of the swing at fast.
    pair = [characterise.job(run, f"equivalence_{name}", EQUIVALENCE_TAP, pull_up=pull_up, pull_down=pull_down,
                             full=name == "full", step=characterise.FINE_STEP, short=True)
            for name in ("full", "weighted")] if check else []
    waves, cpu = characterise.simulate_all(jobs + pair, workers() + len(pair))
    table = EdgeTable(corner=run.corner, vdd=run.vdd)
    delays = pad_delays(waves["edges_k0"], run.vdd)
    for tap in TAPS:
        table.edges.update(edges_of_run(waves[f"edges_k{tap}"], run.vdd, tap, pair=(pull_up, pull_down),
                                        delays=delays))
    percent = equivalence(waves["equivalence_full"], waves["equivalence_weighted"], run.vdd) if check else None
    return table.check(codes=sorted({pull_up, pull_down})), cpu, percent


def build(run, found, check=True):
    """Trained model at the found codes; check=False leaves out the full-driver equivalence run."""
    pull_up, pull_down = int(found.pull_up), int(found.pull_down)
    for code in (pull_up, pull_down):
        if code not in CODES:
            raise ModelError(f"found code {code} outside 0 to 15")

    table, cpu, percent = characterise_codes(run, pull_up, pull_down, check)
    table.save(run.part("model") / "edges.json")
    print(f"# edge characterisation: {len(TAPS)} runs at codes {pull_up}/{pull_down}"
          + (f" and the equivalence pair at k = {EQUIVALENCE_TAP}" if check else "")
          + f", ngspice CPU {cpu:.0f} s", flush=True)
    return train(run, pull_up, pull_down, table, cpu, percent)


def train(run, pull_up, pull_down, table, cpu, equivalence_pct=None):
    """Channel, training and estimate on a corner's edge table; the
    equivalence figure of the same runs, if any, is carried along."""

    # channel
    up, down = source_impedance(table, pull_up, pull_down, run.vdd)
    source = (up + down) / 2
    before = bench.cpu_seconds()
    frequencies, loaded, far = transfers(run, run.part("model_transfer"), source)
    cpu += bench.cpu_seconds() - before
    transfer = conversion(frequencies, loaded, far)
    print(f"# source impedance {up:.1f} ohm up, {down:.1f} ohm down; far-end DC gain {transfer[0].real:.3f}")

    # training
    lanes, eyes = {}, {}
    for tap in TAPS:
        lanes[tap] = lane_model(table, pull_up, pull_down, tap, frequencies, transfer)
        eyes[tap] = model_eye(lanes[tap])
    heights = {tap: eyes[tap][0].height for tap in TAPS}
    tap = max(TAPS, key=lambda k: heights[k])
    eye, time, wave, bits = eyes[tap]

    # estimate
    window = (127 * UI, (len(bits) - 0.5) * UI)
    ber, patterns, counted = error_rate(time, wave, bits, 0.0, UI, eye.delay, window)

    trained = Trained(corner=run.corner, pull_up=pull_up, pull_down=pull_down, tap=tap, eye=eye,
                      heights=heights, equivalence_pct=equivalence_pct, ber_log10=ber, patterns=patterns,
                      bits_estimated=counted, cpu_seconds=cpu, lane=lanes[tap],
                      channel=(frequencies, transfer))
    plot_training({run.corner: heights}, run.part("model") / "training.png")
    return trained


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

def plot_training(traces, path):
    """Model eye height against the post tap, one trace a corner."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(4.0, 2.8), dpi=100)
    for corner, heights in sorted(traces.items()):
        taps = sorted(heights)
        values = [heights[k] * 1e3 for k in taps]
        line, = axes.plot(taps, values, marker="o", label=corner)
        best = taps[int(np.argmax(values))]
        axes.plot([best], [max(values)], marker="*", markersize=12, color=line.get_color())
    axes.axhline(180, color="gray", linestyle=":", linewidth=1)
    axes.set_xticks(list(TAPS))
    axes.set_xlabel("post-cursor segments k")
    axes.set_ylabel("model eye height (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)
    return path
