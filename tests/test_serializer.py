# ==============================================================================
# test_serializer.py       Serializer bench stimulus and figures
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import serializer  # noqa: E402
from kazel import bench, lane, nrz  # noqa: E402
from kazel.lane import prbs7  # noqa: E402
from kazel.rate import RATE_2G0, RATE_2G5  # noqa: E402

UI    = RATE_2G0.ui
VDD   = 1.2
DELAY = 150e-12
SKEW  = 3e-12
SENT  = prbs7(4 * serializer.CYCLES)


def ramps(time, changes, first, edge=serializer.EDGE):
    """Wave with linear edges centred on each (time, level) change."""
    corners = [(time[0], first)]
    level = first
    for at, new in changes:
        if new != level:
            corners += [(at - edge / 2, level), (at + edge / 2, new)]
            level = new
    corners.append((time[-1], level))
    points = np.array(corners)
    return VDD * np.interp(time, points[:, 0], points[:, 1])


def ideal_waves(sent=SENT, skew=SKEW, late=0.0, quadrature=0.0, high=None, rate=RATE_2G0):
    """Bench signals of a serializer with a fixed delay and exact bit widths.

    Rising edges of q and the falling edges of qb that pair with them come
    late more than the rest, ph1 carries the quadrature error and every phase
    is high for the given time (half its period unless given). Data changes
    1.5 UI ahead of its slot.
    """
    high = rate.phase_period / 2 if high is None else high
    time = np.arange(0.0, serializer.stop_time(rate), 2e-12)
    middle = serializer.EDGE / 2
    waves = {"time": time}
    for slot in range(4):
        shift = quadrature if slot == serializer.SHIFTED else 0.0
        rises = [serializer.slot_start(rate, cycle, slot) + middle + shift for cycle in range(serializer.CYCLES + 1)]
        waves[f"ph{slot}"] = ramps(time, [(at + offset, level) for at in rises
                                          for offset, level in ((0.0, 1), (high, 0))], 0)
        bits = sent[slot::4]
        waves[f"n{slot}"] = ramps(time, [(serializer.slot_start(rate, cycle, slot) - 1.5 * rate.ui + middle,
                                          bits[cycle]) for cycle in range(1, len(bits))], bits[0])
    starts = [serializer.slot_start(rate, index // 4, index % 4) + middle + DELAY for index in range(len(sent))]
    starts = [at + (late if bit else 0.0) for at, bit in zip(starts, sent)]
    waves["q"] = ramps(time, list(zip(starts, sent)), sent[0])
    waves["qb"] = ramps(time, [(at + skew, 1 - bit) for at, bit in zip(starts, sent)], 1 - sent[0])
    return waves


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rate, ahead", [(RATE_2G0, 0.75e-9), (RATE_2G5, 0.6e-9)])
def test_data_changes_halfway_between_slots(rate, ahead):
    line = serializer.data_source(rate, 2, [0, 1, 1, 0], VDD)
    assert line.startswith("vd2 d2 0 pwl(")
    words = line[line.index("(") + 1:-1].split()
    times = [float(word[:-1]) * 1e-9 for word in words[0::2]]
    levels = [float(word) for word in words[1::2]]
    assert levels == [0.0, 0.0, 1.2, 1.2, 0.0]
    closed = serializer.slot_start(rate, 0, 2) + rate.ui
    opened = serializer.slot_start(rate, 1, 2)
    assert times[1] == pytest.approx((closed + opened) / 2, abs=1e-15)
    assert times[3] == pytest.approx(serializer.slot_start(rate, 3, 2) - ahead, abs=1e-15)


@pytest.mark.parametrize("rate, first, period", [(RATE_2G0, 1.0e-9, 2.0e-9), (RATE_2G5, 0.8e-9, 1.6e-9)])
def test_slots_follow_the_unit_interval(rate, first, period):
    assert serializer.slot_start(rate, 0, 0) == pytest.approx(first, abs=1e-15)
    assert serializer.slot_start(rate, 3, 1) - serializer.slot_start(rate, 0, 0) == pytest.approx(
        3 * period + period / 4, abs=1e-15)


def pulse(line):
    """Delay, width and period of a pulse source line, in s."""
    words = line[line.index("(") + 1:-1].split()
    delay, width, period = (float(words[index][:-1]) * 1e-9 for index in (2, 5, 6))
    return delay, width, period


@pytest.mark.parametrize("quadrature", [5e-12, -5e-12])
def test_quadrature_error_moves_ck90_alone(quadrature):
    for phase in range(4):
        delay, _, period = pulse(serializer.clock_source(RATE_2G0, phase, VDD, quadrature=quadrature))
        moved = quadrature if phase == 1 else 0.0
        assert delay == pytest.approx(serializer.slot_start(RATE_2G0, 0, phase) + moved, abs=0.05e-12)
        assert period == pytest.approx(2e-9)
    assert serializer.clock_source(RATE_2G0, 1, VDD).startswith("vck90 ck90_source 0 pulse(0 1.2 ")


@pytest.mark.parametrize("rate, duty, high", [(RATE_2G0, 0.02, 1.04e-9), (RATE_2G0, -0.02, 0.96e-9),
                                              (RATE_2G0, 0.0, 1.0e-9), (RATE_2G5, 0.02, 0.832e-9),
                                              (RATE_2G5, -0.02, 0.768e-9)])
def test_duty_error_sets_the_high_time_of_every_phase(rate, duty, high):
    for phase in range(4):
        delay, width, _ = pulse(serializer.clock_source(rate, phase, VDD, duty=duty))
        assert delay == pytest.approx(serializer.slot_start(rate, 0, phase), abs=0.05e-12)
        assert width + serializer.EDGE == pytest.approx(high, abs=0.05e-12)


def test_duty_error_beyond_a_quarter_raises():
    with pytest.raises(ValueError):
        serializer.clock_source(RATE_2G0, 0, VDD, duty=0.3)


def test_runs_hold_every_sign_combination():
    errors = set(serializer.RUNS.values())
    assert errors == {(quadrature * 5e-12, duty * 0.02) for quadrature in (1, -1) for duty in (1, -1)}
    assert len(serializer.RUNS) == len(errors)


def bench_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt serializer n0 n1 n2 n3 ph0 ph1 ph2 ph3 q qb vdd vss\n.ends\n")
    return bench.Run(header=tmp_path / "header.spice", netlist=netlist, folder=tmp_path, corner="typical",
                     vdd=VDD, temp=25.0)


def test_deck_drives_the_cell_through_clkbuf(tmp_path, monkeypatch):
    run = bench_run(tmp_path, monkeypatch)
    netlist = run.netlist
    text = serializer.deck(run, SENT, RATE_2G0, quadrature=-5e-12, duty=0.02)
    lines = text.splitlines()
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes.index(str(netlist)) < includes.index(str(ROOT / "circuits" / "clkbuf.sp"))
    assert "xclock ck0 ck90 ck180 ck270 rstb ph0 ph1 ph2 ph3 clkb vddb 0 clkbuf" in lines
    for name in serializer.CLOCKS:
        assert f"xbuffer_{name} {name} {name}_source vddb 0 sg13g2_buf_4" in lines
    assert serializer.clock_source(RATE_2G0, 1, VDD, -5e-12, 0.02) in lines
    assert sum(line.endswith(" serializer") for line in lines) == 2
    assert not any(line.startswith("vck") and " ph" in line for line in lines)



@pytest.mark.parametrize("rate", [RATE_2G0, RATE_2G5])
def test_reset_released_while_ck0_is_low(rate):
    first = serializer.slot_start(rate, 0, 0)
    released = lane.reset_release(rate)
    assert first + rate.phase_period / 2 + serializer.EDGE < released
    assert released + serializer.EDGE < first + rate.phase_period


def test_deck_at_2g5_runs_625_mhz_phases(tmp_path, monkeypatch):
    run = bench_run(tmp_path, monkeypatch)
    lines = serializer.deck(run, SENT, RATE_2G5, quadrature=5e-12, duty=-0.02).splitlines()
    assert lines[0].startswith("* serializer bench, 2.5 Gb/s PRBS7, +5 ps on ck90, -2 % duty")
    sources = [line for line in lines if line.startswith("vck")]
    assert len(sources) == 4
    for phase, line in enumerate(sources):
        delay, width, period = pulse(line)
        moved = 5e-12 if phase == 1 else 0.0
        assert period == pytest.approx(1.6e-9, abs=1e-15)
        assert delay == pytest.approx(0.8e-9 + phase * 0.4e-9 + moved, abs=0.05e-12)
        assert width + serializer.EDGE == pytest.approx(0.768e-9, abs=0.05e-12)
    reset = next(line for line in lines if line.startswith("vrstb"))
    assert "pwl(0 0 2.0000n 0 2.0500n 1.2)" in reset

    # 33 cycles of 1.6 ns, a fifth shorter than at 2.0 Gb/s
    stop = next(line for line in lines if line.startswith(".tran")).split()[2]
    assert float(stop[:-1]) * 1e-9 == pytest.approx(0.8e-9 + 33 * 1.6e-9 + 0.8e-9, abs=1e-12)
    assert serializer.stop_time(RATE_2G5) == pytest.approx(0.8 * serializer.stop_time(RATE_2G0))


def test_cell_pins_follow_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt serializer q qb vdd vss n3 n2 n1 n0\n"
                       "+ ph0 ph1 ph2 ph3\nX0 q qb vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert serializer.cell_pins(netlist) == "q qb vdd vss n3 n2 n1 n0 ph0 ph1 ph2 ph3".split()


def test_cell_pins_missing_raise(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt serializer n0 n1 n2 n3 ph0 ph1 ph2 ph3 q vdd vss\n.ends\n")
    with pytest.raises(bench.BenchError):
        serializer.cell_pins(netlist)
    netlist.write_text(".subckt retimer a b\n.ends\n")
    with pytest.raises(bench.BenchError):
        serializer.cell_pins(netlist)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_ideal_serializer_figures():
    found = serializer.measure_run(ideal_waves(), SENT, VDD, RATE_2G0)
    assert found["bits_compared"] == 2 * serializer.COMPARED
    assert found["bit_errors"] == 0
    assert found["narrowest_bit_q_ui"] == pytest.approx(1.0, abs=2e-3)
    assert found["narrowest_bit_qb_ui"] == pytest.approx(1.0, abs=2e-3)
    assert found["skew_ps"] == pytest.approx(SKEW * 1e12, abs=0.1)
    assert found["data_setup_ps"] == pytest.approx(750, abs=1)
    assert found["data_hold_ps"] == pytest.approx(750, abs=1)


def test_ideal_serializer_has_no_crossing_offset():
    found = serializer.measure_run(ideal_waves(), SENT, VDD, RATE_2G0)
    assert found["crossing_offset_ps"] == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("late", [6e-12, -6e-12])
def test_late_rising_edges_give_offset_and_narrow_bits(late):
    found = serializer.measure_run(ideal_waves(skew=0.0, late=late), SENT, VDD, RATE_2G0)
    assert found["crossing_offset_ps"] == pytest.approx(late * 1e12, abs=0.2)
    assert found["narrowest_bit_ui"] == pytest.approx(1 - abs(late) / UI, abs=1e-3)
    assert found["skew_ps"] == pytest.approx(0.0, abs=0.1)


def test_margins_ignore_duty_error():
    found = serializer.measure_run(ideal_waves(high=1.04e-9), SENT, VDD, RATE_2G0)
    assert found["data_setup_ps"] == pytest.approx(750, abs=1)
    assert found["data_hold_ps"] == pytest.approx(750, abs=1)


@pytest.mark.parametrize("quadrature, setup, hold", [(5e-12, 750, 745), (-5e-12, 745, 750)])
def test_margins_follow_the_closing_phase(quadrature, setup, hold):
    found = serializer.measure_run(ideal_waves(quadrature=quadrature), SENT, VDD, RATE_2G0)
    assert found["data_setup_ps"] == pytest.approx(setup, abs=0.5)
    assert found["data_hold_ps"] == pytest.approx(hold, abs=0.5)


def test_wrong_bit_gives_errors_and_no_width():
    waves = ideal_waves()
    wrong = list(SENT)
    wrong[60] ^= 1
    waves["qb"] = ideal_waves(wrong)["qb"]
    found = serializer.measure_run(waves, SENT, VDD, RATE_2G0)
    assert found["bit_errors"] == 1
    assert "narrowest_bit_ui" not in found


def test_qb_a_bit_late_raises():
    waves = ideal_waves(skew=UI)
    with pytest.raises(nrz.MeasurementError):
        serializer.measure_run(waves, SENT, VDD, RATE_2G0)


def test_missing_wave_raises():
    waves = ideal_waves()
    del waves["ph2"]
    with pytest.raises(nrz.MeasurementError):
        serializer.measure_run(waves, SENT, VDD, RATE_2G0)


def test_ideal_serializer_figures_at_2g5():
    found = serializer.measure_run(ideal_waves(rate=RATE_2G5), SENT, VDD, RATE_2G5)
    assert found["bits_compared"] == 2 * serializer.COMPARED
    assert found["bit_errors"] == 0
    assert found["narrowest_bit_ui"] == pytest.approx(1.0, abs=2e-3)
    assert found["skew_ps"] == pytest.approx(SKEW * 1e12, abs=0.1)
    assert found["crossing_offset_ps"] == pytest.approx(0.0, abs=0.1)
    assert found["data_setup_ps"] == pytest.approx(600, abs=1)
    assert found["data_hold_ps"] == pytest.approx(600, abs=1)


@pytest.mark.parametrize("late", [20e-12, -20e-12])
def test_late_rising_edges_at_2g5_count_in_its_own_unit_interval(late):
    found = serializer.measure_run(ideal_waves(skew=0.0, late=late, rate=RATE_2G5), SENT, VDD, RATE_2G5)
    assert found["narrowest_bit_ui"] == pytest.approx(0.95, abs=1e-3)
    assert found["crossing_offset_ps"] == pytest.approx(late * 1e12, abs=0.2)


def test_waves_at_2g5_measured_as_2g0_fail():
    with pytest.raises(nrz.MeasurementError):
        serializer.measure_run(ideal_waves(rate=RATE_2G5), SENT, VDD, RATE_2G0)


def wave_table(waves):
    names = " ".join(["time"] + [f"v({name})" for name in serializer.SIGNALS])
    rows = np.column_stack([waves["time"]] + [waves[name] for name in serializer.SIGNALS])
    return names + "\n" + "\n".join(" ".join(f"{value:.7e}" for value in row) for row in rows) + "\n"


@pytest.mark.parametrize("damage", [None, "garbled", "missing"])
def test_run_reads_its_own_wave_file(tmp_path, monkeypatch, damage):
    text = wave_table(ideal_waves(rate=RATE_2G5))
    if damage == "garbled":
        lines = text.splitlines()
        lines[500] = lines[500].replace(" ", " x", 1)
        text = "\n".join(lines) + "\n"

    def run(path, folder, minutes):
        if damage != "missing":
            (Path(folder) / "serializer.dat").write_text(text)

    monkeypatch.setattr(serializer.spice, "run", run)
    job = ("2g5_ph1_late_duty_high", tmp_path, "* deck\n", SENT, VDD, RATE_2G5)
    if damage is None:
        label, found, _ = serializer.simulate(job)
        assert label == "2g5_ph1_late_duty_high"
        assert found["narrowest_bit_ui"] == pytest.approx(1.0, abs=2e-3)
        return
    with pytest.raises((nrz.MeasurementError, OSError)):
        serializer.simulate(job)


# ------------------------------------------------------------------------------
# Worst over the runs
# ------------------------------------------------------------------------------

def figures(narrowest, skew, offset, setup=750.0, hold=750.0):
    return {"bits_compared": 254, "bit_errors": 0, "narrowest_bit_ui": narrowest, "narrowest_bit_q_ui": narrowest,
            "narrowest_bit_qb_ui": narrowest + 0.001, "skew_ps": skew, "crossing_offset_ps": offset,
            "data_setup_ps": setup, "data_hold_ps": hold}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_each_figure_in_either_order(order):
    runs = {"wide": figures(0.99, 7.0, -4.0, setup=740.0), "narrow": figures(0.95, 2.0, 3.0, hold=700.0)}
    found, which = serializer.worst(dict(list(runs.items())[::order]))
    assert found["bits_compared"] == 508
    assert found["narrowest_bit_ui"] == 0.95 and which["narrowest_bit_ui"] == "narrow"
    assert found["skew_ps"] == 7.0 and which["skew_ps"] == "wide"
    assert found["crossing_offset_ps"] == -4.0 and which["crossing_offset_ps"] == "wide"
    assert found["data_setup_ps"] == 740.0 and found["data_hold_ps"] == 700.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_offset_keeps_its_sign(order):
    runs = {"low": figures(0.99, 1.0, -2.0), "high": figures(0.99, 1.0, 2.5)}
    found, which = serializer.worst(dict(list(runs.items())[::order]))
    assert found["crossing_offset_ps"] == 2.5 and which["crossing_offset_ps"] == "high"


def test_worst_sums_errors_and_gives_no_width():
    wrong = {"bits_compared": 254, "bit_errors": 3}
    found, which = serializer.worst({"ideal": figures(0.99, 1.0, 0.0), "late": wrong})
    assert found == {"bits_compared": 508, "bit_errors": 3}
    assert which == {}


def test_worst_missing_figure_or_run_raises():
    broken = figures(0.99, 1.0, 0.0)
    del broken["skew_ps"]
    with pytest.raises(nrz.MeasurementError):
        serializer.worst({"ideal": figures(0.99, 1.0, 0.0), "late": broken})
    with pytest.raises(nrz.MeasurementError):
        serializer.worst({"ideal": {"bit_errors": 0}})
    with pytest.raises(nrz.MeasurementError):
        serializer.worst({})


@pytest.mark.parametrize("workers", [0, 5])
def test_worker_count_outside_the_limit_raises(workers):
    with pytest.raises(ValueError):
        serializer.simulate_all([], workers)


# ------------------------------------------------------------------------------
# Figure names
# ------------------------------------------------------------------------------

def test_figures_at_2g0_keep_their_names():
    for key in figures(0.99, 1.0, 0.0):
        assert serializer.named(key, RATE_2G0) == key


def test_figures_at_2g5_carry_the_rate_ahead_of_the_unit():
    names = {key: serializer.named(key, RATE_2G5) for key in figures(0.99, 1.0, 0.0)}
    assert names == {"bits_compared": "bits_compared_2g5", "bit_errors": "bit_errors_2g5",
                     "narrowest_bit_ui": "narrowest_bit_2g5_ui", "narrowest_bit_q_ui": "narrowest_bit_q_2g5_ui",
                     "narrowest_bit_qb_ui": "narrowest_bit_qb_2g5_ui", "skew_ps": "skew_2g5_ps",
                     "crossing_offset_ps": "crossing_offset_2g5_ps", "data_setup_ps": "data_setup_2g5_ps",
                     "data_hold_ps": "data_hold_2g5_ps"}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def fake_bench(tmp_path, monkeypatch, narrowest, errors=None):
    """Bench main with the transients replaced by figures; narrowest and
    errors give each rate's narrowest bit and bit errors in every run."""
    errors = errors or {}
    run = bench_run(tmp_path, monkeypatch)
    monkeypatch.setattr(serializer.bench, "from_environment", lambda: run)
    monkeypatch.setattr(serializer, "deck", lambda run, sent, rate, quadrature, duty: rate)
    simulated = []

    def simulate_all(jobs, workers):
        results = []
        for index, (label, folder, rate, sent, vdd, job_rate) in enumerate(jobs):
            assert rate == job_rate and label.startswith(rate.name) and folder.is_dir()
            found = figures(narrowest[rate.name] + 0.001 * (index % 4), 1.0 + index, 0.5)
            if errors.get(rate.name):
                found = {"bits_compared": 254, "bit_errors": errors[rate.name]}
            simulated.append(label)
            results.append((label, found, 10.0))
        return results

    monkeypatch.setattr(serializer, "simulate_all", simulate_all)
    return simulated


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("narrowest", [{"2g0": 0.97, "2g5": 0.93}, {"2g0": 0.93, "2g5": 0.97}])
def test_bench_prints_both_rates_at_their_own_worst(tmp_path, monkeypatch, capsys, narrowest):
    simulated = fake_bench(tmp_path, monkeypatch, narrowest)
    assert serializer.main([]) == 0
    assert len(simulated) == 8 and all(label.startswith("2g0") for label in simulated[:4])
    found = printed(capsys.readouterr().out)
    assert found["narrowest_bit_ui"] == pytest.approx(narrowest["2g0"])
    assert found["narrowest_bit_2g5_ui"] == pytest.approx(narrowest["2g5"])
    assert found["skew_ps"] == 4.0 and found["skew_2g5_ps"] == 8.0
    assert found["bits_compared"] == found["bits_compared_2g5"] == 1016
    for key in ("narrowest_bit_q_2g5_ui", "narrowest_bit_qb_2g5_ui", "crossing_offset_2g5_ps", "bit_errors_2g5"):
        assert key in found


@pytest.mark.parametrize("wrong", ["2g0", "2g5"])
def test_bench_fails_on_bit_errors_at_either_rate(tmp_path, monkeypatch, capsys, wrong):
    fake_bench(tmp_path, monkeypatch, {"2g0": 0.97, "2g5": 0.95}, errors={wrong: 2})
    with pytest.raises(nrz.MeasurementError):
        serializer.main([])
    found = printed(capsys.readouterr().out)
    assert found[serializer.named("bit_errors", serializer.by_name(wrong))] == 8
    assert "cpu_s" not in found


def test_bench_runs_one_rate_when_asked(tmp_path, monkeypatch, capsys):
    simulated = fake_bench(tmp_path, monkeypatch, {"2g0": 0.97, "2g5": 0.95})
    assert serializer.main(["--rate", "2g5"]) == 0
    assert simulated == [f"2g5_{name}" for name in serializer.RUNS]
    found = printed(capsys.readouterr().out)
    assert "narrowest_bit_2g5_ui" in found and "narrowest_bit_ui" not in found


@pytest.mark.parametrize("rate", ["2g7", "2.5", ""])
def test_bench_refuses_an_unknown_rate(rate):
    with pytest.raises(SystemExit) as raised:
        serializer.main(["--rate", rate])
    assert raised.value.code != 0


def test_bench_without_sign_off_inputs_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError):
        serializer.main([])


# ------------------------------------------------------------------------------
# Load of the segments' select gates
# ------------------------------------------------------------------------------

def test_select_gate_follows_the_segment(tmp_path):
    path = tmp_path / "segment.sp"
    path.write_text("xs1 main  selb s1 vdd vss segment_select wn=0.4u wnb=0.8u wp=0.5u weight={weight}  $ note\n")
    assert serializer.select_gate(path) == "segment_select wn=0.4u wnb=0.8u wp=0.5u"
    assert serializer.select_gate().split()[0].startswith("segment_")


@pytest.mark.parametrize("text", ["xs2 main selb s1 vdd vss segment_select wn=0.4u\n",
                                  "xs1 main selb vdd vss segment_select wn=0.4u\n",
                                  "xs1 main selb s1 vdd vss segment_select weight={weight}\n", ""])
def test_select_gate_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "segment.sp"
    path.write_text(text)
    with pytest.raises(ValueError):
        serializer.select_gate(path)
