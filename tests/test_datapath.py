# ==============================================================================
# test_datapath.py         Retimer and serializer bench checks
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import datapath  # noqa: E402
from kazel import lane, rate  # noqa: E402
from kazel.measure import MeasurementError  # noqa: E402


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
# Clock lag
# ------------------------------------------------------------------------------

def test_clock_lag():
    time = np.linspace(0, 8e-9, 8001)
    phase = 1.2 * ((time % 2e-9) < 1e-9)
    for lag in (0.3e-9, 1.45e-9):
        clock = 1.2 * (((time - lag) % 4e-9) < 2e-9)
        assert datapath.clock_lag(time, phase, clock, 0.6) == pytest.approx(lag, abs=2e-12)
    with pytest.raises(ValueError):
        datapath.clock_lag(time, phase, np.zeros_like(time), 0.6)


# ------------------------------------------------------------------------------
# Latch margins
# ------------------------------------------------------------------------------

TIME = np.linspace(0, 10e-9, 10001)


def toggles(changes):
    """Wave that toggles between 0 and 1.2 V at each of the given times."""
    return 1.2 * (np.searchsorted(np.asarray(changes), TIME, side="right") % 2)


GATE = toggles([1e-9, 3e-9, 5e-9, 7e-9, 9e-9])


def test_latch_margins_known_answer():
    data = toggles([0.7e-9, 3.2e-9, 4.9e-9, 7.5e-9])
    setup, hold = datapath.latch_margins(TIME, data, GATE, 0.6, 0, 6e-9)
    assert setup == pytest.approx(0.1e-9, abs=2e-12)
    assert hold == pytest.approx(0.2e-9, abs=2e-12)


def test_latch_margins_worst_window_in_either_order():
    data = toggles([0.9e-9, 3.5e-9, 4.6e-9, 7.2e-9])
    setup, hold = datapath.latch_margins(TIME, data, GATE, 0.6, 0, 6e-9)
    assert setup == pytest.approx(0.1e-9, abs=2e-12)
    assert hold == pytest.approx(0.2e-9, abs=2e-12)
    data = toggles([0.6e-9, 3.1e-9, 4.7e-9, 7.4e-9])
    setup, hold = datapath.latch_margins(TIME, data, GATE, 0.6, 0, 6e-9)
    assert setup == pytest.approx(0.3e-9, abs=2e-12)
    assert hold == pytest.approx(0.1e-9, abs=2e-12)


def test_latch_margins_data_moving_while_transparent():
    data = toggles([0.5e-9, 2.4e-9, 4.5e-9, 7.5e-9])
    setup, hold = datapath.latch_margins(TIME, data, GATE, 0.6, 0, 6e-9)
    assert setup == pytest.approx(-1.4e-9, abs=2e-12)
    assert hold == pytest.approx(-0.6e-9, abs=2e-12)


def test_latch_margins_need_edges():
    with pytest.raises(MeasurementError):
        datapath.latch_margins(TIME, np.zeros_like(TIME), GATE, 0.6, 0, 6e-9)
    with pytest.raises(MeasurementError):
        datapath.latch_margins(TIME, GATE, np.zeros_like(TIME), 0.6, 0, 6e-9)


def test_worst_bit_in_either_order():
    margins = {("pins", 0): (300.0, 150.0), ("pins", 1): (120.0, 400.0),
               ("pins", 2): (250.0, 200.0), ("pins", 3): (260.0, 180.0)}
    assert datapath.worst(margins, "pins") == (120.0, 150.0)
    swapped = {("pins", 3 - i): margins["pins", i] for i in range(4)}
    assert datapath.worst(swapped, "pins") == (120.0, 150.0)


def test_figures_need_every_probe():
    waves = {name: np.zeros(4) for name in ["time", *datapath.SIGNALS, "i(vret)", "i(vser)"]}
    del waves["xretpost.k2"]
    with pytest.raises(MeasurementError, match="xretpost.k2"):
        datapath.figures(waves, [0, 1] * 8, 1.2)


# ------------------------------------------------------------------------------
# Rates
# ------------------------------------------------------------------------------

def test_bench_flops_are_the_lanes():
    text, sent = datapath.deck("typical", 2, speed=rate.RATE_2G5)
    levels = [sent[8 * k] for k in range(2)]
    assert lane.flop("dm0", levels, rate.RATE_2G5).rstrip() in text


def test_bench_source_scales_with_rate():
    text = lane.pwl([0, 1, 1, 0], rate.RATE_2G5)
    assert text == "pwl(0.0000n 0 4.0000n 0 4.0500n {vdd} 10.4000n {vdd} 10.4500n 0)"
    assert lane.pwl([0, 1, 1, 0]) == "pwl(0.0000n 0 5.0000n 0 5.0500n {vdd} 13.0000n {vdd} 13.0500n 0)"


def test_deck_timing_follows_rate():
    slow, _ = datapath.deck("typical", 2, speed=rate.RATE_2G0)
    fast, _ = datapath.deck("typical", 2, speed=rate.RATE_2G5)
    assert "vck0 ck0_source 0 pulse(0 {vdd} 1.0000n 50p 50p 0.9500n 2.0000n)" in slow
    assert "vck270 ck270_source 0 pulse(0 {vdd} 2.5000n 50p 50p 0.9500n 2.0000n)" in slow
    assert "pwl(0 0 2.5000n 0 2.5500n {vdd})" in slow
    assert ".tran 20p 20.0n" in slow
    assert "vck0 ck0_source 0 pulse(0 {vdd} 0.8000n 50p 50p 0.7500n 1.6000n)" in fast
    assert "vck270 ck270_source 0 pulse(0 {vdd} 2.0000n 50p 50p 0.7500n 1.6000n)" in fast
    assert "pwl(0 0 2.0000n 0 2.0500n {vdd})" in fast
    assert ".tran 20p 16.0n" in fast
    assert "at 2.5 Gb/s" in fast and "at 2.0 Gb/s" in slow


def test_deck_probes_both_slices():
    text, _ = datapath.deck("typical", 2)
    for net in ("xsermain.nb0", "xserpost.nb3", "xretmain.k1", "xretpost.k2", "np3"):
        assert f"v({net})" in text


def test_unknown_rate_fails():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "datapath.py"), "--rate", "3g0"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "3g0" in done.stderr


# ------------------------------------------------------------------------------
# Extracted serializer
# ------------------------------------------------------------------------------

def test_missing_extraction_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="make extracted"):
        datapath.deck("typical", 2, tmp_path / "serializer.spice")


def test_extraction_without_complement_nets_fails(tmp_path):
    path = tmp_path / "serializer.spice"
    path.write_text(".subckt serializer n0 n1 n2 n3 ph0 ph1 ph2 ph3 q qb vdd vss\n"
                    "X0 vss n2 nb2 vss sg13_lv_nmos w=0.5u l=0.13u\n.ends\n")
    with pytest.raises(ValueError, match="nb0, nb1, nb3"):
        datapath.deck("typical", 2, path)


def test_deck_takes_clocks_through_clkbuf():
    text, sent = datapath.deck("typical", 2)
    assert f".include {datapath.EXTRACTED}" in text and "serializer.sp\n" not in text
    assert "xclock ck0 ck90 ck180 ck270 rstb ph0 ph1 ph2 ph3 clkb vddc 0 clkbuf" in text
    assert "xsermain n0 n1 n2 n3 ph0 ph1 ph2 ph3 q qb vdds 0 serializer" in text
    assert len(sent) == 16


# ------------------------------------------------------------------------------
# Transistor bench
# ------------------------------------------------------------------------------

def test_bench_typical(tmp_path):
    found = datapath.run("typical", tmp_path, count=10)
    assert found["bits_checked"] >= 64
    assert found["bit_errors"] == 0
    assert found["narrowest_bit_q_ui"] >= 0.9
    assert 100 < found["clkb_lag_ps"] < 400
    assert found["setup_nb_min_ps"] < found["setup_min_ps"]


def test_bench_2g5_hands_bits_over_before_latches_open(tmp_path):
    found = datapath.run("typical", tmp_path, count=10, speed=rate.RATE_2G5)
    assert found["bits_checked"] >= 64
    assert found["bit_errors"] == 0
    assert found["narrowest_bit_q_ui"] >= 0.9
    assert found["setup_k_min_ps"] > 0 and found["setup_post_k_min_ps"] > 0
    assert found["hold_k_min_ps"] > 0
    assert found["setup_nb_min_ps"] >= 100 and found["hold_nb_min_ps"] >= 100
    assert found["setup_post_nb_min_ps"] >= 100
