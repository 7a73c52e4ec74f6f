# ==============================================================================
# test_model.py            Lane model: edges, superposition, channel, estimate
# ==============================================================================

import json
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kazel import characterise, edges, measure, model, supply  # noqa: E402
from kazel.rate import RATE_2G0  # noqa: E402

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


def test_each_bit_takes_the_edge_of_its_slot():
    # slot s rises 10 s ps later than slot 0; bit k goes out in slot k mod 4
    rises = tuple(0.8 * ramp_shape(0.2 + slot * 0.02, 0.2) for slot in model.SLOTS)
    falls = tuple(-0.8 * ramp_shape(0.2, 0.2) for _ in model.SLOTS)
    lane = model.Lane(0, -0.4, START, rises[0], falls[0], rises, falls)
    bits = [0, 1, 0, 0, 0, 0, 1, 0, 0, 0, 0, 1, 0, 0, 0, 0, 1, 0]
    time, wave = lane.waveform(bits, UI)
    up = measure.crossings(time, wave, 0.0, rising=True)
    late = np.array([1, 6, 11, 16]) % 4 * 10e-12
    assert up - np.array([1, 6, 11, 16]) * UI == pytest.approx(0.3 * UI + late, abs=0.1e-12)


def test_lane_refuses_slot_responses_of_another_length():
    rise = 0.8 * ramp_shape(0.2, 0.2)
    lane = model.Lane(0, -0.4, START, rise, -rise, (rise,) * 3 + (rise[:-1],), (-rise,) * 4)
    with pytest.raises(model.ModelError):
        lane.waveform([0, 1, 0], UI)


def test_placed_keeps_a_fractional_delay():
    # a ramp through 0 V, placed 2.5 ps later than its twin
    shape = ramp_shape(0.2, 0.1) - 0.5
    start, (early, late) = model.placed([(START, shape), (START + 2.5e-12, shape)])
    time = start + np.arange(early.size) * SAMPLE
    shift = measure.crossings(time, late, 0.0)[0] - measure.crossings(time, early, 0.0)[0]
    assert shift == pytest.approx(2.5e-12, abs=0.1e-12)
    start, (late, early) = model.placed([(START + 2.5e-12, shape), (START, shape)])
    assert start == pytest.approx(START)
    assert measure.crossings(time, late, 0.0)[0] - measure.crossings(time, early, 0.0)[0] == \
        pytest.approx(2.5e-12, abs=0.1e-12)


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

def ramp_edge(before, after, start_ui=0.3, rise_ui=0.2, shift=0.0):
    return model.Edge(before, after, (after - before) * ramp_shape(start_ui, rise_ui), START + shift)


def synthetic_table(taps=(0,)):
    """Pads of 0.3 to 0.9 V on side p and 0.32 to 0.88 V on side n, every code and slot alike."""
    table = model.EdgeTable(corner="typical", vdd=1.2)
    for tap in taps:
        for code in model.CODES:
            for slot in model.SLOTS:
                table.edges[(tap, code, "p", "rise", slot)] = ramp_edge(0.3, 0.9)
                table.edges[(tap, code, "p", "fall", slot)] = ramp_edge(0.9, 0.3)
                table.edges[(tap, code, "n", "rise", slot)] = ramp_edge(0.32, 0.88)
                table.edges[(tap, code, "n", "fall", slot)] = ramp_edge(0.88, 0.32)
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
        for slot in model.SLOTS:
            table.edges[(0, 7, "n", kind, slot)] = ramp_edge(*levels)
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
    for slot in model.SLOTS:
        table.edges[(0, 7, "p", "rise", slot)] = pulse_edge(0.6, 0.05)
        table.edges[(0, 7, "p", "fall", slot)] = pulse_edge(0.6, -0.05)
        table.edges[(0, 7, "n", "rise", slot)] = pulse_edge(0.6, 0.04)
        table.edges[(0, 7, "n", "fall", slot)] = pulse_edge(0.6, -0.04)
    lane = model.lane_model(table, 7, 7, 0, frequencies, transfer)
    time, wave = lane.waveform([0, 0, 1, 1, 1, 1, 0, 0, 0, 0], UI)

    # a rise lifts the far end by 0.5 * (0.05 + 0.04) for one bit, then the
    # far end returns to 0; a fall drops it by as much
    assert np.interp(2.8 * UI, time, wave) == pytest.approx(0.045, abs=1e-3)
    assert np.interp(4.8 * UI, time, wave) == pytest.approx(0.0, abs=1e-3)
    assert np.interp(6.8 * UI, time, wave) == pytest.approx(-0.045, abs=1e-3)
    assert np.interp(9.8 * UI, time, wave) == pytest.approx(0.0, abs=1e-3)


def test_lane_places_a_fractional_record_delay():
    # every record of slot 1 starts 2.5 ps late, so bit 1's crossing moves by as much
    frequencies, transfer = flat_transfer(gain=0.5)
    bits = [0, 1, 1, 1, 1, 0, 0, 0, 0]
    crossings = {}
    for shift in (0.0, 2.5e-12):
        table = synthetic_table()
        for side, kind, levels in (("p", "rise", (0.3, 0.9)), ("n", "fall", (0.88, 0.32))):
            table.edges[(0, 7, side, kind, 1)] = ramp_edge(*levels, shift=shift)
        time, wave = model.lane_model(table, 7, 7, 0, frequencies, transfer).waveform(bits, UI)
        crossings[shift] = (measure.crossings(time, wave, 0.0, rising=True)[0],
                            measure.crossings(time, wave, 0.0, rising=False)[0])
    assert crossings[2.5e-12][0] - crossings[0.0][0] == pytest.approx(2.5e-12, abs=0.1e-12)
    assert crossings[2.5e-12][1] == pytest.approx(crossings[0.0][1], abs=0.1e-12)


def test_edge_table_round_trip(tmp_path):
    path = tmp_path / "edges.json"
    table = synthetic_table()
    table.edges[(0, 3, "n", "fall", 2)] = ramp_edge(0.88, 0.32, shift=1.234567e-12)
    table.save(path)
    again = model.EdgeTable.load(path, taps=(0,))
    assert again.edge(0, 3, "n", "fall", 2).after == pytest.approx(0.32)
    assert again.edge(0, 3, "n", "fall", 2).response[-1] == pytest.approx(-0.56)
    assert again.edge(0, 3, "n", "fall", 2).start == START + 1.234567e-12
    assert again.edge(0, 3, "n", "fall", 1).start == START
    assert again.slots(0, 3, "n", "fall") == [0, 1, 2, 3]


def test_edge_table_refuses_a_missing_slot(tmp_path):
    path = tmp_path / "edges.json"
    table = synthetic_table()
    del table.edges[(0, 3, "p", "rise", 2)]
    table.save(path)
    with pytest.raises(model.ModelError, match=r"slots \[2\]"):
        model.EdgeTable.load(path, taps=(0,))
    assert model.EdgeTable.load(path, taps=(0,), slots=None).holds(0, 3)
    del table.edges[(0, 3, "p", "rise", 0)], table.edges[(0, 3, "p", "rise", 1)], table.edges[(0, 3, "p", "rise", 3)]
    table.save(path)
    with pytest.raises(model.ModelError):
        model.EdgeTable.load(path, taps=(0,), slots=None)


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
    for change in ({"slot": 4}, {"slot": "two"}, {"start": None}):
        data = json.loads((tmp_path / "short.json").read_text())
        data["edges"][0].update(change)
        path.write_text(json.dumps(data))
        with pytest.raises(model.ModelError):
            model.EdgeTable.load(path, taps=(0,), codes=())
    data = json.loads((tmp_path / "short.json").read_text())
    del data["edges"][0]["slot"]
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="garbled"):
        model.EdgeTable.load(path, taps=(0,), codes=())


# ------------------------------------------------------------------------------
# Edges from a run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lag", [0.3, 1.3, 2.8])
def test_serializer_edges_take_their_bits_from_the_pattern(lag):
    waves = run_waves(characterise.pattern(True), lambda time: np.full(time.shape, 7), lag=lag)
    found = model.data_edges(waves, 1.2, characterise.pattern(True), "test")
    assert [(index, kind) for index, kind, _, _ in found] == [
        (8, "rise"), (11, "fall"), (15, "rise"), (18, "fall"), (22, "rise"), (25, "fall"), (29, "rise"), (32, "fall")]
    assert [index % 4 for index, kind, _, _ in found if kind == "rise"] == [0, 3, 2, 1]
    assert found[0][2] == pytest.approx(characterise.FIRST_PHASE + 8 * UI)
    assert found[0][3] - found[0][2] == pytest.approx(lag * UI, abs=2e-12)


def test_serializer_that_drops_an_edge_fails():
    sent = characterise.pattern(True)
    waves = run_waves(lambda index: 0 if index in (22, 23, 24) else sent(index), lambda time: np.full(time.shape, 7))
    with pytest.raises(model.ModelError, match=r"no data edge at bits \[22, 25\]"):
        model.data_edges(waves, 1.2, sent, "test")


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
    for slot in model.SLOTS:
        table.edges[(0, 7, "p", "rise", slot)] = ramp_edge(0.3, 0.9)
        table.edges[(0, 8, "p", "fall", slot)] = ramp_edge(0.9, 0.25)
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
    assert model.equivalence(full, equivalence_waves(0.0)) == pytest.approx(0.0)
    assert model.equivalence(full, equivalence_waves(0.012)) == pytest.approx(2.0, rel=0.01)
    assert model.equivalence(equivalence_waves(0.012), full) == pytest.approx(2.0, rel=0.05)


def test_equivalence_without_a_whole_byte_fails():
    full = equivalence_waves(0.0)
    cut = full["time"] < characterise.FIRST_PHASE + 24.5 * UI
    with pytest.raises(model.ModelError, match="no whole byte"):
        model.equivalence({name: wave[cut] for name, wave in full.items()}, full)


# ------------------------------------------------------------------------------
# Stepped run
# ------------------------------------------------------------------------------

LINE_LAG = 0.15e-9  # segment code lines behind ctlreg's outputs


def run_waves(sent, codes, lag=1.2, slot_delay=(0.0, 0.0, 0.0, 0.0), line_lag=LINE_LAG):
    """A run of the pattern sent: the serializer lags each bit by lag UI, and
    the pads follow it at levels that the code on the segments' code lines
    sets, line_lag after ctlreg's outputs, each rising pad edge slot_delay of
    its slot later."""
    vdd = 1.2
    time = np.arange(0, 20e-9, 1e-12)
    index = np.floor((time - characterise.FIRST_PHASE) / UI - lag).astype(int)
    data = np.array([sent(b) for b in index])
    code = codes(time)
    line = codes(time - line_lag)
    rising = (data == 1) & (np.array([sent(b - 1) for b in index]) == 0)
    late = np.array(slot_delay)[index % 4] * rising
    held = (time - characterise.FIRST_PHASE - (index + lag) * UI) >= late
    high = np.where(rising & ~held, 0, data)
    pad = np.where(high == 1, 0.85 + 0.01 * line, 0.35 - 0.01 * line)
    waves = {"time": time, "v(m)": data * vdd, "v(txp)": pad, "v(txn)": 1.2 - pad}
    for half, name in (("pu", "u"), ("pd", "k")):
        for bit in range(4):
            waves[f"v(q{half}{bit})"] = ((code >> bit) & 1) * vdd
            for copy in ("xmain", "xpost"):
                waves[f"v({copy}.{name}{bit})"] = ((line >> bit) & 1) * vdd
    return waves


def stepped_waves(settle=0.7e-9, line_lag=LINE_LAG):
    """Three bytes of the stepped pattern, one code each."""
    changes = characterise.FIRST_CAPTURE + np.arange(3) * characterise.BYTE_PERIOD + settle
    return run_waves(characterise.bit, lambda time: np.clip(np.searchsorted(changes, time) - 1, 0, 2),
                     line_lag=line_lag)


def test_stepped_run_gives_each_code_its_levels():
    table = model.edges_of_run(stepped_waves(), 1.2, 0, codes=range(3))
    # the stepped byte rises at bit OFFSET + 1 and falls at bit OFFSET + 4
    rise = (characterise.OFFSET + 1) % characterise.SLOTS
    fall = (characterise.OFFSET + 4) % characterise.SLOTS
    for code in range(3):
        assert table[(0, code, "p", "rise", rise)].after == pytest.approx(0.85 + 0.01 * code)
        assert table[(0, code, "p", "fall", fall)].after == pytest.approx(0.35 - 0.01 * code)
        assert table[(0, code, "n", "fall", rise)].after == pytest.approx(1.2 - 0.85 - 0.01 * code)
    assert len(table) == 3 * 4


def test_stepped_run_with_code_change_inside_an_edge_fails():
    with pytest.raises(model.ModelError, match="no clean record"):
        model.edges_of_run(stepped_waves(settle=1.9e-9), 1.2, 0, codes=range(3))


# In the stepped waves a falling record ends 14.2 UI after the first phase
# and the next rising record starts at 16.6 UI, both on the pads and at the
# mux output's crossing less the lead; the codes move at 14 UI plus settle.

def test_stepped_run_keeps_a_record_that_ctlreg_moves_in_before_its_code_lines():
    # ctlreg moves 0.2 UI before the falling record ends, its lines 0.2 UI after
    waves = stepped_waves(settle=-0.1e-9, line_lag=0.2e-9)
    table = model.edges_of_run(waves, 1.2, 0, codes=range(3))
    assert len(table) == 3 * 4
    with pytest.raises(model.ModelError, match="no clean record"):
        model.edges_of_run(stepped_waves(settle=-0.1e-9, line_lag=0.05e-9), 1.2, 0, codes=range(3))


def test_stepped_run_with_code_lines_inside_the_lead_of_a_record_fails():
    # lines at 16.7 UI, inside the rising record; at 16.5 UI, just before it
    with pytest.raises(model.ModelError, match="no clean record"):
        model.edges_of_run(stepped_waves(settle=1.2e-9, line_lag=0.15e-9), 1.2, 0, codes=range(3))
    assert len(model.edges_of_run(stepped_waves(settle=1.1e-9, line_lag=0.15e-9), 1.2, 0, codes=range(3))) == 12


def test_record_span_on_the_lines_starts_at_the_mux_output_when_the_pads_lag_it():
    # records placed 0.3 UI later start on the pads at 16.9 UI; lines at
    # 16.7 UI are still inside the lead before the mux output's crossing
    delays = model.pad_delays(stepped_waves(), 1.2, characterise.pattern(False))
    later = {index: delay + 0.3 * UI for index, delay in delays.items()}
    assert len(model.edges_of_run(stepped_waves(), 1.2, 0, codes=range(3), delays=later)) == 12
    with pytest.raises(model.ModelError, match="no clean record"):
        model.edges_of_run(stepped_waves(settle=1.2e-9, line_lag=0.15e-9), 1.2, 0, codes=range(3), delays=later)


def test_stepped_run_without_code_lines_fails():
    waves = stepped_waves()
    del waves["v(xmain.k2)"]
    with pytest.raises(model.ModelError, match=r"no code lines \['v\(xmain.k2\)'\]"):
        model.edges_of_run(waves, 1.2, 0, codes=range(3))
    del waves["v(xpost.k2)"]
    with pytest.raises(model.ModelError, match="no code lines"):
        model.edges_of_run(waves, 1.2, 2, codes=range(3))


def fixed_waves(pull_up, pull_down, slot_delay=(0.0, 0.0, 0.0, 0.0), periods=characterise.PERIODS):
    """Pads at fixed codes after the first byte, from code 7 under reset."""
    def codes(time):
        held = time > characterise.FIRST_CAPTURE + 0.7e-9
        return {"pu": np.where(held, pull_up, 7), "pd": np.where(held, pull_down, 7)}

    sent = characterise.pattern(True, periods)
    waves = run_waves(sent, lambda time: codes(time)["pu"], slot_delay=slot_delay)
    low = run_waves(sent, lambda time: codes(time)["pd"], slot_delay=slot_delay)
    pad = np.where(waves["v(txp)"] > 0.6, waves["v(txp)"], low["v(txp)"])
    waves.update({"v(txp)": pad, "v(txn)": 1.2 - pad})
    for bit in range(4):
        waves[f"v(qpd{bit})"] = low[f"v(qpd{bit})"]
    return waves


@pytest.mark.parametrize("pull_up, pull_down", [(9, 4), (4, 9)])
def test_fixed_run_files_rises_under_pull_up_and_falls_under_pull_down(pull_up, pull_down):
    table = model.edges_of_run(fixed_waves(pull_up, pull_down), 1.2, 2, pair=(pull_up, pull_down))
    for slot in model.SLOTS:
        assert table[(2, pull_up, "p", "rise", slot)].after == pytest.approx(0.85 + 0.01 * pull_up)
        assert table[(2, pull_down, "p", "fall", slot)].after == pytest.approx(0.35 - 0.01 * pull_down)
        assert table[(2, pull_up, "n", "rise", slot)].after == pytest.approx(1.2 - 0.35 + 0.01 * pull_down)
    assert (2, pull_down, "p", "rise", 0) not in table
    assert len(table) == 4 * 4


def test_fixed_run_keeps_each_slot_at_its_own_delay():
    # rising pad edges come 0, 3.2, 6.4 and 9.6 ps late in slots 0 to 3
    late = (0.0, 3.2e-12, 6.4e-12, 9.6e-12)
    waves = fixed_waves(9, 9, slot_delay=late)
    delays = model.pad_delays(waves, 1.2, characterise.pattern(True))
    table = model.edges_of_run(waves, 1.2, 0, pair=(9, 9), delays=delays)
    for slot in model.SLOTS:
        record = table[(0, 9, "p", "rise", slot)]
        grid = record.start + np.arange(record.response.size) * SAMPLE
        middle = measure.crossings(grid, record.response, record.step / 2)[0]
        assert middle == pytest.approx(1.2 * UI + late[slot], abs=1.1e-12)
        assert record.start == pytest.approx(1.2 * UI - characterise.PRE * UI + late[slot], abs=1.1e-12)
    assert table[(0, 9, "p", "fall", 3)].start == pytest.approx(table[(0, 9, "p", "fall", 0)].start, abs=1.1e-12)


def test_records_sit_at_the_delays_given():
    waves = fixed_waves(9, 4)
    sent = characterise.pattern(True)
    own = model.edges_of_run(waves, 1.2, 2, pair=(9, 4))
    delays = model.pad_delays(waves, 1.2, sent)
    assert model.edges_of_run(waves, 1.2, 2, pair=(9, 4), delays=delays)[(2, 9, "p", "rise", 0)].start == \
        pytest.approx(own[(2, 9, "p", "rise", 0)].start)
    rises = [index for index, kind, _, _ in model.data_edges(waves, 1.2, sent, "test") if kind == "rise"]
    later = model.edges_of_run(waves, 1.2, 2, pair=(9, 4),
                               delays={index: delay + 0.2 * UI * (index in rises) for index, delay in delays.items()})
    assert later[(2, 9, "p", "rise", 0)].start == pytest.approx(own[(2, 9, "p", "rise", 0)].start + 0.2 * UI)
    assert later[(2, 4, "p", "fall", 0)].start == pytest.approx(own[(2, 4, "p", "fall", 0)].start)


def test_records_of_pads_that_never_cross_need_the_delays_given():
    waves = fixed_waves(9, 4)
    high = waves["v(txp)"] > 0.6
    waves["v(txp)"] = 0.6 + 0.04 * high
    waves["v(txn)"] = 0.58 - 0.04 * high
    with pytest.raises(model.ModelError, match="never cross"):
        model.edges_of_run(waves, 1.2, 2, pair=(9, 4))
    delays = model.pad_delays(fixed_waves(9, 4), 1.2, characterise.pattern(True))
    table = model.edges_of_run(waves, 1.2, 2, pair=(9, 4), delays=delays)
    assert table[(2, 9, "p", "rise", 3)].step == pytest.approx(0.04)


def test_fixed_run_without_its_codes_or_a_slot_fails():
    with pytest.raises(model.ModelError, match="no clean record"):
        model.edges_of_run(fixed_waves(9, 4), 1.2, 2, pair=(4, 9))
    waves = fixed_waves(9, 4)
    cut = waves["time"] < characterise.FIRST_PHASE + 30 * UI
    with pytest.raises(model.ModelError, match=r"no clean record of \[\('rise', 1\)"):
        model.edges_of_run({name: wave[cut] for name, wave in waves.items()}, 1.2, 2, pair=(9, 4))


# ------------------------------------------------------------------------------
# Runs of one period between the direct taps
# ------------------------------------------------------------------------------

def tap_waves(tap, bend=0.0, periods=None):
    """Run at codes 9/9 at a tap, as long as the bench runs it: the pads'
    swing about the middle falls by 5 % a post segment, less bend."""
    waves = fixed_waves(9, 9, periods=model.code_periods(tap, periods))
    pad = 0.6 + (waves["v(txp)"] - 0.6) * (1 - 0.05 * tap - bend)
    waves.update({"v(txp)": pad, "v(txn)": 1.2 - pad})
    return waves


def test_only_the_direct_taps_run_every_period():
    assert [model.code_periods(tap) for tap in model.TAPS] == [4, 1, 1, 1, 4]


def test_one_period_run_holds_a_rise_in_slot_0_and_a_fall_in_slot_3():
    delays = model.pad_delays(tap_waves(0), 1.2, characterise.pattern(True))
    table = model.edges_of_run(tap_waves(2), 1.2, 2, pair=(9, 9), delays=delays, periods=1)
    assert sorted(table) == [(2, 9, "n", "fall", 0), (2, 9, "n", "rise", 3),
                             (2, 9, "p", "fall", 3), (2, 9, "p", "rise", 0)]
    assert table[(2, 9, "p", "rise", 0)].after == pytest.approx(0.6 + 0.34 * 0.9)
    assert table[(2, 9, "p", "fall", 3)].after == pytest.approx(0.6 - 0.34 * 0.9)


def test_one_period_run_read_as_another_length_fails():
    with pytest.raises(model.ModelError, match="follows no data"):
        model.edges_of_run(tap_waves(0), 1.2, 0, pair=(9, 9), periods=1)
    with pytest.raises(model.ModelError, match="sends no data edge"):
        model.edges_of_run(tap_waves(2), 1.2, 2, pair=(9, 9))
    waves = tap_waves(2)
    cut = waves["time"] < characterise.FIRST_PHASE + 13.5 * UI
    with pytest.raises(model.ModelError, match=r"no clean record of \[\('fall', 3\)\]"):
        model.edges_of_run({name: wave[cut] for name, wave in waves.items()}, 1.2, 2, pair=(9, 9), periods=1)


def test_code_table_takes_short_runs_between_the_direct_taps():
    run = SimpleNamespace(corner="typical", vdd=1.2, rate=RATE_2G0)
    waves = {f"edges_k{tap}": tap_waves(tap) for tap in model.TAPS}
    direct = model.code_table(run, waves, 9, 9)
    assert len([key for key in direct.edges if key[0] == 2]) == 4
    assert len([key for key in direct.edges if key[0] == 4]) == 16
    composed = model.code_table(run, waves, 9, 9, taps=model.DIRECT)
    assert len([key for key in composed.edges if key[0] == 2]) == 16
    error, _ = edges.check_composition(direct, composed)
    assert error == pytest.approx(0.0, abs=1e-6)

    # 4 % of the swing about the middle short of the line through taps 0 and 4
    waves["edges_k2"] = tap_waves(2, bend=0.04)
    bent = model.code_table(run, waves, 9, 9)
    error, where = edges.composition_error(bent, composed)
    assert error == pytest.approx(2.0, rel=0.02)
    assert where.startswith("tap 2")
    with pytest.raises(model.ModelError, match="off the direct runs"):
        edges.check_composition(bent, composed)


def test_composition_checks_on_one_period_at_every_tap():
    run = SimpleNamespace(corner="typical", vdd=1.2, rate=RATE_2G0)
    waves = {f"edges_k{tap}": tap_waves(tap, periods=1) for tap in model.TAPS}
    direct = model.code_table(run, waves, 9, 9, periods=1)
    composed = model.code_table(run, waves, 9, 9, taps=model.DIRECT, periods=1)
    assert len([key for key in direct.edges if key[0] == 4]) == 4
    assert len([key for key in composed.edges if key[0] == 2]) == 4
    assert edges.check_composition(direct, composed)[0] == pytest.approx(0.0, abs=1e-6)

    # a one-period run where the table wants every slot
    with pytest.raises(model.ModelError, match="sends no data edge"):
        model.code_table(run, waves, 9, 9)


def test_one_count_of_periods_serves_every_tap():
    assert [model.code_periods(tap, 1) for tap in model.TAPS] == [1] * 5
    assert [model.code_periods(tap, 3) for tap in model.TAPS] == [3] * 5


@pytest.mark.parametrize("pull_up, pull_down", [(9, 4), (4, 9)])
def test_code_table_takes_unequal_codes(pull_up, pull_down):
    run = SimpleNamespace(corner="typical", vdd=1.2, rate=RATE_2G0)
    waves = {f"edges_k{tap}": fixed_waves(pull_up, pull_down, periods=model.code_periods(tap)) for tap in model.TAPS}
    table = model.code_table(run, waves, pull_up, pull_down)
    assert table.slots(4, pull_up, "p", "rise") == list(model.SLOTS)
    assert table.slots(4, pull_down, "p", "fall") == list(model.SLOTS)
    assert not table.slots(4, pull_down, "p", "rise")
    assert table.slots(2, pull_up, "n", "rise")
    del waves["edges_k4"]
    with pytest.raises(KeyError):
        model.code_table(run, waves, pull_up, pull_down)


def test_code_table_needs_every_short_run():
    run = SimpleNamespace(corner="typical", vdd=1.2, rate=RATE_2G0)
    waves = {f"edges_k{tap}": tap_waves(tap) for tap in model.TAPS}
    del waves["edges_k3"]
    with pytest.raises(KeyError):
        model.code_table(run, waves, 9, 9)


# ------------------------------------------------------------------------------
# Supply term
# ------------------------------------------------------------------------------

def trained_on_ramps(sensitivity):
    lane = model.Lane(0, -0.3, START, 0.6 * ramp_shape(0.2, 0.3), -0.6 * ramp_shape(0.2, 0.3))
    return model.Trained(corner="typical", pull_up=7, pull_down=7, tap=0, eye=None, heights={},
                         statistical=None, cpu_seconds=0.0, lane=lane, sensitivity=sensitivity)


def test_supply_term_is_half_the_rail_times_the_sensitivity():
    sensitivity = supply.Sensitivity(rise=-1.0e-9, fall=-2.0e-9, count=8)
    trained = trained_on_ramps(sensitivity)
    quiet = model.with_supply(trained, 0.0)
    noisy = model.with_supply(trained, 20e-3)
    assert quiet.budget.supply == 0.0
    assert noisy.budget.supply == pytest.approx(20e-12, rel=1e-9)
    assert noisy.budget.quadrature == model.BUDGET.quadrature
    # the bounded term moves both ends of the eye by the same 20 ps
    assert quiet.width - noisy.width == pytest.approx(2 * 20e-12 / UI, abs=0.012)


def test_supply_term_needs_a_sensitivity():
    with pytest.raises(model.ModelError):
        model.with_supply(trained_on_ramps(None), 20e-3)


# ------------------------------------------------------------------------------
# Tap rule
# ------------------------------------------------------------------------------

class Opening:
    def __init__(self, height, width):
        self.height, self.width = height, width


def openings(pairs):
    return {tap: Opening(height, width) for tap, (height, width) in enumerate(pairs)}


def test_smallest_tap_within_the_margin_is_taken():
    # k = 1 is best in both, k = 0 gives up 3 % of height and 2 % of width
    eyes = openings([(0.485, 0.784), (0.500, 0.800), (0.470, 0.760), (0.300, 0.500), (0.0, 0.0)])
    assert model.choose_tap(eyes) == 0


def test_a_tap_short_of_the_margin_in_height_is_passed_over():
    eyes = openings([(0.470, 0.800), (0.500, 0.790), (0.490, 0.700), (0.300, 0.500), (0.0, 0.0)])
    assert model.choose_tap(eyes) == 1


def test_a_tap_short_of_the_margin_in_width_is_passed_over():
    eyes = openings([(0.500, 0.750), (0.490, 0.800), (0.470, 0.760), (0.300, 0.500), (0.0, 0.0)])
    assert model.choose_tap(eyes) == 1


@pytest.mark.parametrize("order", [0, 1])
def test_best_height_and_best_width_may_sit_at_different_taps(order):
    # the best height and the best width lie at taps 2 and 3, in both orders, and
    # only the tallest is within 5 % of both
    tall, wide = (0.500, 0.770), (0.460, 0.800)
    first, second = (tall, wide) if order == 0 else (wide, tall)
    eyes = openings([(0.300, 0.500), (0.490, 0.700), first, second, (0.0, 0.0)])
    assert model.choose_tap(eyes) == 2 + order


def test_the_margin_is_five_percent():
    eyes = openings([(0.951, 0.951), (1.0, 1.0), (0.9, 0.9), (0.5, 0.5), (0.0, 0.0)])
    assert model.choose_tap(eyes) == 0
    eyes = openings([(0.949, 0.951), (1.0, 1.0), (0.9, 0.9), (0.5, 0.5), (0.0, 0.0)])
    assert model.choose_tap(eyes) == 1


def test_with_every_eye_closed_the_tallest_is_taken_and_reported():
    # a closed model still names a tap, so its failing eye rows are printed
    assert model.choose_tap(openings([(0.0, 0.0)] * 5)) == 0
    assert model.choose_tap(openings([(0.0, 0.0), (0.0, 0.0), (0.01, 0.0), (0.0, 0.0), (0.0, 0.0)])) == 2


@pytest.mark.parametrize("eyes", [{}, openings([(math.nan, 0.8)] + [(0.4, 0.7)] * 4),
                                  {7: Opening(0.5, 0.8)}])
def test_no_usable_eye_fails(eyes):
    with pytest.raises(model.ModelError):
        model.choose_tap(eyes)


def test_with_no_tap_within_both_margins_the_tallest_is_taken():
    eyes = openings([(0.300, 0.500), (0.500, 0.700), (0.400, 0.800), (0.2, 0.4), (0.0, 0.0)])
    assert model.choose_tap(eyes) == 1


def test_near_taps_lists_every_tap_within_both_margins():
    eyes = openings([(0.485, 0.784), (0.500, 0.800), (0.470, 0.760), (0.300, 0.500), (0.0, 0.0)])
    assert model.near_taps(eyes) == [0, 1]
    assert model.near_taps(openings([(0.0, 0.0)] * 5)) == []


# ------------------------------------------------------------------------------
# Live code step
# ------------------------------------------------------------------------------

class StepPlant:
    """Replica plant stand-in: both sides 40 ohm at the first codes, 60 at the second."""

    def impedance(self, pull_up, pull_down, temp):
        return {(7, 10): (40.0, 40.0), (8, 9): (60.0, 60.0), (5, 5): (0.0, 40.0)}[(pull_up, pull_down)]


def test_step_gain_in_both_directions():
    # 50 ohm sources moved by 3/2 hold 0.4 of half the supply against 0.5, and by 2/3 hold 0.6
    assert model.step_gain((50.0, 50.0), StepPlant(), (7, 10), (8, 9), 25.0) == pytest.approx(0.8, rel=1e-12)
    assert model.step_gain((50.0, 50.0), StepPlant(), (8, 9), (7, 10), 25.0) == pytest.approx(1.2, rel=1e-12)
    assert model.step_gain((50.0, 50.0), StepPlant(), (7, 10), (7, 10), 25.0) == pytest.approx(1.0, rel=1e-12)


def test_step_gain_weighs_each_side():
    # pull-up 25 ohm moved to 37.5 holds 4/7.5, pull-down 100 ohm moved to 150 holds 1/4
    found = model.step_gain((25.0, 100.0), StepPlant(), (7, 10), (8, 9), 25.0)
    assert found == pytest.approx((50 / 87.5 + 0.25) / (50 / 75 + 50 / 150), rel=1e-12)


def test_step_gain_refuses_bad_impedances():
    for source, before in [((0.0, 50.0), (7, 10)), ((50.0, np.nan), (7, 10)), ((50.0, 50.0), (5, 5))]:
        with pytest.raises(model.ModelError):
            model.step_gain(source, StepPlant(), before, (8, 9), 25.0)


def step_lane():
    """Ideal lane: +/-0.3 V levels and a rise and fall that settle within the record."""
    return model.Lane(0, -0.3, START, 0.6 * ramp_shape(0.2, 0.3), -0.6 * ramp_shape(0.2, 0.3))


def settled(time, wave, bit):
    """Level late in a bit, after its edge has settled."""
    return float(np.interp((bit + 0.9) * UI, time, wave))


@pytest.mark.parametrize("gain", [0.8, 1.25])
def test_code_step_scales_the_levels_from_its_bit(gain):
    bits = [0, 0, 1, 1, 1, 1, 0, 0, 0, 1, 0, 0, 0, 0]
    time, wave = step_lane().waveform(bits, UI, model.CodeStep(index=4, gain=gain))
    assert settled(time, wave, 1) == pytest.approx(-0.3, abs=1e-9)
    assert settled(time, wave, 3) == pytest.approx(0.3, abs=1e-9)
    assert settled(time, wave, 5) == pytest.approx(0.3 * gain, abs=1e-9)
    assert settled(time, wave, 8) == pytest.approx(-0.3 * gain, abs=1e-9)
    assert settled(time, wave, 13) == pytest.approx(-0.3 * gain, abs=1e-9)


@pytest.mark.parametrize("index", [3, 6])
def test_code_step_on_an_edge_or_a_held_bit(index):
    bits = [0, 0, 1, 1, 1, 1, 0, 0, 0, 0]
    time, wave = step_lane().waveform(bits, UI, model.CodeStep(index=index, gain=0.9))
    assert settled(time, wave, index - 1) == pytest.approx(0.3, abs=1e-9)
    assert settled(time, wave, index) == pytest.approx(0.27 if bits[index] else -0.27, abs=1e-9)
    assert settled(time, wave, 9) == pytest.approx(-0.27, abs=1e-9)


def test_code_step_of_unit_gain_changes_nothing():
    bits = model.prbs7(60)
    lane = step_lane()
    _, plain = lane.waveform(bits, UI)
    _, stepped = lane.waveform(bits, UI, model.CodeStep(index=30, gain=1.0))
    assert stepped == pytest.approx(plain, abs=1e-12)


def test_trained_passes_the_code_step():
    trained = trained_on_ramps(None)
    bits = [0, 1, 1, 1, 1, 1]
    time, wave = trained.waveform(bits, UI, model.CodeStep(index=3, gain=0.6))
    assert settled(time, wave, 5) == pytest.approx(0.18, abs=1e-9)


@pytest.mark.parametrize("index, gain", [(0, 0.9), (10, 0.9), (2.5, 0.9), (3, np.nan), (3, 0.0), (3, 3.0)])
def test_garbled_code_step_fails(index, gain):
    with pytest.raises(model.ModelError):
        step_lane().waveform([0, 1, 0, 1, 1, 0, 0, 1, 0, 1], UI, model.CodeStep(index=index, gain=gain))


def test_code_step_needs_a_settling_rise():
    lane = model.Lane(0, -0.3, START, 1e-3 * ramp_shape(0.2, 0.3), -1e-3 * ramp_shape(0.2, 0.3))
    with pytest.raises(model.ModelError):
        lane.waveform([0, 1, 0, 1], UI, model.CodeStep(index=2, gain=0.9))
