# ==============================================================================
# test_replica.py          Replica plant and comparator offset
# ==============================================================================

import json
import re
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kazel import bench, lane, replica, spice  # noqa: E402
from kazel.replica import Plant, PlantError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2


# ------------------------------------------------------------------------------
# Plant of ideal resistors
# ------------------------------------------------------------------------------

def ohms(code, half):
    """Linear half of 604 ohm at code 7.25, the base leg worth 7.25 codes."""
    return 604.0 * 14.5 / (7.25 + code + 0.5 * half)


def linear_curves(vref=VDD / 2, strap=0.0, pull_down_scale=1.0):
    grid = numpy.linspace(replica.LOW * VDD, replica.HIGH * VDD, replica.STEPS + 1)
    return {
        "grid": grid.tolist(), "vdd": VDD, "vref": vref, "strap_ohm": strap,
        "diode": [0.0] * grid.size,
        "pull_up": [[((VDD - grid) / ohms(code, half)).tolist() for code in replica.CODES]
                    for half in replica.HALVES],
        "pull_down": [[(grid / (pull_down_scale * ohms(code, half))).tolist() for code in replica.CODES]
                      for half in replica.HALVES],
    }


def linear_plant(**options):
    return Plant("typical", {25.0: linear_curves(**options)})


def test_calpad_known_divider():
    plant = linear_plant()
    for code, half in ((0, 0), (7, 1), (15, 0)):
        expected = VDD * replica.REXT / (replica.REXT + ohms(code, half))
        assert plant.calpad(code, half, 25) == pytest.approx(expected, abs=1e-5)


def test_calpad_strap_lowers_pad():
    plain = linear_plant().calpad(7, 0, 25)
    strapped = linear_plant(strap=10.0).calpad(7, 0, 25)
    expected = VDD * replica.REXT / (replica.REXT + ohms(7, 0) + 10.0)
    assert strapped == pytest.approx(expected, abs=1e-5)
    assert strapped < plain


def test_calmid_known_divider_and_sign():
    plant = linear_plant(pull_down_scale=1.2)
    up, down = ohms(7, 0), 1.2 * ohms(3, 1)
    assert plant.calmid(7, 3, 1, 25) == pytest.approx(VDD * down / (up + down), abs=1e-5)
    assert plant.calmid(7, 9, 0, 25) < plant.calmid(7, 3, 0, 25)


def test_impedance_of_twelve_segments():
    plant = linear_plant(strap=0.3, pull_down_scale=1.1)
    up, down = plant.impedance(7, 4, 25)
    assert up == pytest.approx(ohms(7, 0) / 12 + 0.3, rel=1e-6)
    assert down == pytest.approx(1.1 * ohms(4, 0) / 12 + 0.3, rel=1e-6)


def test_target_known_crossing():
    plant = linear_plant(pull_down_scale=1.1)
    pull_up, pull_down = plant.target(25)
    assert pull_up == pytest.approx(7.25, abs=0.02)
    # against the reported pull-up code 7, 1.1 x (7.25 + 7) - 7.25
    assert pull_down == pytest.approx(8.425, abs=0.03)


def test_target_follows_vref():
    low = linear_plant(vref=0.55).target(25)[0]
    high = linear_plant(vref=0.65).target(25)[0]
    assert low < 7.25 < high


def test_nearest_code_both_sides_of_half():
    def reported(code):
        plant = linear_plant()
        plant.rext = ohms(code, 0)
        return plant.nearest_pull_up(25)

    assert reported(6.9) == 7
    assert reported(7.1) == 7
    assert reported(6.6) == 7
    assert reported(6.4) == 6
    assert reported(7.4) == 7
    assert reported(7.6) == 8


@pytest.mark.parametrize("code, expected", [(6.9, 7), (7.1, 7), (6.6, 7), (6.4, 6), (7.6, 8), (-0.4, 0),
                                            (15.4, 15)])
def test_nearest_pull_down_both_sides_of_half(code, expected):
    # pull-down at code x matches the reported pull-up code 7
    plant = linear_plant(pull_down_scale=(7.25 + code) / 14.25)
    assert plant.nearest_pull_up(25) == 7
    assert plant.nearest_pull_down(25) == expected


@pytest.mark.parametrize("levels, goal, expected", [
    ([0.50 + 0.01 * code for code in range(16)], 0.5725, 7.25),
    ([0.65 - 0.01 * code for code in range(16)], 0.5725, 7.75),
    ([0.50 + 0.01 * code for code in range(16)], 0.665, 16.5),
    ([0.50 + 0.01 * code for code in range(16)], 0.493, -0.7),
])
def test_fraction_code_both_directions_and_ends(levels, goal, expected):
    assert replica.fraction_code(levels, goal) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("levels", [
    [0.5] * 16,
    [0.5 + 0.01 * code for code in range(15)],
    [0.5 + 0.01 * code for code in range(15)] + [0.51],
    [0.5 + 0.01 * code for code in range(15)] + [float("nan")],
])
def test_fraction_code_rejects_bad_levels(levels):
    with pytest.raises(PlantError):
        replica.fraction_code(levels, 0.55)


def test_temperature_interpolation_and_range():
    plant = Plant("typical", {-40.0: linear_curves(vref=0.58), 125.0: linear_curves(vref=0.62)})
    assert plant.vref(42.5) == pytest.approx(0.60, abs=1e-12)
    assert plant.vref(-40) == pytest.approx(0.58)
    with pytest.raises(PlantError):
        plant.vref(126)


def test_curves_that_fall_with_code_are_refused():
    curves = linear_curves()
    curves["pull_down"][0][5], curves["pull_down"][0][6] = curves["pull_down"][0][6], curves["pull_down"][0][5]
    with pytest.raises(PlantError):
        Plant("typical", {25.0: curves})


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_save_load_round_trip(tmp_path):
    plant = Plant("slow", {-40.0: linear_curves(vref=0.58, strap=0.3), 125.0: linear_curves(vref=0.62)})
    path = tmp_path / "plant.json"
    plant.save(path)
    again = Plant.load(path)
    assert again.corner == "slow" and again.temps == [-40.0, 125.0]
    for temp in (-40, 10, 125):
        assert again.calpad(9, 1, temp) == plant.calpad(9, 1, temp)
        assert again.calmid(7, 8, 0, temp) == plant.calmid(7, 8, 0, temp)
        assert again.impedance(7, 8, temp) == plant.impedance(7, 8, temp)
        assert again.target(temp) == plant.target(temp)


@pytest.mark.parametrize("text", ["", "{not json", json.dumps({"corner": "slow", "rext": 604.0}),
                                  json.dumps({"corner": "slow", "rext": 604.0, "curves": {}})])
def test_garbled_plant_file_fails(tmp_path, text):
    path = tmp_path / "plant.json"
    path.write_text(text)
    with pytest.raises(PlantError):
        Plant.load(path)


def test_missing_plant_file_fails(tmp_path):
    with pytest.raises(PlantError):
        Plant.load(tmp_path / "none.json")


def sweep_table(path, rows=replica.STEPS + 1, drop=None, settings=replica.SETTINGS):
    grid = numpy.linspace(replica.LOW * VDD, replica.HIGH * VDD, rows)
    names, columns = ["v(v-sweep)", "v(pad_core)", "i(vpad)", "v(vref)", "v(vdd)"], []
    columns += [grid, grid - 0.3e-3, numpy.full(rows, 1e-3), numpy.full(rows, 0.6), numpy.full(rows, VDD)]
    for probe, shape in (("vu", VDD - grid), ("vd", grid)):
        for name, (code, half) in settings.items():
            names.append(f"i({probe}_{name})")
            columns.append(shape / ohms(code, half))
    if drop:
        index = names.index(drop)
        del names[index], columns[index]
    numpy.savetxt(path, numpy.column_stack(columns), header=" ".join(names), comments="")


def test_sweep_table_of_resistors(tmp_path):
    path = tmp_path / "sweep.txt"
    sweep_table(path)
    curves = replica.read_sweep(path, VDD)
    assert curves["strap_ohm"] == pytest.approx(0.3, rel=1e-6)
    plant = Plant("typical", {25.0: curves})
    expected = VDD * replica.REXT / (replica.REXT + 0.3 + ohms(11, 1))
    assert plant.calpad(11, 1, 25) == pytest.approx(expected, abs=1e-5)


def test_sweep_table_trim_linearity(tmp_path):
    # conductance 7.25 + code + half / 2 units: every setting one step apart
    path = tmp_path / "sweep.txt"
    sweep_table(path)
    found = replica.trim_linearity(replica.read_sweep(path, VDD))
    for side in ("pull_up", "pull_down"):
        assert numpy.abs(found[side]).max() < 1e-6


def test_sweep_table_half_leg_of_a_unit(tmp_path):
    # the half setting at a whole unit on both halves: every other step is empty
    settings = dict(replica.SETTINGS, half=(1, 0), full=(15, 2))
    path = tmp_path / "sweep.txt"
    sweep_table(path, settings=settings)
    found = replica.trim_linearity(replica.read_sweep(path, VDD))
    for side in ("pull_up", "pull_down"):
        assert found[side][1::2] == pytest.approx(numpy.full(15, -1.0), abs=1e-6)


def test_sweep_case_file():
    curves = replica.read_sweep(CASES / "replica_sweep.txt", VDD)
    plant = Plant("typical", {25.0: curves})
    assert plant.target(25)[0] == pytest.approx(7.25, abs=0.02)


@pytest.mark.parametrize("fault", ["missing", "garbled", "short", "column", "sum"])
def test_bad_sweep_table_fails(tmp_path, fault):
    path = tmp_path / "sweep.txt"
    if fault == "garbled":
        sweep_table(path)
        path.write_text(path.read_text().replace("e-", "x-", 5))
    elif fault == "short":
        sweep_table(path, rows=10)
    elif fault == "column":
        sweep_table(path, drop="i(vd_leg2)")
    elif fault == "sum":
        sweep_table(path)
        lines = path.read_text().splitlines()
        names = lines[0].split()
        column = names.index("i(vu_full)")
        rows = [line.split() for line in lines[1:]]
        for row in rows:
            row[column] = f"{1.05 * float(row[column]):.9e}"
        path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(PlantError):
        replica.read_sweep(path, VDD)


# ------------------------------------------------------------------------------
# Comparator offset from a waveform file
# ------------------------------------------------------------------------------

def offset_waves(path, flip, divided=0.6, vdd=VDD, period=64e-9, cycles=30):
    """Strobe, a pad ramp about the divider and decisions that flip at divided + flip."""
    time = numpy.arange(0, (cycles + 1) * period, period / 64)
    clock = numpy.where((time % period) >= period / 2, vdd, 0.0)
    pad = numpy.interp(time, [0, time[-1]], [divided - 6e-3, divided + 6e-3])
    output = numpy.zeros_like(time)
    for edge in numpy.arange(period / 2, time[-1], period):
        level = numpy.interp(edge, time, pad)
        output[time >= edge + 1e-9] = vdd if level > divided + flip else 0.0
    names = ["time", "v(cmp_clk)", "difference", "v(cmp_out)", "v(calpad)"]
    numpy.savetxt(path, numpy.column_stack([time, clock, pad - divided - 1e-3, output, pad]),
                  header=" ".join(names), comments="")


@pytest.mark.parametrize("flip", [-2.1e-3, 1.3e-3])
def test_pad_flip_known_offset(tmp_path, flip):
    path = tmp_path / "waves.txt"
    offset_waves(path, flip)
    assert replica.pad_flip(path, 0.6, VDD) == pytest.approx(flip, abs=0.25e-3)


def test_pad_flip_without_flip(tmp_path):
    path = tmp_path / "waves.txt"
    offset_waves(path, 9e-3)
    assert replica.pad_flip(path, 0.6, VDD) is None


def test_pad_flip_bad_file_fails(tmp_path):
    method = replica.offset_bench()
    path = tmp_path / "waves.txt"
    offset_waves(path, 0.0)
    path.write_text(path.read_text().replace("v(calpad)", "v(other)", 1))
    with pytest.raises(method.ExtractionError):
        replica.pad_flip(path, 0.6, VDD)
    with pytest.raises(method.ExtractionError):
        replica.pad_flip(tmp_path / "missing.txt", 0.6, VDD)


def stall_first(calls, flip, stalls=1, reason="Timestep too small"):
    """Stand-in for spice.run: the first runs stop on the reason, the next writes an offset ramp."""
    def run(deck, folder, *args, **kwargs):
        calls.append(Path(deck).read_text())
        if len(calls) <= stalls:
            raise spice.SimulationError(f"ngspice failed on {Path(deck).name}: {reason}; see the log")
        offset_waves(Path(folder) / "waves.txt", flip)
        return "v(vref) = 6.0000000000e-01\n"
    return run


@pytest.mark.parametrize("flip", [-1.6e-3, 2.2e-3])
def test_stalled_offset_ramp_is_rerun_at_half_the_step(tmp_path, monkeypatch, flip):
    calls = []
    monkeypatch.setattr(replica.spice, "run", stall_first(calls, flip))
    offset = replica.comparator_offset(typical_run(tmp_path), tmp_path / "offset", lap=False)
    assert offset == pytest.approx(flip, abs=0.25e-3)
    assert len(calls) == 2
    assert "\ntran 0.4n " in calls[0] and "\ntran 0.2n " in calls[1]


@pytest.mark.parametrize("stalls, reason", [(2, "Timestep too small"), (1, "exit code 1")])
def test_offset_ramp_fails_on_a_second_stall_or_another_error(tmp_path, monkeypatch, stalls, reason):
    calls = []
    monkeypatch.setattr(replica.spice, "run", stall_first(calls, 0.0, stalls, reason))
    with pytest.raises(spice.SimulationError):
        replica.comparator_offset(typical_run(tmp_path), tmp_path / "offset", lap=False)
    assert len(calls) == (2 if reason.startswith("Timestep") else 1)


# ------------------------------------------------------------------------------
# Transistors at the typical corner
# ------------------------------------------------------------------------------

def typical_run(folder):
    header = folder / "header.sp"
    header.write_text(spice.header("typical"))
    corner = spice.corners()["typical"]
    return bench.Run(header, lane.cell_netlist(folder), folder, "typical", corner["vdd"], corner["temp"])


def direct_deck(run, codes):
    """replica.sp on the calibration pad and Rext, as the lane wires it."""
    apu, ahalf, bpu, bpd, bhalf = codes

    def levels(code):
        return " ".join("hi" if (code >> k) & 1 else "lo" for k in range(4))

    return f"""* replica A and B, direct operating point
.include {run.header}
.include {run.netlist}
.include {replica.REPLICA}
vsupply vdd 0 {{vdd}}
vhigh   hi  0 {{vdd}}
vlow    lo  0 0
xreplica {levels(apu)} {'hi' if ahalf else 'lo'} {levels(bpu)} {levels(bpd)} {'hi' if bhalf else 'lo'}
+ calcore calmid vdd vdd 0 replica
xpadcal calpad calcore vdd 0 pad
rext    calpad 0 {replica.REXT}
.control
op
print v(calpad) v(calmid)
quit
.endc
.end
"""


def test_plant_against_direct_replica(tmp_path):
    run = typical_run(tmp_path)
    plant = replica.characterise(run, tmp_path / "plant", temps=(25,))
    for codes in ((7, 0, 7, 7, 1), (12, 1, 4, 10, 0)):
        path = tmp_path / f"direct_{'_'.join(map(str, codes))}.sp"
        path.write_text(direct_deck(run, codes))
        log = spice.run(path, tmp_path)
        found = dict(re.findall(r"^v\((calpad|calmid)\)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M))
        assert set(found) == {"calpad", "calmid"}
        apu, ahalf, bpu, bpd, bhalf = codes
        assert plant.calpad(apu, ahalf, 25) == pytest.approx(float(found["calpad"]), abs=0.3e-3)
        assert plant.calmid(bpu, bpd, bhalf, 25) == pytest.approx(float(found["calmid"]), abs=0.3e-3)
    pull_up, pull_down = plant.target(25)
    assert 5.0 < pull_up < 9.0 and 5.0 < pull_down < 9.0
    up, down = plant.impedance(7, 7, 25)
    assert 45 < up < 56 and 45 < down < 56


def test_systematic_offset_at_typical(tmp_path):
    offset = replica.comparator_offset(typical_run(tmp_path), tmp_path / "offset")
    assert abs(offset) < 2e-3


# ------------------------------------------------------------------------------
# Settings merged into one table
# ------------------------------------------------------------------------------

def setting_files(folder, skip=None, shift=None):
    grid = numpy.linspace(replica.LOW * VDD, replica.HIGH * VDD, replica.STEPS + 1)
    for name, (code, half) in replica.SETTINGS.items():
        if name == skip:
            continue
        sweep = grid + (1e-3 if name == shift else 0.0)
        columns = [sweep, grid - 0.3e-3, numpy.full(grid.size, 1e-3), numpy.full(grid.size, 0.6),
                   numpy.full(grid.size, VDD), (VDD - grid) / ohms(code, half), grid / ohms(code, half)]
        names = ["v(v-sweep)", *replica.COMMON, "i(vu)", "i(vd)"]
        numpy.savetxt(folder / f"sweep_{name}.txt", numpy.column_stack(columns), header=" ".join(names),
                      comments="")


def test_merged_settings_give_the_resistor_plant(tmp_path):
    setting_files(tmp_path)
    curves = replica.read_sweep(replica.merge(tmp_path, tmp_path / "sweep.txt"), VDD)
    plant = Plant("typical", {25.0: curves})
    expected = VDD * replica.REXT / (replica.REXT + 0.3 + ohms(11, 1))
    assert plant.calpad(11, 1, 25) == pytest.approx(expected, abs=1e-5)


@pytest.mark.parametrize("fault", ["missing", "grid"])
def test_merge_refuses_a_missing_or_shifted_setting(tmp_path, fault):
    setting_files(tmp_path, skip="leg2" if fault == "missing" else None, shift="half" if fault == "grid" else None)
    with pytest.raises(PlantError):
        replica.merge(tmp_path, tmp_path / "sweep.txt")
