#!/usr/bin/env python3
# ==============================================================================
# ibis.py                  IBIS view of the transmitter pads
# ==============================================================================

import argparse
import datetime
import json
import math
import re
import resource
import shutil
import sys
import textwrap
from pathlib import Path
from types import SimpleNamespace

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kazel import ami, bench, characterise, measure, model, rate, spice, weighted  # noqa: E402

COLUMN    = "ibis_column.json"
CORNERS   = ("typical", "slow", "fast")     # typ, min and max columns
COMPONENT = "kazel"
MODEL     = "kazel_tx"
PINS      = ("txp", "txn")
SEGMENTS  = characterise.SEGMENTS
UI        = characterise.UI
EDGE_TAP  = 0              # waveforms with no post segment, the AMI model applies the tap

# ------------------------------------------------------------------------------
# IBIS-AMI kit
# ------------------------------------------------------------------------------

LIBRARY     = f"{MODEL}.so"
PARAMETERS  = f"{MODEL}.ami"
LANE_LOG    = "command.log"
# The .ibs declares the version that the .ami's AMI_Version names, and its
# header follows that version's rules. A [File Rev] of 1.x marks pre-silicon
# data taken from simulation.
IBIS_VERSION = "7.1"
FILE_REV    = "1.0"
# The bits field of an Executable line must read 32 or 64. pyibis-ami drops
# a section naming Linux_gcc_x86_64, so the kit names Linux_gcc_64.
PLATFORM    = "Linux_gcc_64"

# ------------------------------------------------------------------------------
# Sweeps and records
# ------------------------------------------------------------------------------

SPAN_LOW    = -1.25        # pad sweep, fraction of vdd, past -VDD to 2 VDD so that
SPAN_HIGH   = 2.25         # every corner covers the typical grid
SWEEP_STEP  = 0.025        # fraction of vdd, so that 0 and VDD are on the grid
AC_POINTS   = (100e6, 1e9)  # Hz; C_comp is read at the first
LEAD        = 50e-12       # s of steady pad kept ahead of an edge and after it settles
ONSET       = 0.01         # fraction of the step that marks the start of an edge
SETTLED     = 0.005        # fraction of the step that the pad must stay within
LEVELS      = 0.02         # fraction of the step between a record's end and the tables
QUIET       = 0.4          # UI before a pad crossing taken as steady
HOLD        = 1.0          # UI the pad holds its level ahead of an edge's steady point

# ------------------------------------------------------------------------------
# File limits and grids
# ------------------------------------------------------------------------------

VI_ROWS     = 100
VT_ROWS     = 1000
DRIVE_STEP  = 1 / 30       # [Pullup], [Pulldown] rows, fraction of typical vdd
CLAMP_STEP  = 1 / 40       # clamp rows
TIME_STEP   = 1e-12        # s, finest waveform row step
TABLES      = ("pulldown", "pullup", "gnd_clamp", "power_clamp")
KEYWORDS    = {"pulldown": "Pulldown", "pullup": "Pullup", "gnd_clamp": "GND Clamp",
               "power_clamp": "POWER Clamp"}


class IbisError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# One weighted segment stands for the 12 segments at tap 0 behind the
# column's resistance as one tap, as in the characterisation deck. The pad is
# one node for three copies of the driver, each behind its own sense source,
# so one sweep gives the driven-high, driven-low and disabled currents into
# the pin.
DECK = """KAZEL IBIS {title} of the txp pad, codes {pull_up}/{pull_down}
.include {header}
.include {netlist}
.include {copy}
.include {wires}

vsupply vdd    0 {{vdd}}
vmiddle middle 0 {{vdd/2}}
vhigh   high   0 {{vdd}}
vlow    low    0 0
vpad    pad    0 dc {{vdd/2}} ac 1

{copies}
.option klu
.control
set wr_singlescale
set wr_vecnames
{analysis}
quit
.endc
.end
"""

COPY = """* driver {state}
xdriver_{state} {data} {data_bar} {data} {data_bar} low {up} {down} low low {enable} cp_{state} cn_{state} co_{state} vdd cg_{state} segment_weighted weight={segments}
xcolumn_{state} cp_{state} cn_{state} co_{state} cg_{state} out_{state} outn_{state} vdd 0 driver_column_lumped
xwire_{state}  out_{state}  0 cparasitic c={driver_wire}
xwirel_{state} out_{state}  0 cparasitic c={lane_wire}
xwiren_{state} outn_{state} 0 cparasitic c={driver_wire}
xwireln_{state} outn_{state} 0 cparasitic c={lane_wire}
xpad_{state}  pad_{state} out_{state} vdd 0 pad
vsense_{state} pad pad_{state} 0
xpadn_{state} txn_{state} outn_{state} vdd 0 pad
rloadn_{state} txn_{state} middle 50
"""

STATES = {"high": ("high", "high"), "low": ("low", "high"), "off": ("low", "low")}   # data, enable
SENSES = [f"i(vsense_{state})" for state in STATES]


def code_levels(code):
    return " ".join("high" if (code >> bit) & 1 else "low" for bit in range(4))


def deck(run, pull_up, pull_down, title, analysis):
    # wire loads on each driver output, from the driver and lane parents
    driver_wire = weighted.parent_wire(characterise.WIRES, "xcoutp")
    lane_wire = weighted.parent_wire(model.TX, "xwoutp")
    copies = []
    for state, (data, enable) in STATES.items():
        copies.append(COPY.format(state=state, data=data, data_bar="low" if data == "high" else "high",
                                  up=code_levels(pull_up), down=code_levels(pull_down), enable=enable,
                                  segments=SEGMENTS, driver_wire=f"{driver_wire:.4g}", lane_wire=f"{lane_wire:.4g}"))
    return DECK.format(title=title, pull_up=pull_up, pull_down=pull_down, header=Path(run.header).resolve(),
                       netlist=Path(run.netlist).resolve(),
                       copy=weighted.write(run.netlist, run.part("ibis")), wires=characterise.WIRES,
                       copies="\n".join(copies), analysis=analysis)


def dc_deck(run, pull_up, pull_down):
    start, stop, step = SPAN_LOW * run.vdd, SPAN_HIGH * run.vdd, SWEEP_STEP * run.vdd
    analysis = "\n".join([f"dc vpad {start:.6g} {stop + step / 2:.6g} {step:.6g}",
                          "wrdata vi.txt " + " ".join(SENSES)])
    return deck(run, pull_up, pull_down, "V-I sweeps", analysis)


def ac_deck(run, pull_up, pull_down):
    low, high = AC_POINTS
    analysis = "\n".join([f"ac dec 1 {low:g} {high:g}",
                          *(f"let c_{state} = imag(i(vsense_{state})) / (2 * pi * frequency)" for state in STATES),
                          "wrdata capacitance.txt " + " ".join(f"c_{state}" for state in STATES)])
    return deck(run, pull_up, pull_down, "capacitance", analysis)


def read_columns(path, count):
    """Numeric rows of a wrdata file; complex vectors come as real and imaginary pairs."""
    path = Path(path)
    if not path.is_file():
        raise IbisError(f"no simulation output {path}")
    try:
        rows = np.loadtxt(path, ndmin=2, skiprows=1)
    except ValueError as error:
        raise IbisError(f"unreadable simulation output {path}: {error}") from None
    if rows.shape[1] == 1 + count:
        return rows
    if rows.shape[1] == 1 + 2 * count:
        return rows[:, [0] + [1 + 2 * k for k in range(count)]]
    raise IbisError(f"{path} has {rows.shape[1]} columns, expected {1 + count}")


def simulate(run, name, text, output, count):
    folder = run.part(name)
    path = folder / "deck.sp"
    path.write_text(text)
    (folder / output).unlink(missing_ok=True)
    spice.run(path, folder, minutes=10)
    return read_columns(folder / output, count)


# ------------------------------------------------------------------------------
# V-I tables
# ------------------------------------------------------------------------------

def vi_tables(pad, high, low, off, vdd):
    """IBIS tables of one corner, currents into the pin.

    The drive tables carry the clamp currents taken out, so that the
    simulator's sum of a drive table and both clamps gives the driver's own
    current. The disabled current up to VDD is the ground clamp, which then
    holds its value, and the rest above VDD is the power clamp. Both cover the
    whole sweep, so every corner reaches the typical grid.
    """
    pad = np.asarray(pad, dtype=float)
    at_vdd = float(np.interp(vdd, pad, off))
    below = pad <= vdd
    return {
        "pulldown": table(pad, low - off),
        "pullup": table(vdd - pad, high - off),
        "gnd_clamp": table(pad, np.where(below, off, at_vdd)),
        "power_clamp": table(vdd - pad, np.where(below, 0.0, off - at_vdd)),
    }


def table(volts, amps):
    order = np.argsort(volts)
    return {"volts": [float(v) for v in np.asarray(volts)[order]],
            "amps": [float(a) for a in np.asarray(amps)[order]]}


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not found:
        raise IbisError(f"not a SPICE number: {text}")
    return float(found.group(1)) * SPICE_SCALE.get(found.group(2), 1.0)


def fixture(text, vdd):
    """Load on txp in the characterisation deck: resistor to a fixed node and capacitor to ground."""
    lines = {line.split()[0].lower(): line.split() for line in text.splitlines() if line.strip()}
    try:
        resistor, capacitor = lines["rloadp"], lines["cloadp"]
    except KeyError:
        raise IbisError("the characterisation deck has no rloadp or cloadp on txp") from None
    if resistor[1] != "txp" or capacitor[1] != "txp":
        raise IbisError(f"the load is not on txp: {' '.join(resistor)}, {' '.join(capacitor)}")
    node = resistor[2]
    source = next((words for words in lines.values()
                   if words[0].lower().startswith("v") and words[1:3] == [node, "0"]), None)
    if source is None:
        raise IbisError(f"the load node {node} is not held by a source to ground")
    level = " ".join(source[3:])
    if level.replace(" ", "").lower() in ("{vdd/2}", "dc{vdd/2}"):
        volts = vdd / 2
    else:
        volts = spice_number(source[-1])
    notes = []
    if capacitor[2] != "0":
        notes.append(f"C_fixture is returned to {capacitor[2]}, not ground")
    if not math.isclose(volts, vdd / 2, rel_tol=1e-9):
        notes.append(f"the load node is held at {volts:.4g} V, not VDD/2")
    return {"v_fixture": volts, "r_fixture": spice_number(resistor[3]), "c_fixture": spice_number(capacitor[3]),
            "lines": [" ".join(words) for words in (resistor, capacitor, source)],
            "exact": not notes, "notes": notes}


def edge(time, wave, crossing, following, rising):
    """One pad edge from its steady start to where it settles, on the simulator's own points."""
    quiet = QUIET * UI
    before = float(np.interp(crossing - quiet, time, wave))
    after = float(np.interp(following - quiet, time, wave))
    step = after - before
    if (step > 0) != rising or abs(step) < 0.05:
        raise IbisError(f"the {'rising' if rising else 'falling'} pad edge at {crossing * 1e9:.3f} ns "
                        f"moves {step * 1e3:+.1f} mV")
    span = (time >= crossing - quiet) & (time <= crossing)
    moved = np.nonzero(span & (np.abs(wave - before) > ONSET * abs(step)))[0]
    start = max(time[moved[0]] if moved.size else crossing, crossing - quiet + LEAD) - LEAD
    span = (time >= crossing) & (time <= following - quiet)
    away = np.nonzero(span & (np.abs(wave - after) > SETTLED * abs(step)))[0]
    stop = min((time[away[-1]] if away.size else crossing) + LEAD, following - quiet)
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    volts = np.interp(points, time, wave)
    return {"time": [float(t) for t in points - start], "volts": [float(v) for v in volts],
            "crossing": float(crossing - start)}


def enabled(waves, vdd):
    """First clkb rising edge, where ctlreg takes the enable and the codes."""
    found = measure.crossings(waves["time"], waves["v(clkb)"], vdd / 2, rising=True)
    if found.size == 0:
        raise IbisError("clkb never rises in the characterisation run, so the pads stay in high impedance")
    return float(found[0])


def clean(time, wave, crossing, bound, others, driven):
    """Whether an edge starts from a steady pad and keeps its record before the next opposite crossing.

    The pad must be driven and hold its level, within the onset fraction of
    the step, for HOLD UI up to the steady point QUIET UI ahead of the
    crossing, with no other crossing from there on. The record and the
    steady point after it must end before bound.
    """
    steady = crossing - QUIET * UI
    first = steady - HOLD * UI
    if first < driven or np.any((others >= first) & (others < crossing)):
        return False
    if bound - crossing < (characterise.RECORD + QUIET) * UI:
        return False
    level = float(np.interp(steady, time, wave))
    step = float(np.interp(bound - QUIET * UI, time, wave)) - level
    span = (time >= first) & (time <= steady)
    return bool(np.max(np.abs(wave[span] - level), initial=0.0) <= ONSET * abs(step))


def edges(waves, vdd, pull_up, pull_down):
    """First clean rising and falling txp edge of a run at fixed codes once the pads leave high impedance.

    An edge ends where the next opposite crossing begins, or at the end of
    the run. The choice rests on the pad alone, so it holds for any pattern
    that leaves room for one clean edge of each kind.
    """
    time, wave = waves["time"], waves["v(txp)"]
    driven = enabled(waves, vdd)
    rises = measure.crossings(time, wave, vdd / 2, rising=True)
    falls = measure.crossings(time, wave, vdd / 2, rising=False)
    every = np.sort(np.concatenate([rises, falls]))
    found = {}
    for kind, own, other in (("rising", rises, falls), ("falling", falls, rises)):
        chosen = None
        for crossing in own:
            following = other[other > crossing]
            bound = following[0] if following.size else time[-1] + QUIET * UI
            if clean(time, wave, crossing, bound, every[every != crossing], driven):
                chosen = crossing, bound
                break
        if chosen is None:
            raise IbisError(f"no clean {kind} txp edge after the pads leave high impedance")

        # codes held from the steady window to the record's end
        crossing, bound = chosen
        for at in (crossing - (QUIET + HOLD) * UI, crossing, bound - QUIET * UI):
            codes = tuple(model.held_code(waves, half, at, vdd) for half in ("pu", "pd"))
            if codes != (pull_up, pull_down):
                raise IbisError(f"ctlreg holds codes {codes[0]}/{codes[1]} at {at * 1e9:.3f} ns by the "
                                f"{kind} edge, not {pull_up}/{pull_down}")
        found[kind] = edge(time, wave, crossing, bound, rising=kind == "rising")
    return found


def ramp(time, volts, rising):
    """dV and dt of the 20 to 80 % part of an edge, signed as the edge moves."""
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    measure.check_wave(time, volts)
    step = volts[-1] - volts[0]
    if step == 0 or (step > 0) != rising:
        raise IbisError(f"a {'rising' if rising else 'falling'} waveform runs "
                        f"{volts[0]:.4g} to {volts[-1]:.4g} V")
    times = []
    for fraction in (0.2, 0.8):
        found = measure.crossings(time, volts, volts[0] + fraction * step, rising=rising)
        if found.size == 0:
            raise IbisError(f"the waveform never reaches {fraction:.0%} of its step")
        times.append(found[0])
    if times[1] <= times[0]:
        raise IbisError("the waveform reaches 80 % of its step before 20 %")
    return 0.6 * step, times[1] - times[0]


# ------------------------------------------------------------------------------
# Column of one corner
# ------------------------------------------------------------------------------

def column(run, found, trained):
    """IBIS data of one corner, written to ibis_column.json in the run folder."""
    pull_up, pull_down, tap = int(found.pull_up), int(found.pull_down), int(trained.tap)
    for code in (pull_up, pull_down):
        if code not in characterise.CODES:
            raise IbisError(f"code {code} outside 0 to 15")
    if tap not in characterise.TAPS:
        raise IbisError(f"tap {tap} outside 0 to 4")

    path = Path(run.folder) / COLUMN
    path.unlink(missing_ok=True)

    # edges with no post segment
    folder = Path(run.folder) / f"edges_k{EDGE_TAP}"
    text = (folder / "deck.sp").read_text() if (folder / "deck.sp").is_file() else ""
    title = text.splitlines()[0] if text else ""
    if not re.match(rf"KAZEL edge characterisation, tap {EDGE_TAP}\b", title):
        raise IbisError(f"{folder} holds no characterisation deck at tap {EDGE_TAP}")
    load = fixture(text, run.vdd)
    waves = measure.read_table(folder / "waves.txt", characterise.probes(EDGE_TAP))
    records = edges(waves, run.vdd, pull_up, pull_down)
    ramps = {kind: ramp(record["time"], record["volts"], kind == "rising") for kind, record in records.items()}

    # sweeps and capacitance
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    swept = simulate(run, "ibis_dc", dc_deck(run, pull_up, pull_down), "vi.txt", len(STATES))
    charged = simulate(run, "ibis_ac", ac_deck(run, pull_up, pull_down), "capacitance.txt", len(STATES))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    tables = vi_tables(swept[:, 0], swept[:, 1], swept[:, 2], swept[:, 3], run.vdd)
    frequencies = charged[:, 0]
    first = int(np.argmin(np.abs(frequencies - AC_POINTS[0])))
    capacitance = {state: {f"{f:g}": float(charged[k, 1 + index]) for k, f in enumerate(frequencies)}
                   for index, state in enumerate(STATES)}
    # C_comp of the driven pad, the mean of high and low
    c_comp = float((charged[first, 1] + charged[first, 2]) / 2)

    data = {
        "corner": run.corner, "vdd": run.vdd, "temp": run.temp, "run": str(Path(run.folder).resolve()),
        "pull_up": pull_up, "pull_down": pull_down, "tap": tap, "waveform_tap": EDGE_TAP,
        "fixture": load,
        "rising": records["rising"], "falling": records["falling"],
        "ramp": {kind: {"dv": dv, "dt": dt} for kind, (dv, dt) in ramps.items()},
        **tables,
        "c_comp": c_comp, "capacitance": capacitance,
        "ngspice_cpu_seconds": cpu,
    }
    check_column(data, path)
    path.write_text(json.dumps(data, indent=1))
    print(f"# IBIS column at {run.corner}: C_comp {c_comp * 1e12:.3f} pF, ramps "
          f"{ramps['rising'][0] / ramps['rising'][1] * 1e-9:.2f} and "
          f"{ramps['falling'][0] / ramps['falling'][1] * 1e-9:.2f} V/ns, ngspice CPU {cpu:.1f} s", flush=True)
    return path


# ------------------------------------------------------------------------------
# Column files
# ------------------------------------------------------------------------------

def finite_list(value, what, minimum=2):
    if not isinstance(value, list) or len(value) < minimum:
        raise IbisError(f"{what} is not a list of {minimum} or more numbers")
    if not all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in value):
        raise IbisError(f"{what} holds a value that is not a number")
    array = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(array)):
        raise IbisError(f"{what} holds a value that is not a finite number")
    return array


def number(data, key, what):
    value = data.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise IbisError(f"{what}: {key} is not a number")
    return float(value)


def check_column(data, path):
    """Every field the file writer reads, with its units and directions checked."""
    what = str(path)
    if not isinstance(data, dict):
        raise IbisError(f"{what} is not a column object")
    if data.get("corner") not in CORNERS:
        raise IbisError(f"{what}: corner {data.get('corner')!r} is none of {', '.join(CORNERS)}")
    vdd = number(data, "vdd", what)
    if not 0.5 < vdd < 2.0:
        raise IbisError(f"{what}: vdd {vdd} V")
    number(data, "temp", what)
    if not isinstance(data.get("run"), str):
        raise IbisError(f"{what}: run is not a folder name")
    c_comp = number(data, "c_comp", what)
    if not 0 < c_comp < 20e-12:
        raise IbisError(f"{what}: C_comp {c_comp} F")
    load = data.get("fixture")
    if not isinstance(load, dict):
        raise IbisError(f"{what}: no fixture")
    for key in ("v_fixture", "r_fixture", "c_fixture"):
        number(load, key, f"{what} fixture")
    if not isinstance(load.get("notes", []), list):
        raise IbisError(f"{what}: fixture notes are not a list")
    for kind in ("rising", "falling"):
        record = data.get(kind)
        if not isinstance(record, dict):
            raise IbisError(f"{what}: no {kind} waveform")
        time = finite_list(record.get("time"), f"{what} {kind} time", 8)
        volts = finite_list(record.get("volts"), f"{what} {kind} volts", 8)
        if time.size != volts.size or time[0] != 0 or np.any(np.diff(time) <= 0):
            raise IbisError(f"{what}: {kind} waveform time must start at 0 and increase, one value a row")
        dv, dt = ramp(time, volts, kind == "rising")
        given = data.get("ramp", {}).get(kind) if isinstance(data.get("ramp"), dict) else None
        if not isinstance(given, dict):
            raise IbisError(f"{what}: no {kind} ramp")
        if not (math.isclose(number(given, "dv", what), dv, rel_tol=1e-6)
                and math.isclose(number(given, "dt", what), dt, rel_tol=1e-6)):
            raise IbisError(f"{what}: {kind} ramp does not match its waveform")
    for name in TABLES:
        entry = data.get(name)
        if not isinstance(entry, dict):
            raise IbisError(f"{what}: no {KEYWORDS[name]} table")
        volts = finite_list(entry.get("volts"), f"{what} {name} volts")
        amps = finite_list(entry.get("amps"), f"{what} {name} amps")
        if volts.size != amps.size or np.any(np.diff(volts) <= 0):
            raise IbisError(f"{what}: {KEYWORDS[name]} voltages must increase, one current a row")

    # end levels against the tables
    tap = data.get("tap")
    if tap not in characterise.TAPS:
        raise IbisError(f"{what}: trained tap {tap!r} outside 0 to 4")
    if data.get("waveform_tap") != EDGE_TAP:
        raise IbisError(f"{what}: waveforms at tap {data.get('waveform_tap')!r}, but the AMI model applies "
                        f"the tap, so they must be taken at k = {EDGE_TAP}")
    for kind, share in (("rising", 1.0), ("falling", 0.0)):
        volts = data[kind]["volts"]
        expected = settled_level(data, share)
        if abs(volts[-1] - expected) > LEVELS * abs(volts[-1] - volts[0]):
            raise IbisError(f"{what}: the {kind} waveform ends at {volts[-1]:.4f} V and the V-I tables "
                            f"give {expected:.4f} V into the fixture")
    return data


def settled_level(data, share):
    """Pad level into the fixture with a share of the segments pulling up and the rest down."""
    vdd, load = data["vdd"], data["fixture"]

    def current(name, volts):
        return np.interp(volts, data[name]["volts"], data[name]["amps"])

    def into_pin(pad):
        return (share * current("pullup", vdd - pad) + (1 - share) * current("pulldown", pad)
                + current("gnd_clamp", pad) + current("power_clamp", vdd - pad)
                + (pad - load["v_fixture"]) / load["r_fixture"])

    # every current into the pin grows with the pad voltage
    low, high = -vdd, 2 * vdd
    if into_pin(low) > 0 or into_pin(high) < 0:
        raise IbisError("the V-I tables give no pad level into the fixture")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if into_pin(middle) < 0 else (low, middle)
    return (low + high) / 2


def load_column(argument):
    path = Path(argument)
    if path.is_dir():
        path = path / COLUMN
    if not path.is_file():
        raise IbisError(f"no IBIS column file {path}; run the model bench at that corner first")
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise IbisError(f"garbled IBIS column file {path}: {error}") from None
    return check_column(data, path)


# ------------------------------------------------------------------------------
# Lane figures
# ------------------------------------------------------------------------------

def crossing_offset(argument, corner):
    """Mean rising less falling far-end crossing (s) from the log of the lane run at a corner."""
    path = Path(argument)
    if path.is_dir():
        path = path / LANE_LOG
    if not path.is_file():
        raise IbisError(f"no lane log {path}; run the lane bench at {corner} first")
    text = path.read_text(errors="replace")
    header = re.search(r"^# lane bench at corner (\S+),", text, re.M)
    if header is None or header.group(1) != corner:
        raise IbisError(f"{path} is not the log of a lane run at {corner}")
    found = re.findall(r"^crossing_offset_ps = (.*)$", text, re.M)
    if len(found) != 1:
        raise IbisError(f"{path} holds {len(found)} crossing_offset_ps figures, not one")
    try:
        offset = float(found[0])
    except ValueError:
        raise IbisError(f"{path}: crossing_offset_ps = {found[0]} is not a number") from None
    if not abs(offset) < UI * 1e12:
        raise IbisError(f"{path}: crossing_offset_ps = {found[0]} is not within one UI")
    return offset * 1e-12


def duty_cycle_distortion(offset):
    # half the peak-to-peak DCD: the IBIS-AMI jitter model moves alternate edges by plus and minus Tx_DCD
    return abs(offset) / 2


def lane_distortion(arguments):
    """Tx_DCD (s) of the typical, slow and fast lane runs."""
    if len(arguments) != len(CORNERS):
        raise IbisError(f"give the {', '.join(CORNERS)} lane runs, not {len(arguments)}")
    return [duty_cycle_distortion(crossing_offset(argument, corner))
            for argument, corner in zip(arguments, CORNERS)]


# ------------------------------------------------------------------------------
# File
# ------------------------------------------------------------------------------

def values(numbers):
    return "  ".join(f"{value:11.4e}" for value in numbers)


def resampled(entry, grid, what):
    volts, amps = np.asarray(entry["volts"]), np.asarray(entry["amps"])
    if grid[0] < volts[0] - 1e-9 or grid[-1] > volts[-1] + 1e-9:
        raise IbisError(f"{what} covers {volts[0]:.3f} to {volts[-1]:.3f} V, "
                        f"not {grid[0]:.3f} to {grid[-1]:.3f} V")
    return np.interp(grid, volts, amps)


def vi_rows(columns, name, low, high, step):
    count = int(round((high - low) / step)) + 1
    if count > VI_ROWS:
        raise IbisError(f"{KEYWORDS[name]} would need {count} rows, over {VI_ROWS}")
    grid = np.linspace(low, high, count)
    currents = [resampled(data[name], grid, f"{KEYWORDS[name]} at {data['corner']}") for data in columns]
    lines = [f"[{KEYWORDS[name]}]", f"| {'voltage':>9}  {'I(typ)':>11}  {'I(min)':>11}  {'I(max)':>11}"]
    lines += [f"{volts:11.4f}  " + values(row) for volts, row in zip(grid, np.column_stack(currents))]
    return lines


def waveform_rows(columns, kind):
    end = max(data[kind]["time"][-1] for data in columns)
    step = max(TIME_STEP, math.ceil(end / (VT_ROWS - 1) / TIME_STEP) * TIME_STEP)
    grid = np.arange(0.0, end + step / 2, step)
    # a record that settled earlier holds its last level to the longest one's end
    voltages = [np.interp(grid, data[kind]["time"], data[kind]["volts"]) for data in columns]
    load = [data["fixture"] for data in columns]
    name = "Rising Waveform" if kind == "rising" else "Falling Waveform"
    lines = [f"[{name}]",
             f"R_fixture = {load[0]['r_fixture']:.6g}",
             f"V_fixture = {load[0]['v_fixture']:.6g}",
             f"V_fixture_min = {load[1]['v_fixture']:.6g}",
             f"V_fixture_max = {load[2]['v_fixture']:.6g}",
             f"C_fixture = {load[0]['c_fixture'] * 1e15:.6g}f",
             f"| {'time':>9}  {'V(typ)':>11}  {'V(min)':>11}  {'V(max)':>11}"]
    lines += [f"{time * 1e12:9.2f}ps  " + values(row) for time, row in zip(grid, np.column_stack(voltages))]
    return lines


def check_set(columns):
    for data, corner in zip(columns, CORNERS):
        if data["corner"] != corner:
            raise IbisError(f"{data['run']} is a {data['corner']} column given as the {corner} one")
    for key in ("r_fixture", "c_fixture"):
        given = {data["fixture"][key] for data in columns}
        if len(given) != 1:
            raise IbisError(f"the corners were characterised with different {key}: {sorted(given)}")
    for data in columns:
        if not math.isclose(data["fixture"]["v_fixture"], data["vdd"] / 2, rel_tol=1e-6):
            raise IbisError(f"{data['corner']} fixture at {data['fixture']['v_fixture']} V, not VDD/2")


def relative(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def c_comp_corners(columns):
    """Corners of C_comp's typ, min and max: the typical, the smallest and the largest value."""
    values = [data["c_comp"] for data in columns]
    smallest = min(range(len(values)), key=lambda index: values[index])
    largest = max(range(len(values)), key=lambda index: values[index])
    return [columns[index]["corner"] for index in (0, smallest, largest)]


def paragraph(text):
    return textwrap.wrap(text, width=78, initial_indent="  ", subsequent_indent="  ", break_on_hyphens=False)


def render(columns, name, lanes=(), date=None):
    """Text of the IBIS file from the typical, slow and fast columns, naming the lane runs behind Tx_DCD."""
    check_set(columns)
    typical = columns[0]
    vdd = typical["vdd"]
    ramps = {kind: [data["ramp"][kind] for data in columns] for kind in ("rising", "falling")}
    notes = [note for data in columns for note in data["fixture"].get("notes", [])]
    by_corner = {data["corner"]: data for data in columns}
    c_comp = c_comp_corners(columns)
    codes = ", ".join(f"{data['pull_up']} / {data['pull_down']}" for data in columns[:-1])
    codes += f" and {columns[-1]['pull_up']} / {columns[-1]['pull_down']}"
    taps = ", ".join(str(data["tap"]) for data in columns[:-1]) + f" and {columns[-1]['tap']}"
    date = date or datetime.date.today().isoformat()

    header = []
    for data in columns:
        header.append(f"|   {data['corner']:<8} {relative(data['run'])}")
        if data.get("note"):
            header.append(f"|            {data['note']}")
    if lanes:
        header.append("| with Tx_DCD from the lane runs")
        header += [f"|   {corner:<8} {relative(lane)}" for corner, lane in zip(CORNERS, lanes)]

    lines = [
        "|" + "=" * 78,
        f"| {name:<24} IBIS view of the KAZEL transmitter pads",
        "|" + "=" * 78,
        "| Generated by views/ibis.py from the runs",
        *header,
        "|",
        f"[IBIS Ver]       {IBIS_VERSION}",
        f"[File Name]      {name}",
        f"[File Rev]       {FILE_REV}",
        f"[Date]           {date}",
        "[Source]",
        "  ngspice runs of the transistor netlist in IHP SG13G2 at the typical,",
        "  slow and fast corners of the lane model.",
        "[Notes]",
        *paragraph(
            "Every min column is the slow corner and every max column the fast corner, except C_comp, "
            "whose min and max hold its smallest and largest values. C_comp typ, min and max come from "
            f"the {c_comp[0]}, {c_comp[1]} and {c_comp[2]} corners. The calibrated codes, pull-up / "
            f"pull-down, are {codes} at the typical, slow and fast corners. The V-I tables are one side "
            "of the 12-segment driver at the calibrated codes, with the clamp currents taken out of the "
            "pull-up and pull-down tables. The waveforms are txp with no post-cursor segment (k = 0) "
            f"into the characterisation load, because the algorithmic model {MODEL} applies the "
            f"post-cursor tap, trained to k = {taps} at the typical, slow and fast corners. C_comp is "
            f"taken at VDD/2 and {AC_POINTS[0] / 1e6:g} MHz, the mean of the driven-high and driven-low "
            "pad. The model is at the die pad and holds no package. Tx_DCD in the .ami file is half "
            "the mean rising less falling far-end crossing of the transistor lane at each corner. "
            "The waveforms, and so the algorithmic model's output, are edges that follow a long run of "
            "equal bits. Where the pre-driver shortens a one-bit pulse, that loss is not in this model "
            "and must be taken from the narrowest pad bit of the transistor lane."),
        *(line for note in notes for line in paragraph(f"Fixture: {note}.")),
        "|",
        f"[Component]      {COMPONENT}",
        "[Manufacturer]   KAZEL project",
        "[Package]",
        "| The organic package is not specified, so R, L and C are unknown and 0",
        "| stands for a bare die pad.",
        "| variable       typ          min          max",
        "R_pkg            0            NA           NA",
        "L_pkg            0            NA           NA",
        "C_pkg            0            NA           NA",
        "|",
        "[Pin]  signal_name  model_name",
        *(f"{pin:<6} {pin:<12} {MODEL}" for pin in PINS),
        "|",
        "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max",
        f"{PINS[0]:<11} {PINS[1]:<8} NA     0ns         NA          NA",
        "|",
        f"[Model]          {MODEL}",
        "Model_type       3-state",
        "Polarity         Non-Inverting",
        "Enable           Active-High",
        "| variable       typ          min          max",
        "C_comp           " + "  ".join(f"{by_corner[corner]['c_comp'] * 1e12:.4f}p".ljust(11)
                                            for corner in c_comp),
        "|",
        "[Voltage Range]  " + "  ".join(f"{data['vdd']:<11.4g}" for data in columns),
        "[Temperature Range] " + "  ".join(f"{data['temp']:<10.4g}" for data in columns),
        "|",
    ]
    lines += vi_rows(columns, "pulldown", -vdd, 2 * vdd, DRIVE_STEP * vdd) + ["|"]
    lines += vi_rows(columns, "pullup", -vdd, 2 * vdd, DRIVE_STEP * vdd) + ["|"]
    lines += vi_rows(columns, "gnd_clamp", -vdd, vdd, CLAMP_STEP * vdd) + ["|"]
    lines += vi_rows(columns, "power_clamp", -vdd, vdd, CLAMP_STEP * vdd) + ["|"]
    lines += ["[Ramp]",
              f"| 20 to 80 % of the waveforms below, into {typical['fixture']['r_fixture']:.6g} ohm to VDD/2 "
              f"and {typical['fixture']['c_fixture'] * 1e15:.6g} fF",
              f"| {'variable':<10} {'typ':<16} {'min':<16} {'max':<16}"]
    for kind, label in (("rising", "dV/dt_r"), ("falling", "dV/dt_f")):
        lines.append(f"{label:<12} " + "  ".join(f"{abs(r['dv']):.4f}/{r['dt'] * 1e12:.2f}p".ljust(16)
                                                 for r in ramps[kind]))
    lines += [f"R_load = {columns[0]['fixture']['r_fixture']:.6g}", "|"]
    lines += waveform_rows(columns, "rising") + ["|"]
    lines += waveform_rows(columns, "falling") + ["|"]
    lines += ["[Algorithmic Model]",
              f"Executable {PLATFORM} {LIBRARY} {PARAMETERS}",
              "[End Algorithmic Model]",
              "|",
              "[End]"]
    return "\n".join(line.rstrip() for line in lines) + "\n"


# ------------------------------------------------------------------------------
# AMI parameter file
# ------------------------------------------------------------------------------

DESCRIPTION = "Half the size of the mean rising less falling far-end crossing in the lane"


def closing(text, opening, what):
    """Index of the parenthesis that closes the branch opening at an index of an .ami text."""
    depth, quoted = 0, False
    for index in range(opening, len(text)):
        if text[index] == '"':
            quoted = not quoted
        elif not quoted and text[index] == "(":
            depth += 1
        elif not quoted and text[index] == ")":
            depth -= 1
            if depth == 0:
                return index
    raise IbisError(f"the {what} of the AMI parameter file are not closed")


def reserved_end(text):
    """Index of the parenthesis that closes the Reserved_Parameters branch of an .ami text."""
    opening = re.search(r"\(\s*Reserved_Parameters\b", text)
    if opening is None:
        raise IbisError("the AMI parameter file has no Reserved_Parameters")
    return closing(text, opening.start(), "Reserved_Parameters")


def rate_text():
    rates = " and ".join(f"{known.gbps:.1f}" for known in rate.RATES.values())
    return f"for lanes at {rates} Gb/s, characterised at {1 / UI / 1e9:.1f} Gb/s"


def default_tap(text, tap):
    """The .ami text with the tap as post_segments' typ and default, said in its description."""
    opening = re.search(rf"\(\s*{ami.TAP_NAME}\b", text)
    if opening is None:
        raise IbisError(f"the AMI parameter file has no {ami.TAP_NAME}")
    end = closing(text, opening.start(), ami.TAP_NAME)
    branch = text[opening.start():end + 1]
    edits = {"Range": (r"(\(\s*Range\s+)[-+0-9]+", rf"\g<1>{tap}"),
             "Default": (r"(\(\s*Default\s+)[-+0-9]+", rf"\g<1>{tap}"),
             "Description": (r'(\(\s*Description\s+"[^"]*)"',
                             rf'\g<1>. The default, k = {tap}, is the tap trained at the typical corner"')}
    for keyword, (pattern, replacement) in edits.items():
        branch, count = re.subn(pattern, replacement, branch, count=1)
        if count != 1:
            raise IbisError(f"{ami.TAP_NAME} in the AMI parameter file has no {keyword}")
    return text[:opening.start()] + branch + text[end + 1:]


def parameter_file(text, dcd, tap):
    """The model's .ami text with Tx_DCD (s) of the typical, slow and fast corners among its
    reserved parameters, the typical corner's trained tap as the default, and the bit rate."""
    if re.search(r"\(\s*Tx_DCD\b", text):
        raise IbisError("the AMI parameter file declares Tx_DCD already")
    end = reserved_end(text)
    start = text.rindex("\n", 0, end) + 1
    indent = re.match(r"[ \t]*", text[start:]).group(0)
    corners = " ".join(f"{value:.6g}" for value in dcd)
    line = (f"{indent}    (Tx_DCD               (Usage Info) (Type Float)   (Format Corner {corners})\n"
            f"{indent}        (Description \"{DESCRIPTION}\"))\n")
    if text[start:end].strip():
        line = "\n" + line
        start = end
    text = text[:start] + line + text[start:]

    # root description
    text, count = re.subn(rf'^(\(\s*{MODEL}\s+\(\s*Description\s+"[^"]*)"', rf'\g<1>, {rate_text()}"', text,
                          count=1)
    if count != 1:
        raise IbisError(f"the AMI parameter file does not open with {MODEL} and its description")
    return default_tap(text, tap)


def check_distortion(path, dcd=None):
    """Tx_DCD of a kit's .ami file: Info, Float, one value a corner, and the lanes' figures if given."""
    try:
        root, reserved, _ = ami.definitions(path)
    except (ami.AmiError, OSError) as error:
        raise IbisError(f"pyibis-ami cannot read {path}: {error}") from None
    if root != MODEL:
        raise IbisError(f"{path} is the parameter file of {root}, not {MODEL}")
    found = reserved.get("Tx_DCD")
    if found is None:
        raise IbisError(f"{path} declares no Tx_DCD")
    if (found.pusage, found.ptype, found.pformat) != ("Info", "Float", "Corner"):
        raise IbisError(f"{path}: Tx_DCD is {found.pusage} {found.ptype} {found.pformat}, not Info Float Corner")
    values = [found.pcorners[key] for key in ("typ", "min", "max")]
    if not all(isinstance(value, float) and 0 <= value < UI for value in values):
        raise IbisError(f"{path}: Tx_DCD {values} is not a time from 0 to one UI a corner")
    if dcd is not None and not np.allclose(values, dcd, rtol=1e-5, atol=1e-18):
        raise IbisError(f"{path}: Tx_DCD {values} s, the lanes give {list(dcd)} s")
    return values


# ------------------------------------------------------------------------------
# Check of a written file
# ------------------------------------------------------------------------------

REQUIRED = ("c_comp", "voltage_range", "temperature_range", "pulldown", "pullup", "gnd_clamp", "power_clamp",
            "ramp")


def waveform_tables(text):
    """Rows of each waveform table, which the parser skips."""
    found = {}
    for name in ("Rising Waveform", "Falling Waveform"):
        match = re.search(rf"^\[{name}\]\s*\n(.*?)(?=^\[)", text, re.M | re.S)
        if not match:
            raise IbisError(f"no [{name}]")
        body = [line.split("|")[0].strip() for line in match.group(1).splitlines()]
        body = [line for line in body if line]
        settings = {line.split("=")[0].strip().lower() for line in body if "=" in line}
        for setting in ("r_fixture", "v_fixture"):
            if setting not in settings:
                raise IbisError(f"[{name}] has no {setting}")
        rows = []
        for line in (line for line in body if "=" not in line):
            words = line.split()
            if len(words) != 4:
                raise IbisError(f"[{name}] row '{line}' does not hold a time and three voltages")
            try:
                rows.append([float(re.sub(r"ps$", "e-12", words[0]))] + [float(word) for word in words[1:]])
            except ValueError:
                raise IbisError(f"[{name}] row '{line}' holds a value that is not a number") from None
        rows = np.asarray(rows)
        if not 2 <= len(rows) <= VT_ROWS or np.any(np.diff(rows[:, 0]) <= 0):
            raise IbisError(f"[{name}] needs 2 to {VT_ROWS} rows in increasing time")
        found[name] = rows
    return found


def ami_version(parameters):
    """IBIS version that an .ami file's AMI_Version names."""
    try:
        _, reserved, _ = ami.definitions(parameters)
    except (ami.AmiError, OSError) as error:
        raise IbisError(f"pyibis-ami cannot read {parameters}: {error}") from None
    found = reserved.get("AMI_Version")
    if found is None or not isinstance(found.pvalue, str):
        raise IbisError(f"{parameters} names no AMI_Version")
    return found.pvalue


def check_default(parameters, library, tap=None):
    """post_segments' default in the kit's .ami: the typical trained tap, and the library's own fallback."""
    try:
        default = ami.definitions(parameters)[2][ami.TAP_NAME].pdefault
        taken = ami.fallback(library, parameters)
    except (ami.AmiError, OSError, AttributeError) as error:
        raise IbisError(f"{library}: {error}") from None
    if tap is not None and default != tap:
        raise IbisError(f"{parameters}: {ami.TAP_NAME} defaults to {default}, but training at the typical "
                        f"corner gave {tap}")
    if taken != default:
        raise IbisError(f"{library} falls back to {ami.TAP_NAME} = {taken} with the parameter missing, but "
                        f"{parameters} defaults to {default}")
    return taken


def verify(path, dcd=None, tap=None):
    """Parse the kit with pyibis-ami and check what its parser passes over."""
    from pyibisami.ami.model import AMIModel
    from pyibisami.ibis.file import IBISModel

    path = Path(path)
    try:
        parsed = IBISModel(str(path))
    except (ValueError, KeyError) as error:
        raise IbisError(f"pyibis-ami cannot read {path}: {error}") from None
    if MODEL not in parsed.model_dict["models"]:
        raise IbisError(f"{path} holds no [Model] {MODEL}")
    found = parsed.model_dict["models"][MODEL]
    missing = [key for key in REQUIRED if found._subDict.get(key) is None]
    if missing:
        raise IbisError(f"[Model] {MODEL} lacks {', '.join(missing)}")
    if found.mtype != "3-state":
        raise IbisError(f"[Model] {MODEL} is Model_type {found.mtype}")
    pins = {name.split("(")[0] for component in parsed.model_dict["components"].values() for name in component.pins}
    if set(PINS) - pins:
        raise IbisError(f"{path} lacks the pins {sorted(set(PINS) - pins)}")
    for name in TABLES:
        rows = found._subDict[name]
        if len(rows) > VI_ROWS or any(None in currents[:3] for _, currents in rows):
            raise IbisError(f"[{KEYWORDS[name]}] needs up to {VI_ROWS} rows of three currents")
    text = path.read_text()
    waveform_tables(text)
    warnings = parsed.model_dict.get("warnings", [])
    if warnings:
        raise IbisError(f"pyibis-ami warns on {path}: {'; '.join(warnings)}")

    # algorithmic model beside the file
    if (found.dll_file, found.ami_file) != (LIBRARY, PARAMETERS):
        raise IbisError(f"[Model] {MODEL} names the executable {found.dll_file!r} and parameter file "
                        f"{found.ami_file!r} for this platform, not {LIBRARY} and {PARAMETERS}")
    library, parameters = parsed.resolve_file(LIBRARY), parsed.resolve_file(PARAMETERS)
    for kit in (library, parameters):
        if not kit.is_file():
            raise IbisError(f"{kit.name} is not beside {path}")
    check_distortion(parameters, dcd)
    declared = re.search(r"^\[IBIS Ver\][ \t]+(\S+)[ \t]*$", text, re.M)
    named = ami_version(parameters)
    if declared is None or declared.group(1) != named:
        raise IbisError(f"{path} declares IBIS {declared.group(1) if declared else 'no version'}, but "
                        f"{PARAMETERS} names AMI_Version {named}")
    if rate_text() not in parameters.read_text():
        raise IbisError(f"{parameters} does not say that the kit is {rate_text()}")
    try:
        AMIModel(str(library))
    except (OSError, AttributeError) as error:
        raise IbisError(f"{library} does not load as an AMI model: {error}") from None
    check_default(parameters, library, tap)
    return parsed


def write(arguments, out, lanes, library=ami.LIBRARY, parameters=ami.PARAMETERS):
    """IBIS file of the typical, slow and fast columns, with the AMI library and
    its .ami file beside it, the .ami carrying the lanes' Tx_DCD."""
    if len(arguments) != len(CORNERS):
        raise IbisError(f"give the {', '.join(CORNERS)} columns, not {len(arguments)}")
    columns = [load_column(argument) for argument in arguments]
    dcd = lane_distortion(lanes)
    out = Path(out)
    if not re.fullmatch(r"[a-z0-9_]{1,36}\.ibs", out.name):
        raise IbisError(f"IBIS file names are lower case and end in .ibs: {out.name}")
    library, parameters = Path(library), Path(parameters)
    if not library.is_file():
        raise IbisError(f"no AMI library {library}; build it with make ami")
    if not parameters.is_file():
        raise IbisError(f"no AMI parameter file {parameters}")
    named = ami_version(parameters)
    if named != IBIS_VERSION:
        raise IbisError(f"{parameters} names AMI_Version {named}, and the writer follows IBIS {IBIS_VERSION}")
    tap = columns[0]["tap"]
    text = parameter_file(parameters.read_text(), dcd, tap)

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(columns, out.name, lanes))
    (out.parent / PARAMETERS).write_text(text)
    if library.resolve() != (out.parent / LIBRARY).resolve():
        shutil.copy(library, out.parent / LIBRARY)
    verify(out, dcd, tap)
    return out, columns


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_of(folder, corner=None):
    """Run context of a finished model or lane run folder, for a column outside the bench."""
    folder = Path(folder).resolve()
    header, netlist = folder / "header.spice", folder / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise IbisError(f"run input missing: {path}")
    text = header.read_text()
    return bench.Run(header=header, netlist=netlist, folder=folder, corner=corner or folder.name,
                     vdd=bench.header_value(text, r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", "vdd"),
                     temp=bench.header_value(text, r"^\s*\.temp\s+([-+0-9.eE]+)", "temperature"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="IBIS-AMI kit of the KAZEL pads from the corners' IBIS columns "
                                                 "and lane runs")
    parser.add_argument("--out", help="IBIS file to write, e.g. build/views/kazel.ibs; the AMI library and "
                                      "its .ami file go beside it")
    parser.add_argument("folders", nargs="*", metavar="FOLDER",
                        help="typical, slow and fast model run folders (or their ibis_column.json)")
    parser.add_argument("--lane", nargs=3, metavar=("TYPICAL", "SLOW", "FAST"),
                        help="lane run folders (or their command.log) of the same sign-off")
    parser.add_argument("--library", default=str(ami.LIBRARY), help="AMI library to place in the kit")
    parser.add_argument("--parameters", default=str(ami.PARAMETERS), help="AMI parameter file without Tx_DCD")
    parser.add_argument("--column", metavar="FOLDER", help="write the column of one finished run folder")
    parser.add_argument("--codes", nargs=2, type=int, metavar=("PULL_UP", "PULL_DOWN"))
    parser.add_argument("--tap", type=int, help="trained tap of the run, kept in the column")
    parser.add_argument("--corner")
    options = parser.parse_args(argv)

    try:
        if options.column:
            if options.codes is None or options.tap is None:
                parser.error("--column needs --codes and --tap")
            run = run_of(options.column, options.corner)
            found = SimpleNamespace(pull_up=options.codes[0], pull_down=options.codes[1])
            print(column(run, found, SimpleNamespace(tap=options.tap)))
            return 0
        if not options.out or len(options.folders) != 3 or options.lane is None:
            parser.error("give --out, --lane with the typical, slow and fast lane runs, and the three model runs")
        out, _ = write(options.folders, options.out, options.lane, options.library, options.parameters)
        print(f"# wrote {out} with {PARAMETERS} and {LIBRARY} beside it, read back by pyibis-ami")
        return 0
    except (IbisError, measure.MeasurementError, model.ModelError, spice.SimulationError,
            bench.BenchError, ami.AmiError, OSError) as error:
        print(f"ibis: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
