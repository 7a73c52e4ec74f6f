# ==============================================================================
# test_lane_rate.py        Lane timing at a rate and nibble margins
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kazel import lane, measure, spice, weighted  # noqa: E402
from kazel.rate import RATE_2G0, RATE_2G5  # noqa: E402

STANDINS = ROOT / "tests" / "standins"
UI = RATE_2G5.ui
STEP = 5e-12


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def test_bench_times_follow_the_rate():
    assert lane.first_launch(RATE_2G0) == pytest.approx(3e-9)
    assert lane.stop_time(RATE_2G0) == pytest.approx(78e-9)
    assert lane.first_launch(RATE_2G5) == pytest.approx(2.4e-9)
    assert lane.reset_release(RATE_2G5) == pytest.approx(2.0e-9)
    assert lane.stop_time(RATE_2G5) == pytest.approx(2.4e-9 + lane.SETTLE + 130 * UI)
    assert lane.launches(lane.stop_time(RATE_2G5), RATE_2G5) == 20


def test_deck_at_the_faster_rate(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(spice.header("typical"))
    netlist = lane.cell_netlist(tmp_path, STANDINS)
    copy = weighted.write(netlist, tmp_path)
    text = lane.deck(header, netlist, tmp_path / "lane.txt", stdcell=STANDINS / "stdcell.sp", copy=copy,
                     rate=RATE_2G5)
    assert text.startswith("KAZEL lane, PRBS7 at 2.5 Gb/s")
    ck90 = re.search(r"^vck90 ck90_source 0 pulse\(0 \{vdd\} (\S+) 50p 50p (\S+) (\S+)\)", text, re.M)
    assert [float(value[:-1]) for value in ck90.groups()] == pytest.approx([1.2, 0.75, 1.6])
    assert f"tran {lane.seconds(lane.STEP)} 64.4000n" in text
    slow = lane.deck(header, netlist, tmp_path / "lane.txt", stdcell=STANDINS / "stdcell.sp", copy=copy)
    assert f"tran {lane.seconds(lane.STEP)} 78.0000n" in slow


# ------------------------------------------------------------------------------
# Nibble margins
# ------------------------------------------------------------------------------

def phase(time, slot):
    """Phase of the slot, rising at slot UI of each nibble and high for two UI."""
    return np.where(((time / UI - slot) % 4) < 2, 1.2, 0.0)


def data(time, change):
    """Nibble bit that toggles every nibble, change after rising ph(i+2)."""
    return np.where(((time - change) // (4 * UI)) % 2 == 0, 0.0, 1.2)


def nibble_waves(changes):
    """Phases and every main net, each changing at its own offset after its slot's hand-over edge."""
    time = np.arange(0, 40e-9, STEP)
    waves = {"time": time}
    for slot in range(4):
        waves[f"v(xtx.ph{slot})"] = phase(time, slot)
    for prefix in lane.STREAMS["main"]:
        for slot in range(4):
            net = f"{prefix}{slot}"
            waves[f"v({net})"] = data(time, (slot + 2) * UI + changes.get(net, 150e-12))
    return waves


def test_margins_of_a_bit_handed_over_two_ui_ahead():
    found = lane.nibble_margins(nibble_waves({}), 1.2, (4e-9, 36e-9), ("main",))
    assert len(found) == 8
    setup, hold = found["xtx.nm0"]
    assert setup == pytest.approx(2 * UI - 150e-12, abs=2 * STEP)
    assert hold == pytest.approx(UI + 150e-12, abs=2 * STEP)


def test_a_late_complement_sets_the_setup():
    margins = lane.nibble_margins(nibble_waves({"xtx.xsermain.nb2": 700e-12}), 1.2, (4e-9, 36e-9), ("main",))
    (setup_net, setup), (hold_net, hold) = lane.worst_margins(margins)
    assert setup_net == "xtx.xsermain.nb2"
    assert setup == pytest.approx(100e-12, abs=2 * STEP)
    assert hold_net != "xtx.xsermain.nb2"
    assert hold == pytest.approx(UI + 150e-12, abs=2 * STEP)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margins_in_either_order(order):
    margins = {"xtx.nm1": (300e-12, 200e-12), "xtx.xsermain.nb3": (120e-12, 500e-12)}
    (setup_net, setup), (hold_net, hold) = lane.worst_margins(dict(list(margins.items())[::order]))
    assert (setup_net, setup) == ("xtx.xsermain.nb3", 120e-12)
    assert (hold_net, hold) == ("xtx.nm1", 200e-12)


def test_missing_or_still_nibble_fails():
    waves = nibble_waves({})
    del waves["v(xtx.xsermain.nb1)"]
    with pytest.raises(measure.MeasurementError, match="nb1"):
        lane.nibble_margins(waves, 1.2, (4e-9, 36e-9), ("main",))
    waves = nibble_waves({})
    waves["v(xtx.nm3)"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasurementError):
        lane.nibble_margins(waves, 1.2, (4e-9, 36e-9), ("main",))
    with pytest.raises(measure.MeasurementError):
        lane.worst_margins({})
