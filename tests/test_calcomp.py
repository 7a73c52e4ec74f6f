# ==============================================================================
# test_calcomp.py          Comparator, calref and offset extraction
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import comparator_offset as bench  # noqa: E402
from kazel import spice  # noqa: E402

# ------------------------------------------------------------------------------
# Offset extraction
# ------------------------------------------------------------------------------


def test_flip_point_finds_known_step():
    difference = numpy.linspace(-5e-3, 5e-3, 41)
    decision = (difference > 1.3e-3).astype(int)
    assert bench.flip_point(difference, decision) == pytest.approx(1.375e-3, abs=1e-9)
    assert bench.flip_point(difference[::-1], decision[::-1]) == pytest.approx(1.375e-3, abs=1e-9)


def test_flip_point_negative_offset():
    difference = numpy.linspace(-5e-3, 5e-3, 41)
    decision = (difference > -2.1e-3).astype(int)
    assert bench.flip_point(difference, decision) == pytest.approx(-2.125e-3, abs=1e-9)


def test_flip_point_tolerates_one_stray_decision():
    difference = numpy.linspace(-5e-3, 5e-3, 41)
    decision = (difference > 0.6e-3).astype(int)
    decision[5] = 1
    assert bench.flip_point(difference, decision) == pytest.approx(0.625e-3, abs=1e-9)


@pytest.mark.parametrize("decision", [numpy.zeros(41, int), numpy.ones(41, int)])
def test_flip_point_without_flip_raises(decision):
    with pytest.raises(bench.ExtractionError):
        bench.flip_point(numpy.linspace(-5e-3, 5e-3, 41), decision)


def test_flip_point_inverted_decisions_raise():
    difference = numpy.linspace(-5e-3, 5e-3, 41)
    with pytest.raises(bench.ExtractionError):
        bench.flip_point(difference, (difference < 0).astype(int))


@pytest.mark.parametrize("difference, decision", [
    ([0.0, 1.0, 2.0], [0, 1]),
    ([0.0, float("nan"), 2.0], [0, 1, 1]),
    ([0.0, 1.0, 2.0], [0, 2, 1]),
])
def test_flip_point_bad_input_raises(difference, decision):
    with pytest.raises(bench.ExtractionError):
        bench.flip_point(difference, decision)


def synthetic_waves(path, flip, vdd=1.2, period=64e-9, cycles=30):
    """Square strobe, a rising ramp and an output that follows the ramp's sign at each strobe."""
    time = numpy.arange(0, (cycles + 1) * period, period / 64)
    clock = numpy.where((time % period) >= period / 2, vdd, 0.0)
    difference = numpy.interp(time, [0, time[-1]], [-6e-3, 6e-3])
    output = numpy.zeros_like(time)
    for edge in numpy.arange(period / 2, time[-1], period):
        value = numpy.interp(edge, time, difference)
        output[time >= edge + 1e-9] = vdd if value > flip else 0.0
    names = ["time", "v(cmp_clk)", "difference", "v(cmp_out)"]
    numpy.savetxt(path, numpy.column_stack([time, clock, difference, output]), header=" ".join(names),
                  comments="")


@pytest.mark.parametrize("flip", [-1.7e-3, 2.3e-3])
def test_decisions_from_waveform_file(tmp_path, flip):
    path = tmp_path / "waves.txt"
    synthetic_waves(path, flip)
    difference, decision, _ = bench.decisions(path, 1.2, 64e-9)
    assert decision.sum() > 3 and decision.sum() < decision.size - 3
    assert bench.flip_point(difference, decision) == pytest.approx(flip, abs=0.25e-3)


def test_garbled_waveform_file_raises(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(cmp_clk) difference v(cmp_out)\n0 0 0\n1e-9 nonsense 0 0\n")
    with pytest.raises(bench.ExtractionError):
        bench.decisions(path, 1.2, 64e-9)
    with pytest.raises(bench.ExtractionError):
        bench.decisions(tmp_path / "missing.txt", 1.2, 64e-9)


def test_waveform_file_without_column_raises(tmp_path):
    path = tmp_path / "waves.txt"
    synthetic_waves(path, 0.0)
    text = path.read_text().replace("v(cmp_out)", "v(other)", 1)
    path.write_text(text)
    with pytest.raises(bench.ExtractionError):
        bench.decisions(path, 1.2, 64e-9)


def stall_first(calls, flip, stalls=1, reason="Timestep too small"):
    """Stand-in for spice.run: the first runs stop on the reason, the next writes a ramp."""
    def run(deck, folder, *args, **kwargs):
        calls.append(Path(deck).read_text())
        if len(calls) <= stalls:
            raise spice.SimulationError(f"ngspice failed on {Path(deck).name}: {reason}; see the log")
        synthetic_waves(Path(folder) / "waves.txt", flip)
        return "v(vref) = 6.0000000000e-01\nv(xcomp.tail) = 1.0e-01\n"
    return run


@pytest.mark.parametrize("flip", [-1.7e-3, 2.3e-3])
def test_stalled_ramp_is_rerun_at_half_the_step(tmp_path, monkeypatch, flip):
    calls = []
    monkeypatch.setattr(bench.spice, "run", stall_first(calls, flip))
    offset, point = bench.ramp_offset("slow", 3, True, tmp_path)
    assert offset == pytest.approx(flip, abs=0.25e-3)
    assert point == (0.6, 0.1)
    assert len(calls) == 2
    assert "\ntran 0.4n " in calls[0] and "\ntran 0.2n " in calls[1]


@pytest.mark.parametrize("stalls, reason", [(2, "Timestep too small"), (1, "exit code 1")])
def test_ramp_fails_on_a_second_stall_or_another_error(tmp_path, monkeypatch, stalls, reason):
    calls = []
    monkeypatch.setattr(bench.spice, "run", stall_first(calls, 0.0, stalls, reason))
    with pytest.raises(spice.SimulationError):
        bench.ramp_offset("slow", 3, True, tmp_path)
    assert len(calls) == (2 if reason.startswith("Timestep") else 1)


# ------------------------------------------------------------------------------
# Circuits at the typical corner
# ------------------------------------------------------------------------------


def test_comparator_decides_both_ways(tmp_path):
    overdrives = [5, -5, 5, -5, -5, 5]
    difference, decision = bench.decide("typical", overdrives, tmp_path)
    assert difference.size == len(overdrives)
    assert numpy.all(numpy.sign(difference) == numpy.sign(overdrives))
    assert list(decision) == [1, 0, 1, 0, 0, 1]


def test_calref_selects_input(tmp_path):
    vdd = spice.corners()["typical"]["vdd"]
    deck = tmp_path / "calref_select.sp"
    deck.write_text(f"""* calref select
{spice.header("typical")}
.include {ROOT / "circuits" / "calref.sp"}
vsupply vdd 0 {vdd}
vground vss 0 0
vpad    calpad 0 0.45
vmid    calmid 0 0.75
vlow    sel_low 0 0
vhigh   sel_high 0 {vdd}
xlow    calpad calmid sel_low  vdd vin_low  vref_low  vdd vss calref
xhigh   calpad calmid sel_high vdd vin_high vref_high vdd vss calref
.control
op
print v(vin_low) v(vin_high) v(vref_low)
.endc
.end
""")
    log = spice.run(deck, tmp_path)
    found = {name: float(value) for name, value in
             re.findall(r"^v\((\w+)\)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)}
    assert found["vin_low"] == pytest.approx(0.45, abs=1e-3)
    assert found["vin_high"] == pytest.approx(0.75, abs=1e-3)
    assert found["vref_low"] == pytest.approx(vdd / 2, abs=5e-3)
