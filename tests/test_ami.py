# ==============================================================================
# test_ami.py              Transmitter AMI model and its lane comparison
# ==============================================================================

import ctypes
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kazel import ami, lane, measure, model  # noqa: E402
from kazel.rate import RATE_2G5  # noqa: E402
from views.ami import symbols  # noqa: E402

UI      = model.UI
SAMPLE  = model.SAMPLE
STEPS   = 4                 # samples a bit on the short test grid
GRID    = 25e-12
SEGMENTS = 12
OBJDUMP = ROOT / "tests" / "cases" / "ami" / "objdump_strtol.txt"


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return ami.build(tmp_path_factory.mktemp("ami") / "kazel_tx.so")


def weights(tap):
    return 1 - tap / SEGMENTS, tap / SEGMENTS


def short_model(library, tap, impulse=None):
    impulse = np.zeros(8 * STEPS) if impulse is None else impulse
    return ami.load(tap, impulse, library, sample=GRID, ui=STEPS * GRID)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_parameter_file_holds_the_tap_and_reserved_parameters():
    root, reserved, specific = ami.definitions()
    assert root == "kazel_tx"
    assert reserved["Init_Returns_Impulse"].pvalue is True
    assert reserved["GetWave_Exists"].pvalue is True
    assert reserved["AMI_Version"].pvalue == "7.1"
    tap = specific[ami.TAP_NAME]
    assert (tap.pusage, tap.ptype, tap.pformat) == ("In", "Integer", "Range")
    assert (tap.pvalue, tap.pdefault, tap.pmin, tap.pmax) == (0, 0, 0, 4)


def test_library_falls_back_to_the_parameter_file_default(library):
    _, _, specific = ami.definitions()
    assert ami.fallback(library) == specific[ami.TAP_NAME].pdefault == 0


# ------------------------------------------------------------------------------
# AMI_Init
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tap", range(5))
def test_init_weights_a_unit_impulse(library, tap):
    impulse = np.zeros(8 * STEPS)
    impulse[3] = 1.0
    _, output = short_model(library, tap, impulse)
    cursor, post = weights(tap)
    expected = np.zeros_like(impulse)
    expected[3] = cursor
    expected[3 + STEPS] = -post
    assert output == pytest.approx(expected, abs=1e-15)


def test_init_filters_a_long_response_in_place(library):
    impulse = np.random.default_rng(7).normal(size=12 * STEPS)
    _, output = short_model(library, 3, impulse)
    cursor, post = weights(3)
    earlier = np.concatenate([np.zeros(STEPS), impulse[:-STEPS]])
    assert output == pytest.approx(cursor * impulse - post * earlier, abs=1e-14)


# ------------------------------------------------------------------------------
# AMI_GetWave
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tap", [1, 4])
def test_getwave_gives_de_emphasised_levels(library, tap):
    bits = np.array([0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1])
    stimulus = np.repeat(bits - 0.5, STEPS)
    model_, _ = short_model(library, tap)
    output, _, _ = model_.getWave(stimulus, bits_per_call=3)
    levels = output.reshape(-1, STEPS)
    assert np.ptp(levels, axis=1) == pytest.approx(np.zeros(bits.size), abs=1e-15)

    # a changed bit at half the swing, a repeated one at 1 - 2k/12 of it
    sign = bits[1:] - 0.5
    repeated = bits[1:] == bits[:-1]
    expected = np.where(repeated, sign * (1 - 2 * tap / SEGMENTS), sign)
    assert levels[1:, 0] == pytest.approx(expected, abs=1e-15)


def test_getwave_carries_the_last_ui_across_calls(library):
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 1, 1, 0])
    stimulus = np.repeat(bits - 0.5, STEPS)
    whole, _ = short_model(library, 2)
    expected, _, _ = whole.getWave(stimulus, bits_per_call=bits.size)

    # the split falls inside bit 3, so the second call needs part of bit 2
    split, _ = short_model(library, 2)
    first, _, _ = split.getWave(stimulus[:13], bits_per_call=bits.size)
    second, _, _ = split.getWave(stimulus[13:], bits_per_call=bits.size)
    assert np.concatenate([first, second]) == pytest.approx(expected, abs=1e-15)
    cursor, post = weights(2)
    assert second[0] == pytest.approx(cursor * 0.5 + post * 0.5, abs=1e-15)


# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tap", [5, -1, "two", 1.5])
def test_tap_outside_the_range_fails(library, tap):
    with pytest.raises(ami.AmiError):
        short_model(library, tap)


def raw_init(library, parameters):
    dll = ctypes.CDLL(str(library))
    dll.AMI_Init.restype = ctypes.c_long
    dll.AMI_Init.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.c_long, ctypes.c_double,
                             ctypes.c_double, ctypes.c_char_p, ctypes.POINTER(ctypes.c_char_p),
                             ctypes.POINTER(ctypes.c_void_p), ctypes.POINTER(ctypes.c_char_p)]
    dll.AMI_Close.argtypes = [ctypes.c_void_p]
    impulse = (ctypes.c_double * 16)()
    out, handle, message = ctypes.c_char_p(), ctypes.c_void_p(), ctypes.c_char_p()
    code = dll.AMI_Init(impulse, 16, 0, GRID, STEPS * GRID, parameters, ctypes.byref(out),
                        ctypes.byref(handle), ctypes.byref(message))
    text = message.value
    if handle.value:
        dll.AMI_Close(handle)
    return code, handle.value, text


@pytest.mark.parametrize("parameters", [b"(kazel_tx (post_segments 1)", b"kazel_tx", b"(kazel_tx post_segments)",
                                        b"(kazel_tx (post_segments 1 2))", b"(kazel_tx (post_segments 5))",
                                        b"(kazel_tx (post_segments 2)) )", b""])
def test_garbled_parameters_return_zero(library, parameters):
    code, handle, message = raw_init(library, parameters)
    assert code == 0
    assert handle is None
    assert message.startswith(b"error")


@pytest.mark.parametrize("parameters", [b"(kazel_tx (post_segments 3))", b"(kazel_tx (post_segments +3))",
                                        b"(kazel_tx (post_segments 003))"])
def test_good_parameters_return_one(library, parameters):
    code, handle, message = raw_init(library, parameters)
    assert code == 1
    assert handle is not None
    assert message.startswith(b"KAZEL Tx: 3 of 12 segments on the post-cursor, ")


def test_missing_tap_takes_the_default(library):
    code, handle, message = raw_init(library, b"(kazel_tx (Tx_Impedance 50))")
    assert code == 1
    assert handle is not None
    assert message.startswith(b"KAZEL Tx: 0 of 12 segments on the post-cursor (default), ")


@pytest.mark.parametrize("value, reason", [(b"3x", b"not a whole number"), (b"-", b"not a whole number"),
                                           (b"3.0", b"not a whole number"), (b"-1", b"= -1 is outside"),
                                           (b"99999999999999999999", b"= 99999999999999999999 is outside")])
def test_garbled_tap_is_refused_by_name(library, value, reason):
    code, handle, message = raw_init(library, b"(kazel_tx (post_segments " + value + b"))")
    assert (code, handle) == (0, None)
    assert reason in message


def test_fallback_needs_the_default_message(tmp_path):
    with pytest.raises(ami.AmiError, match="no AMI library"):
        ami.fallback(tmp_path / "absent.so")


# ------------------------------------------------------------------------------
# Symbol versions
# ------------------------------------------------------------------------------

def test_built_library_needs_no_newer_symbols(library):
    found = symbols.check(library)
    assert max(found["GLIBC"]) <= (2, 28)
    assert max(found["GLIBCXX"]) <= (3, 4, 25)


def test_strtol_build_is_refused():
    found = symbols.needed(OBJDUMP.read_text())
    assert found["GLIBC"] == [(2, 2, 5), (2, 3), (2, 38)]
    assert symbols.beyond(found) == ["GLIBC_2.38 is newer than GLIBC_2.28"]


@pytest.mark.parametrize("version, problems", [("GLIBC_2.28", 0), ("GLIBC_2.29", 1), ("GLIBCXX_3.4.25", 0),
                                               ("GLIBCXX_3.4.26", 1), ("CXXABI_1.3.12", 1), ("GCC_12.0.0", 1),
                                               ("NOLIB_1.0", 1)])
def test_floor_of_each_family(version, problems):
    text = OBJDUMP.read_text().replace("GLIBC_2.38", version)
    assert len(symbols.beyond(symbols.needed(text))) == problems


@pytest.mark.parametrize("old, new", [("DYNAMIC SYMBOL TABLE:", "SYMBOL TABLE:"),
                                      ("(GLIBC_2.38) __isoc23_strtol", "(GLIBC-2.38) __isoc23_strtol"),
                                      ("(GLIBC_2.38) __isoc23_strtol", "GLIBC_2.38 extra __isoc23_strtol")])
def test_garbled_symbol_table_fails(old, new):
    text = OBJDUMP.read_text()
    assert old in text
    with pytest.raises(symbols.SymbolError):
        symbols.needed(text.replace(old, new))


def test_missing_library_has_no_symbols(tmp_path):
    with pytest.raises(symbols.SymbolError, match="no library"):
        symbols.check(tmp_path / "absent.so")
    assert symbols.main([str(tmp_path / "absent.so")]) == 1


def test_missing_library_fails(tmp_path):
    with pytest.raises(ami.AmiError):
        ami.load(1, np.zeros(16), tmp_path / "absent.so")


# ------------------------------------------------------------------------------
# Lane comparison on synthetic data
# ------------------------------------------------------------------------------

FAR_GAIN   = 0.64
PAD_LOW    = 0.45
PAD_HIGH   = 0.75
LANE_SWING = 0.5              # V, differential eye of the synthetic lane
CODE       = 7


def smooth_shape(start_ui=0.7, rise_ui=0.15):
    """0 to 1 raised-cosine edge on the record grid, inside the 20 GHz sweep."""
    grid = model.record_grid() / UI
    part = np.clip((grid - start_ui) / rise_ui, 0, 1)
    return 0.5 - 0.5 * np.cos(math.pi * part)


def synthetic_table():
    table = model.EdgeTable(corner="typical", vdd=1.2)
    start = model.record_grid()[0]
    for side in model.SIDES:
        for slot in model.SLOTS:
            table.edges[(0, CODE, side, "rise", slot)] = model.Edge(PAD_LOW, PAD_HIGH,
                                                                    (PAD_HIGH - PAD_LOW) * smooth_shape(), start)
            table.edges[(0, CODE, side, "fall", slot)] = model.Edge(PAD_HIGH, PAD_LOW,
                                                                    (PAD_LOW - PAD_HIGH) * smooth_shape(), start)
    return table


def synthetic_result(latency=1.3):
    """Lane result of an ideal NRZ far end, as lane.figures gives it."""
    sent = lane.prbs7(160)
    time = np.arange(0, (len(sent) + 4) * UI, SAMPLE)
    wave = np.full(time.size, -LANE_SWING / 2)
    for index, bit in enumerate(sent):
        edge = index * UI + latency * UI
        wave += LANE_SWING * (bit - (sent[index - 1] if index else 0)) * np.clip((time - edge) / (0.2 * UI), 0, 1)
    window = (lane.SETTLE, time[-1] - UI / 2)
    eye = measure.eye(time, wave, sent, 0.0, UI, window)
    first = int(np.ceil((window[0] - eye.delay) / UI - 1e-9))
    last = int(np.floor((window[1] - eye.delay) / UI + 1e-9))
    return {"rate": lane.RATE, "sent": sent, "bits": (first, last), "eye": eye}


@pytest.fixture(scope="module")
def synthetic():
    frequencies = np.arange(0, 20e9 + 25e6, 50e6)
    transfer = FAR_GAIN * np.ones(frequencies.size, dtype=complex)
    return synthetic_table(), (frequencies, transfer), synthetic_result()


@pytest.mark.parametrize("tap", [0, 2])
def test_eye_ratio_on_a_pure_gain(library, synthetic, tap):
    table, channel, result = synthetic
    assert result["eye"].height == pytest.approx(LANE_SWING, rel=1e-9)
    trained = SimpleNamespace(pull_up=CODE, pull_down=CODE, tap=tap, channel=channel)

    # both pads swing PAD_HIGH - PAD_LOW, and a repeated bit keeps 1 - 2k/12 of it
    swing = 2 * (PAD_HIGH - PAD_LOW) * FAR_GAIN * (1 - 2 * tap / SEGMENTS)
    assert ami.eye_ratio(trained, table, result, library) == pytest.approx(swing / LANE_SWING, rel=2e-3)


def test_tap_zero_gives_the_analog_lane(library, synthetic):
    table, (frequencies, transfer), result = synthetic
    analog = model.lane_model(table, CODE, CODE, 0, frequencies, transfer)
    bits = result["sent"]
    time, wave = ami.Equalised(analog, 0, library).waveform(bits, UI)
    expected_time, expected = analog.waveform(bits, UI)
    assert time == pytest.approx(expected_time, abs=1e-18)
    assert wave == pytest.approx(expected, abs=1e-12)


def test_closed_lane_eye_or_missing_channel_fails(library, synthetic):
    table, channel, result = synthetic
    trained = SimpleNamespace(pull_up=CODE, pull_down=CODE, tap=1, channel=channel)
    closed = dict(result, eye=SimpleNamespace(height=-0.01))
    with pytest.raises(measure.MeasurementError):
        ami.eye_ratio(trained, table, closed, library)
    with pytest.raises(ami.AmiError):
        ami.eye_ratio(SimpleNamespace(pull_up=CODE, pull_down=CODE, tap=1, channel=None), table, result, library)


# ------------------------------------------------------------------------------
# Lane comparison at 2.5 Gb/s
# ------------------------------------------------------------------------------

FAST = RATE_2G5.ui


def fast_table():
    """The synthetic table on the 2.5 Gb/s record grid, its edges as long as at 2.0 Gb/s."""
    table = model.EdgeTable(corner="typical", vdd=1.2, ui=FAST)
    grid = model.record_grid(ui=FAST)
    shape = 0.5 - 0.5 * np.cos(math.pi * np.clip((grid - 0.7 * FAST) / 75e-12, 0, 1))
    for side in model.SIDES:
        for slot in model.SLOTS:
            table.edges[(0, CODE, side, "rise", slot)] = model.Edge(PAD_LOW, PAD_HIGH, (PAD_HIGH - PAD_LOW) * shape,
                                                                    grid[0])
            table.edges[(0, CODE, side, "fall", slot)] = model.Edge(PAD_HIGH, PAD_LOW, (PAD_LOW - PAD_HIGH) * shape,
                                                                    grid[0])
    return table


def fast_result(latency=1.3):
    sent = lane.prbs7(200)
    time = np.arange(0, (len(sent) + 4) * FAST, SAMPLE)
    wave = np.full(time.size, -LANE_SWING / 2)
    for index, bit in enumerate(sent):
        edge = (index + latency) * FAST
        wave += LANE_SWING * (bit - (sent[index - 1] if index else 0)) * np.clip((time - edge) / (0.2 * FAST), 0, 1)
    window = (lane.SETTLE, time[-1] - FAST / 2)
    eye = measure.eye(time, wave, sent, 0.0, FAST, window)
    first = int(np.ceil((window[0] - eye.delay) / FAST - 1e-9))
    last = int(np.floor((window[1] - eye.delay) / FAST + 1e-9))
    return {"rate": RATE_2G5, "sent": sent, "bits": (first, last), "eye": eye}


@pytest.mark.parametrize("tap", [0, 1, 3])
def test_eye_ratio_at_the_faster_rate(library, synthetic, tap):
    _, channel, _ = synthetic
    result = fast_result()
    trained = SimpleNamespace(pull_up=CODE, pull_down=CODE, tap=tap, channel=channel)
    swing = 2 * (PAD_HIGH - PAD_LOW) * FAR_GAIN * (1 - 2 * tap / SEGMENTS)
    assert ami.eye_ratio(trained, fast_table(), result, library) == pytest.approx(swing / LANE_SWING, rel=2e-3)


def test_tap_zero_gives_the_analog_lane_at_the_faster_rate(library, synthetic):
    _, (frequencies, transfer), _ = synthetic
    analog = model.lane_model(fast_table(), CODE, CODE, 0, frequencies, transfer)
    bits = lane.prbs7(60)
    time, wave = ami.Equalised(analog, 0, library).waveform(bits, FAST)
    expected_time, expected = analog.waveform(bits, FAST)
    assert time == pytest.approx(expected_time, abs=1e-18)
    assert wave == pytest.approx(expected, abs=1e-12)


def test_edges_of_one_rate_refuse_the_other(library, synthetic):
    table, (frequencies, transfer), _ = synthetic
    analog = model.lane_model(table, CODE, CODE, 0, frequencies, transfer)
    with pytest.raises(ami.AmiError):
        ami.Equalised(analog, 1, library).waveform(lane.prbs7(40), FAST)
    fast = model.lane_model(fast_table(), CODE, CODE, 0, frequencies, transfer)
    with pytest.raises(ami.AmiError):
        ami.Equalised(fast, 1, library).waveform(lane.prbs7(40), UI)
