# ==============================================================================
# test_supply.py           Supply sensitivity from two pad runs
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kazel import supply  # noqa: E402

UI    = 500e-12
STEP  = 10e-3
BITS  = [0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 1, 0, 0]


def pad_waves(rise_shift=0.0, fall_shift=0.0, bits=BITS, ramp=60e-12):
    """txp and txn of a bit stream whose rising and falling crossings sit at the boundaries plus a shift."""
    time = np.arange(0.0, (len(bits) + 1) * UI, 1e-12)
    level = np.full(time.size, -0.3 if not bits[0] else 0.3)
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            centre = index * UI + (rise_shift if bits[index] else fall_shift)
            sign = 1 if bits[index] else -1
            level += sign * 0.6 * np.clip((time - centre) / ramp + 0.5, 0, 1)
    return {"time": time, "v(txp)": 0.6 + level / 2, "v(txn)": 0.6 - level / 2}


def test_known_shifts_give_their_sensitivities():
    found = supply.sensitivity(pad_waves(), pad_waves(-12e-12, -4e-12), STEP, UI)
    assert found.rise == pytest.approx(-1.2e-9, rel=1e-3)
    assert found.fall == pytest.approx(-0.4e-9, rel=1e-3)
    assert found.count == 6
    assert found.worst == found.rise
    assert found.bounded(30e-3) == pytest.approx(18e-12, rel=1e-3)
    assert found.bounded(15e-3) == pytest.approx(9e-12, rel=1e-3)
    for rail in (-1e-3, float("nan")):
        with pytest.raises(supply.SupplyError):
            found.bounded(rail)


def test_worst_follows_the_larger_kind_in_both_orders():
    rise_first = supply.sensitivity(pad_waves(), pad_waves(-3e-12, 9e-12), STEP, UI)
    fall_first = supply.sensitivity(pad_waves(), pad_waves(9e-12, -3e-12), STEP, UI)
    assert rise_first.worst == pytest.approx(0.9e-9, rel=1e-3)
    assert fall_first.worst == pytest.approx(0.9e-9, rel=1e-3)
    assert rise_first.fall == pytest.approx(0.9e-9, rel=1e-3)
    assert fall_first.rise == pytest.approx(0.9e-9, rel=1e-3)


def test_start_drops_earlier_crossings():
    late = supply.sensitivity(pad_waves(), pad_waves(-5e-12, -5e-12), STEP, UI, start=6 * UI)
    assert late.count == 4


def test_runs_that_do_not_pair_fail():
    fewer = pad_waves(bits=BITS[:-3])
    with pytest.raises(supply.SupplyError):
        supply.sensitivity(pad_waves(), fewer, STEP, UI)
    with pytest.raises(supply.SupplyError):
        supply.sensitivity(pad_waves(), pad_waves(200e-12, 0.0), STEP, UI)


def test_missing_probe_and_bad_step_fail():
    broken = pad_waves()
    del broken["v(txn)"]
    with pytest.raises(supply.SupplyError):
        supply.sensitivity(pad_waves(), broken, STEP, UI)
    for step in (0.0, -STEP):
        with pytest.raises(supply.SupplyError):
            supply.sensitivity(pad_waves(), pad_waves(), step, UI)


def test_stop_pairs_a_short_run_with_the_start_of_a_long_one():
    longer = pad_waves()
    shorter = pad_waves(-6e-12, -6e-12, bits=BITS[:7] + [0] * 7)
    with pytest.raises(supply.SupplyError):
        supply.sensitivity(longer, shorter, STEP, UI)
    found = supply.sensitivity(longer, shorter, STEP, UI, stop=7 * UI)
    assert found.count == 2
    assert found.rise == pytest.approx(-0.6e-9, rel=1e-3)
    with pytest.raises(supply.SupplyError):
        supply.sensitivity(longer, shorter, STEP, UI, start=7 * UI, stop=7 * UI)


def test_period_end_follows_the_fixed_pattern():
    from kazel import characterise
    rises = [characterise.FIRST_RISE + 7 * period for period in range(characterise.PERIODS)]
    for periods in (1, 2):
        end = supply.period_end(periods)
        assert end == pytest.approx(characterise.FIRST_PHASE + rises[periods] * UI, abs=1e-15)


@pytest.mark.parametrize("delay", [0.85e-9, 1.65e-9])
def test_window_ends_between_the_last_fall_and_the_next_rise(delay):
    from kazel import characterise
    from kazel.rate import RATE_2G5
    ui = RATE_2G5.ui
    end = supply.window_end(1, delay, RATE_2G5)
    fall = characterise.first_phase(RATE_2G5) + (characterise.FIRST_RISE + 3) * ui + delay
    rise = supply.period_end(1, RATE_2G5) + delay
    assert fall < end < rise
    assert end - fall == pytest.approx(rise - end, abs=1e-15)
