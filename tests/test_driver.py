# ==============================================================================
# test_driver.py           Driver measurements and the driver deck
# ==============================================================================

import math
import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kazel import bench, driver, spice  # noqa: E402
from kazel.driver import DriverError  # noqa: E402

CASES    = ROOT / "tests" / "cases"
STANDINS = CASES / "driver_standin_cells.sp"
VDD      = 1.2


# ------------------------------------------------------------------------------
# Impedance from two load points
# ------------------------------------------------------------------------------

def thevenin(source, ohms, current):
    """Pad voltage of a source behind ohms at a current out of the pad."""
    return source - ohms * current


@pytest.mark.parametrize("source, ohms, currents", [
    (1.2, 50.0, (5e-3, 7e-3)),       # pulling high, sourcing
    (1.2, 50.0, (7e-3, 5e-3)),
    (0.0, 45.0, (-5e-3, -7e-3)),     # pulling low, sinking
    (0.0, 55.0, (-7e-3, -5e-3)),
])
def test_impedance_known_answer(source, ohms, currents):
    volts = [thevenin(source, ohms, current) for current in currents]
    assert driver.impedance(volts, currents) == pytest.approx(ohms, rel=1e-9)


def test_impedance_rejects_bad_input():
    for volts, currents in (([0.9], [6e-3]),
                            ([0.9, 0.85, 0.8], [5e-3, 6e-3, 7e-3]),
                            ([0.9, 0.9], [6e-3, 6e-3]),
                            ([0.9, math.nan], [5e-3, 7e-3]),
                            ([0.85, 0.95], [5e-3, 7e-3]),     # voltage rises with the load
                            ([], [])):
        with pytest.raises(DriverError):
            driver.impedance(volts, currents)


# ------------------------------------------------------------------------------
# Return loss and the worst point of a sweep
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ohms, db", [
    (100.0, 20 * math.log10(3)),
    (25.0, 20 * math.log10(3)),
    (75.0, 20 * math.log10(5)),
    (50 - 50j, -20 * math.log10(50 / abs(100 - 50j))),
])
def test_return_loss_known_answer(ohms, db):
    assert driver.return_loss([ohms])[0] == pytest.approx(db, rel=1e-9)


def test_return_loss_rejects_bad_input():
    for impedances, reference in (([], 50.0), ([math.nan], 50.0), ([50.0], 0.0), ([-60.0 + 5j], 50.0)):
        with pytest.raises(DriverError):
            driver.return_loss(impedances, reference)


@pytest.mark.parametrize("values, expected", [
    ([30.0, 12.5, 17.0], (12.5, 1e8)),
    ([17.0, 30.0, 12.5], (12.5, 1e9)),
    ([12.5, 17.0, 30.0], (12.5, 1e6)),
])
def test_worst_picks_the_lowest_in_any_order(values, expected):
    assert driver.worst([1e6, 1e8, 1e9], values, 1e9) == expected


def test_worst_ignores_points_past_the_limit():
    assert driver.worst([1e8, 1e9, 2e9], [18.0, 20.0, 3.0], 1e9) == (18.0, 1e8)


def test_worst_rejects_bad_sweeps():
    for grid, values in (([1e6, 1e8], [20.0, 15.0]),             # stops short of the limit
                         ([1e6, 1e9], [20.0]),
                         ([1e6, 1e9], [20.0, math.nan]),
                         ([], [])):
        with pytest.raises(DriverError):
            driver.worst(grid, values, 1e9)


# ------------------------------------------------------------------------------
# Capacitance, de-emphasis and sweep points
# ------------------------------------------------------------------------------

def test_capacitance_known_answer():
    omega = 2 * math.pi * 1e9
    assert driver.capacitance(2e-3 + 1j * omega * 205e-15, 1e9) == pytest.approx(205e-15, rel=1e-12)
    assert driver.capacitance(1j * 2 * math.pi * 1e8 * 1e-12, 1e8) == pytest.approx(1e-12, rel=1e-12)


def test_capacitance_rejects_bad_input():
    for admittance, frequency in ((-1j * 1e-3, 1e9), (1e-3, 1e9), (1j * 1e-3, 0.0),
                                  (complex(math.nan, 1e-3), 1e9), (1j * 1e-3, math.nan)):
        with pytest.raises(DriverError):
            driver.capacitance(admittance, frequency)


def test_deemphasis_known_answer():
    assert driver.deemphasis(0.6, 0.2) == pytest.approx(20 * math.log10(3), rel=1e-12)
    assert driver.deemphasis(-0.6, -0.2) == pytest.approx(20 * math.log10(3), rel=1e-12)
    assert driver.deemphasis(0.2, 0.6) == pytest.approx(-20 * math.log10(3), rel=1e-12)


def test_deemphasis_rejects_bad_levels():
    for transition, steady in ((0.6, -0.2), (0.6, 0.0), (math.nan, 0.2), (0.6, None)):
        with pytest.raises((DriverError, TypeError, ValueError)):
            driver.deemphasis(transition, steady)


def test_at_needs_the_point():
    grid = np.array([1e8, 5e8, 1e9])
    assert driver.at(grid, np.array([1.0, 2.0, 3.0]), 5e8) == 3.0 - 1.0
    with pytest.raises(DriverError):
        driver.at(grid, np.array([1.0, 2.0, 3.0]), 7e8)


# ------------------------------------------------------------------------------
# Tables and states
# ------------------------------------------------------------------------------

def test_read_table_case():
    columns = driver.read_table(CASES / "driver_dc_table.txt", driver.DC_PROBES, 3)
    assert columns["v(term)"].tolist() == [0.55, 0.6, 0.65]
    assert columns["i(vportn)"][2] == pytest.approx(-6.5e-3)


def test_read_table_rejects_bad_files(tmp_path):
    with pytest.raises(DriverError):
        driver.read_table(CASES / "driver_dc_garbled.txt", driver.DC_PROBES, 3)
    with pytest.raises(DriverError):
        driver.read_table(tmp_path / "none.txt", driver.DC_PROBES, 3)
    with pytest.raises(DriverError):
        driver.read_table(CASES / "driver_dc_table.txt", driver.DC_PROBES, 4)
    with pytest.raises(DriverError):
        driver.read_table(CASES / "driver_dc_table.txt", driver.DC_PROBES[:-1] + ["i(vother)"], 3)


def case_tables(tmp_path, names):
    tables = {}
    for name in names:
        tables[name] = tmp_path / f"{name}.txt"
        shutil.copy(CASES / "driver_dc_table.txt", tables[name])
    return tables


def test_states_read_the_case_as_a_transition(tmp_path):
    # Both pads of the case sit behind 50 ohm, one at VDD and one at ground.
    tables = case_tables(tmp_path, ["transition_high"])
    columns = driver.read_table(tables["transition_high"], driver.DC_PROBES, 3)
    for pad, port in (("txp", "vportp"), ("txn", "vportn")):
        volts = [columns[f"v({pad})"][0], columns[f"v({pad})"][2]]
        currents = [columns[f"i({port})"][0], columns[f"i({port})"][2]]
        assert driver.impedance(volts, currents) == pytest.approx(50.0, rel=1e-9)


def test_states_refuse_a_table_of_another_state(tmp_path):
    # the case is at main high, which the transition_low state must refuse
    tables = case_tables(tmp_path, driver.DC_STATES)
    with pytest.raises(DriverError):
        driver.states(tables, VDD)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

@pytest.fixture
def standin(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(spice.header("typical"))
    return bench.Run(header=header, netlist=STANDINS, folder=tmp_path, corner="typical", vdd=VDD, temp=25.0)


def test_deck_includes_cells_before_the_driver(standin):
    tables = {name: f"{name}.txt" for name in list(driver.DC_STATES) + list(driver.AC_STATES)}
    text = driver.deck(standin.header, standin.netlist, VDD, 7, 8, tables)
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes[:3] == [str(standin.header.resolve()), str(standin.netlist.resolve()), str(driver.DRIVER)]
    assert not any(line.lower().startswith(".temp") for line in text.splitlines())
    assert ".option klu gminfactor=5" in text.splitlines()
    driver_line = next(line for line in text.splitlines() if line.startswith("xdriver"))
    assert driver_line.split()[5:18] == ["high", "high", "high", "low", "low", "low", "low", "high",
                                         "high", "high", "high", "high", "high"]


def test_deck_refuses_bad_codes_and_inputs(standin, tmp_path):
    for code in (16, -1, 7.0, True, None):
        with pytest.raises(DriverError):
            driver.deck(standin.header, standin.netlist, VDD, code, 7, {})
    with pytest.raises(FileNotFoundError):
        driver.deck(standin.header, tmp_path / "none.sp", VDD, 7, 7, {})


# ------------------------------------------------------------------------------
# Column resistance
# ------------------------------------------------------------------------------

WIRES = ROOT / "circuits" / "driver_wires.sp"
TC1   = 0.00353        # kit's Rparasitic, aluminium
TNOM  = 27.0


def column_resistors(path=WIRES, temp=25.0):
    """Resistors of the driver_column subcircuit as (node, node, ohms) at a temperature, from the
    file's parameters."""
    lines, inside, params, found = Path(path).read_text().splitlines(), False, {}, []
    for line in lines:
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "driver_column"
        elif inside and words[0].lower() == ".ends":
            break
        elif words[0].lower() == ".param":
            name, value = "".join(words[1:]).split("=")
            params[name] = eval(value.strip("{}"), {}, dict(params))
        elif inside and words[0][0].lower() == "x" and words[3].lower() == "rparasitic":
            ohms = eval(words[4].split("=", 1)[1].strip("{}"), {}, dict(params))
            found.append((words[1], words[2], ohms * (1 + TC1 * (temp - TNOM))))
    assert found, f"no driver_column resistors in {path}"
    return found


def node_voltages(elements, fixed, injected=None):
    """Nodal solution of (node, node, admittance) elements with some nodes held at
    fixed voltages and currents injected into others."""
    nodes = sorted({node for a, b, _ in elements for node in (a, b)} - set(fixed))
    index = {node: k for k, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)
    current = np.zeros(len(nodes), dtype=complex)
    for a, b, admittance in elements:
        for one, other in ((a, b), (b, a)):
            if one in index:
                matrix[index[one], index[one]] += admittance
                if other in index:
                    matrix[index[one], index[other]] -= admittance
                else:
                    current[index[one]] += admittance * fixed[other]
    for node, amps in (injected or {}).items():
        current[index[node]] += amps
    volts = np.linalg.solve(matrix, current)
    return {node: complex(volts[k]) for node, k in index.items()}


def column_solve(ups, downs, omega=0.0, drive=None):
    """Voltage at outp of twelve stand-in segments on the column, with leg conductances
    ups[k] from vddo and downs[k] to vss. With drive None, 1 A flows into outp and both
    supplies are grounded, so the result is the impedance there; with drive = VDD the
    supplies are set and outp is loaded by the pad's strap and 50 ohm to VDD/2."""
    # the outn side is the mirror of the outp side
    elements = [(a, b, 1 / ohms) for a, b, ohms in column_resistors()
                if not any(node == "outn" or node.startswith(("sn", "on")) for node in (a, b))]
    for k in range(12):
        elements += [(f"so{k}", f"sp{k}", ups[k]), (f"sp{k}", f"sg{k}", downs[k]),
                     (f"sp{k}", f"sg{k}", 1j * omega * SEGMENT_CAP)]
    elements.append(("outp", "ground", 1j * omega * BUS_CAP))
    if drive is not None:
        elements.append(("outp", "middle", 1 / (STRAP + 50.0)))
    fixed = {"ground": 0.0, "vddo": 0.0 if drive is None else drive, "vss": 0.0,
             "middle": 0.0 if drive is None else drive / 2}
    return node_voltages(elements, fixed, {"outp": 1.0} if drive is None else {})["outp"]


def column_impedance(conductance, side):
    """Impedance at outp with every segment pulling one way."""
    ups, downs = ([conductance] * 12, [0.0] * 12) if side == "high" else ([0.0] * 12, [conductance] * 12)
    return column_solve(ups, downs).real


# ------------------------------------------------------------------------------
# Whole bench on stand-in cells
# ------------------------------------------------------------------------------

# values of the stand-in cells
SEGMENT_OHMS = 604.0
LSB          = 0.04
SEGMENT_CAP  = 40e-15
BUS_CAP      = 10e-15       # driver output jog, cparasitic at the typical corner
PAD_CAP      = 200e-15
STRAP        = 1.0


def leg(code):
    return (1 + LSB * (code - 7)) / SEGMENT_OHMS


def pad_level(ups, downs):
    """Pad voltage with the segments' conductances up to VDD and down to ground against 50 ohm to VDD/2."""
    outp = column_solve(ups, downs, drive=VDD).real
    return outp + (VDD / 2 - outp) * STRAP / (STRAP + 50.0)


def pad_impedances(txp_way, up, down, omega):
    """Impedances of txp and txn in the AC deck, both ports driven at once, with txp
    pulling txp_way and txn the other way. The two sides meet only at the segments'
    supply feeds."""
    elements = [(a, b, 1 / ohms) for a, b, ohms in column_resistors()]
    for side, pad, way in (("sp", "txp", txp_way), ("sn", "txn", "low" if txp_way == "high" else "high")):
        pin = "outp" if side == "sp" else "outn"
        for k in range(12):
            elements += [(f"so{k}", f"{side}{k}", up if way == "high" else 0.0),
                         (f"{side}{k}", f"sg{k}", down if way == "low" else 0.0),
                         (f"{side}{k}", f"sg{k}", 1j * omega * SEGMENT_CAP)]
        elements += [(pin, "ground", 1j * omega * BUS_CAP), (pin, pad, 1 / STRAP),
                     (pad, "ground", 1j * omega * PAD_CAP), (pad, "port", 1 / 50.0)]
    fixed = {"ground": 0.0, "vddo": 0.0, "vss": 0.0, "port": 1.0}
    volts = node_voltages(elements, fixed)
    return [volts[pad] / ((1 - volts[pad]) / 50.0) for pad in ("txp", "txn")]


def expected_return_loss(up, down, frequency):
    """Worst return loss of both pads in both AC states over the frequencies."""
    found = [pad_impedances(way, up, down, omega) for way in ("high", "low")
             for omega in 2 * math.pi * np.atleast_1d(frequency)]
    return driver.return_loss(np.ravel(found)).min()


def column_parameters(path=WIRES):
    params = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower() == ".param" and words[1].startswith("column_"):
            params[words[1]] = float(words[3])
    return params


def test_column_resistance_follows_the_drawn_straps():
    # kit's high-end sheet resistance (ohm/sq) and via resistance (ohm)
    from layout import segment
    topmetal2, via = 0.015, {"via3": 9.0, "via4": 9.0, "topvia1": 2.2, "topvia2": 1.1}
    found = column_parameters()
    assert found["column_section"] == pytest.approx(segment.HEIGHT / segment.OUTPUT_STRAP * topmetal2, rel=0.01)
    assert found["column_jog"] == pytest.approx(30.0 / segment.OUTPUT_STRAP * topmetal2, rel=0.01)
    stack = sum(via[name] / count for name, count in segment.OUTPUT_VIAS.items())
    assert found["column_stack"] == pytest.approx(stack, rel=0.01)
    supply = sum(via[name] / count for name, count in segment.SUPPLY_VIAS.items())
    assert supply < found["column_feed"] < supply + 1.0


def test_column_lumped_tap_holds_the_ladder():
    # equal segments: the lumped tap against the twelve taps, pulling high
    up = leg(7)
    found = column_parameters()
    lumped = (found["column_jog"] + 506 / 144 * found["column_section"] + found["column_stack"] / 12
              + found["column_feed"] / 12) * (1 + TC1 * (25.0 - TNOM))
    assert column_impedance(up, "high") - 1 / (12 * up) == pytest.approx(lumped, rel=0.02)


def test_measure_on_standins(standin, capsys):
    up, down = leg(9), leg(5)
    result = driver.measure(standin, SimpleNamespace(pull_up=9, pull_down=5))

    high, low = column_impedance(up, "high") + STRAP, column_impedance(down, "low") + STRAP
    assert result["impedance_labels"] == ["txp pulling high", "txn pulling low", "txp pulling low", "txn pulling high"]
    assert result["impedance_ohm"] == pytest.approx([high, low, low, high], rel=1e-5)

    # post segments are the column's last four
    transition = pad_level([up] * 12, [0.0] * 12) - pad_level([0.0] * 12, [down] * 12)
    steady = (pad_level([up] * 8 + [0.0] * 4, [0.0] * 8 + [down] * 4)
              - pad_level([0.0] * 8 + [up] * 4, [down] * 8 + [0.0] * 4))
    assert result["deemphasis_db"] == pytest.approx(20 * math.log10(transition / steady), abs=1e-3)

    grid = np.logspace(6, 9, 31)
    worst = expected_return_loss(up, down, grid)
    assert result["return_loss_db"] == pytest.approx(worst, abs=1e-3)
    assert result["pad_cap_ff"] == pytest.approx(200.0, rel=1e-6)

    printed = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("# ")]
    names = [line.split("=")[0].strip() for line in printed]
    assert names == ["impedance_ohm"] * 4 + ["deemphasis_db", "return_loss_db", "pad_cap_ff"]


def test_measure_impedance_alone_gives_the_same_impedance(standin, capsys):
    up, down = leg(9), leg(5)
    result = driver.measure(standin, SimpleNamespace(pull_up=9, pull_down=5), full=False)
    high, low = column_impedance(up, "high") + STRAP, column_impedance(down, "low") + STRAP
    assert result["impedance_ohm"] == pytest.approx([high, low, low, high], rel=1e-5)
    assert "return_loss_db" not in result and "deemphasis_db" not in result
    printed = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("# ")]
    assert [line.split("=")[0].strip() for line in printed] == ["impedance_ohm"] * 4


def test_impedance_deck_holds_the_transition_states_alone(standin):
    tables = {name: f"{name}.txt" for name in list(driver.DC_STATES) + list(driver.AC_STATES)}
    text = driver.deck(standin.header, standin.netlist, VDD, 7, 8, tables, full=False)
    assert "transition_high.txt" in text and "transition_low.txt" in text
    assert "steady_high.txt" not in text and "\nac " not in text
    full = driver.deck(standin.header, standin.netlist, VDD, 7, 8, tables)
    assert "steady_high.txt" in full and full.count("\nac ") == 2


def test_measure_fails_on_a_missing_cell(standin, tmp_path):
    netlist = tmp_path / "no_pad.sp"
    text = STANDINS.read_text()
    netlist.write_text(text[:text.index(".subckt pad")])
    run = bench.Run(header=standin.header, netlist=netlist, folder=tmp_path, corner="typical", vdd=VDD, temp=25.0)
    with pytest.raises(spice.SimulationError):
        driver.measure(run, SimpleNamespace(pull_up=7, pull_down=7))
