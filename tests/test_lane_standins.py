# ==============================================================================
# test_lane_standins.py    Lane deck, run and figures on stand-in cells
# ==============================================================================

import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kazel import bench, lane, measure, spice, weighted  # noqa: E402

STANDINS = ROOT / "tests" / "standins"
MODEL_AMPLITUDE = 0.2
MODEL_LATENCY = 3.5


MODEL_SHIFT = 0.4           # UI, edge shift of the stand-in's rail term
STEP_GAIN = 0.8             # swing after the code step, 50 ohm sources moved from 40 to 60 ohm of the plant


class Plant:
    """Replica plant stand-in: 40 ohm a side at the found codes, 60 after the step."""

    def impedance(self, pull_up, pull_down, temp):
        return {(7, 10): (40.0, 40.0), (8, 9): (60.0, 60.0)}[(pull_up, pull_down)]


class Trained:
    """Stand-in model: linear-edge NRZ of known height, bit k launched at k * ui;
    a code step scales the wave from half a bit before the step's bit is sampled."""

    def __init__(self, tap=2, length=None):
        self.tap = tap
        self.length = length
        self.source = (50.0, 50.0)
        self.sensitivity = SimpleNamespace(bounded=lambda rail: MODEL_SHIFT * lane.UI)

    def waveform(self, bits, ui, step=None):
        bits = np.asarray(bits)
        count = self.length or bits.size
        time = np.arange(0, (count + 6) * ui, ui / 64)
        centres = (np.arange(bits.size) + MODEL_LATENCY) * ui
        levels = np.where(bits == 1, MODEL_AMPLITUDE, -MODEL_AMPLITUDE)
        wave = np.full(time.shape, levels[0])
        for k in range(1, bits.size):
            wave += (levels[k] - levels[k - 1]) * np.clip((time - centres[k] + ui / 2) / (0.3 * ui) + 0.5, 0, 1)
        if step is not None:
            wave[time >= centres[step.index] - ui / 2] *= step.gain
        return time, wave


def printed(text):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$", text, re.M)}


@pytest.fixture(scope="module")
def inputs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lane_inputs")
    header = folder / "header.sp"
    header.write_text(spice.header("typical"))
    netlist = lane.cell_netlist(folder, STANDINS)
    return header, netlist, weighted.write(netlist, folder)


# ------------------------------------------------------------------------------
# Codes and controls
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code, after", [(7, 8), (8, 7), (1, 2), (14, 13), (10, 9), (5, 6), (11, 12)])
def test_step_flips_the_most_bits(code, after):
    assert lane.stepped(code) == after


@pytest.mark.parametrize("code", [0, 15, -1, 16])
def test_step_refuses_an_end_code(code):
    with pytest.raises(ValueError):
        lane.stepped(code)


def test_controls_refuse_bad_settings():
    with pytest.raises(ValueError):
        lane.Controls(step_byte=11)
    with pytest.raises(ValueError):
        lane.Controls(tap=5)
    with pytest.raises(ValueError):
        lane.Controls(pull_up_after=9)
    assert lane.Controls.from_codes(7, 10, 3).post() == [1, 1, 1, 0]
    assert lane.Controls.from_codes(7, 10, 0).post() == [0, 0, 0, 0]


def test_code_bits_change_at_the_step_byte():
    controls = lane.Controls.from_codes(7, 10, 2)
    bits = controls.bits()
    step = controls.step_byte
    assert [bits[f"pu{k}"][step - 1] for k in range(4)] == [1, 1, 1, 0]
    assert [bits[f"pu{k}"][step] for k in range(4)] == [0, 0, 0, 1]
    assert [bits[f"pd{k}"][step - 1] for k in range(4)] == [0, 1, 0, 1]
    assert [bits[f"pd{k}"][step] for k in range(4)] == [1, 0, 0, 1]


def test_deck_wires_codes_tap_and_replicas(inputs, tmp_path):
    header, netlist, copy = inputs
    controls = lane.Controls.from_codes(7, 10, 3)
    text = lane.deck(header, netlist, tmp_path / "lane.txt", stdcell=STANDINS / "stdcell.sp", copy=copy,
                     controls=controls)
    start = text.index("xtx ")
    pins = text[start:text.index(" tx\n", start)].replace("\n+", " ").split()[1:]
    pull_up = ["code_fall", "code_fall", "code_fall", "code_rise"]
    pull_down = ["code_rise", "code_fall", "low", "high"]
    assert pins[21:25] == pull_up
    assert pins[25:29] == pull_down
    assert pins[29:33] == ["high", "high", "high", "low"]
    assert pins[33] == "high"
    assert pins[34:38] == pull_up and pins[38] == "low"
    assert pins[39:43] == pull_up and pins[43:47] == pull_down and pins[47] == "low"
    assert text.count("sg13g2_dfrbp_1") == 8 + 1 + 2


@pytest.mark.parametrize("tap, weight", [(0, 1), (1, 1), (3, 3), (4, 4)])
def test_deck_sets_the_post_copy_of_the_merged_driver(inputs, tmp_path, tap, weight):
    header, netlist, copy = inputs
    text = lane.deck(header, netlist, tmp_path / "lane.txt", stdcell=STANDINS / "stdcell.sp", copy=copy,
                     controls=lane.Controls.from_codes(7, 10, tap))
    assert re.findall(r"^\.param driver_post_weight = (\S+)$", text, re.M) == [str(weight)]
    assert "driver_post_weight" in lane.PARENTS["driver"].read_text()


# ------------------------------------------------------------------------------
# Deck inputs
# ------------------------------------------------------------------------------

def test_deck_includes_cells_before_parents(inputs, tmp_path):
    header, netlist, copy = inputs
    text = lane.deck(header, netlist, tmp_path / "lane.txt", stdcell=STANDINS / "stdcell.sp", copy=copy)
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes[0] == str(header.resolve())
    assert includes[1] == str(netlist.resolve())
    assert includes[2] == str(copy.resolve())
    for name in ("driver", "replica", "tx", "channel"):
        assert includes.index(str(lane.PARENTS[name].resolve())) > 2
    assert text.splitlines()[0].startswith("KAZEL lane")


def test_deck_refuses_a_missing_input(inputs, tmp_path):
    header, netlist, copy = inputs
    with pytest.raises(FileNotFoundError):
        lane.deck(header, tmp_path / "none.sp", tmp_path / "lane.txt", copy=copy)
    with pytest.raises(FileNotFoundError):
        lane.deck(header, netlist, tmp_path / "lane.txt", parents={"channel": tmp_path / "none.sp"}, copy=copy)
    with pytest.raises(FileNotFoundError):
        lane.deck(header, netlist, tmp_path / "lane.txt", copy=tmp_path / "none.sp")
    with pytest.raises(ValueError):
        lane.deck(header, netlist, tmp_path / "lane.txt", stdcell=STANDINS / "stdcell.sp")


def test_deck_refuses_a_step_past_the_run(inputs, tmp_path):
    header, netlist, copy = inputs
    with pytest.raises(ValueError):
        lane.deck(header, netlist, tmp_path / "lane.txt", stdcell=STANDINS / "stdcell.sp", copy=copy,
                  controls=lane.Controls(step_byte=18))


def test_supply_comes_from_the_header(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(spice.header("slow"))
    assert lane.supply(header) == pytest.approx(1.14)
    header.write_text(".temp 25\n")
    with pytest.raises(ValueError):
        lane.supply(header)


# ------------------------------------------------------------------------------
# Lane stage on stand-in cells
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def staged(inputs, tmp_path_factory):
    header, netlist, _ = inputs
    run = bench.Run(header=header, netlist=netlist, folder=tmp_path_factory.mktemp("lane"), corner="typical",
                    vdd=1.2, temp=25)
    found = SimpleNamespace(pull_up=7, pull_down=10, plant=Plant())
    capture = pytest.MonkeyPatch()
    lines = []
    capture.setattr("builtins.print", lambda *text, **_: lines.append(" ".join(map(str, text))))
    try:
        result = lane.measure(run, found, Trained(tap=2), stdcell=STANDINS / "stdcell.sp")
    finally:
        capture.undo()
    return result, printed("\n".join(lines)), run


def test_lane_on_standins(staged):
    _, figures, _ = staged
    assert figures["prbs7_bits"] >= 127
    assert figures["prbs7_errors"] == 0
    assert figures["eye_height_mv"] > 200
    assert figures["eye_width_ui"] > 0.6
    assert figures["energy_lane_pj_per_bit"] > 0
    assert figures["pad_common_mode_pp_mv"] >= 0
    assert figures["lane_ngspice_cpu_s"] > 0


def test_lane_run_places_the_replica_on_weighted_copies(staged):
    _, _, run = staged
    folder = run.part("lane")
    includes = [line.split()[1] for line in (folder / "lane.sp").read_text().splitlines()
                if line.startswith(".include")]
    view = folder / weighted.REPLICA_FILE
    assert str(view.resolve()) in includes and str(lane.PARENTS["replica"].resolve()) not in includes
    assert includes.index(str((folder / weighted.FILE).resolve())) < includes.index(str(view.resolve()))
    assert view.read_text() == weighted.replica(lane.PARENTS["replica"].read_text(), lane.PARENTS["replica"].name)


def test_lane_prints_codes_step_and_tap(staged):
    _, figures, _ = staged
    assert (figures["lane_pull_up_code"], figures["lane_pull_up_code_after"]) == (7, 8)
    assert (figures["lane_pull_down_code"], figures["lane_pull_down_code_after"]) == (10, 9)
    assert figures["lane_step_byte"] == lane.STEP_BYTE
    assert figures["lane_tap"] == 2


def test_model_ratio_is_model_over_lane(staged):
    _, figures, _ = staged
    expected = 2 * MODEL_AMPLITUDE * 1e3 / figures["eye_height_mv"]
    assert figures["model_eye_ratio_bare"] == pytest.approx(expected, rel=1e-3)
    assert figures["model_eye_height_bare_mv"] == pytest.approx(2 * MODEL_AMPLITUDE * 1e3, rel=1e-3)


def test_model_terms_in_turn(staged):
    _, figures, _ = staged
    lane_height = figures["eye_height_mv"]

    # the step leaves STEP_GAIN of the swing; sampled 0.4 UI off centre, a
    # 0.3 UI edge towards a changed neighbour leaves 2/3 of the level
    stepped = 2 * MODEL_AMPLITUDE * STEP_GAIN * 1e3
    railed = stepped * (2 / 3)
    assert figures["model_eye_height_code_step_mv"] == pytest.approx(stepped, rel=1e-3)
    assert figures["model_eye_ratio_code_step"] == pytest.approx(stepped / lane_height, rel=1e-3)
    assert figures["model_eye_height_rail_mv"] == pytest.approx(railed, rel=1e-3)
    assert figures["model_eye_ratio_rail"] == pytest.approx(railed / lane_height, rel=1e-3)
    assert figures["model_eye_ratio"] == figures["model_eye_ratio_rail"]


def test_pad_figures_on_standins(staged):
    result, figures, _ = staged
    pads = result["pads"]
    first, last = result["bits"]
    ui = lane.UI
    assert pads["span"] == pytest.approx((result["origin"] + (first - 0.5) * ui + pads["eye"].delay,
                                          result["origin"] + (last + 0.5) * ui + pads["eye"].delay), abs=1e-15)
    assert set(pads["runs"].indices) == {k for k in range(first, last + 1)
                                         if result["sent"][k - 1] != result["sent"][k] != result["sent"][k + 1]}
    assert 0.5 < figures["narrowest_pad_bit_ui"] <= 1.0
    assert figures["narrowest_pad_bit_ui"] == pytest.approx(pads["runs"].narrowest()[1] / ui, rel=1e-3)
    assert pads["eye"].delay < result["eye"].delay


def test_model_terms_need_sensitivity_and_source(staged):
    result, _, run = staged
    found = SimpleNamespace(pull_up=7, pull_down=10, plant=Plant())
    controls = lane.Controls.from_codes(7, 10, 2)
    for missing in ("sensitivity", "source"):
        trained = Trained()
        setattr(trained, missing, None)
        with pytest.raises(measure.MeasurementError):
            lane.model_terms(run, found, trained, controls, result)


def test_model_eye_takes_the_lane_bits(staged):
    result, _, _ = staged
    eye = lane.model_eye(Trained(), result)
    assert eye.compared == result["eye"].compared
    assert eye.delay == pytest.approx(MODEL_LATENCY * lane.UI, abs=1e-15)


def test_short_or_garbled_model_fails(staged):
    result, _, _ = staged
    with pytest.raises(measure.MeasurementError):
        lane.model_eye(Trained(length=60), result)

    class Garbled(Trained):
        def waveform(self, bits, ui):
            time, wave = super().waveform(bits, ui)
            wave[wave.size // 2] = np.nan
            return time, wave

    with pytest.raises(measure.MeasurementError):
        lane.model_eye(Garbled(), result)


# ------------------------------------------------------------------------------
# Supply network and rail figures
# ------------------------------------------------------------------------------

def test_deck_feeds_the_ip_through_the_package(inputs, tmp_path):
    header, netlist, copy = inputs
    text = lane.deck(header, netlist, tmp_path / "lane.txt", stdcell=STANDINS / "stdcell.sp", copy=copy)
    elements = {line.split()[0]: line.split()[1:] for line in text.splitlines()
                if line[:1] in ("v", "r", "l", "x") and not line.startswith("xtx")}
    assert elements["vsupply"][:2] == ["supply", "0"]
    assert elements["rpackage_vdd"] == ["supply", "vdd_package", "50m"]
    assert elements["lpackage_vdd"] == ["vdd_package", "vdd", "0.1n"]
    assert elements["rpackage_vss"] == ["0", "vss_package", "50m"]
    assert elements["lpackage_vss"] == ["vss_package", "vss", "0.1n"]
    start = text.index("xtx ")
    pins = text[start:text.index(" tx\n", start)].replace("\n+", " ").split()[1:]
    assert pins[-len(lane.GROUPS) - 1:] == [*lane.GROUPS, "vss"]
    for pin in lane.GROUPS:
        assert elements[f"vgroup_{pin}"] == ["vdd", pin, "0"]

    # far end, calibration resistor and bench drivers stay on the bench ground
    assert elements["xchannel"][-2:] == ["0", "channel"]
    assert elements["rext"][1] == "0"
    assert elements["xbuffer_ck0"][-3:] == ["vddb", "0", "sg13g2_buf_4"]
    assert all("uic" not in line for line in text.splitlines() if line.startswith("tran "))


def test_peak_to_peak_of_a_sine():
    time = np.linspace(0, 10e-9, 2001)
    wave = 1.2 + 0.015 * np.sin(2 * np.pi * 1e9 * time)
    assert lane.peak_to_peak(time, wave, (1e-9, 9e-9)) == pytest.approx(0.030, rel=1e-4)
    assert lane.peak_to_peak(time, -wave, (1e-9, 9e-9)) == pytest.approx(0.030, rel=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_peak_to_peak_leaves_out_a_spike_outside_the_window(sign):
    time = np.linspace(0, 10e-9, 2001)
    wave = 0.01 * np.sin(2 * np.pi * 1e9 * time)
    wave[(time > 0.5e-9) & (time < 0.6e-9)] = sign * 0.2
    assert lane.peak_to_peak(time, wave, (1e-9, 9e-9)) == pytest.approx(0.020, rel=1e-4)
    assert lane.peak_to_peak(time, wave, (0.4e-9, 9e-9)) == pytest.approx(0.21, rel=1e-3)


def test_peak_to_peak_refuses_a_bad_wave_or_window():
    time = np.linspace(0, 10e-9, 101)
    wave = np.sin(time * 1e9)
    with pytest.raises(measure.MeasurementError):
        lane.peak_to_peak(time, wave, (1e-9, 11e-9))
    with pytest.raises(measure.MeasurementError):
        lane.peak_to_peak(time, wave, (5e-9, 5e-9))
    garbled = wave.copy()
    garbled[50] = np.nan
    with pytest.raises(measure.MeasurementError):
        lane.peak_to_peak(time, garbled, (1e-9, 9e-9))


def test_rail_figures_take_vdd_less_vss_over_the_window(staged):
    result, _, run = staged
    waves = dict(result["waves"])
    time = waves["time"]
    window = result["window"]

    # the rail ripples by 2 x 12 mV under a 50 mV common bounce; the
    # package current swings by 2 x 4 mA, and a spike before the window
    # must not count
    bounce = 0.05 * np.sin(2 * np.pi * 0.3e9 * time)
    waves["v(vss)"] = bounce
    waves["v(vdd)"] = run.vdd + bounce + 0.012 * np.sin(2 * np.pi * 1.1e9 * time)
    waves["i(vsupply)"] = -0.015 + 0.004 * np.sin(2 * np.pi * 0.7e9 * time)
    spike = (time > window[0] - 1e-9) & (time < window[0] - 0.5e-9)
    waves["v(vdd)"] = np.where(spike, run.vdd + 0.3, waves["v(vdd)"])
    waves["i(vsupply)"] = np.where(spike, -0.2, waves["i(vsupply)"])
    for pin in lane.GROUPS:
        waves[f"i(vgroup_{pin})"] = -waves["i(vsupply)"] / len(lane.GROUPS)

    found = lane.figures(waves, run.vdd)
    assert found["rail_ripple_mv"] == pytest.approx(24.0, rel=0.01)
    assert found["supply_current_pp_ma"] == pytest.approx(8.0, rel=0.01)
    assert found["eye_height_mv"] == pytest.approx(result["eye_height_mv"])


@pytest.mark.parametrize("probe", ["v(vdd)", "v(vss)", "i(vsupply)"])
def test_rail_figures_need_their_probes(staged, probe):
    result, _, run = staged
    waves = {name: wave for name, wave in result["waves"].items() if name != probe}
    with pytest.raises(measure.MeasurementError):
        lane.figures(waves, run.vdd)


def test_lane_prints_rail_figures(staged):
    result, figures, _ = staged
    waves = result["waves"]
    rail = waves["v(vdd)"] - waves["v(vss)"]
    inside = (waves["time"] >= result["window"][0]) & (waves["time"] <= result["window"][1])
    assert figures["rail_ripple_mv"] == pytest.approx(np.ptp(rail[inside]) * 1e3, rel=0.01, abs=1e-3)
    assert figures["supply_current_pp_ma"] > 0


# ------------------------------------------------------------------------------
# Energy split
# ------------------------------------------------------------------------------

def test_split_on_standins_sums_to_the_total(staged):
    result, figures, _ = staged
    split = [figures[f"energy_{name}_pj_per_bit"] for name in lane.GROUPS.values()]
    assert sum(split) == pytest.approx(figures["energy_lane_pj_per_bit"], rel=lane.SPLIT_TOLERANCE)
    # the stand-in legs carry the output current, far more than anything else
    assert figures["energy_legs_pj_per_bit"] > 0.5 * figures["energy_lane_pj_per_bit"]


def split_waves(scale=1.0):
    time = np.linspace(0, 10e-9, 1001)
    waves = {"time": time}
    for k, pin in enumerate(lane.GROUPS):
        waves[f"i(vgroup_{pin})"] = np.full_like(time, (k + 1) * 1e-3)
    return waves


def test_split_known_answer():
    # group k draws (k + 1) mA at 1.2 V for 10 bits of 0.5 ns: (k + 1) x 0.6 pJ a bit
    split = lane.split_energy(split_waves(), 1.2, 2e-9, 10, 36 * 0.6e-12)
    for k, name in enumerate(lane.GROUPS.values()):
        assert split[name] == pytest.approx((k + 1) * 0.6e-12, rel=1e-9)


@pytest.mark.parametrize("total", [36 * 0.6e-12 * 1.02, 36 * 0.6e-12 * 0.98, 0.0, -36 * 0.6e-12])
def test_split_off_the_total_fails(total):
    with pytest.raises(measure.MeasurementError):
        lane.split_energy(split_waves(), 1.2, 2e-9, 10, total)


def test_split_with_a_group_missing_fails():
    waves = split_waves()
    del waves["i(vgroup_vdd_decap)"]
    with pytest.raises(measure.MeasurementError):
        lane.split_energy(waves, 1.2, 2e-9, 10, 36 * 0.6e-12)


def test_energy_is_composed_with_the_search_window(staged):
    _, figures, _ = staged
    assert figures["search_energy_pj_per_bit"] > 0
    assert figures["energy_pj_per_bit"] == pytest.approx(
        figures["energy_lane_pj_per_bit"] + figures["search_energy_pj_per_bit"], rel=1e-3)


def test_composed_energy_known_answer():
    # 2.048 nJ over 1024 words of 16 bits is 0.125 pJ a bit
    window = SimpleNamespace(per_bit=lambda interval: 2.048e-9 / (interval * 16))
    assert lane.composed_energy(5.0, window) == pytest.approx(5.125, rel=1e-9)
    assert lane.composed_energy(5.0, window, interval=2048) == pytest.approx(5.0625, rel=1e-9)


@pytest.mark.parametrize("value", [0.0, -5.0, float("nan")])
def test_composed_energy_refuses_no_lane_energy(value):
    window = SimpleNamespace(per_bit=lambda interval: 1e-13)
    with pytest.raises(measure.MeasurementError):
        lane.composed_energy(value, window)
