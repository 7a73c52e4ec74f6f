# ==============================================================================
# test_measure.py          Known-answer tests of the lane measurements
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kazel import lane, measure  # noqa: E402

UI        = 0.5e-9
ORIGIN    = 2e-9
LATENCY   = 210 / 32 * UI     # on the 1/32 UI grid
AMPLITUDE = 0.3
BITS      = np.array(lane.prbs7(200))
WINDOW    = (ORIGIN + LATENCY + 8 * UI, ORIGIN + LATENCY + 190 * UI)


def triangle(bits, amplitude=AMPLITUDE):
    """NRZ whose edges span a whole UI, so the eye peaks at exactly one delay."""
    centres = ORIGIN + LATENCY + np.arange(len(bits)) * UI
    time = np.arange(0, centres[-1] + 2 * UI, UI / 64)
    levels = np.where(np.asarray(bits) == 1, amplitude, -amplitude)
    return time, np.interp(time, centres, levels)


def jittered(bits, jitter, rise, rising_shift=0.0, falling_shift=0.0):
    """NRZ with linear edges, each edge jitter/2 early or late by a seeded draw.

    Rising and falling edges can be moved apart by their own shifts.
    """
    bits = np.asarray(bits)
    time = np.arange(0, ORIGIN + LATENCY + (len(bits) + 2) * UI, UI / 256)
    levels = np.where(bits == 1, AMPLITUDE, -AMPLITUDE)
    signs = np.random.default_rng(1).choice([-1, 1], size=len(bits))
    wave = np.full(time.shape, levels[0])
    for k in range(1, len(bits)):
        step = levels[k] - levels[k - 1]
        shift = rising_shift if step > 0 else falling_shift
        crossing = ORIGIN + LATENCY + (k - 0.5) * UI + signs[k] * jitter / 2 + shift
        wave += step * np.clip((time - crossing) / rise + 0.5, 0, 1)
    return time, wave


def bump(time, index, size, half_width=0.4 * UI):
    """Triangle on bit index that leaves the 0 V crossings half a UI away alone."""
    centre = ORIGIN + LATENCY + index * UI
    return size * np.clip(1 - np.abs(time - centre) / half_width, 0, 1)


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

def test_prbs7_period_and_balance():
    bits = lane.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert any(bits[k:k + 7] == [1] * 7 for k in range(127))
    assert not any(bits[k:k + 7] == [0] * 7 for k in range(127))


def test_post_stream_is_main_one_bit_late():
    main, bytes_main, bytes_post = lane.streams()
    post = [bit for byte in bytes_post for bit in byte]
    assert post[1:] == main[:-1]
    assert bytes_post[3][0] == bytes_main[2][7]


# ------------------------------------------------------------------------------
# Bits and eye
# ------------------------------------------------------------------------------

def test_clean_nrz_gives_latency_height_and_no_errors():
    time, wave = triangle(BITS)
    eye = measure.eye(time, wave, BITS, ORIGIN, UI, WINDOW)
    assert eye.delay == pytest.approx(LATENCY, abs=1e-15)
    assert eye.errors == 0
    assert eye.compared >= 127
    assert eye.height == pytest.approx(2 * AMPLITUDE, rel=0.02)


def test_other_latency_is_found():
    time, wave = triangle(BITS)
    late = 3 * UI
    eye = measure.eye(time + late, wave, BITS, ORIGIN, UI, (WINDOW[0] + late, WINDOW[1]))
    assert eye.delay == pytest.approx(LATENCY + late, abs=1e-15)
    assert eye.errors == 0


@pytest.mark.parametrize("index", [40, 150])
def test_flipped_bit_gives_one_error(index):
    sent = BITS.copy()
    sent[index] ^= 1
    time, wave = triangle(sent)
    eye = measure.eye(time, wave, BITS, ORIGIN, UI, WINDOW)
    assert eye.errors == 1
    assert eye.delay == pytest.approx(LATENCY, abs=1e-15)
    assert eye.height < 0


def test_inverted_waveform_gives_errors():
    time, wave = triangle(BITS)
    eye = measure.eye(time, -wave, BITS, ORIGIN, UI, WINDOW)
    assert eye.errors > eye.compared // 4
    assert eye.height < 0


@pytest.mark.parametrize("index", [30, 160])
def test_weakest_one_sets_the_height(index):
    index = index if BITS[index] == 1 else index + int(np.argmax(BITS[index:]))
    time, wave = triangle(BITS)
    eye = measure.eye(time, wave - bump(time, index, 0.2), BITS, ORIGIN, UI, WINDOW)
    assert eye.delay == pytest.approx(LATENCY, abs=1e-15)
    assert eye.height == pytest.approx(2 * AMPLITUDE - 0.2, rel=0.02)


@pytest.mark.parametrize("index", [30, 160])
def test_strongest_zero_sets_the_height(index):
    index = index if BITS[index] == 0 else index + int(np.argmin(BITS[index:]))
    time, wave = triangle(BITS)
    eye = measure.eye(time, wave + bump(time, index, 0.15), BITS, ORIGIN, UI, WINDOW)
    assert eye.delay == pytest.approx(LATENCY, abs=1e-15)
    assert eye.height == pytest.approx(2 * AMPLITUDE - 0.15, rel=0.02)


@pytest.mark.parametrize("jitter", [9 / 32, 17 / 32])
def test_eye_width_of_jittered_linear_edges(jitter):
    time, wave = jittered(BITS, jitter * UI, rise=0.3 * UI)
    eye = measure.eye(time, wave, BITS, ORIGIN, UI, WINDOW)
    assert eye.errors == 0
    assert eye.width == pytest.approx(1 - jitter, abs=1e-9)
    assert eye.delay == pytest.approx(LATENCY, abs=UI / 32)


def test_eye_width_of_clean_nrz_is_one():
    time, wave = triangle(BITS)
    eye = measure.eye(time, wave, BITS, ORIGIN, UI, WINDOW)
    assert eye.width == pytest.approx(1.0, abs=1e-9)


# Edges of 0.6 V in 0.3 UI slew at 2 V/UI, so a 100 mV offset moves the
# rising crossings 0.05 UI one way and the falling ones 0.05 UI the other.
@pytest.mark.parametrize("offset", [0.1, -0.1])
def test_offset_narrows_the_width(offset):
    time, wave = jittered(BITS, 0.0, rise=0.3 * UI)
    eye = measure.eye(time, wave + offset, BITS, ORIGIN, UI, WINDOW)
    assert eye.errors == 0
    assert eye.width == pytest.approx(0.9, abs=1e-6)
    assert eye.delay == pytest.approx(LATENCY, abs=1e-15)
    assert eye.height == pytest.approx(2 * AMPLITUDE, abs=1e-9)


@pytest.mark.parametrize("rising, falling", [(0.1, -0.05), (-0.05, 0.1)])
def test_unequal_rising_and_falling_crossings(rising, falling):
    time, wave = jittered(BITS, 0.0, rise=0.3 * UI, rising_shift=rising * UI, falling_shift=falling * UI)
    eye = measure.eye(time, wave, BITS, ORIGIN, UI, WINDOW)
    assert eye.errors == 0
    assert eye.width == pytest.approx(0.85, abs=1e-6)
    assert eye.delay == pytest.approx(LATENCY + 0.025 * UI, abs=1e-15)


@pytest.mark.parametrize("rising, falling", [(0.12, 0.0), (0.0, 0.12)])
def test_late_edge_moves_the_sampling_phase_its_way(rising, falling):
    time, wave = jittered(BITS, 0.0, rise=0.3 * UI, rising_shift=rising * UI, falling_shift=falling * UI)
    eye = measure.eye(time, wave, BITS, ORIGIN, UI, WINDOW)
    assert eye.width == pytest.approx(0.88, abs=1e-6)
    assert eye.delay == pytest.approx(LATENCY + 0.06 * UI, abs=1e-15)


def test_height_plateau_off_the_crossing_midpoint():
    # Every bit is scaled by 1.5 between 0.7 and 0.9 UI after its leading
    # boundary, a plateau 0.3 UI past the crossing midpoint. The crossings stay
    # at the boundaries, so the height is taken at the midpoint, not on the
    # plateau, where the eye is 0.9 V high.
    time, wave = jittered(BITS, 0.0, rise=0.3 * UI)
    phase = np.mod((time - ORIGIN - LATENCY) / UI + 0.5, 1.0)
    scale = np.interp(phase, [0, 0.6, 0.7, 0.9, 1.0], [1.0, 1.0, 1.5, 1.5, 1.0])
    eye = measure.eye(time, wave * scale, BITS, ORIGIN, UI, WINDOW)
    assert eye.delay == pytest.approx(LATENCY, abs=1e-15)
    assert eye.height == pytest.approx(2 * AMPLITUDE, abs=1e-9)
    assert eye.width == pytest.approx(1.0, abs=1e-6)
    assert eye.heights.max() == pytest.approx(3 * AMPLITUDE, abs=1e-9)


def test_crossings_wrapping_the_fold_give_one_cluster():
    # This latency puts the middle of the crossing cluster on a multiple of
    # the UI from the origin, so the fold splits it and it must still be read
    # as one cluster.
    late = 15 / 16 * UI
    time, wave = jittered(BITS, 9 / 32 * UI, rise=0.3 * UI)
    eye = measure.eye(time + late, wave, BITS, ORIGIN, UI, (WINDOW[0] + late, WINDOW[1]))
    assert eye.errors == 0
    assert eye.width == pytest.approx(1 - 9 / 32, abs=1e-9)
    assert eye.delay == pytest.approx(LATENCY + late, abs=UI / 256)


# ------------------------------------------------------------------------------
# Edge balance
# ------------------------------------------------------------------------------

def test_common_mode_swing_known_answer():
    time = np.linspace(0, 20e-9, 4001)
    angle = 2 * np.pi * time / 2e-9
    txp = 0.6 + 0.3 * np.sin(angle)
    txn = 0.6 - 0.3 * np.sin(angle) + 0.08 * np.sin(2 * angle)
    assert measure.common_mode_swing(time, txp, txn, (2e-9, 18e-9)) == pytest.approx(0.08, rel=1e-3)
    assert measure.common_mode_swing(time, txp, 1.2 - txp, (2e-9, 18e-9)) == pytest.approx(0, abs=1e-12)


def test_common_mode_swing_counts_only_its_window():
    time = np.linspace(0, 20e-9, 4001)
    txp = np.where(time < 5e-9, 1.0, 0.6)
    assert measure.common_mode_swing(time, txp, np.full(time.shape, 0.6), (6e-9, 18e-9)) == pytest.approx(0)
    assert measure.common_mode_swing(time, txp, np.full(time.shape, 0.6), (1e-9, 18e-9)) == pytest.approx(0.2)


def test_common_mode_swing_bad_inputs_raise():
    time = np.linspace(0, 20e-9, 401)
    with pytest.raises(measure.MeasurementError):
        measure.common_mode_swing(time, time[:-1], time, (1e-9, 2e-9))
    with pytest.raises(measure.MeasurementError):
        measure.common_mode_swing(time, time, time, (1e-9, 30e-9))


@pytest.mark.parametrize("rising, falling", [(0.04, -0.02), (-0.02, 0.04)])
def test_edge_offset_sign_and_size(rising, falling):
    time, wave = jittered(BITS, 0.0, rise=0.3 * UI, rising_shift=rising * UI, falling_shift=falling * UI)
    eye = measure.eye(time, wave, BITS, ORIGIN, UI, WINDOW)
    offset = measure.edge_offset(time, wave, ORIGIN, UI, eye.delay, WINDOW)
    assert offset == pytest.approx((rising - falling) * UI, abs=1e-15)


def test_edge_offset_across_the_fold():
    late = 15 / 16 * UI
    time, wave = jittered(BITS, 0.0, rise=0.3 * UI, rising_shift=0.05 * UI, falling_shift=-0.05 * UI)
    window = (WINDOW[0] + late, WINDOW[1])
    eye = measure.eye(time + late, wave, BITS, ORIGIN, UI, window)
    assert measure.edge_offset(time + late, wave, ORIGIN, UI, eye.delay, window) == pytest.approx(0.1 * UI,
                                                                                                   abs=1e-15)


def test_edge_offset_without_both_edges_raises():
    time = np.linspace(0, 100e-9, 2001)
    wave = np.where(time < 50e-9, -0.3, 0.3)
    with pytest.raises(measure.MeasurementError):
        measure.edge_offset(time, wave, 0.0, UI, 0.0, (10e-9, 90e-9))
    with pytest.raises(measure.MeasurementError):
        measure.edge_offset(time, np.full(time.shape, 0.3), 0.0, UI, 0.0, (10e-9, 90e-9))


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def test_constant_current_energy():
    time = np.linspace(0, 100e-9, 2001)
    current = np.full(time.shape, 10e-3)
    energy = measure.energy_per_bit(time, current, 1.2, 10e-9, UI, 120)
    assert energy == pytest.approx(1.2 * 10e-3 * UI, rel=1e-9)


def test_energy_counts_only_its_window():
    time = np.linspace(0, 100e-9, 20001)
    current = np.where(time < 50e-9, 10e-3, 30e-3)
    energy = measure.energy_per_bit(time, current, 1.2, 40e-9, UI, 40)
    assert energy == pytest.approx(1.2 * UI * (20 * 10e-3 + 20 * 30e-3) / 40, rel=1e-6)


def test_integral_interpolates_its_ends():
    # a ramp of 1 A/s sampled every 2 s, integrated from 1 to 6 s: (36 - 1) / 2
    time = np.arange(0.0, 11.0, 2.0)
    assert measure.integral(time, time, 1.0, 6.0) == pytest.approx(17.5, rel=1e-12)
    assert measure.integral(time, -time, 1.0, 6.0) == pytest.approx(-17.5, rel=1e-12)


def test_integral_outside_the_wave_fails():
    time = np.arange(0.0, 11.0, 2.0)
    with pytest.raises(measure.MeasurementError):
        measure.integral(time, time, 5.0, 12.0)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_rising_and_falling_crossings():
    time = np.linspace(0, 10e-9, 10001)
    wave = 0.6 + 0.6 * np.sin(2 * np.pi * time / 4e-9)
    rising = measure.crossings(time, wave, 0.6, rising=True)
    falling = measure.crossings(time, wave, 0.6, rising=False)
    assert rising == pytest.approx([4e-9, 8e-9], abs=1e-12)
    assert falling == pytest.approx([2e-9, 6e-9, 10e-9][:falling.size], abs=1e-12)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_missing_file_raises(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "none.txt", ["v(a)"])


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(path, ["v(a)"])


@pytest.mark.parametrize("body", [
    "time v(a)\n0 1\n1e-9 x\n2e-9 3\n",
    "time v(a)\n0 1\n1e-9 2 5\n2e-9 3\n",
    "time v(a)\n0 1\n2e-9 2\n1e-9 3\n",
    "time v(a) v(b)\n0 1 2\n1e-9 2 3\n2e-9 3 4\n",
    "time v(a)\n0 1\n1e-9 nan\n2e-9 3\n",
])
def test_garbled_file_raises(tmp_path, body):
    path = tmp_path / "garbled.txt"
    path.write_text(body)
    with pytest.raises(measure.MeasurementError):
        measure.read_table(path, ["v(a)"])


def test_good_file_reads(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9 2\n 2e-9 3\n")
    table = measure.read_table(path, ["v(a)"])
    assert table["v(a)"] == pytest.approx([1, 2, 3])


def test_waveform_without_a_crossing_raises():
    time, wave = triangle(BITS)
    with pytest.raises(measure.MeasurementError):
        measure.eye(time, wave + 1.0, BITS, ORIGIN, UI, WINDOW)


def test_bad_eye_inputs_raise():
    time, wave = triangle(BITS)
    with pytest.raises(measure.MeasurementError):
        measure.eye(time, wave, [], ORIGIN, UI, WINDOW)
    with pytest.raises(measure.MeasurementError):
        measure.eye(time, wave, np.full(BITS.shape, 2), ORIGIN, UI, WINDOW)
    with pytest.raises(measure.MeasurementError):
        measure.eye(time, wave[:-1], BITS, ORIGIN, UI, WINDOW)
    with pytest.raises(measure.MeasurementError):
        measure.eye(time[::-1], wave, BITS, ORIGIN, UI, WINDOW)
    with pytest.raises(measure.MeasurementError):
        measure.eye(time, wave, BITS, ORIGIN, UI, (WINDOW[0], time[-1] + 1e-9))
    with pytest.raises(measure.MeasurementError):
        measure.eye(time, np.ones(time.shape), np.ones(BITS.shape, dtype=int), ORIGIN, UI, WINDOW)


def test_bad_energy_inputs_raise():
    time = np.linspace(0, 100e-9, 201)
    current = np.full(time.shape, 1e-3)
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit(time, current, 1.2, 90e-9, UI, 40)
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit(time, current[:-1], 1.2, 10e-9, UI, 40)
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit(time, current, 1.2, 10e-9, UI, 0)
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit(time, np.where(time > 5e-8, np.nan, current), 1.2, 10e-9, UI, 40)


def test_eye_picture_is_written(tmp_path):
    time, wave = triangle(BITS)
    path = tmp_path / "eye.png"
    measure.plot_eye(path, time, wave, ORIGIN, UI, LATENCY, WINDOW, "test")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ------------------------------------------------------------------------------
# One-bit runs and the shifted height
# ------------------------------------------------------------------------------

PAD_BITS = np.array(lane.prbs7(60))
PAD_FIRST, PAD_LAST = 5, 50
ONE_BIT = [k for k in range(PAD_FIRST, PAD_LAST + 1) if PAD_BITS[k - 1] != PAD_BITS[k] != PAD_BITS[k + 1]]


def shortened(narrowed=None, dropped=(), glitch=None):
    """Pad differential with linear edges centred on the bit boundaries.

    narrowed maps a one-bit run's index to its width in UI, taken off its
    closing edge; a dropped bit keeps the level of the bit before it; a
    glitch is a 20 ps spike through 0 V at a time.
    """
    bits = PAD_BITS.copy()
    for index in dropped:
        bits[index] = bits[index - 1]
    time = np.arange(0, ORIGIN + LATENCY + (len(bits) + 2) * UI, UI / 512)
    levels = np.where(bits == 1, AMPLITUDE, -AMPLITUDE)
    wave = np.full(time.shape, levels[0])
    for k in range(1, len(bits)):
        step = levels[k] - levels[k - 1]
        crossing = ORIGIN + LATENCY + (k - 0.5) * UI
        if k - 1 in (narrowed or {}):
            crossing -= (1 - narrowed[k - 1]) * UI
        wave += step * np.clip((time - crossing) / (0.2 * UI) + 0.5, 0, 1)
    if glitch is not None:
        wave -= 2.5 * np.sign(np.interp(glitch, time, wave)) * AMPLITUDE * np.clip(
            1 - np.abs(time - glitch) / 20e-12, 0, 1)
    return time, wave


def pad_runs(time, wave, bits=PAD_BITS, first=PAD_FIRST, last=PAD_LAST, delay=LATENCY):
    return measure.one_bit_runs(time, wave, bits, ORIGIN, UI, delay, first, last)


def test_one_bit_runs_of_clean_edges_are_one_ui():
    runs = pad_runs(*shortened())
    assert list(runs.indices) == ONE_BIT
    assert list(runs.levels) == [PAD_BITS[k] for k in ONE_BIT]
    assert runs.widths == pytest.approx(UI, abs=1e-15)


def test_narrowed_run_reads_its_width():
    index = ONE_BIT[3]
    runs = pad_runs(*shortened({index: 0.8}))
    assert runs.narrowest() == (index, pytest.approx(0.8 * UI, abs=1e-15))


@pytest.mark.parametrize("level", [0, 1])
def test_narrowed_run_keeps_its_polarity(level):
    # the closing edge moved early must not open another one-bit run
    index = next(k for k in ONE_BIT if PAD_BITS[k] == level and k + 1 not in ONE_BIT)
    runs = pad_runs(*shortened({index: 0.7}))
    assert runs.narrowest()[0] == index
    count = np.count_nonzero(runs.levels == level)
    assert runs.mean(level) == pytest.approx(UI - 0.3 * UI / count, abs=1e-15)
    assert runs.mean(1 - level) == pytest.approx(UI, abs=1e-15)


@pytest.mark.parametrize("widths", [(0.85, 0.8), (0.8, 0.85)])
def test_narrowest_of_two_in_either_order(widths):
    early, late = ONE_BIT[1], ONE_BIT[-2]
    runs = pad_runs(*shortened({early: widths[0], late: widths[1]}))
    assert runs.narrowest() == (early if widths[0] < widths[1] else late, pytest.approx(0.8 * UI, abs=1e-15))


def test_pad_latency_from_the_pad_eye():
    time, wave = shortened({ONE_BIT[2]: 0.9})
    window = (ORIGIN + LATENCY + 2 * UI, ORIGIN + LATENCY + 55 * UI)
    delay = measure.eye(time, wave, PAD_BITS, ORIGIN, UI, window).delay
    # the narrowed run's early crossing moves the midpoint of the crossings by half its loss
    assert delay == pytest.approx(LATENCY - 0.05 * UI, abs=UI / 64)
    assert pad_runs(time, wave, delay=delay).narrowest()[1] == pytest.approx(0.9 * UI, abs=1e-15)


def test_missing_crossing_fails():
    with pytest.raises(measure.MeasurementError, match="not exactly one"):
        pad_runs(*shortened(dropped=[ONE_BIT[4]]))


def test_extra_crossing_inside_a_run_fails():
    with pytest.raises(measure.MeasurementError, match="not exactly one"):
        pad_runs(*shortened(glitch=ORIGIN + LATENCY + (ONE_BIT[4] + 0.2) * UI))


def test_latency_a_bit_off_fails():
    with pytest.raises(measure.MeasurementError):
        pad_runs(*shortened(), delay=LATENCY + UI)


def test_run_without_a_one_bit_run_fails():
    time, wave = shortened()
    bits = np.zeros(PAD_BITS.size, dtype=int)
    with pytest.raises(measure.MeasurementError):
        pad_runs(time, np.full(time.size, -AMPLITUDE), bits)


def test_garbled_one_bit_inputs_fail():
    time, wave = shortened()
    broken = wave.copy()
    broken[100] = np.nan
    unsorted = time.copy()
    unsorted[[10, 11]] = unsorted[[11, 10]]
    for args in [(time, broken), (unsorted, wave), (time, wave[:-1])]:
        with pytest.raises(measure.MeasurementError):
            pad_runs(*args)
    for first, last in [(0, 50), (5, 59), (20, 10), (5.5, 50)]:
        with pytest.raises(measure.MeasurementError):
            pad_runs(time, wave, first=first, last=last)
    with pytest.raises(measure.MeasurementError, match="outside the waveform"):
        pad_runs(time[time < ORIGIN + LATENCY + 40 * UI], wave[time < ORIGIN + LATENCY + 40 * UI])
    with pytest.raises(measure.MeasurementError):
        measure.one_bit_runs(time, wave, PAD_BITS, ORIGIN, -UI, LATENCY, PAD_FIRST, PAD_LAST)


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_worst_height_takes_the_worse_side(offset):
    time, wave = triangle(BITS)
    delay = LATENCY + offset * UI

    # a triangle keeps 1 - 2 f of its level f of a UI towards a changed neighbour
    height = measure.worst_height(time, wave, BITS, ORIGIN, UI, delay, WINDOW, 0.1 * UI)
    assert height == pytest.approx(2 * AMPLITUDE * (1 - 2 * 0.15), rel=1e-9)
    assert measure.worst_height(time, wave, BITS, ORIGIN, UI, LATENCY, WINDOW, 0.0) == pytest.approx(
        2 * AMPLITUDE, rel=1e-9)


def test_worst_height_bad_inputs_fail():
    time, wave = triangle(BITS)
    for shift in (-1e-12, UI / 2, np.nan):
        with pytest.raises(measure.MeasurementError):
            measure.worst_height(time, wave, BITS, ORIGIN, UI, LATENCY, WINDOW, shift)
    with pytest.raises(measure.MeasurementError):
        measure.worst_height(time, wave[:-1], BITS, ORIGIN, UI, LATENCY, WINDOW, 0.1 * UI)
    with pytest.raises(measure.MeasurementError):
        measure.worst_height(time, wave, BITS, ORIGIN, UI, LATENCY, (0.0, time[-1] + UI), 0.1 * UI)


def test_pad_bits_span_the_compared_bits_at_the_pads():
    time, wave = shortened({ONE_BIT[5]: 0.85})
    window = (ORIGIN + LATENCY + 2 * UI, ORIGIN + LATENCY + 55 * UI)
    pads = lane.pad_bits(time, wave, PAD_BITS, ORIGIN, UI, window, (PAD_FIRST, PAD_LAST))
    delay = pads["eye"].delay
    assert pads["span"] == pytest.approx((ORIGIN + (PAD_FIRST - 0.5) * UI + delay,
                                          ORIGIN + (PAD_LAST + 0.5) * UI + delay), abs=1e-18)
    assert pads["runs"].narrowest() == (ONE_BIT[5], pytest.approx(0.85 * UI, abs=1e-15))


def test_pad_bits_fail_on_a_lost_pulse():
    time, wave = shortened(dropped=[ONE_BIT[5]])
    window = (ORIGIN + LATENCY + 2 * UI, ORIGIN + LATENCY + 55 * UI)
    with pytest.raises(measure.MeasurementError):
        lane.pad_bits(time, wave, PAD_BITS, ORIGIN, UI, window, (PAD_FIRST, PAD_LAST))
