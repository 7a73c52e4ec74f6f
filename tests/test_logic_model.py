# ==============================================================================
# test_logic_model.py      Logic model, calibration loop and logic bench parts
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "logic"))
sys.path.insert(0, str(ROOT / "benches"))

import plants  # noqa: E402
from kazel import calibration, lane, logic_model  # noqa: E402
from kazel.logic_model import Logic, ctrl_word  # noqa: E402


def bring_up(plant, temp=25.0, offset=0.0, words=8000, comparator=None):
    logic = Logic()
    comparator = comparator or calibration.Comparator(plant, offset)
    calibration.model_loop(logic, comparator, lambda strobe, en: temp, words,
                           stop=lambda logic: logic.en or logic.state == logic_model.FAULT)
    return logic


# ------------------------------------------------------------------------------
# Pattern and bytes
# ------------------------------------------------------------------------------

def serial_bytes(logic, edges):
    main, post = [], []
    for _ in range(edges):
        logic.clkb_edge()
        main += [(logic.dm >> bit) & 1 for bit in range(8)]
        post += [(logic.dp >> bit) & 1 for bit in range(8)]
    return main, post


def test_prbs7_matches_the_lane_pattern():
    bits, history = [], logic_model.MASK31
    for _ in range(16):
        word, history = logic_model.prbs_advance(history, 0)
        bits += [(word >> bit) & 1 for bit in range(16)]
    assert bits == lane.prbs7(256)
    assert bits[:127] == bits[127:254]
    assert sum(bits[:127]) == 64


def test_prbs31_follows_its_recurrence_and_not_prbs7():
    bits, history = [], logic_model.MASK31
    for _ in range(20):
        word, history = logic_model.prbs_advance(history, 1)
        bits += [(word >> bit) & 1 for bit in range(16)]
    assert bits == logic_model.prbs_reference(31, 320)
    assert bits != logic_model.prbs_reference(7, 320)


def test_bytes_go_out_bit_0_first_and_post_is_one_bit_late():
    logic = Logic()
    main, post = serial_bytes(logic, 200)
    start = next(k for k in range(64) if main[k:k + 64] == lane.prbs7(64))
    assert main[start:start + 1000] == lane.prbs7(1000)
    assert post[1:] == main[:-1]
    assert post[0] == 0


def test_tap_setting_is_a_thermometer_and_clamped():
    assert [logic_model.thermometer(tap) for tap in range(5)] == [0, 1, 3, 7, 15]
    logic = Logic()
    logic.reg_addr, logic.reg_wdata, logic.reg_we = logic_model.CTRL, ctrl_word(tap=7), 1
    logic.word_edge()
    logic.reg_we = 0
    logic.word_edge()
    assert logic.tap == 4 and logic.post == 0b1111


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("target, expected", [(7.2, 7), (7.7, 8), (10.4, 10), (3.6, 4),
                                              (14.3, 14), (0.7, 1)])
def test_pull_up_reports_the_nearest_code(target, expected):
    logic = bring_up(plants.SegmentPlant(target, target))
    assert (logic.en, logic.cal_timeout, logic.pu) == (1, 0, expected)


@pytest.mark.parametrize("target_pd", [3.2, 11.8])
def test_pull_down_steps_the_other_way(target_pd):
    plant = plants.SegmentPlant(7.0, target_pd)
    logic = bring_up(plant)
    relative = plant.target(25.0)[1]
    assert (logic.en, logic.cal_timeout) == (1, 0)
    assert logic.pd == int(relative + 0.5)


@pytest.mark.parametrize("target", [14.7, 0.4, 15.6, -0.6])
def test_end_code_sets_the_flag(target):
    logic = bring_up(plants.SegmentPlant(target, 7.0), words=3000)
    assert logic.cal_timeout == 1 and logic.flag_pu == 1
    assert logic.state == logic_model.FAULT and logic.en == 0
    assert (logic.pu, logic.pd) == (7, 7)


@pytest.mark.parametrize("state, end", [("open", 0), ("short", 15)])
def test_rext_fault_freezes_both_codes(state, end):
    plant = plants.Rext(plants.SegmentPlant(9.2, 9.2), 1.2, state)
    logic = bring_up(plant, words=3000)
    assert (logic.flag_pu, logic.apu, logic.pu, logic.pd, logic.en) == (1, end, 7, 7, 0)


def test_decision_limit_ends_a_long_search():
    logic = Logic()
    logic.reg_addr, logic.reg_wdata, logic.reg_we = logic_model.TIMEOUT, 3, 1
    logic.word_edge()
    logic.reg_we = 0
    comparator = calibration.Comparator(plants.SegmentPlant(12.2, 12.0))
    calibration.model_loop(logic, comparator, lambda strobe, en: 25.0, 3000)
    assert logic.flag_pu == 1 and logic.apu == 9 and logic.state == logic_model.FAULT


def test_pull_up_flag_stays_through_good_pull_down_searches():
    plant = plants.Rext(plants.SegmentPlant(8.2, 8.2), 1.2)
    logic = bring_up(plant)
    assert (logic.en, logic.pu) == (1, 8)
    plant.state = "open"
    comparator = plants.Cleared(plant)
    flags = []
    calibration.model_loop(logic, comparator, lambda strobe, en: 25.0, 6000,
                           on_strobe=lambda strobe, temp, logic: flags.append(logic.cal_timeout))
    assert 1 in flags and all(flags[flags.index(1):])
    assert logic.flag_pu == 1 and logic.flag_pd == 0 and logic.cal_timeout == 1
    assert (logic.pu, logic.pd, logic.en) == (8, 8, 1)


def test_boundary_target_does_not_dither():
    plant = plants.SegmentPlant(7.5, 7.25)
    comparator = plants.Dithering(plant, 1e-3)
    logic = bring_up(plant, comparator=comparator)
    applied = logic.pu
    seen = set()
    calibration.model_loop(logic, comparator, lambda strobe, en: 25.0, 20000,
                           on_strobe=lambda strobe, temp, logic: seen.add(logic.pu))
    assert comparator.halves >= 10
    assert seen == {applied}


def test_agreeing_searches_move_the_code_one_lsb_a_word():
    plant = plants.SegmentPlant(7.2, 7.2)
    logic = bring_up(plant)
    assert logic.pu == 7
    hot = plants.SegmentPlant(7.2, 7.2, temp=-60.0)       # 85 K hotter at 25 C
    codes = []
    comparator = calibration.Comparator(hot)
    for _ in range(12000):
        calibration.model_loop(logic, comparator, lambda strobe, en: 25.0, 1)
        codes.append(logic.pu)
    steps = [b - a for a, b in zip(codes, codes[1:]) if b != a]
    assert logic.pu == int(hot.target(25.0)[0] + 0.5) != 7
    assert all(abs(step) == 1 for step in steps)


# ------------------------------------------------------------------------------
# Comparator, errors and ramp
# ------------------------------------------------------------------------------

class Level:
    def __init__(self, volts):
        self.volts = volts

    def calpad(self, code, half, temp):
        return self.volts

    def calmid(self, code_pu, code_pd, half, temp):
        return self.volts

    def vref(self, temp):
        return 0.6


CODES = {"calsel": 0, "apu": 7, "ahalf": 0, "bpu": 7, "bpd": 7, "bhalf": 0}


def test_comparator_offset_sign():
    assert calibration.Comparator(Level(0.605), 7.5e-3).decide(CODES, 25) == 0
    assert calibration.Comparator(Level(0.605), -7.5e-3).decide(CODES, 25) == 1
    assert calibration.Comparator(Level(0.595), 0.0).decide(CODES, 25) == 0


class Sides:
    def __init__(self, up, down):
        self.sides = (up, down)

    def impedance(self, code_pu, code_pd, temp):
        return self.sides


@pytest.mark.parametrize("up, down", [(55.33, 50.3), (50.3, 55.33), (45.27, 50.3), (50.3, 45.27)])
def test_impedance_error_takes_the_worse_half(up, down):
    assert calibration.impedance_error_pct(Sides(up, down), 7, 7, 25) == pytest.approx(10.0, abs=1e-6)


def test_impedance_error_garbled_plant_fails():
    with pytest.raises((TypeError, ValueError)):
        calibration.impedance_error_pct(Sides("fifty", 50.3), 7, 7, 25)


def test_ramp_schedule_holds_then_ramps():
    temperature = calibration.ramp_schedule(strobes=100, settle=10)
    assert temperature(0, 0) == -40.0
    assert temperature(5, 1) == -40.0
    assert temperature(5 + 10 + 50, 1) == pytest.approx(42.5)
    assert temperature(5 + 10 + 100, 1) == 125.0
    assert temperature(5 + 10 + 400, 1) == 125.0


# ------------------------------------------------------------------------------
# Logic bench results
# ------------------------------------------------------------------------------

RESULTS = """<testsuites><testsuite name="all">
<testcase name="first" classname="logic_cases"/>
<testcase name="second" classname="logic_cases"><failure message="x"/></testcase>
</testsuite></testsuites>"""


def test_results_count_failures_and_missing_cases(tmp_path):
    import logic
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    outcome = logic.results(path, ["first", "second", "third"])
    assert outcome == {"first": "passed", "second": "failed", "third": "no result"}


def test_results_garbled_file_fails(tmp_path):
    import logic
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testcase")
    with pytest.raises(logic.LogicBenchError):
        logic.results(path, ["first"])
    with pytest.raises(logic.LogicBenchError):
        logic.results(tmp_path / "missing.xml", ["first"])


# ------------------------------------------------------------------------------
# Calibration interface
# ------------------------------------------------------------------------------

def fake_calibration(monkeypatch, tmp_path, result):
    from kazel import bench, replica
    plant = plants.SegmentPlant(7.2, 7.0)
    monkeypatch.setattr(replica, "characterise", lambda run, folder, temps, lap=True: plant)
    monkeypatch.setattr(replica, "comparator_offset", lambda run, folder, lap=True: 1e-3)
    monkeypatch.setattr(calibration, "rtl_bring_up", lambda plant, temp, offset, folder: result)
    return bench.Run(header=tmp_path / "header.sp", netlist=tmp_path / "cells.sp", folder=tmp_path,
                     corner="typical", vdd=1.2, temp=25.0)


def test_calibrate_returns_the_applied_codes(monkeypatch, tmp_path):
    run = fake_calibration(monkeypatch, tmp_path, {"pull_up": 7, "pull_down": 6, "en": 1,
                                                   "cal_timeout": 0, "state": 5, "words": 211})
    found = calibration.calibrate(run)
    assert (found.pull_up, found.pull_down, found.offset) == (7, 6, 1e-3)
    assert found.target == pytest.approx((7.2, 6.8))


def test_calibrate_raises_on_a_time_out(monkeypatch, tmp_path):
    run = fake_calibration(monkeypatch, tmp_path, {"pull_up": 7, "pull_down": 7, "en": 0,
                                                   "cal_timeout": 1, "state": 6, "words": 400})
    with pytest.raises(calibration.CalibrationError, match="fault"):
        calibration.calibrate(run)
