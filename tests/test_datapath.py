# ==============================================================================
# test_datapath.py         Retimer and serializer bench checks
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import datapath  # noqa: E402

UI = datapath.UI


def nrz(bits, phase=0.1e-9, edge=40e-12, vdd=1.2, step=5e-12):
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


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_prbs7_period_and_balance():
    bits = datapath.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert bits[:127] != bits[1:128]


def test_prbs7_rejects_zero_state():
    with pytest.raises(ValueError):
        datapath.prbs7(8, state=0)


# ------------------------------------------------------------------------------
# Bit comparison
# ------------------------------------------------------------------------------

def test_compare_finds_offset():
    sent = datapath.prbs7(64)
    received = [1, 0, 1] + sent + [0, 0]
    assert datapath.compare(sent, received) == (64, 0, 3)


def test_compare_counts_single_error():
    sent = datapath.prbs7(64)
    received = list(sent)
    received[40] ^= 1
    assert datapath.compare(sent, [0] + received) == (64, 1, 1)


def test_compare_swapped_bit_order_fails():
    sent = datapath.prbs7(64)
    swapped = [bit for k in range(0, 64, 8) for bit in reversed(sent[k:k + 8])]
    _, errors, _ = datapath.compare(sent, [0, 0] + swapped + [0, 0])
    assert errors > 4


def test_compare_missing_input_raises():
    with pytest.raises(ValueError):
        datapath.compare(datapath.prbs7(64), [])
    with pytest.raises(ValueError):
        datapath.compare(datapath.prbs7(64), datapath.prbs7(63))


def test_sample_bits_recovers_stream():
    sent = datapath.prbs7(48)
    time, wave = nrz(sent, phase=0.17e-9)
    bits, first = datapath.sample_bits(time, wave, 0.6, 0.0, time[-1])
    checked, errors, offset = datapath.compare(sent[2:40], bits)
    assert (checked, errors, offset) == (38, 0, 2)
    assert first + offset * UI == pytest.approx(0.17e-9 + 2 * UI, abs=2e-12)


def test_sample_bits_without_edges_raises():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(ValueError):
        datapath.sample_bits(time, np.zeros_like(time), 0.6, 0.0, time[-1])


# ------------------------------------------------------------------------------
# Waveform measurements
# ------------------------------------------------------------------------------

def test_crossings_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.2, 1.2, 0.0, 0.0])
    assert datapath.crossings(time, wave, 0.6, 1) == pytest.approx([0.5])
    assert datapath.crossings(time, wave, 0.6, -1) == pytest.approx([2.5])
    assert datapath.crossings(time, wave, 0.6) == pytest.approx([0.5, 2.5])


def test_narrowest_bit_either_order():
    short_first = [0.0, 0.45e-9, 1.45e-9, 1.95e-9]
    short_last = [0.0, 1.0e-9, 1.5e-9, 1.95e-9]
    assert datapath.narrowest_bit(short_first) == pytest.approx(0.9)
    assert datapath.narrowest_bit(short_last) == pytest.approx(0.9)
    assert datapath.narrowest_bit([0.0, 1.1e-9]) == pytest.approx(1.2)


def test_narrowest_bit_needs_two_edges():
    with pytest.raises(ValueError):
        datapath.narrowest_bit([1e-9])


def test_skew_takes_worst_edge():
    sent = datapath.prbs7(40)
    time, true = nrz(sent)
    late = np.interp(time - 8e-12, time, true)
    early = np.interp(time + 3e-12, time, true)
    complement = np.where(true > 0.6, 1.2 - early, 1.2 - late)
    skew = datapath.skew(time, true, 1.2 - late, 0.6, 1e-9, 19e-9)
    assert skew == pytest.approx(8e-12, abs=0.5e-12)
    skew = datapath.skew(time, true, complement, 0.6, 1e-9, 19e-9)
    assert 2.5e-12 < skew < 9e-12


def test_skew_without_partner_raises():
    time, true = nrz(datapath.prbs7(40))
    with pytest.raises(ValueError):
        datapath.skew(time, true, np.full_like(true, 0.3), 0.6, 1e-9, 19e-9)


def test_clock_lag():
    time = np.linspace(0, 8e-9, 8001)
    phase = 1.2 * ((time % 2e-9) < 1e-9)
    for lag in (0.3e-9, 1.45e-9):
        clock = 1.2 * (((time - lag) % 4e-9) < 2e-9)
        assert datapath.clock_lag(time, phase, clock, 0.6) == pytest.approx(lag, abs=2e-12)
    with pytest.raises(ValueError):
        datapath.clock_lag(time, phase, np.zeros_like(time), 0.6)


def test_slot_margins():
    time = np.linspace(0, 8e-9, 8001)
    late = 1.2 * (((time - 1e-9) % 2e-9) < 1e-9)
    early = 1.2 * (((time - 0.5e-9) % 2e-9) < 1e-9)
    data = 1.2 * (((time - 0.3e-9) % 4e-9) < 2e-9)
    setup, hold = datapath.slot_margins(time, data, early, late, 0.6, 0.0, 8e-9)
    assert setup == pytest.approx(0.7e-9, abs=2e-12)
    assert hold == pytest.approx(0.8e-9, abs=2e-12)
    assert setup != pytest.approx(hold)


def test_read_waves_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        datapath.read_waves(tmp_path / "none.dat")
    (tmp_path / "empty.dat").write_text("time v(q)\n")
    with pytest.raises(ValueError):
        datapath.read_waves(tmp_path / "empty.dat")


# ------------------------------------------------------------------------------
# Transistor bench
# ------------------------------------------------------------------------------

def test_bench_typical(tmp_path):
    found = datapath.run("typical", tmp_path, count=10)
    assert found["bits_checked"] >= 64
    assert found["bit_errors"] == 0
    assert found["narrowest_bit_q_ui"] >= 0.9
