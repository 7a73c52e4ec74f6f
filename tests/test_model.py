# ==============================================================================
# test_model.py            Lane model: edges, superposition, channel, estimate
# ==============================================================================

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kazel import characterise, measure, model  # noqa: E402

CASES = ROOT / "tests" / "cases"
UI = model.UI
SAMPLE = model.SAMPLE
START = model.record_grid()[0]


def ramp_shape(start_ui, rise_ui):
    """0 to 1 ramp on the record grid, starting start_ui after the bit boundary."""
    grid = model.record_grid() / UI
    return np.clip((grid - start_ui) / rise_ui, 0, 1)


def flat_transfer(gain=1.0, delay=0.0, stop=20e9, step=50e6):
    frequencies = np.arange(0, stop + step / 2, step)
    return frequencies, gain * np.exp(-2j * math.pi * frequencies * delay)


# ------------------------------------------------------------------------------
# Superposition
# ------------------------------------------------------------------------------

def test_edge_pair_superposes_to_known_bit():
    rise = 0.8 * ramp_shape(0.2, 0.2)
    fall = -0.8 * ramp_shape(0.4, 0.2)
    lane = model.Lane(tap=0, low=-0.4, start=START, rise=rise, fall=fall)
    time, wave = lane.waveform([0, 1, 1, 0, 0], UI)

    # high from 0.4 UI after bit 1 to 0.6 UI after bit 3, low elsewhere
    assert np.interp(0.5 * UI, time, wave) == pytest.approx(-0.4)
    assert np.interp(2.0 * UI, time, wave) == pytest.approx(0.4)
    assert np.interp(3.3 * UI, time, wave) == pytest.approx(0.4)
    assert np.interp(3.5 * UI, time, wave) == pytest.approx(0.0, abs=1e-9)
    assert np.interp(4.5 * UI, time, wave) == pytest.approx(-0.4)


def test_swapped_edges_change_the_wave():
    rise = 0.8 * ramp_shape(0.2, 0.2)
    fall = -0.8 * ramp_shape(0.4, 0.2)
    bits = [0, 1, 0, 1, 1, 0]
    _, right = model.Lane(0, -0.4, START, rise, fall).waveform(bits, UI)
    _, swapped = model.Lane(0, -0.4, START, -fall, -rise).waveform(bits, UI)
    assert np.max(np.abs(right - swapped)) > 0.3


def test_waveform_refuses_another_bit_time():
    lane = model.Lane(0, -0.4, START, ramp_shape(0.2, 0.2), -ramp_shape(0.2, 0.2))
    with pytest.raises(model.ModelError):
        lane.waveform([0, 1, 0], 0.4e-9)


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

def test_channel_with_known_delay_and_loss():
    frequencies, transfer = flat_transfer(gain=0.5, delay=300e-12)
    shape = ramp_shape(0.2, 0.1)
    response = model.far_step(shape, frequencies, transfer)
    time = model.record_grid()[0] + np.arange(response.size) * SAMPLE
    assert response[-1] == pytest.approx(0.5, abs=0.01)
    middle = measure.crossings(time, response, 0.25)[0]
    assert middle == pytest.approx(0.25 * UI + 300e-12, abs=3e-12)


def test_conversion_divides_out_the_characterisation_load():
    frequencies = np.arange(0, 1e9 + 1, 50e6)
    loaded = 0.5 / (1 + 1j * frequencies / 5e9)
    far = 0.25 / (1 + 1j * frequencies / 5e9)
    assert np.allclose(model.conversion(frequencies, loaded, far), 0.5)
    with pytest.raises(model.ModelError):
        model.conversion(frequencies + 1e6, loaded, far)


def test_transfer_table_missing_or_garbled(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_transfer(tmp_path / "none.txt")
    with pytest.raises(model.ModelError):
        model.read_transfer(CASES / "model_transfer_garbled.txt")


# ------------------------------------------------------------------------------
# Edge table and the lane at a code pair
# ------------------------------------------------------------------------------

def ramp_edge(before, after, start_ui=0.3, rise_ui=0.2):
    return model.Edge(before, after, (after - before) * ramp_shape(start_ui, rise_ui))


def synthetic_table(taps=(0,)):
    """Pads of 0.3 to 0.9 V on side p and 0.32 to 0.88 V on side n, every code alike."""
    table = model.EdgeTable(corner="typical", vdd=1.2)
    for tap in taps:
        for code in model.CODES:
            table.edges[(tap, code, "p", "rise")] = ramp_edge(0.3, 0.9)
            table.edges[(tap, code, "p", "fall")] = ramp_edge(0.9, 0.3)
            table.edges[(tap, code, "n", "rise")] = ramp_edge(0.32, 0.88)
            table.edges[(tap, code, "n", "fall")] = ramp_edge(0.88, 0.32)
    return table


def test_lane_levels_follow_both_sides():
    frequencies, transfer = flat_transfer(gain=0.5)
    lane = model.lane_model(synthetic_table(), 7, 7, 0, frequencies, transfer)
    time, wave = lane.waveform([0, 0, 1, 1, 1, 1, 0, 0, 0, 0], UI)
    high = 0.5 * (0.9 - 0.32)
    low = 0.5 * (0.3 - 0.88)
    assert np.interp(4.8 * UI, time, wave) == pytest.approx(high, abs=2e-3)
    assert np.interp(9.8 * UI, time, wave) == pytest.approx(low, abs=2e-3)


def test_lane_wrong_side_sign_closes_the_eye():
    frequencies, transfer = flat_transfer(gain=0.5)
    table = synthetic_table()
    for kind, levels in (("rise", (0.88, 0.32)), ("fall", (0.32, 0.88))):
        table.edges[(0, 7, "n", kind)] = ramp_edge(*levels)
    lane = model.lane_model(table, 7, 7, 0, frequencies, transfer)
    time, wave = lane.waveform([0, 0, 1, 1, 1, 1, 0, 0, 0, 0], UI)
    assert np.interp(4.8 * UI, time, wave) == pytest.approx(0.5 * (0.9 - 0.88), abs=2e-3)
    assert np.interp(9.8 * UI, time, wave) == pytest.approx(0.5 * (0.3 - 0.32), abs=2e-3)


def pulse_edge(before, peak, start_ui=0.3, width_ui=1.0):
    """A pad that moves by peak and returns one width later, as a post tap as
    strong as the main one leaves it."""
    grid = model.record_grid() / UI
    shape = (np.clip((grid - start_ui) / 0.1, 0, 1) - np.clip((grid - start_ui - width_ui) / 0.1, 0, 1))
    return model.Edge(before, before, peak * shape, START)


def test_lane_of_pulse_records_returns_to_its_level():
    frequencies, transfer = flat_transfer(gain=0.5)
    table = synthetic_table()
    table.edges[(0, 7, "p", "rise")] = pulse_edge(0.6, 0.05)
    table.edges[(0, 7, "p", "fall")] = pulse_edge(0.6, -0.05)
    table.edges[(0, 7, "n", "rise")] = pulse_edge(0.6, 0.04)
    table.edges[(0, 7, "n", "fall")] = pulse_edge(0.6, -0.04)
    lane = model.lane_model(table, 7, 7, 0, frequencies, transfer)
    time, wave = lane.waveform([0, 0, 1, 1, 1, 1, 0, 0, 0, 0], UI)

    # a rise lifts the far end by 0.5 * (0.05 + 0.04) for one bit, then the
    # far end returns to 0; a fall drops it by as much
    assert np.interp(2.8 * UI, time, wave) == pytest.approx(0.045, abs=1e-3)
    assert np.interp(4.8 * UI, time, wave) == pytest.approx(0.0, abs=1e-3)
    assert np.interp(6.8 * UI, time, wave) == pytest.approx(-0.045, abs=1e-3)
    assert np.interp(9.8 * UI, time, wave) == pytest.approx(0.0, abs=1e-3)


def test_edge_table_round_trip(tmp_path):
    path = tmp_path / "edges.json"
    synthetic_table().save(path)
    again = model.EdgeTable.load(path, taps=(0,))
    assert again.edge(0, 3, "n", "fall").after == pytest.approx(0.32)
    assert again.edge(0, 3, "n", "fall").response[-1] == pytest.approx(-0.56)


def test_edge_table_refuses_a_response_off_its_levels(tmp_path):
    path = tmp_path / "edges.json"
    synthetic_table().save(path)
    data = json.loads(path.read_text())
    data["edges"][0]["after"] += 0.1
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="not 0 to its step"):
        model.EdgeTable.load(path, taps=(0,))


def test_edge_table_missing_or_garbled(tmp_path):
    with pytest.raises(model.ModelError):
        model.EdgeTable.load(tmp_path / "none.json", taps=(0,))
    with pytest.raises(model.ModelError):
        model.EdgeTable.load(CASES / "model_edges_garbled.json", taps=(0,))
    path = tmp_path / "short.json"
    synthetic_table().save(path)
    data = json.loads(path.read_text())
    data["edges"] = data["edges"][:-1]
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.EdgeTable.load(path, taps=(0,))


# ------------------------------------------------------------------------------
# Edges from a run
# ------------------------------------------------------------------------------

def test_bit_origins_take_out_the_common_lag():
    boundaries = characterise.FIRST_PHASE + np.array([9, 17, 25]) * UI
    found = model.bit_origins(boundaries + np.array([0.31, 0.29, 0.33]) * UI)
    assert np.allclose(found, boundaries)
    with pytest.raises(model.ModelError):
        model.bit_origins(boundaries + np.array([0.1, 0.5, 0.3]) * UI)


def test_cut_keeps_levels_and_refuses_a_flat_record():
    time = np.arange(0, 10e-9, 1e-12)
    origin = 4e-9
    wave = 0.3 + 0.6 * np.clip((time - origin - 0.3 * UI) / (0.1 * UI), 0, 1)
    edge = model.cut(time, wave, origin, "rise", "test")
    assert (edge.before, edge.after) == (pytest.approx(0.3), pytest.approx(0.9))
    assert edge.response[-1] == pytest.approx(0.6)
    small = model.cut(time, 0.3 + 0.02 * (wave - 0.3), origin, "rise", "test")
    assert small.step == pytest.approx(0.012)
    with pytest.raises(model.ModelError, match="moves only"):
        model.cut(time, 0.3 + 0.01 * (wave - 0.3), origin, "rise", "test")
    late = 0.3 + 0.6 * np.clip((time - origin - 3.1 * UI) / (0.1 * UI), 0, 1)
    with pytest.raises(model.ModelError):
        model.cut(time, late, origin, "rise", "test")


def test_cut_holds_a_stepping_record_to_its_step_not_its_excursion():
    # a de-emphasised edge: 0.6 V of transition settling to a 0.2 V step
    time = np.arange(0, 10e-9, 1e-12)
    origin = 4e-9
    up = np.clip((time - origin - 0.3 * UI) / (0.1 * UI), 0, 1)
    down = np.clip((time - origin - 1.3 * UI) / (0.1 * UI), 0, 1)
    wave = 0.3 + 0.6 * up - 0.4 * down
    assert model.cut(time, wave, origin, "rise", "test").step == pytest.approx(0.2)
    # still moving by 4 mV, 2 % of the step and under 1 % of the excursion, at the end
    drift = 0.004 * np.clip((time - origin - 1.85 * UI) / (0.15 * UI), 0, 1)
    with pytest.raises(model.ModelError, match="not steady"):
        model.cut(time, wave + drift, origin, "rise", "test")


def test_cut_keeps_a_pad_that_moves_and_returns():
    time = np.arange(0, 10e-9, 1e-12)
    origin = 4e-9
    up = np.clip((time - origin - 0.3 * UI) / (0.1 * UI), 0, 1)
    down = np.clip((time - origin - 1.3 * UI) / (0.1 * UI), 0, 1)
    edge = model.cut(time, 0.6 + 0.05 * (up - down), origin, "rise", "test")
    assert edge.step == pytest.approx(0.0, abs=1e-9)
    assert np.max(edge.response) == pytest.approx(0.05)
    held = model.cut(time, 0.6 + 0.05 * up, origin, "rise", "test")
    assert held.step == pytest.approx(0.05)


def test_source_impedance_from_levels():
    table = model.EdgeTable(corner="typical", vdd=1.2)
    table.edges[(0, 7, "p", "rise")] = ramp_edge(0.3, 0.9)
    table.edges[(0, 8, "p", "fall")] = ramp_edge(0.9, 0.25)
    up, down = model.source_impedance(table, 7, 8, 1.2)
    assert up == pytest.approx(50.0)
    assert down == pytest.approx(50 * 0.25 / 0.35)


# ------------------------------------------------------------------------------
# Equivalence
# ------------------------------------------------------------------------------

def equivalence_waves(offset):
    """One whole byte, then a rise that the run cuts short."""
    time = np.arange(0, 16e-9, 2e-12)
    boundaries = characterise.FIRST_PHASE + np.array([21, 24, 29]) * UI
    data = np.where((time > boundaries[0] + 0.3 * UI) & (time < boundaries[1] + 0.3 * UI), 1.2, 0)
    data = np.where(time > boundaries[2] + 0.3 * UI, 1.2, data)
    pad = 0.3 + 0.6 * data / 1.2
    return {"time": time, "v(m)": data, "v(txp)": pad + offset, "v(txn)": 1.2 - pad}


def test_equivalence_of_known_offset():
    full = equivalence_waves(0.0)
    assert model.equivalence(full, equivalence_waves(0.0), 1.2) == pytest.approx(0.0)
    assert model.equivalence(full, equivalence_waves(0.012), 1.2) == pytest.approx(2.0, rel=0.01)
    assert model.equivalence(equivalence_waves(0.012), full, 1.2) == pytest.approx(2.0, rel=0.05)


# ------------------------------------------------------------------------------
# Error-rate estimate
# ------------------------------------------------------------------------------

def steady_wave(bits, amplitude):
    time = np.arange(0, (len(bits) + 1) * UI, UI / 16)
    wave = np.array([amplitude[bit] for bit in bits] + [amplitude[bits[-1]]])
    return time, np.repeat(wave, 16)[:time.size]


def test_error_rate_of_known_level():
    bits = model.prbs7(127)
    time, wave = steady_wave(bits, {0: -0.05, 1: 0.05})
    log10, patterns, count = model.error_rate(time, wave, bits, 0.0, UI, UI / 2, (0, 127 * UI),
                                              jitter=0.0, noise=0.01)
    assert log10 == pytest.approx(math.log10(0.5 * math.erfc(5 / math.sqrt(2))), abs=0.01)
    assert patterns == 16 and count == 124


def test_error_rate_takes_the_weaker_level_in_both_orders():
    bits = model.prbs7(127)
    for weak in (0, 1):
        levels = {weak: 0.03 * (1 if weak else -1), 1 - weak: 0.06 * (-1 if weak else 1)}
        time, wave = steady_wave(bits, levels)
        log10, _, _ = model.error_rate(time, wave, bits, 0.0, UI, UI / 2, (0, 127 * UI),
                                       jitter=0.0, noise=0.01)
        share = sum(bits[3:]) / 124 if weak else 1 - sum(bits[3:]) / 124
        expected = math.log10(share * 0.5 * math.erfc(3 / math.sqrt(2)))
        assert log10 == pytest.approx(expected, abs=0.05)


def test_error_rate_tail_has_no_underflow():
    assert model.log_q(30 - 1e-9) == pytest.approx(model.log_q(30 + 1e-9), abs=1e-3)
    assert math.isfinite(model.log_q(200))


# ------------------------------------------------------------------------------
# Stepped run
# ------------------------------------------------------------------------------

def stepped_waves(settle=0.7e-9):
    """Three bytes of the characterisation pattern, one code each, pads that follow the code."""
    vdd = 1.2
    time = np.arange(0, 16e-9, 1e-12)
    grid = (time - characterise.FIRST_PHASE) / UI
    index = np.floor(grid - 1.2).astype(int)
    data = np.array([characterise.bit(b) for b in index])
    captures = characterise.FIRST_CAPTURE + np.arange(3) * characterise.BYTE_PERIOD
    changes = captures + settle
    code = np.searchsorted(changes, time) - 1
    code = np.clip(code, 0, 2)
    high, low = 0.85 + 0.01 * code, 0.35 - 0.01 * code
    pad = np.where(data == 1, high, low)
    waves = {"time": time, "v(m)": data * vdd, "v(txp)": pad, "v(txn)": 1.2 - pad}
    for half in ("pu", "pd"):
        for bit in range(4):
            waves[f"v(q{half}{bit})"] = ((code >> bit) & 1) * vdd
    return waves


def test_stepped_run_gives_each_code_its_levels():
    table = model.edges_of_run(stepped_waves(), 1.2, 0, codes=range(3))
    for code in range(3):
        assert table[(0, code, "p", "rise")].after == pytest.approx(0.85 + 0.01 * code)
        assert table[(0, code, "p", "fall")].after == pytest.approx(0.35 - 0.01 * code)
        assert table[(0, code, "n", "fall")].after == pytest.approx(1.2 - 0.85 - 0.01 * code)


def test_stepped_run_with_code_change_inside_an_edge_fails():
    with pytest.raises(model.ModelError, match="no clean byte"):
        model.edges_of_run(stepped_waves(settle=1.9e-9), 1.2, 0, codes=range(3))


def fixed_waves(pull_up, pull_down):
    """Pads at fixed codes after the first byte, from code 7 under reset."""
    waves = stepped_waves()
    time = waves["time"]
    held = time > characterise.FIRST_CAPTURE + 0.7e-9
    codes = {"pu": np.where(held, pull_up, 7), "pd": np.where(held, pull_down, 7)}
    data = waves["v(m)"] > 0.6
    pad = np.where(data, 0.85 + 0.01 * codes["pu"], 0.35 - 0.01 * codes["pd"])
    waves.update({"v(txp)": pad, "v(txn)": 1.2 - pad})
    for half in ("pu", "pd"):
        for bit in range(4):
            waves[f"v(q{half}{bit})"] = ((codes[half] >> bit) & 1) * 1.2
    return waves


@pytest.mark.parametrize("pull_up, pull_down", [(9, 4), (4, 9)])
def test_fixed_run_files_rises_under_pull_up_and_falls_under_pull_down(pull_up, pull_down):
    table = model.edges_of_run(fixed_waves(pull_up, pull_down), 1.2, 2, pair=(pull_up, pull_down))
    assert table[(2, pull_up, "p", "rise")].after == pytest.approx(0.85 + 0.01 * pull_up)
    assert table[(2, pull_down, "p", "fall")].after == pytest.approx(0.35 - 0.01 * pull_down)
    assert table[(2, pull_up, "n", "rise")].after == pytest.approx(1.2 - 0.35 + 0.01 * pull_down)
    assert (2, pull_down, "p", "rise") not in table


def test_records_sit_at_the_delays_given():
    waves = fixed_waves(9, 4)
    own = model.edges_of_run(waves, 1.2, 2, pair=(9, 4))
    delays = model.pad_delays(waves, 1.2)
    assert model.edges_of_run(waves, 1.2, 2, pair=(9, 4), delays=delays)[(2, 9, "p", "rise")].start == \
        pytest.approx(own[(2, 9, "p", "rise")].start)
    later = model.edges_of_run(waves, 1.2, 2, pair=(9, 4), delays=(delays[0] + 0.2 * UI, delays[1]))
    assert later[(2, 9, "p", "rise")].start == pytest.approx(own[(2, 9, "p", "rise")].start + 0.2 * UI)
    assert later[(2, 4, "p", "fall")].start == pytest.approx(own[(2, 4, "p", "fall")].start)


def test_records_of_pads_that_never_cross_need_the_delays_given():
    waves = fixed_waves(9, 4)
    high = waves["v(txp)"] > 0.6
    waves["v(txp)"] = 0.6 + 0.04 * high
    waves["v(txn)"] = 0.58 - 0.04 * high
    with pytest.raises(model.ModelError, match="never cross"):
        model.edges_of_run(waves, 1.2, 2, pair=(9, 4))
    table = model.edges_of_run(waves, 1.2, 2, pair=(9, 4), delays=model.pad_delays(fixed_waves(9, 4), 1.2))
    assert table[(2, 9, "p", "rise")].step == pytest.approx(0.04)


def test_fixed_run_without_its_codes_fails():
    with pytest.raises(model.ModelError, match="no clean byte"):
        model.edges_of_run(fixed_waves(9, 4), 1.2, 2, pair=(4, 9))
