# ==============================================================================
# driver.py                Driver figures at the calibrated codes
# ==============================================================================

import math
import numbers
import os
from pathlib import Path

import numpy

from kazel import bench, replica, spice

ROOT = spice.ROOT
DRIVER = ROOT / "circuits" / "driver.sp"

SEGMENTS  = 12
POST      = 4          # post segments for de-emphasis, the largest tap
REFERENCE = 50.0       # ohm, load and return-loss reference
STEP      = 0.05       # termination step either side of VDD/2, V
START     = 1e6        # return-loss sweep, Hz
STOP      = 1e9
PER_DEC   = 10
PAD_AT    = 1e9        # pad capacitance frequency, Hz
TOLERANCE = 1e-6       # relative match of a sweep value to its setting


class DriverError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def finite(values, what):
    array = numpy.asarray(values, dtype=complex if numpy.iscomplexobj(values) else float)
    if array.size == 0 or not numpy.all(numpy.isfinite(array)):
        raise DriverError(f"{what} is empty or holds a value that is not a number: {values!r}")
    return array


def impedance(volts, currents):
    """Output impedance from the pad voltage at two load currents, current out of the pad."""
    volts, currents = finite(volts, "pad voltage"), finite(currents, "load current")
    if volts.shape != (2,) or currents.shape != (2,):
        raise DriverError(f"need two load points, got {volts.size} voltages and {currents.size} currents")
    if abs(currents[1] - currents[0]) < 1e-9:
        raise DriverError(f"the two load currents are equal: {currents}")
    ohms = -(volts[1] - volts[0]) / (currents[1] - currents[0])
    if ohms <= 0:
        raise DriverError(f"pad voltage rose with the load current: {volts} V at {currents} A")
    return float(ohms)


def return_loss(impedances, reference=REFERENCE):
    """Return loss in dB of each impedance against the reference."""
    impedances = finite(numpy.asarray(impedances, dtype=complex), "impedance")
    if not reference > 0:
        raise DriverError(f"reference impedance must be positive, got {reference}")
    reflection = numpy.abs((impedances - reference) / (impedances + reference))
    if numpy.any(reflection > 1):
        raise DriverError("an impedance with a negative real part reflects more than it receives")
    with numpy.errstate(divide="ignore"):
        return -20 * numpy.log10(reflection)


def worst(grid, values, limit):
    """Lowest value of a sweep up to the limit, and where it lies; the sweep must reach the limit."""
    grid, values = finite(grid, "sweep grid"), numpy.asarray(values, dtype=float)
    if values.shape != grid.shape:
        raise DriverError(f"sweep of {grid.size} points holds {values.size} values")
    if numpy.any(numpy.isnan(values)):
        raise DriverError("sweep holds a value that is not a number")
    if grid.max() < limit * (1 - TOLERANCE):
        raise DriverError(f"sweep stops at {grid.max():.4g}, short of {limit:.4g}")
    inside = numpy.nonzero(grid <= limit * (1 + TOLERANCE))[0]
    lowest = inside[numpy.argmin(values[inside])]
    return float(values[lowest]), float(grid[lowest])


def capacitance(admittance, frequency):
    """Capacitance from the admittance into a node at one frequency."""
    admittance = complex(finite([admittance], "admittance")[0])
    if not (math.isfinite(frequency) and frequency > 0):
        raise DriverError(f"frequency must be positive, got {frequency}")
    farads = admittance.imag / (2 * math.pi * frequency)
    if farads <= 0:
        raise DriverError(f"admittance {admittance} is not capacitive")
    return farads


def deemphasis(transition, steady):
    """De-emphasis in dB from the transition and steady differential levels."""
    transition, steady = finite([transition, steady], "differential level")
    if transition * steady <= 0:
        raise DriverError(f"transition {transition:.4g} V and steady {steady:.4g} V must share a sign")
    return float(20 * math.log10(transition / steady))


def at(grid, values, point):
    """The value of a sweep at one of its points."""
    grid = finite(grid, "sweep grid")
    nearest = int(numpy.argmin(numpy.abs(grid - point)))
    if abs(grid[nearest] - point) > TOLERANCE * abs(point):
        raise DriverError(f"sweep has no point at {point:.6g}")
    return values[nearest]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def code_nets(code, name):
    if not isinstance(code, numbers.Integral) or isinstance(code, bool) or not 0 <= code <= 15:
        raise DriverError(f"{name} code must be an integer from 0 to 15, got {code!r}")
    return ["high" if (code >> bit) & 1 else "low" for bit in range(4)]


def stdcell():
    return Path(os.environ["PDK_ROOT"]) / spice.STDCELL


# With k = 4 a bit after a change drives all twelve segments one way (main and
# post apart), and a repeated bit sets eight against four (main and post alike).
# The two sides are copies, so the steady state of the other polarity is the
# mirror of this one and is not run.
DC_STATES = {"transition_high": (1, 0), "transition_low": (0, 1), "steady_high": (1, 1)}
IMPEDANCE_STATES = ("transition_high", "transition_low")
AC_STATES = {"ac_high": (1, 0), "ac_low": (0, 1)}
DC_PROBES = ["v(main)", "v(term)", "v(txp)", "v(txn)", "i(vportp)", "i(vportn)"]
AC_PROBES = ["v(txp)", "v(txn)", "i(vportp)", "i(vportn)", "v(alone)", "i(valone)"]


def deck(header, netlist, vdd, pull_up, pull_down, tables, full=True):
    """Full driver with both pads at the calibrated codes and k = 4, and the pad cell alone;
    without full, the two transition states alone, which give the impedance."""
    controls = code_nets(pull_up, "pull-up") + code_nets(pull_down, "pull-down") + ["high"] * POST
    for path in (header, netlist, DRIVER):
        if not Path(path).is_file():
            raise FileNotFoundError(f"deck input missing: {path}")
    low, high = vdd / 2 - STEP, vdd / 2 + STEP
    lines = [f"* KAZEL driver at pull-up code {pull_up} and pull-down code {pull_down}",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             f".include {DRIVER}",
             f".include {stdcell()}",
             "",
             "* Source stepping alone, without gmin stepping, lost the operating point",
             "* at the slow corner at -40 C with codes 10 and 10. Gmin steps of 5",
             "* rather than the default 10 reach the same point in about 120 Newton",
             "* iterations instead of 210.",
             ".option klu gminfactor=5",
             "",
             "* supply and static controls",
             "vsupply vdd  0 {vdd}",
             "vhigh   high 0 {vdd}",
             "vlow    low  0 0",
             "",
             "* data through kit cells",
             "vmain main 0 0",
             "vpost post 0 0",
             "xbm   m  main vdd 0 sg13g2_buf_4",
             "xim   mb main vdd 0 sg13g2_inv_4",
             "xbp   p  post vdd 0 sg13g2_buf_4",
             "xip   pb post vdd 0 sg13g2_inv_4",
             "",
             f"xdriver m mb p pb {' '.join(controls)} high outp outn vdd vdd 0 driver",
             "xpadp   txp outp vdd 0 pad",
             "xpadn   txn outn vdd 0 pad",
             "",
             "* 50 ohm to VDD/2, with the AC port in series",
             f"rloadp txp   portp {REFERENCE:g}",
             f"rloadn txn   portn {REFERENCE:g}",
             "vportp portp term  dc 0 ac 1",
             "vportn portn term  dc 0 ac 1",
             "vterm  term  0     {vdd/2}",
             "",
             "* pad cell alone at VDD/2",
             "xalone alone core vdd 0 pad",
             "valone alone 0 dc {vdd/2} ac 1",
             "",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "option numdgt=10"]

    # Each state is a cold operating point: continuation from another data state
    # fails and costs more than a fresh start. The termination steps are cheap.
    for name, (main, post) in dc_states(full).items():
        lines += [f"alter vmain dc={main * vdd:.6g}",
                  f"alter vpost dc={post * vdd:.6g}",
                  f"dc vterm {low:.6g} {high + STEP / 2:.6g} {STEP:.6g}",
                  f"wrdata {tables[name]} " + " ".join(DC_PROBES)]

    # Both ports are driven at once. The pads couple only through the static
    # controls, which moved either impedance by less than 1e-7 at typical.
    for name, (main, post) in (AC_STATES if full else {}).items():
        lines += [f"alter vmain dc={main * vdd:.6g}",
                  f"alter vpost dc={post * vdd:.6g}",
                  f"ac dec {PER_DEC} {START:.6g} {STOP:.6g}",
                  f"wrdata {tables[name]} " + " ".join(AC_PROBES)]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def read_table(path, names, rows, complex_values=False):
    """Columns of one wrdata table by vector name, one row a sweep point."""
    path = Path(path)
    try:
        with open(path) as handle:
            header = handle.readline().split()
        data = numpy.loadtxt(path, ndmin=2, skiprows=1)
    except (OSError, ValueError) as error:
        raise DriverError(f"unreadable table {path}: {error}") from error
    width = 1 + (2 if complex_values else 1) * len(names)
    if data.shape != (rows, width) or not numpy.all(numpy.isfinite(data)):
        raise DriverError(f"table {path} holds {data.shape} values, expected {rows} rows of {width}")
    lowered = [name.lower() for name in header]
    for name in names:
        if name.lower() not in lowered:
            raise DriverError(f"{name} missing from {path}")
    columns = {"scale": data[:, 0]}
    for k, name in enumerate(names):
        if complex_values:
            columns[name] = data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k]
        else:
            columns[name] = data[:, 1 + k]
    return columns


def sweep_points():
    """Number of points ngspice places in the AC sweep."""
    return int(round(PER_DEC * math.log10(STOP / START))) + 1


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def dc_states(full=True):
    """Data states of the DC sweeps: every one, or those that give the impedance."""
    return DC_STATES if full else {name: DC_STATES[name] for name in IMPEDANCE_STATES}


def states(tables, vdd, full=True):
    """DC levels of each data state at the three termination points."""
    found = {}
    for name, (main, post) in dc_states(full).items():
        columns = read_table(tables[name], DC_PROBES, 3)
        for row in range(3):
            level, term = columns["v(main)"][row], columns["v(term)"][row]
            if abs(level - main * vdd) > 1e-6 or abs(term - (vdd / 2 + STEP * (row - 1))) > 1e-6:
                raise DriverError(f"row {row} of {tables[name]} is at main {level} V and "
                                  f"termination {term} V, not in state {name}")
        found[name] = [{probe: float(columns[probe][row]) for probe in DC_PROBES} for row in range(3)]
    return found


def impedances(found):
    """Impedance of each pad both ways, by the chord through the load points either side of 50 ohm to VDD/2."""
    ohms = {}
    for name, ways in (("transition_high", ("high", "low")), ("transition_low", ("low", "high"))):
        points = found[name]
        for (pad, port), way in zip((("txp", "vportp"), ("txn", "vportn")), ways):
            ohms[f"{pad} pulling {way}"] = impedance(
                [points[0][f"v({pad})"], points[2][f"v({pad})"]],
                [points[0][f"i({port})"], points[2][f"i({port})"]])
    return ohms


def dc_figures(found):
    """Impedance of each pad both ways, and the k = 4 de-emphasis."""
    ohms = impedances(found)

    # The DC levels at the middle point (exactly VDD/2) are the settled
    # transition and steady bits, so the ratio leaves out the edges and the
    # 200 fF of the characterisation load, which do not change a settled level.
    levels = {}
    for name in ("transition_high", "steady_high"):
        middle = found[name][1]
        levels[name.split("_")[0]] = middle["v(txp)"] - middle["v(txn)"]
    return ohms, levels, deemphasis(levels["transition"], levels["steady"])


def ac_figures(tables):
    """Worst return loss of both pads in both states, and the pad cell's capacitance."""
    worst_db, where = math.inf, None
    pad_ff = None
    points = sweep_points()
    for name, (main, post) in AC_STATES.items():
        columns = read_table(tables[name], AC_PROBES, points, complex_values=True)
        grid = columns["scale"]
        if abs(grid[0] - START) > TOLERANCE * START:
            raise DriverError(f"{tables[name]} starts at {grid[0]:.6g} Hz")
        for pad, port in (("txp", "vportp"), ("txn", "vportn")):
            ohms = columns[f"v({pad})"] / -columns[f"i({port})"]
            db, frequency = worst(grid, return_loss(ohms), STOP)
            way = "high" if (pad == "txp") == (main == 1) else "low"
            if db < worst_db:
                worst_db, where = db, (pad, way, frequency)
        if pad_ff is None:
            admittance = at(grid, -columns["i(valone)"] / columns["v(alone)"], PAD_AT)
            pad_ff = capacitance(admittance, PAD_AT) * 1e15
    return worst_db, where, pad_ff


def setting_name(setting):
    return f"code {setting // 2} half {setting % 2}"


def trim_linearity(plant, temp):
    """Worst trim DNL of either half from the replica runs of calibration; prints it."""
    if float(temp) not in plant.curves:
        raise DriverError(f"the replica plant holds no sweep at {temp:g} C")
    found = replica.trim_linearity(plant.curves[float(temp)], f"the replica runs at {temp:g} C")
    worst = {}
    for side, dnl in found.items():
        step = int(numpy.argmax(numpy.abs(dnl)))
        worst[side] = float(abs(dnl[step]))
        print(f"# trim DNL of the {side.replace('_', '-')} at VDD/2, {temp:g} C: {dnl[step]:+.3f} steps "
              f"from {setting_name(step)} to {setting_name(step + 1)}", flush=True)
    value = max(worst.values())
    bench.figure("trim_dnl_steps", value)
    return value


def measure(run, found, full=True):
    """Driver figures at the codes that calibration found; prints and returns them.
    Without full, only the impedance."""
    folder = run.part("driver")
    tables = {name: folder / f"{name}.txt" for name in list(DC_STATES) + list(AC_STATES)}
    for path in tables.values():
        path.unlink(missing_ok=True)
    path = folder / "driver.sp"
    path.write_text(deck(run.header, run.netlist, run.vdd, found.pull_up, found.pull_down,
                         {name: table.name for name, table in tables.items()}, full))
    before = bench.cpu_seconds()
    spice.run(path, folder)
    cpu = bench.cpu_seconds() - before

    found_states = states(tables, run.vdd, full)
    ohms = impedances(found_states)
    print("# impedance_ohm in order: " + ", ".join(ohms), flush=True)
    for value in ohms.values():
        bench.figure("impedance_ohm", value)
    result = {"impedance_ohm": list(ohms.values()), "impedance_labels": list(ohms), "cpu_s": cpu}
    if not full:
        print(f"# driver deck, transition states alone: {cpu:.1f} CPU s in ngspice", flush=True)
        return result

    _, levels, db = dc_figures(found_states)
    loss_db, (pad, way, frequency), pad_ff = ac_figures(tables)
    print(f"# k = {POST} differential levels into 50 ohm to VDD/2: transition "
          f"{levels['transition'] * 1e3:.1f} mV, steady {levels['steady'] * 1e3:.1f} mV", flush=True)
    bench.figure("deemphasis_db", db)
    print(f"# worst return loss at {pad} pulling {way}, {frequency / 1e6:.0f} MHz", flush=True)
    bench.figure("return_loss_db", loss_db)
    bench.figure("pad_cap_ff", pad_ff)
    print(f"# driver deck: {cpu:.1f} CPU s in ngspice", flush=True)
    return {**result, "deemphasis_db": db, "return_loss_db": loss_db, "pad_cap_ff": pad_ff}
