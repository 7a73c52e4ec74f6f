# ==============================================================================
# test_nrz.py              Known-answer tests of the NRZ measurements
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kazel import nrz  # noqa: E402
from kazel.lane import prbs7  # noqa: E402
from kazel.measure import MeasurementError  # noqa: E402

UI = nrz.UI


def nrz_wave(bits, phase=0.1e-9, edge=40e-12, vdd=1.2, step=5e-12):
    """Piecewise-linear NRZ wave with bit k starting at phase + k UI."""
    corners = [(0.0, bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            start = phase + k * UI - edge / 2
            corners += [(start, bits[k - 1]), (start + edge, bits[k])]
    stop = phase + len(bits) * UI
    corners.append((stop, bits[-1]))
    time = np.arange(0.0, stop, step)
    points = np.array(corners)
    return time, vdd * np.interp(time, points[:, 0], points[:, 1])


def edge_wave(time, edges, first=0, edge=30e-12, vdd=1.2):
    """Wave that toggles at each given time, crossing vdd/2 exactly there."""
    corners = [(time[0], first)]
    level = first
    for at in edges:
        corners += [(at - edge / 2, level), (at + edge / 2, 1 - level)]
        level = 1 - level
    corners.append((time[-1], level))
    points = np.array(corners)
    return vdd * np.interp(time, points[:, 0], points[:, 1])


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def write_table(path, rows):
    path.write_text("time v(q) v(qb)\n" + "\n".join(" ".join(f"{value}" for value in row) for row in rows) + "\n")


def test_read_waves_by_name(tmp_path):
    rows = [(k * 1e-12, 0.1 * k, 1.2 - 0.1 * k) for k in range(12)]
    write_table(tmp_path / "good.dat", rows)
    waves = nrz.read_waves(tmp_path / "good.dat")
    assert sorted(waves) == ["q", "qb", "time"]
    assert waves["q"][3] == pytest.approx(0.3)
    assert waves["qb"][3] == pytest.approx(0.9)


def test_read_waves_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        nrz.read_waves(tmp_path / "none.dat")
    (tmp_path / "empty.dat").write_text("time v(q)\n")
    with pytest.raises(ValueError):
        nrz.read_waves(tmp_path / "empty.dat")


@pytest.mark.parametrize("bad", ["nan", "x1.2"])
def test_read_waves_garbled_raises(tmp_path, bad):
    rows = [[k * 1e-12, 0.6, 0.6] for k in range(12)]
    rows[5][1] = bad
    write_table(tmp_path / "bad.dat", rows)
    with pytest.raises(MeasurementError):
        nrz.read_waves(tmp_path / "bad.dat")


def test_read_waves_short_row_raises(tmp_path):
    rows = [(k * 1e-12, 0.6, 0.6) for k in range(12)]
    write_table(tmp_path / "short.dat", rows)
    text = (tmp_path / "short.dat").read_text().replace("0.6 0.6\n", "0.6\n", 1)
    (tmp_path / "short.dat").write_text(text)
    with pytest.raises(MeasurementError):
        nrz.read_waves(tmp_path / "short.dat")


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_crossings_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.2, 1.2, 0.0, 0.0])
    assert nrz.crossings(time, wave, 0.6, 1) == pytest.approx([0.5])
    assert nrz.crossings(time, wave, 0.6, -1) == pytest.approx([2.5])
    assert nrz.crossings(time, wave, 0.6) == pytest.approx([0.5, 2.5])


def test_crossings_garbled_raises():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(MeasurementError):
        nrz.crossings(time, [0.0, 1.2, np.nan, 0.0], 0.6)
    with pytest.raises(MeasurementError):
        nrz.crossings(time, [0.0, 1.2, 0.0], 0.6)
    with pytest.raises(MeasurementError):
        nrz.crossings(time, [0.0, 1.2, 1.2, 0.0], 0.6, direction=2)


def test_narrowest_bit_either_order():
    short_first = [0.0, 0.45e-9, 1.45e-9, 1.95e-9]
    short_last = [0.0, 1.0e-9, 1.5e-9, 1.95e-9]
    assert nrz.narrowest_bit(short_first) == pytest.approx(0.9)
    assert nrz.narrowest_bit(short_last) == pytest.approx(0.9)
    assert nrz.narrowest_bit([0.0, 1.1e-9]) == pytest.approx(1.2)
    assert nrz.narrowest_bit(short_first[::-1]) == pytest.approx(0.9)


def test_narrowest_bit_needs_two_edges():
    with pytest.raises(ValueError):
        nrz.narrowest_bit([1e-9])
    with pytest.raises(MeasurementError):
        nrz.narrowest_bit([0.0, np.nan, 1e-9])


def test_bit_widths_takes_worse_output_either_way():
    time = np.arange(0.0, 6e-9, 2e-12)
    narrow = edge_wave(time, [1e-9, 1.4e-9, 2.4e-9, 3.4e-9], first=0)    # a 0.8 UI bit
    wide = edge_wave(time, [1e-9, 1.45e-9, 2.45e-9, 3.4e-9], first=1)    # a 0.9 UI bit
    found = nrz.bit_widths(time, narrow, wide, 0.6, 0.9e-9, 3.5e-9)
    assert found == pytest.approx((0.8, 0.9, 0.8), abs=2e-3)
    found = nrz.bit_widths(time, wide, narrow, 0.6, 0.9e-9, 3.5e-9)
    assert found == pytest.approx((0.9, 0.8, 0.8), abs=2e-3)


def test_bit_widths_without_edges_raises():
    time = np.arange(0.0, 6e-9, 2e-12)
    toggling = edge_wave(time, [1e-9, 1.5e-9, 2.5e-9])
    with pytest.raises(MeasurementError):
        nrz.bit_widths(time, toggling, np.full_like(time, 1.2), 0.6, 0.9e-9, 3.5e-9)


def test_skew_takes_worst_edge():
    sent = prbs7(40)
    time, true = nrz_wave(sent)
    late = np.interp(time - 8e-12, time, true)
    early = np.interp(time + 3e-12, time, true)
    complement = np.where(true > 0.6, 1.2 - early, 1.2 - late)
    assert nrz.skew(time, true, 1.2 - late, 0.6, 1e-9, 19e-9) == pytest.approx(8e-12, abs=0.5e-12)
    assert nrz.skew(time, true, 1.2 - early, 0.6, 1e-9, 19e-9) == pytest.approx(3e-12, abs=0.5e-12)
    assert 2.5e-12 < nrz.skew(time, true, complement, 0.6, 1e-9, 19e-9) < 9e-12


def test_skew_without_partner_raises():
    time, true = nrz_wave(prbs7(40))
    with pytest.raises(ValueError):
        nrz.skew(time, true, np.full_like(true, 0.3), 0.6, 1e-9, 19e-9)
    with pytest.raises(MeasurementError):
        nrz.skew(time, true, true, 0.6, 1e-9, 19e-9)


def test_rising_slot_margins_ignore_falling_edges():
    time = np.linspace(0, 8e-9, 8001)
    opening = 1.2 * (((time - 1e-9) % 2e-9) < 1.04e-9)
    closing = 1.2 * (((time - 1.5e-9) % 2e-9) < 1.04e-9)
    data = 1.2 * (((time - 0.3e-9) % 4e-9) < 2e-9)
    setup, hold = nrz.rising_slot_margins(time, data, opening, closing, 0.6, 0.0, 8e-9)
    assert setup == pytest.approx(0.7e-9, abs=2e-12)
    assert hold == pytest.approx(0.8e-9, abs=2e-12)
    swapped = nrz.rising_slot_margins(time, data, closing, opening, 0.6, 0.0, 8e-9)
    assert swapped[0] < 0


def test_rising_slot_margins_without_data_edges_raise():
    time = np.linspace(0, 8e-9, 8001)
    opening = 1.2 * (((time - 1e-9) % 2e-9) < 1e-9)
    closing = 1.2 * (((time - 1.5e-9) % 2e-9) < 1e-9)
    with pytest.raises(MeasurementError):
        nrz.rising_slot_margins(time, np.zeros_like(time), opening, closing, 0.6, 0.0, 8e-9)
    with pytest.raises(MeasurementError):
        nrz.rising_slot_margins(time[:-1], np.zeros_like(time), opening, closing, 0.6, 0.0, 8e-9)


# ------------------------------------------------------------------------------
# Bits
# ------------------------------------------------------------------------------

def test_compare_finds_offset():
    sent = prbs7(64)
    received = [1, 0, 1] + sent + [0, 0]
    assert nrz.compare(sent, received) == (64, 0, 3)


def test_compare_counts_single_error():
    sent = prbs7(64)
    received = list(sent)
    received[40] ^= 1
    assert nrz.compare(sent, [0] + received) == (64, 1, 1)


def test_compare_swapped_bit_order_fails():
    sent = prbs7(64)
    swapped = [bit for k in range(0, 64, 8) for bit in reversed(sent[k:k + 8])]
    _, errors, _ = nrz.compare(sent, [0, 0] + swapped + [0, 0])
    assert errors > 4


def test_compare_missing_input_raises():
    with pytest.raises(ValueError):
        nrz.compare(prbs7(64), [])
    with pytest.raises(ValueError):
        nrz.compare(prbs7(64), prbs7(63))


def test_sample_bits_recovers_stream():
    sent = prbs7(48)
    time, wave = nrz_wave(sent, phase=0.17e-9)
    bits, first = nrz.sample_bits(time, wave, 0.6, 0.0, time[-1])
    checked, errors, offset = nrz.compare(sent[2:40], bits)
    assert (checked, errors, offset) == (38, 0, 2)
    assert first + offset * UI == pytest.approx(0.17e-9 + 2 * UI, abs=2e-12)


def test_sample_bits_without_edges_raises():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(ValueError):
        nrz.sample_bits(time, np.zeros_like(time), 0.6, 0.0, time[-1])
