# ==============================================================================
# nrz.py                   Bits, bit widths and skew of NRZ waves
# ==============================================================================

from pathlib import Path

import numpy as np

from kazel.measure import MeasurementError

UI = 0.5e-9


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_waves(path):
    """Columns of a wrdata file by vector name, v(q) read as q."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if len(lines) < 11:
        raise MeasurementError(f"{path} holds no usable waveform table")
    names = lines[0].split()
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} holds a row that is not numbers: {error}") from None
    if table.shape[1] != len(names):
        raise MeasurementError(f"{path} has {table.shape[1]} columns for {len(names)} names")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    waves = {}
    for name, column in zip(names, table.T):
        key = name.lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        waves[key] = column
    if "time" not in waves or np.any(np.diff(waves["time"]) < 0):
        raise MeasurementError(f"{path} has no rising time column")
    return waves


def check_pair(time, wave):
    time = np.asarray(time, float)
    wave = np.asarray(wave, float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise MeasurementError("time and wave must be equal arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasurementError("a waveform holds a value that is not finite")
    return time, wave


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, wave, level, direction=0):
    """Interpolated times where wave crosses level; direction +1 rising, -1 falling, 0 both."""
    if direction not in (-1, 0, 1):
        raise MeasurementError(f"direction must be -1, 0 or +1, not {direction!r}")
    time, wave = check_pair(time, wave)
    wave = wave - level
    above = wave > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    found = time[index] - wave[index] * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])
    rising = above[index + 1]
    if direction > 0:
        return found[rising]
    if direction < 0:
        return found[~rising]
    return found


def narrowest_bit(edges, unit=UI):
    """Narrowest single bit between consecutive crossings, in UI.

    A run of n equal bits is taken as n - 1 whole bits and one short one, so
    the shortfall of the whole run is charged to a single bit.
    """
    edges = np.sort(np.asarray(edges, float))
    if edges.size < 2:
        raise MeasurementError("need two crossings or more")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError("a crossing time is not finite")
    interval = np.diff(edges)
    count = np.maximum(np.round(interval / unit), 1)
    return float(np.min(interval - (count - 1) * unit) / unit)


def bit_widths(time, true, complement, level, start, stop, unit=UI):
    """Narrowest bit of each output in the window and the smaller of the two, in UI."""
    widths = []
    for wave in (true, complement):
        edges = crossings(time, wave, level)
        edges = edges[(edges >= start) & (edges <= stop)]
        widths.append(narrowest_bit(edges, unit))
    return widths[0], widths[1], min(widths)


def skew(time, true, complement, level, start, stop, unit=UI):
    """Largest q/qb crossing offset in s, each q edge against the opposite qb edge."""
    worst = 0.0
    for direction in (1, -1):
        edges = crossings(time, true, level, direction)
        partners = crossings(time, complement, level, -direction)
        edges = edges[(edges >= start) & (edges <= stop)]
        if edges.size == 0 or partners.size == 0:
            raise MeasurementError("no q or qb edges in the window")
        for edge in edges:
            offset = partners[np.argmin(np.abs(partners - edge))] - edge
            if abs(offset) > unit / 2:
                raise MeasurementError(f"q edge at {edge:.4e} s has no qb partner")
            worst = max(worst, abs(offset))
    return worst


def window_margins(changes, opens, closes, start, stop, what="window"):
    """Smallest setup of the data changes to each opening in [start, stop] and
    hold after the closing that follows it, in s. A change inside the window
    gives negative margins."""
    setup, hold = [], []
    for opened in opens[(opens >= start) & (opens <= stop)]:
        after = closes[closes > opened]
        if after.size == 0:
            continue
        closed = after[0]
        before = changes[changes < opened]
        later = changes[changes > closed]
        inside = changes[(changes >= opened) & (changes <= closed)]
        if inside.size:
            setup.append(opened - inside.max())
            hold.append(inside.min() - closed)
            continue
        if before.size:
            setup.append(opened - before[-1])
        if later.size:
            hold.append(later[0] - closed)
    if not setup or not hold:
        raise MeasurementError(f"no {what} with data edges on both sides")
    return min(setup), min(hold)


def rising_slot_margins(time, data, opening, closing, level, start, stop):
    """Smallest setup and hold of data around slots bounded by two rising phase
    edges, in s, over the slots that open in [start, stop].

    A slot opens on the rising opening phase and closes on the next rising edge
    of the closing phase.
    """
    return window_margins(crossings(time, data, level), crossings(time, opening, level, 1),
                          crossings(time, closing, level, 1), start, stop, "slot")


# ------------------------------------------------------------------------------
# Bits
# ------------------------------------------------------------------------------

def sample_bits(time, wave, level, start, stop, unit=UI):
    """Bits of an NRZ wave sampled mid-bit, bit edges recovered from its own crossings."""
    edges = crossings(time, wave, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 4:
        raise MeasurementError("too few transitions to recover the bit phase")
    angle = 2 * np.pi * (edges % unit) / unit
    phase = (np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)) * unit / (2 * np.pi)
    first = phase + unit * np.ceil((start - phase) / unit)
    centres = np.arange(first + unit / 2, stop - unit / 2, unit)
    bits = (np.interp(centres, time, wave) > level).astype(int)
    return bits, first


def compare(sent, received):
    """Bits checked, errors and offset of the best alignment of received against sent."""
    sent = np.asarray(sent, int)
    received = np.asarray(received, int)
    if sent.size == 0 or received.size < sent.size:
        raise MeasurementError("received stream is shorter than the sent stream")
    best = None
    for offset in range(received.size - sent.size + 1):
        errors = int(np.count_nonzero(received[offset:offset + sent.size] != sent))
        if best is None or errors < best[1]:
            best = (offset, errors)
    return sent.size, best[1], best[0]
