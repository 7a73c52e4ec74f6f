# ==============================================================================
# test_workers.py          Worker counts of the benches from their settings
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kazel import bench, model  # noqa: E402

SETTING = "KAZEL_SERIALIZER_WORKERS"


def test_unset_gives_the_default():
    assert bench.workers(SETTING, 4, 4, {}) == 4
    assert bench.workers(SETTING, 4, 4, {SETTING: ""}) == 4


@pytest.mark.parametrize("text, count", [("1", 1), ("2", 2), ("4", 4)])
def test_setting_is_read(text, count):
    assert bench.workers(SETTING, 4, 4, {SETTING: text}) == count


@pytest.mark.parametrize("text", ["0", "5", "-1", "two", "2.5", "1 2"])
def test_garbled_or_out_of_range_is_refused(text):
    with pytest.raises(bench.BenchError):
        bench.workers(SETTING, 4, 4, {SETTING: text})


def test_model_workers_follow_their_setting(monkeypatch):
    monkeypatch.delenv("KAZEL_MODEL_WORKERS", raising=False)
    assert model.workers() == 5
    monkeypatch.setenv("KAZEL_MODEL_WORKERS", "1")
    assert model.workers() == 1
    monkeypatch.setenv("KAZEL_MODEL_WORKERS", "6")
    with pytest.raises(bench.BenchError):
        model.workers()


def test_serializer_bench_refuses_a_garbled_setting(monkeypatch, capsys):
    sys.path.insert(0, str(ROOT / "benches"))
    import serializer
    monkeypatch.setenv(SETTING, "eight")
    with pytest.raises(bench.BenchError):
        serializer.main([])


# ------------------------------------------------------------------------------
# Runs at the corner's own conditions
# ------------------------------------------------------------------------------

CORNERS = {"typical": {"vdd": 1.2, "temp": 25}, "fast": {"vdd": 1.26, "temp": -40}}


def corner_run(tmp_path, corner, vdd, temp, models="mos_tt"):
    header = tmp_path / f"{corner}_{vdd}_{temp}_{models}.sp"
    header.write_text(f".lib /kit/cornerMOSlv.lib {models}\n.temp {temp}\n.param vdd={vdd}\n")
    return bench.Run(header=header, netlist=header, folder=tmp_path, corner=corner, vdd=vdd, temp=temp)


def test_run_at_its_corner_is_at_corner(tmp_path):
    assert bench.at_corner(corner_run(tmp_path, "typical", 1.2, 25.0), CORNERS)
    assert bench.at_corner(corner_run(tmp_path, "fast", 1.26, -40.0, "mos_ff"), CORNERS)


def test_other_temperature_supply_or_mismatch_is_not(tmp_path):
    assert not bench.at_corner(corner_run(tmp_path, "fast", 1.26, 125.0, "mos_ff"), CORNERS)
    assert not bench.at_corner(corner_run(tmp_path, "fast", 1.14, -40.0, "mos_ff"), CORNERS)
    assert not bench.at_corner(corner_run(tmp_path, "typical", 1.2, 25.0, "mos_tt_mismatch"), CORNERS)
    # the other corner's conditions are not this corner's
    assert not bench.at_corner(corner_run(tmp_path, "typical", 1.26, -40.0), CORNERS)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.at_corner(corner_run(tmp_path, "nocorner", 1.2, 25.0), CORNERS)
