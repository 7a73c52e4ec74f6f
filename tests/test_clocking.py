# ==============================================================================
# test_clocking.py         Byte-clock divider reset and phase skew
# ==============================================================================

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kazel import spice  # noqa: E402

specification = importlib.util.spec_from_file_location("clkbuf_reset", ROOT / "benches" / "clkbuf_reset.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return bench.run("typical", tmp_path_factory.mktemp("clkbuf_reset"))


# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------

def test_both_starts_give_one_phase(figures):
    first_a = figures["clkb_first_rise_a_ns"]
    first_b = figures["clkb_first_rise_b_ns"]
    assert abs(first_a - first_b) * 1e3 < 5
    assert figures["clkb_phase_diff_ps"] < 5


def test_starts_really_differ_without_reset(figures):
    # The free-running pair proves that the two initial states took hold.
    assert figures["clkb_free_phase_diff_ps"] == pytest.approx(2000, abs=50)


def test_clkb_low_in_reset(figures):
    assert figures["clkb_reset_max_v"] < 0.1


def test_first_ph0_edge_after_release_raises_clkb(figures):
    assert 0 < figures["ph0_to_clkb_ps"] < 500


def test_divides_by_two(figures):
    assert figures["clkb_period_ns"] == pytest.approx(4.0, abs=0.01)
    assert figures["clkb_duty"] == pytest.approx(0.5, abs=0.03)


# ------------------------------------------------------------------------------
# Phases
# ------------------------------------------------------------------------------

def test_phase_skew(figures):
    assert figures["phase_skew_max_ps"] < 10
    assert 0 < figures["ck0_to_ph0_rise_ps"] < 300


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SimulationError):
        bench.run("typical", tmp_path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(KeyError):
        bench.run("nominal", tmp_path)
