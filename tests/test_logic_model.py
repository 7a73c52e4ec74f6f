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


def bring_up(plant, temp=25.0, offset=0.0, words=8000, comparator=None, interval=None):
    logic = Logic()
    comparator = comparator or calibration.Comparator(plant, offset)
    if interval is not None:
        calibration.write_register(logic, comparator, lambda word, en: temp,
                                   logic_model.CAL_INTERVAL, interval)
    calibration.model_loop(logic, comparator, lambda word, en: temp, words,
                           stop=lambda logic: logic.en or logic.state == logic_model.FAULT)
    return logic


def write(logic, address, data):
    logic.reg_addr, logic.reg_wdata, logic.reg_we = address, data, 1
    logic.word_edge()
    logic.reg_we = 0


# ------------------------------------------------------------------------------
# Pattern and bytes
# ------------------------------------------------------------------------------

def serial_bytes(logic, edges, writes=()):
    """Main and post bits from clkb edges; writes maps an edge to a CTRL value."""
    writes = dict(writes)
    main, post, settings = [], [], []
    for edge in range(edges):
        if edge in writes:
            logic.reg_addr, logic.reg_wdata, logic.reg_we = logic_model.CTRL, writes[edge], 1
        logic.clkb_edge()
        if logic.clkw:
            logic.reg_we = 0
        main += [(logic.dm >> bit) & 1 for bit in range(8)]
        post += [(logic.dp >> bit) & 1 for bit in range(8)]
        settings.append(logic.post)
    return main, post, settings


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
    main, post, _ = serial_bytes(logic, 200, writes={0: ctrl_word(tap=1)})
    start = next(k for k in range(64) if main[k:k + 64] == lane.prbs7(64))
    assert main[start:start + 1000] == lane.prbs7(1000)
    assert post[1:] == main[:-1]


def test_post_byte_idles_at_tap_0_and_resumes_exact():
    logic = Logic()
    main, post, settings = serial_bytes(logic, 160, writes={40: ctrl_word(tap=2),
                                                            100: ctrl_word(tap=0)})
    on = [edge for edge, setting in enumerate(settings) if setting]
    assert on and sum(main) > 100
    first, last = on[0], on[-1]

    # exact from two bytes before ctlreg takes the first non-zero post, which
    # is the edge after it changed, to the byte at which ctlreg takes zero
    exact = range(8 * (first - 1), 8 * (last + 2))
    assert all(post[bit] == main[bit - 1] for bit in exact)
    assert not any(post[:8 * (first - 1)]) and not any(post[8 * (last + 2):])
    assert post[8 * (first - 1) - 8:8 * (first - 1)] != main[8 * (first - 1) - 9:8 * (first - 1) - 1]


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
    calibration.model_loop(logic, comparator, lambda word, en: 25.0, 3000)
    assert logic.flag_pu == 1 and logic.apu == 9 and logic.state == logic_model.FAULT


def test_pull_up_flag_stays_through_good_pull_down_searches():
    plant = plants.Rext(plants.SegmentPlant(8.2, 8.2), 1.2)
    logic = bring_up(plant)
    assert (logic.en, logic.pu) == (1, 8)
    plant.state = "open"
    comparator = plants.Cleared(plant)
    flags = []
    calibration.model_loop(logic, comparator, lambda word, en: 25.0, 6000,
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
    calibration.model_loop(logic, comparator, lambda word, en: 25.0, 20000,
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
        calibration.model_loop(logic, comparator, lambda word, en: 25.0, 1)
        codes.append(logic.pu)
    steps = [b - a for a, b in zip(codes, codes[1:]) if b != a]
    assert logic.pu == int(hot.target(25.0)[0] + 0.5) != 7
    assert all(abs(step) == 1 for step in steps)


# ------------------------------------------------------------------------------
# Replica enable and search interval
# ------------------------------------------------------------------------------

WATCHED = ("rep_en", "cmp_clk", "busy", "done", "state", "flag_pu", "flag_pd", "interval")


def run_words(logic, comparator, words, writes=()):
    """Watched registers after each word; writes maps a word to a register write
    (address, data) taken at its edge."""
    writes = dict(writes)
    rows = []

    def record(word, temp, logic):
        rows.append({name: getattr(logic, name) for name in WATCHED})

    for word in range(words):
        if word in writes:
            logic.reg_addr, logic.reg_wdata = writes[word]
            logic.reg_we = 1
        calibration.model_loop(logic, comparator, lambda word, en: 25.0, 1, on_word=record)
        logic.reg_we = 0
    return rows


def rises(rows, name):
    return [k for k in range(1, len(rows)) if rows[k][name] and not rows[k - 1][name]]


def falls(rows, name):
    return [k for k in range(1, len(rows)) if rows[k - 1][name] and not rows[k][name]]


def operation(rows):
    """Search starts, enable rises and enable falls in the run state, and the first run word."""
    entry = next(k for k, row in enumerate(rows) if row["state"] == logic_model.RUN)
    return ([k for k in rises(rows, "busy") if k > entry], [k for k in rises(rows, "rep_en") if k > entry],
            [k for k in falls(rows, "rep_en") if k > entry], [k for k in rises(rows, "done") if k > entry],
            entry)


def typical_rows(words, writes=()):
    plant = plants.SegmentPlant(7.2, 7.0)
    return run_words(Logic(), calibration.Comparator(plant), words, writes)


def test_default_interval_and_enable_timing():
    rows = typical_rows(6000)
    starts, up, down, done, entry = operation(rows)
    assert rows[0]["interval"] == logic_model.INTERVAL == 1024
    assert all(row["rep_en"] for row in rows[:entry]) and not rows[entry]["rep_en"]
    assert len(starts) == 5
    assert [b - a for a, b in zip(starts, starts[1:])] == [1024] * 4
    assert entry + 1024 <= starts[0] < entry + 1024 + logic_model.STROBE
    assert up == [start - 16 for start in starts]
    assert down == [end + 1 for end in done]
    assert len(done) == len(starts)
    for word in range(entry, len(rows)):
        biased = any(rise <= word < fall for rise, fall in zip(up, down))
        assert rows[word]["rep_en"] == biased
        assert not rows[word]["cmp_clk"] or rows[word]["rep_en"]
    strobes = [k for k in rises(rows, "cmp_clk") if k > entry]
    assert strobes and all(any(rise < k < fall for rise, fall in zip(up, down)) for k in strobes)


@pytest.mark.parametrize("interval, spacing", [(2000, 2000), (1001, 1008), (1008, 1008)])
def test_written_interval_sets_the_spacing(interval, spacing):
    rows = typical_rows(9000, writes={3: (logic_model.CAL_INTERVAL, interval)})
    starts, up, _, _, _ = operation(rows)
    assert rows[-1]["interval"] == interval
    assert len(starts) >= 3
    assert {b - a for a, b in zip(starts, starts[1:])} == {spacing}
    assert up == [start - 16 for start in starts]


def test_short_interval_leaves_the_enable_low_for_a_tick():
    rows = typical_rows(3000, writes={3: (logic_model.CAL_INTERVAL, 64)})
    starts, up, down, done, _ = operation(rows)
    assert len(starts) >= 10
    assert [start - end for end, start in zip(done, starts[1:])] == [24] * (len(starts) - 1)
    assert up == [start - 16 for start in starts]
    assert [rise - fall for fall, rise in zip(down, up[1:])] == [7] * (len(starts) - 1)
    assert all(row["flag_pu"] == row["flag_pd"] == 0 for row in rows)


@pytest.mark.parametrize("setting", [ctrl_word(background=0), ctrl_word(cal_enable=0)])
def test_enable_stays_low_in_run_without_background_calibration(setting):
    rows = typical_rows(4000, writes={3: (logic_model.CTRL, setting)})
    starts, up, _, _, entry = operation(rows)
    assert entry > 100 and all(row["rep_en"] for row in rows[:entry])
    assert starts == [] and up == []
    assert not any(row["rep_en"] or row["cmp_clk"] for row in rows[entry:])


def test_switching_background_off_ends_no_search_early():
    rows = typical_rows(3000)
    starts, up, down, done, _ = operation(rows)

    # off during a search: the search runs to its done with the replicas biased
    during = starts[0] + 40
    rows = typical_rows(4400, writes={during: (logic_model.CTRL, ctrl_word(background=0))})
    started, rose, fell, ended, _ = operation(rows)
    assert (started, rose, fell, ended) == ([starts[0]], [up[0]], [down[0]], [done[0]])
    assert all(row["flag_pu"] == row["flag_pd"] == 0 for row in rows)

    # off during the lead: the start is dropped, and the next one has a whole lead
    lead = up[0] + 5
    rows = typical_rows(4400, writes={lead: (logic_model.CTRL, ctrl_word(background=0)),
                                      lead + 40: (logic_model.CTRL, ctrl_word())})
    started, rose, fell, _, _ = operation(rows)
    assert rose[0] == up[0] and fell[0] == lead + 1
    assert started and started[0] not in starts and started[0] > lead + 40
    assert rose[1:] == [start - 16 for start in started]


def read(logic, address):
    """Register read: the address before a word edge, the data after it."""
    logic.reg_addr = address
    logic.word_edge()
    return logic.reg_rdata


def test_interval_register_reads_back():
    logic = Logic()
    reads = {address: read(logic, address) for address in range(8)}
    assert (reads[logic_model.TIMEOUT], reads[logic_model.CAL_INTERVAL]) == (64, 1024)
    assert reads[5] == reads[6] == reads[7] == 0
    write(logic, logic_model.CAL_INTERVAL, 0xBEEF)
    write(logic, 6, 0x1234)
    assert read(logic, logic_model.CAL_INTERVAL) == 0xBEEF
    assert read(logic, logic_model.TIMEOUT) == 64


def test_read_data_follows_the_address_one_word_later():
    logic = Logic()
    assert logic.reg_rdata == 0
    logic.reg_addr = logic_model.TIMEOUT
    assert logic.reg_rdata == 0
    logic.word_edge()
    assert logic.reg_rdata == 64
    logic.reg_addr = logic_model.CAL_INTERVAL
    assert logic.reg_rdata == 64
    logic.word_edge()
    assert logic.reg_rdata == 1024
    assert logic.outputs()["reg_rdata"] == 1024


def test_read_data_hold_the_registers_from_before_the_edge():
    logic = Logic()
    logic.reg_addr, logic.reg_wdata, logic.reg_we = logic_model.CAL_INTERVAL, 0xBEEF, 1
    logic.word_edge()
    logic.reg_we = 0
    assert (logic.interval, logic.reg_rdata) == (0xBEEF, 1024)
    logic.word_edge()
    assert logic.reg_rdata == 0xBEEF

    # the first edge moves the sequencer out of idle
    logic = Logic()
    assert read(logic, logic_model.STATUS) & 7 == logic_model.IDLE
    assert logic.state == logic_model.PU_SEARCH
    assert read(logic, logic_model.STATUS) & 7 == logic_model.PU_SEARCH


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


CODES = {"rep_en": 1, "calsel": 0, "apu": 7, "ahalf": 0, "bpu": 7, "bpd": 7, "bhalf": 0}


def test_comparator_offset_sign():
    assert calibration.Comparator(Level(0.605), 7.5e-3).decide(CODES, 25) == 0
    assert calibration.Comparator(Level(0.605), -7.5e-3).decide(CODES, 25) == 1
    assert calibration.Comparator(Level(0.595), 0.0).decide(CODES, 25) == 0


@pytest.mark.parametrize("offset, decision", [(0.0, 0), (1e-3, 0), (-1e-3, 1)])
def test_comparator_without_bias_follows_its_offset(offset, decision):
    for calsel, volts in ((0, 0.7), (0, 0.5), (1, 0.7), (1, 0.5)):
        codes = dict(CODES, rep_en=0, calsel=calsel)
        assert calibration.Comparator(Level(volts), offset).decide(codes, 25) == decision
    assert calibration.Comparator(Level(0.7), 0.0).decide(dict(CODES, rep_en=1), 25) == 1


def test_comparator_without_the_enable_fails():
    codes = {name: value for name, value in CODES.items() if name != "rep_en"}
    with pytest.raises(KeyError):
        calibration.Comparator(Level(0.6)).decide(codes, 25)


class Unbiased(calibration.Comparator):
    """Comparator that always sees the replicas off."""

    def decide(self, codes, temp):
        return super().decide(dict(codes, rep_en=0), temp)


def test_search_on_unbiased_replicas_times_out():
    plant = plants.SegmentPlant(7.2, 7.0)
    logic = bring_up(plant, comparator=Unbiased(plant), words=4000)
    assert logic.flag_pu == 1 and logic.apu == 15 and logic.state == logic_model.FAULT
    assert (logic.pu, logic.pd, logic.en) == (7, 7, 0)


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
    temperature = calibration.ramp_schedule(words=100, settle=10)
    assert temperature(0, 0) == -40.0
    assert temperature(5, 1) == -40.0
    assert temperature(5 + 10 + 50, 1) == pytest.approx(42.5)
    assert temperature(5 + 10 + 100, 1) == 125.0
    assert temperature(5 + 10 + 400, 1) == 125.0


class Ramped:
    corner = "typical"


def test_ramp_tracks_at_the_written_interval(capsys):
    found = calibration.Calibration(7, 7, plants.SegmentPlant(7.2, 7.0), 0.0, 25.0, (7.2, 7.0), 200)
    assert 2.0 < calibration.ramp(Ramped(), found) < 3.2
    printed = capsys.readouterr().out
    assert "CAL_INTERVAL 64 words" in printed and "final codes 10 / 10" in printed


def test_ramp_with_an_open_rext_fails():
    plant = plants.Rext(plants.SegmentPlant(7.2, 7.0), 1.2, "open")
    found = calibration.Calibration(7, 7, plant, 0.0, 25.0, (7.2, 7.0), 200)
    with pytest.raises(calibration.CalibrationError, match="cal_timeout 1"):
        calibration.ramp(Ramped(), found)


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
