# ==============================================================================
# test_channel.py          Channel loss, step check and measurements
# ==============================================================================

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kazel import channel, spice  # noqa: E402

RUNS = Path("/tmp/kazel/channel/tests")


def rc_lowpass(tau, stop=20e9, step=20e6):
    frequencies = np.arange(0, stop + step / 2, step)
    return frequencies, 1 / (1 + 2j * math.pi * frequencies * tau)


def rc_ramp(time, tau, rise):
    """Exact response of a first-order low-pass to a linear ramp step."""
    early = (time - tau * (1 - np.exp(-time / tau))) / rise
    late = 1 - tau / rise * (np.exp(-(time - rise) / tau) - np.exp(-time / tau))
    return np.where(time < rise, early, late)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_netlist_matches_generator():
    spec = importlib.util.spec_from_file_location("rlgc", ROOT / "channel" / "rlgc.py")
    rlgc = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(rlgc)
    parameters = rlgc.fit()
    assert 6.0 <= rlgc.loss_db(parameters) <= 6.5
    assert (ROOT / "channel" / "channel.sp").read_text() == rlgc.netlist(parameters)


def test_no_net_named_eq():
    for line in (ROOT / "channel" / "channel.sp").read_text().splitlines():
        if line and line[0] not in "*.":
            assert "eq" not in line.lower().split()


# ------------------------------------------------------------------------------
# Simulated channel
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sweep():
    return channel.sweep(RUNS / "sweep")


def test_bench_loss_at_1ghz(sweep):
    text = spice.run(ROOT / "benches" / "channel.sp", RUNS / "bench")
    loss = spice.values(text)["loss_db"]
    assert 6.0 <= loss <= 6.5
    assert loss == pytest.approx(channel.loss_db(*sweep, 1e9), abs=0.01)


def test_loss_rises_with_frequency(sweep):
    frequencies, sdd21 = sweep
    loss = -20 * np.log10(np.abs(sdd21[frequencies <= 20e9]))
    assert np.all(np.diff(loss) > 0)
    assert channel.loss_db(frequencies, sdd21, 0.5e9) < channel.loss_db(frequencies, sdd21, 2e9)


def test_step_matches_fft(sweep):
    frequencies, sdd21 = sweep
    time, response = channel.step_response(frequencies, sdd21 / 2, channel.RISE)
    simulated_time, simulated = channel.transient(RUNS / "step")
    assert simulated[-1] == pytest.approx(abs(sdd21[0]) / 2, rel=0.01)
    assert channel.step_error(time, response, simulated_time, simulated) < 0.03


# ------------------------------------------------------------------------------
# Step measurement on known answers
# ------------------------------------------------------------------------------

def test_step_of_rc_ramp():
    tau, rise = 100e-12, 50e-12
    time, response = channel.step_response(*rc_lowpass(tau), rise)
    shown = time < 2e-9
    assert np.max(np.abs(response[shown] - rc_ramp(time[shown], tau, rise))) < 5e-3


def test_step_of_rc_ideal_edge():
    tau = 200e-12
    time, response = channel.step_response(*rc_lowpass(tau), 0)
    shown = (time > 20e-12) & (time < 2e-9)
    assert np.max(np.abs(response[shown] - (1 - np.exp(-time[shown] / tau)))) < 0.01


def test_step_of_rc_scaled_and_inverted():
    tau, rise = 100e-12, 50e-12
    frequencies, transfer = rc_lowpass(tau)
    time, response = channel.step_response(frequencies, -0.5 * transfer, rise)
    assert response[-1] == pytest.approx(-0.5, abs=1e-3)
    assert np.interp(tau + rise / 2, time, response) == pytest.approx(-0.5 * (1 - math.exp(-1)), abs=0.01)


def test_step_of_delay_lands_after_zero():
    delay, rise = 1e-9, 50e-12
    frequencies = np.arange(0, 20e9 + 1, 20e6)
    time, response = channel.step_response(frequencies, np.exp(-2j * math.pi * frequencies * delay), rise)
    assert np.interp(delay - 20e-12, time, response) < 0.02
    assert np.interp(delay + rise / 2, time, response) == pytest.approx(0.5, abs=0.02)
    assert np.interp(delay + rise + 20e-12, time, response) > 0.98
    assert channel.delay(frequencies, np.exp(-2j * math.pi * frequencies * delay)) == pytest.approx(delay)


def test_step_error_both_orders():
    time = np.linspace(0, 1e-9, 101)
    low, high = 1 - np.exp(-time / 100e-12), 1.1 * (1 - np.exp(-time / 100e-12))
    assert channel.step_error(time, high, time, low) == pytest.approx(0.1, rel=1e-3)
    assert channel.step_error(time, low, time, high) == pytest.approx(0.1 / 1.1, rel=1e-3)


def test_loss_db_known_value():
    frequencies = np.array([0.0, 1e9, 2e9])
    assert channel.loss_db(frequencies, np.array([1, 0.5, 0.25]), 1e9) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(ValueError):
        channel.loss_db(frequencies, np.array([1, 0.5, 0.25]), 3e9)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_step_rejects_bad_grid():
    frequencies, transfer = rc_lowpass(100e-12)
    with pytest.raises(ValueError):
        channel.step_response(frequencies[1:], transfer[1:], 50e-12)
    with pytest.raises(ValueError):
        channel.step_response(frequencies[::-1], transfer, 50e-12)
    broken = transfer.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        channel.step_response(frequencies, broken, 50e-12)
    with pytest.raises(ValueError):
        channel.step_response(frequencies[:4], transfer[:4], 50e-12)


def test_missing_or_garbled_output(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.read_table(tmp_path / "absent.txt", 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0\n1e9 nan-ish 0.2\n")
    with pytest.raises(ValueError):
        channel.read_table(garbled, 3)
    short = tmp_path / "short.txt"
    short.write_text("0 1\n1e9 0.5\n")
    with pytest.raises(ValueError):
        channel.read_table(short, 3)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        channel.read_table(empty, 3)
