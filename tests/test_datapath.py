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
