# ==============================================================================
# measure.py               Bit errors, eye and energy of a lane run
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


@dataclass
class Eye:
    delay: float
    errors: int
    compared: int
    height: float
    width: float
    heights: np.ndarray


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_table(path, names):
    """Columns of an ngspice wrdata file written with one time scale and a name row."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no waveform")
    columns = ["time"] + list(names)
    if len(lines[0]) != len(columns):
        raise MeasurementError(f"{path} has columns {lines[0]}, expected {columns}")
    if any(len(line) != len(columns) for line in lines[1:]):
        raise MeasurementError(f"{path} has rows of unequal length")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path} holds a value that is not a number: {error}") from None
    result = {name: table[:, k] for k, name in enumerate(columns)}
    check_wave(result["time"], *(result[name] for name in names))
    return result


def check_wave(time, *waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("a waveform needs at least two time points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("time must be finite and strictly increasing")
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise MeasurementError("a waveform and its time scale differ in length")
        if not np.all(np.isfinite(wave)):
            raise MeasurementError("a waveform holds a value that is not finite")


def check_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasurementError("the sent bit list is empty")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("the sent bit list holds a value other than 0 or 1")
    return bits.astype(int)


def check_window(time, window):
    begin, end = window
    if not begin < end:
        raise MeasurementError(f"empty window {window}")
    if begin < time[0] or end > time[-1]:
        raise MeasurementError(f"window {window} lies outside the waveform {time[0]:.4g} to {time[-1]:.4g}")


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, wave, level, rising=True):
    """Times where the waveform crosses the level, by linear interpolation."""
    check_wave(time, wave)
    time = np.asarray(time, dtype=float)
    above = np.asarray(wave, dtype=float) - level
    if rising:
        index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        index = np.nonzero((above[:-1] >= 0) & (above[1:] < 0))[0]
    fraction = above[index] / (above[index] - above[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


# ------------------------------------------------------------------------------
# Bits and eye
# ------------------------------------------------------------------------------

def sampled(time, wave, bits, origin, ui, delay, window):
    """Samples of every sent bit whose sampling time falls in the window."""
    at = origin + np.arange(bits.size) * ui + delay
    keep = (at >= window[0]) & (at <= window[1])
    return np.interp(at[keep], time, wave), bits[keep]


def opening(values, sent):
    ones = values[sent == 1]
    zeros = values[sent == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasurementError("the compared bits hold only one level")
    return ones.min() - zeros.max()


def agreement(values, sent):
    if sent.size == 0:
        return -np.inf
    return np.mean(np.where(values > 0, 1, -1) * (2 * sent - 1))


def zero_crossings(time, wave, window):
    """Interpolated 0 V crossings of a differential waveform inside the window."""
    both = np.concatenate([crossings(time, wave, 0.0, rising=True), crossings(time, wave, 0.0, rising=False)])
    both = np.sort(both)
    return both[(both >= window[0]) & (both <= window[1])]


def gap_around(phases, ui, phase):
    """Gap between crossing phases, folded modulo ui, that holds phase, as (start, length).

    The crossings that bound an eye fold into one cluster on the circle of a
    unit interval, and the eye is the gap left between its ends. The gap is
    picked by a phase known to lie in the eye, because a cluster with more
    than half a unit interval of jitter can hold a wider gap of its own.
    """
    folded = np.sort(np.mod(phases, ui))
    if folded.size == 0:
        raise MeasurementError("the waveform has no 0 V crossing in the window")
    ends = np.append(folded[1:], folded[0] + ui)
    inside = np.mod(phase - folded, ui) <= ends - folded
    index = int(np.nonzero(inside)[0][0])
    return folded[index], ends[index] - folded[index]


def eye(time, wave, bits, origin, ui, window, steps=32, longest=40):
    """Latency, errors and eye of a differential waveform against the sent bits.

    Bit k is launched at origin + k * ui. The latency is the delay, scanned in
    steps of ui / steps up to longest bits, whose sampled signs agree best with
    the bits. The interpolated 0 V crossings, folded modulo ui, leave a gap
    around that delay, and the sampling phase is its middle, the midpoint
    between the two crossing clusters that bound the eye. The width is that
    gap, the unit interval less the spread of the crossings, and the height
    is the weakest one less the strongest zero at the sampling phase. A
    vertically closed eye has no width.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    check_wave(time, wave)
    bits = check_bits(bits)
    check_window(time, window)
    if not ui > 0 or steps < 2 or longest < 1:
        raise MeasurementError("unit interval, steps and search length must be positive")

    # latency by correlation over every delay
    grid = np.arange(longest * steps + 1) * ui / steps
    scores = np.array([agreement(*sampled(time, wave, bits, origin, ui, delay, window)) for delay in grid])
    if not np.isfinite(scores.max()):
        raise MeasurementError("no sent bit falls in the window")
    candidates = grid[scores >= scores.max() - 1e-12]
    aligned = candidates[candidates.size // 2]

    # sampling phase between the crossing clusters around the aligned delay
    start, gap = gap_around(zero_crossings(time, wave, window) - origin, ui, aligned)
    phase = start + gap / 2
    delay = phase + ui * np.round((aligned - phase) / ui)

    values, sent = sampled(time, wave, bits, origin, ui, delay, window)
    height = opening(values, sent)
    errors = int(np.count_nonzero((values > 0).astype(int) != sent))
    offsets = (np.arange(2 * steps + 1) - steps) * ui / steps
    heights = np.array([opening(*sampled(time, wave, bits, origin, ui, delay + offset, window))
                        for offset in offsets])
    return Eye(delay=float(delay), errors=errors, compared=int(sent.size), height=float(height),
               width=float(gap / ui) if height > 0 else 0.0, heights=heights)


def worst_height(time, wave, bits, origin, ui, delay, window, shift):
    """Eye height with the sampling phase moved shift (s) early and late, the lower of the two."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    check_wave(time, wave)
    bits = check_bits(bits)
    check_window(time, window)
    if not ui > 0 or not np.isfinite(delay) or not (np.isfinite(shift) and 0 <= shift < ui / 2):
        raise MeasurementError(f"unit interval {ui}, delay {delay} or shift {shift} out of range")
    return float(min(opening(*sampled(time, wave, bits, origin, ui, delay + sign * shift, window))
                     for sign in (-1, 1)))


# ------------------------------------------------------------------------------
# One-bit runs
# ------------------------------------------------------------------------------

@dataclass
class OneBitRuns:
    indices: np.ndarray     # bit index of each one-bit run
    levels: np.ndarray      # 1 for a one between zeros, opened by a rising crossing
    widths: np.ndarray      # s, closing less opening 0 V crossing

    def narrowest(self):
        """Bit index and width (s) of the shortest run; the first of equal ones."""
        index = int(np.argmin(self.widths))
        return int(self.indices[index]), float(self.widths[index])

    def mean(self, level):
        chosen = self.widths[self.levels == level]
        if chosen.size == 0:
            raise MeasurementError(f"no one-bit run of level {level}")
        return float(chosen.mean())


def one_bit_runs(time, wave, bits, origin, ui, delay, first, last):
    """Width of every one-bit run among bits first to last of a differential wave.

    Bit k is sampled at origin + k * ui + delay, so the transition into it is
    expected half a unit interval earlier. Each transition that bounds a
    one-bit run owns the 0 V crossings within half a unit interval of that
    time and must hold exactly one, in its own direction. A missing crossing,
    or a second one that leaves the run's width undefined, fails.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    check_wave(time, wave)
    bits = check_bits(bits)
    if not ui > 0 or not np.isfinite(origin) or not np.isfinite(delay):
        raise MeasurementError(f"unit interval {ui}, origin {origin} or delay {delay} out of range")
    if int(first) != first or int(last) != last or not 1 <= first <= last <= bits.size - 2:
        raise MeasurementError(f"bits {first} to {last} do not lie inside the {bits.size} bits sent "
                               "with a neighbour on each side")
    first, last = int(first), int(last)
    check_window(time, (origin + (first - 1) * ui + delay, origin + (last + 1) * ui + delay))
    rising = crossings(time, wave, 0.0, rising=True)
    falling = crossings(time, wave, 0.0, rising=False)

    def crossing(k):
        """The one crossing of the transition into bit k."""
        expected = origin + (k - 0.5) * ui + delay
        wanted, other = (rising, falling) if bits[k] else (falling, rising)
        near = wanted[np.abs(wanted - expected) < ui / 2]
        stray = other[np.abs(other - expected) < ui / 2]
        if near.size != 1 or stray.size:
            raise MeasurementError(f"the transition into bit {k} near {expected * 1e9:.4f} ns has "
                                   f"{near.size} {'rising' if bits[k] else 'falling'} and {stray.size} "
                                   "opposite 0 V crossings, not exactly one")
        return float(near[0])

    indices = [k for k in range(first, last + 1) if bits[k - 1] != bits[k] != bits[k + 1]]
    if not indices:
        raise MeasurementError(f"bits {first} to {last} hold no one-bit run")
    widths = [crossing(k + 1) - crossing(k) for k in indices]
    return OneBitRuns(indices=np.array(indices), levels=bits[indices], widths=np.array(widths))


# ------------------------------------------------------------------------------
# Edge balance
# ------------------------------------------------------------------------------

def common_mode_swing(time, positive, negative, window):
    """Peak-to-peak of (positive + negative) / 2 inside the window, in volts."""
    time = np.asarray(time, dtype=float)
    check_wave(time, positive, negative)
    check_window(time, window)
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("the window holds fewer than two time points")
    middle = (np.asarray(positive, dtype=float)[inside] + np.asarray(negative, dtype=float)[inside]) / 2
    return float(middle.max() - middle.min())


def edge_offset(time, wave, origin, ui, delay, window):
    """Mean rising less mean falling 0 V crossing time, in seconds.

    Each crossing is folded to within half a unit interval of the cluster
    centre, half a unit interval from the eye's sampling delay, so a cluster
    that straddles the fold still averages correctly. Positive when the
    rising crossings of the differential come later than the falling ones.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    check_wave(time, wave)
    check_window(time, window)
    if not ui > 0:
        raise MeasurementError("the unit interval must be positive")
    rising = crossings(time, wave, 0.0, rising=True)
    falling = crossings(time, wave, 0.0, rising=False)
    rising = rising[(rising >= window[0]) & (rising <= window[1])]
    falling = falling[(falling >= window[0]) & (falling <= window[1])]
    if rising.size == 0 or falling.size == 0:
        raise MeasurementError("the window holds no rising or no falling 0 V crossing")
    centre = origin + delay + ui / 2
    rising = np.mod(rising - centre + ui / 2, ui) - ui / 2
    falling = np.mod(falling - centre + ui / 2, ui) - ui / 2
    return float(rising.mean() - falling.mean())


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def integral(time, values, start, stop):
    """Trapezoidal integral of a waveform from start to stop, its ends interpolated."""
    check_window(time, (start, stop))
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    drawn = np.interp(grid, time, values)
    return float(np.sum(np.diff(grid) * (drawn[1:] + drawn[:-1]) / 2))


def energy_per_bit(time, current, supply, start, ui, count):
    """Supply energy over count bits from start, divided by count (joules)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    check_wave(time, current)
    if not supply > 0 or not ui > 0 or int(count) != count or count < 1:
        raise MeasurementError("supply, unit interval and bit count must be positive")
    return supply * integral(time, current, start, start + count * ui) / count


# ------------------------------------------------------------------------------
# Eye diagram
# ------------------------------------------------------------------------------

def plot_eye(path, time, wave, origin, ui, delay, window, title, overlay=None):
    """Far-end eye folded over two unit intervals, centred on the sampling delay.

    overlay is a second trace (time, wave, origin, delay, window, label) drawn
    over the first, folded on its own sampling delay.
    """
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    traces = [(time, wave, origin, delay, window, "transistors" if overlay else None, "tab:blue")]
    if overlay:
        traces.append((*overlay, "tab:orange"))
    figure, axes = pyplot.subplots(figsize=(5, 3.4), dpi=120)
    for trace_time, trace_wave, trace_origin, trace_delay, trace_window, label, colour in traces:
        trace_time = np.asarray(trace_time, dtype=float)
        trace_wave = np.asarray(trace_wave, dtype=float)
        check_wave(trace_time, trace_wave)
        check_window(trace_time, trace_window)
        grid = np.arange(trace_window[0], trace_window[1], ui / 64)
        values = np.interp(grid, trace_time, trace_wave)
        phase = (grid - trace_origin - trace_delay + ui) % (2 * ui)
        breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
        for index, (piece_time, piece_value) in enumerate(zip(np.split(phase, breaks), np.split(values, breaks))):
            axes.plot((piece_time - ui) / ui, piece_value * 1e3, color=colour, linewidth=0.5, alpha=0.4,
                      label=label if index == 0 else None)
    axes.axvline(0, color="tab:red", linewidth=0.8)
    axes.set_xlim(-1, 1)
    axes.set_xlabel("time from sampling point (UI)")
    axes.set_ylabel("far-end differential (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    if overlay:
        axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)
