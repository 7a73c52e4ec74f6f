# ==============================================================================
# test_search.py           Search window deck and energy
# ==============================================================================

import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kazel import bench, lane, measure, search, spice, weighted  # noqa: E402
from kazel.measure import MeasurementError  # noqa: E402

STANDINS = ROOT / "tests" / "standins"
VDD      = 1.2
ON       = 2e-3       # window current, A
LEAK     = 50e-6      # off-state current, large so that its sign shows


# ------------------------------------------------------------------------------
# Window timing
# ------------------------------------------------------------------------------

def test_window_follows_the_search_rule():
    assert search.window_words() == 16 + 12 * 8 + 1
    assert search.strobe_count() == 14
    rise, fall, pulses = search.timing()
    assert fall - rise == pytest.approx(113 * search.WORD)
    assert len(pulses) == 14
    assert pulses[2][0] - rise == pytest.approx((16 + 4) * search.WORD)
    assert pulses[-1][1] == pytest.approx(fall - search.WORD)
    assert search.stop_time() > fall + search.QUIET


@pytest.mark.parametrize("strobes, lead", [(0, 16), (12, -8), (12, 12)])
def test_timing_refuses_bad_windows(strobes, lead):
    with pytest.raises(ValueError):
        search.timing(strobes, lead)


# ------------------------------------------------------------------------------
# Energy on a known current
# ------------------------------------------------------------------------------

def current_wave(rise, fall, stop, spike=0.0, tail=0.0):
    """Leakage, then ON from rise to fall, a triangle of spike amperes 2 ns wide at rise, and the
    leakage again; tail is a step left after the window."""
    time = np.unique(np.concatenate([np.linspace(0, stop, 2001), [rise, rise + 1e-9, rise + 2e-9, fall,
                                                                   fall + 1e-12]]))
    current = np.full(time.shape, LEAK)
    current[(time > rise) & (time <= fall)] = ON
    current += spike * np.interp(time, [rise, rise + 1e-9, rise + 2e-9], [0, 1, 0], left=0, right=0)
    current[time > fall] += tail
    return time, current


def test_window_energy_known_answer():
    rise, fall, stop = 16e-9, 920e-9, 1000e-9
    time, current = current_wave(rise, fall, stop, spike=10e-3)
    energy, leak = search.window_energy(time, current, VDD, rise, fall)
    expected = VDD * ((ON - LEAK) * (fall - rise) + 10e-3 * 1e-9)
    assert leak == pytest.approx(LEAK, rel=1e-9)
    assert energy == pytest.approx(expected, rel=1e-4)

    # no correction, or one of the wrong sign, lies far outside the tolerance
    drawn = VDD * measure.integral(time, current, 0, stop)
    for wrong in (drawn, drawn + VDD * LEAK * stop):
        assert wrong != pytest.approx(expected, rel=1e-2)


def test_window_energy_scales_with_supply_and_current():
    rise, fall, stop = 16e-9, 920e-9, 1000e-9
    time, current = current_wave(rise, fall, stop)
    single, _ = search.window_energy(time, current, VDD, rise, fall)
    double, _ = search.window_energy(time, 2 * current, VDD, rise, fall)
    assert double == pytest.approx(2 * single, rel=1e-9)
    assert search.window_energy(time, current, 2 * VDD, rise, fall)[0] == pytest.approx(2 * single, rel=1e-9)


def test_current_that_does_not_return_fails():
    rise, fall, stop = 16e-9, 920e-9, 1000e-9
    time, current = current_wave(rise, fall, stop, tail=0.01 * ON)
    with pytest.raises(MeasurementError):
        search.window_energy(time, current, VDD, rise, fall)


@pytest.mark.parametrize("rise, fall", [(0.5e-9, 900e-9), (16e-9, 990e-9), (500e-9, 400e-9)])
def test_window_without_off_state_fails(rise, fall):
    time, current = current_wave(16e-9, 900e-9, 1000e-9)
    with pytest.raises(MeasurementError):
        search.window_energy(time, current, VDD, rise, fall)


def test_energy_per_bit_over_the_interval():
    assert search.energy_per_bit(2.2e-9) == pytest.approx(2.2e-9 / (1024 * 16))
    assert search.energy_per_bit(2.2e-9, 4096) == pytest.approx(2.2e-9 / (4096 * 16))
    with pytest.raises(ValueError):
        search.energy_per_bit(2.2e-9, 100)
    with pytest.raises(ValueError):
        search.energy_per_bit(float("nan"))


# ------------------------------------------------------------------------------
# Figures from a waveform file
# ------------------------------------------------------------------------------

VREF = 0.6
VIN  = 0.605


def synthetic_waves(step=0.1e-9, vref_tau=20e-9, vin_tau=40e-9):
    """rep_en and cmp_clk on the window's timing, the current of test_window_energy_known_answer,
    and vref and vin settling exponentially from rep_en."""
    rise, fall, pulses = search.timing()
    stop = search.stop_time()
    time = np.arange(0, stop + step / 2, step)
    enable = np.where((time >= rise) & (time < fall), VDD, 0.0)
    clock = np.zeros_like(time)
    for high, low in pulses:
        clock[(time >= high) & (time < low)] = VDD
    current = np.where((time >= rise) & (time < fall), ON, LEAK)
    after = np.clip(time - rise, 0, None)
    vref = VREF - 5e-3 * np.exp(-after / vref_tau)
    vin = VIN + 5e-3 * np.exp(-after / vin_tau)
    return {"time": time, "i(vcalibration)": current, "v(rep_en)": enable, "v(cmp_clk)": clock,
            "v(vref)": vref, "v(vin)": vin, "v(cmp_out)": np.zeros_like(time)}


def test_figures_of_a_known_window():
    found = search.figures(synthetic_waves(), VDD)
    assert found["strobes"] == 14
    assert found["seconds"] == pytest.approx(113 * search.WORD, abs=0.2e-9)
    assert found["energy"] == pytest.approx(VDD * (ON - LEAK) * 113 * search.WORD, rel=2e-3)
    assert found["off_power"] == pytest.approx(VDD * LEAK, rel=1e-6)

    # strobes 32, 96 and 160 ns after rep_en: 5 mV at tau 20 ns is within 0.1 mV
    # from the second, at tau 40 ns only from the third
    assert found["vref_settle"] == pytest.approx(96e-9, abs=0.5e-9)
    assert found["vin_settle"] == pytest.approx(160e-9, abs=0.5e-9)
    ahead = 160e-9 - search.SAMPLE_AHEAD
    expected = 5e-3 * (np.exp(-ahead / 40e-9) + np.exp(-ahead / 20e-9))
    assert found["input_error"] == pytest.approx(expected, rel=0.02)


def test_settling_swaps_with_its_inputs():
    found = search.figures(synthetic_waves(vref_tau=40e-9, vin_tau=20e-9), VDD)
    assert found["vref_settle"] == pytest.approx(160e-9, abs=0.5e-9)
    assert found["vin_settle"] == pytest.approx(96e-9, abs=0.5e-9)


def test_settled_from_the_first_strobe():
    edges = np.array([1.0, 2.0, 3.0])
    assert search.settled(edges, [0.6, 0.6, 0.6], 0.5) == pytest.approx(0.5)
    assert search.settled(edges, [0.6, 0.6002, 0.6], 0.5) == pytest.approx(2.5)
    with pytest.raises(MeasurementError):
        search.settled(edges, [0.6, float("nan"), 0.6], 0.5)


def test_figures_refuse_a_wrong_strobe_count():
    waves = synthetic_waves()
    rise, fall, pulses = search.timing()
    high, low = pulses[5]
    waves["v(cmp_clk)"][(waves["time"] >= high) & (waves["time"] < low)] = 0.0
    with pytest.raises(MeasurementError):
        search.figures(waves, VDD)


def test_figures_refuse_a_short_window():
    waves = synthetic_waves()
    rise, fall, _ = search.timing()
    waves["v(rep_en)"][waves["time"] >= fall - search.WORD] = 0.0
    with pytest.raises(MeasurementError):
        search.figures(waves, VDD)


def write_waves(path, waves):
    names = ["time", *search.PROBES]
    np.savetxt(path, np.column_stack([waves[name] for name in names]), header=" ".join(names), comments="")


def test_waveform_file_round_trip(tmp_path):
    path = tmp_path / "search.txt"
    write_waves(path, synthetic_waves(step=0.5e-9))
    found = search.figures(search.read(path), VDD)
    assert found["strobes"] == 14


def test_missing_or_garbled_waveform_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        search.read(tmp_path / "missing.txt")
    path = tmp_path / "search.txt"
    write_waves(path, synthetic_waves(step=0.5e-9))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[1], "nonsense", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        search.read(path)
    path.write_text("\n".join(lines[:1] + lines[1:50] + [" ".join(lines[60].split()[:-1])]) + "\n")
    with pytest.raises(MeasurementError):
        search.read(path)


def test_waveform_file_without_a_probe_fails(tmp_path):
    path = tmp_path / "search.txt"
    write_waves(path, synthetic_waves(step=0.5e-9))
    path.write_text(path.read_text().replace("i(vcalibration)", "i(vsupply)", 1))
    with pytest.raises(MeasurementError):
        search.read(path)


def test_analysis_time_from_the_log():
    assert search.analysis_seconds("Total analysis time (seconds) = 12.5\n") == pytest.approx(12.5)
    with pytest.raises(search.SearchError):
        search.analysis_seconds("Total elapsed time (seconds) = 3\n")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inputs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("search_inputs")
    header = folder / "header.sp"
    header.write_text(spice.header("typical"))
    return header, lane.cell_netlist(folder, STANDINS)


def elements(text):
    """Instance lines with their continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    return [line.split() for line in joined.splitlines() if line and line[0].lower() in "vxr"]


def test_deck_wires_the_three_cells_on_their_own_meter(inputs, tmp_path):
    header, netlist = inputs
    text = search.deck(header, netlist, tmp_path / "search.txt", 7, 10, stdcell=STANDINS / "stdcell.sp")
    lines = elements(text)
    meter = [line for line in lines if line[0] == "vcalibration"]
    assert meter == [["vcalibration", "vdd", "vdd_calibration", "0"]]
    users = {line[0]: line[-1] for line in lines if "vdd_calibration" in line[1:] and line[0] != "vcalibration"}
    assert users == {"xreplica": "replica", "xpadcal": "pad", "xreference": "calref", "xcompare": "comparator"}

    replica = next(line for line in lines if line[0] == "xreplica")
    assert replica[1:6] == ["high", "high", "high", "low", "low"]
    assert replica[6:10] == ["high", "high", "high", "low"]
    assert replica[10:15] == ["low", "high", "low", "high", "low"]
    assert replica[15:20] == ["calcore", "calmid", "rep_en", "vdd_calibration", "0"]


def test_deck_drives_the_pins_from_kit_cells(inputs, tmp_path):
    header, netlist = inputs
    text = search.deck(header, netlist, tmp_path / "search.txt", 7, 7, stdcell=STANDINS / "stdcell.sp")
    lines = elements(text)
    assert ["xbuffer_rep_en", "rep_en", "rep_en_source", "vddb", "0", "sg13g2_buf_4"] in lines
    assert ["xbuffer_cmp_clk", "cmp_clk", "cmp_clk_source", "vddb", "0", "sg13g2_buf_4"] in lines
    sources = [line for line in lines if line[0].startswith("v")]
    pins = {"rep_en", "cmp_clk", "high", "low", "calpad", "calcore", "calmid", "vin", "vref", "cmp_out"}
    assert all(not pins & set(line[1:3]) for line in sources)
    assert any(line[-1] == "sg13g2_dfrbp_1" and line[4] == "cmp_out" for line in lines)
    assert ["rext", "calpad", "0", "604"] in lines

    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes.index(str(netlist.resolve())) < includes.index(str(search.REPLICA.resolve()))


def test_deck_places_the_replica_view_after_its_weighted_copy(inputs, tmp_path):
    header, netlist = inputs
    copy = weighted.write(netlist, tmp_path)
    view = weighted.write_replica(search.REPLICA, tmp_path)
    text = search.deck(header, netlist, tmp_path / "search.txt", 7, 7, stdcell=STANDINS / "stdcell.sp",
                       replica=view, copy=copy)
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes[1:4] == [str(netlist.resolve()), str(copy.resolve()), str(view.resolve())]
    with pytest.raises(FileNotFoundError):
        search.deck(header, netlist, tmp_path / "search.txt", 7, 7, stdcell=STANDINS / "stdcell.sp",
                    replica=view, copy=tmp_path / "none.sp")


def test_deck_refuses_bad_inputs(inputs, tmp_path):
    header, netlist = inputs
    with pytest.raises(FileNotFoundError):
        search.deck(header, tmp_path / "none.sp", tmp_path / "search.txt", 7, 7, stdcell=STANDINS / "stdcell.sp")
    for codes in ((16, 7), (7, -1), (7.5, 7)):
        with pytest.raises(ValueError):
            search.deck(header, netlist, tmp_path / "search.txt", *codes, stdcell=STANDINS / "stdcell.sp")


# ------------------------------------------------------------------------------
# Window on stand-in cells
# ------------------------------------------------------------------------------

def test_window_on_standins(inputs, tmp_path, capsys):
    header, netlist = inputs
    run = bench.Run(header=header, netlist=netlist, folder=tmp_path, corner="typical", vdd=VDD, temp=25)
    result = search.measure(run, SimpleNamespace(pull_up=7, pull_down=7), stdcell=STANDINS / "stdcell.sp")

    # 604 ohm segments at code 7, 1 ohm pad strap, 10 kohm divider legs
    drawn = VDD ** 2 * (1 / (604 + 1 + 604) + 1 / (604 + 604) + 1 / 20e3)
    assert result.energy == pytest.approx(drawn * 113 * search.WORD, rel=0.01)
    assert result.strobes == 14 and result.words == 113
    assert result.off_power < 1e-6 * drawn
    assert result.per_bit() == pytest.approx(result.energy / (1024 * 16))
    printed = capsys.readouterr().out
    for name in ("search_window_energy_nj", "search_window_words", "search_energy_pj_per_bit",
                 "search_ngspice_cpu_s"):
        assert re.search(rf"^{name} = [-+0-9.eE]+$", printed, re.M)
