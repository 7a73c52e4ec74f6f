# ==============================================================================
# test_ctlreg_reset.py     Pads held off while ctlreg is in reset
# ==============================================================================

import importlib.util
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kazel import measure  # noqa: E402

specification = importlib.util.spec_from_file_location("ctlreg_reset", ROOT / "benches" / "ctlreg_reset.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

VDD = 1.2


def synthetic(release=1.5e-9, held=0.2e-6, enabled=12e-3, code=7, en_high_at=None):
    """Waves of a known reset: pads drive until release, leak, then drive after the 8 ns clkb edge."""
    time = np.linspace(0, bench.STOP, 2201)
    clkb = np.where((time % 4e-9) >= 2e-9, 0.0, VDD)
    clkb[time < 5e-9] = 0.0
    current = np.where(time < release, 18e-3, held)
    current = np.where(time > 8.3e-9, enabled, current)
    waves = {"time": time, "v(clkb)": clkb, "i(vbiasp)": current, "i(vbiasn)": -current / 2,
             "v(qen)": np.zeros(time.shape)}
    if en_high_at is not None:
        waves["v(qen)"] = np.where(time > en_high_at, VDD, 0.0)
    for half in ("pu", "pd"):
        for bit in range(4):
            waves[f"v(q{half}{bit})"] = np.full(time.shape, VDD * ((code >> bit) & 1))
    return waves


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def test_known_reset_figures():
    found = bench.figures(synthetic(), VDD)
    assert found["pad_current_start_ma"] == pytest.approx(18)
    assert found["pad_release_ns"] == pytest.approx(1.5, abs=0.01)
    assert found["pad_leak_held_ua"] == pytest.approx(0.2)
    assert found["pad_current_enabled_ma"] == pytest.approx(12)
    assert found["reset_output_errors"] == 0
    assert found["en_capture_ns"] == pytest.approx(8.0, abs=0.01)


def test_wrong_code_or_en_in_reset_counts():
    assert bench.figures(synthetic(code=8), VDD)["reset_output_errors"] == 8
    assert bench.figures(synthetic(code=6), VDD)["reset_output_errors"] == 2
    assert bench.figures(synthetic(en_high_at=3.5e-9), VDD)["reset_output_errors"] == 1


def test_pads_driving_late_in_reset_show():
    found = bench.figures(synthetic(release=4e-9), VDD)
    assert found["pad_release_ns"] == pytest.approx(4.0, abs=0.01)
    assert found["pad_leak_held_ua"] == pytest.approx(18e3)


def test_missing_capture_edge_fails():
    waves = synthetic()
    waves["v(clkb)"] = np.zeros(waves["time"].shape)
    with pytest.raises(measure.MeasurementError):
        bench.figures(waves, VDD)


def test_missing_probe_fails():
    waves = synthetic()
    del waves["v(qen)"]
    with pytest.raises(KeyError):
        bench.figures(waves, VDD)


# ------------------------------------------------------------------------------
# Transistor runs at the typical corner, both starts of en
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def starts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ctlreg_reset")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {start: pool.submit(bench.run, "typical", folder, start) for start in bench.STARTS}
        return {start: job.result() for start, job in jobs.items()}


def test_forced_start_took_hold(starts):
    assert starts["enabled"]["pad_current_start_ma"] > 5
    assert starts["disabled"]["pad_current_start_ma"] < 0.01


@pytest.mark.parametrize("start", ["enabled", "disabled"])
def test_pads_high_impedance_until_en(start, starts):
    found = starts[start]
    assert found["reset_output_errors"] == 0
    assert found["pad_release_ns"] < bench.CLEARED * 1e9
    assert found["pad_leak_held_ua"] < 5
    assert found["pad_current_enabled_ma"] > 5
    assert found["en_capture_ns"] > bench.ENABLE * 1e9
