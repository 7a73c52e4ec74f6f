# ==============================================================================
# test_rate.py             Line rates and their periods
# ==============================================================================

import pytest

from kazel import rate


def test_periods_follow_the_unit_interval():
    assert rate.RATE_2G0.ui == pytest.approx(500e-12)
    assert rate.RATE_2G0.phase_period == pytest.approx(2e-9)
    assert rate.RATE_2G0.byte_period == pytest.approx(4e-9)
    assert rate.RATE_2G5.ui == pytest.approx(400e-12)
    assert rate.RATE_2G5.phase_period == pytest.approx(1.6e-9)
    assert rate.RATE_2G5.word_period == pytest.approx(6.4e-9)


def test_names_select_rates():
    assert rate.by_name("2g5") is rate.RATE_2G5
    assert rate.RATE_2G5.label() == "2.5 Gb/s"
    with pytest.raises(ValueError):
        rate.by_name("2g6")


def test_a_rate_must_be_positive():
    with pytest.raises(ValueError):
        rate.Rate("none", 0.0)
