# ==============================================================================
# replica.py               Calibration replica plant from DC runs
# ==============================================================================

import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from kazel import bench, spice

ROOT = Path(__file__).resolve().parent.parent
REPLICA = ROOT / "circuits" / "replica.sp"

TEMPS    = (-40, 0, 25, 85, 125)
CODES    = range(16)
HALVES   = (0, 1)
REXT     = 604.0       # off-chip reference, ohm
SEGMENTS = 12          # segments a driver side
LOW      = 0.2         # sweep span, fraction of vdd
HIGH     = 0.8
STEPS    = 24          # 30 mV steps at 1.2 V, linear between them
STRAP_MA = 1.0         # test current through the pad strap


class PlantError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# DC deck
# ------------------------------------------------------------------------------

# The legs of a half are parallel branches from the rail to the output, each
# with its gate at a static level, so at one output voltage the current of any
# code is the base leg's plus the sum of its trim legs. One segment is swept
# at six settings (base alone, each trim leg, the half-weight leg) to give
# every code, and a seventh with every leg on checks the sum. It is one
# segment, not seven, so that under mismatch the legs are those of one
# replica and sum exactly.
SETTINGS = {"base": (0, 0), "leg0": (1, 0), "leg1": (2, 0), "leg2": (4, 0), "leg3": (8, 0),
            "half": (0, 1), "full": (15, 1)}
SUM_TOLERANCE = 2e-3
COMMON = ["v(pad_core)", "i(vpad)", "v(vref)", "v(vdd)"]


def deck(header, netlist, vdd, folder, steps=STEPS):
    """One segment swept at every setting, on the node it shares with the pad path."""
    lines = [f"* replica plant, I-V of both halves at {Path(header).name}",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             "",
             "* The direct Newton attempt from a cold start failed at every setting",
             "* at typical after its 100 iterations, before gmin stepping found the",
             "* point, so it is skipped.",
             ".option noopiter",
             "",
             "vsupply vdd 0 {vdd}",
             "vhigh   hi  0 {vdd}",
             "vlow    lo  0 0",
             f"vsweep  s   0 {vdd / 2:.6g}",
             *(f"vcode{k}  c{k}  0 0" for k in range(4)),
             "vhalf_leg ch 0 0",
             "",
             "* pull-up on up, pull-down on dn",
             "xsegment hi lo lo hi lo c0 c1 c2 c3 c0 c1 c2 c3 ch ch hi up dn vdd vdd 0 segment",
             "vu up s 0",
             "vd s dn 0",
             "",

             # The pad's strap carries a fixed test current so that its resistance
             # and the diode current at the pad can be read apart on the same sweep.
             "xpad    pad_node pad_core vdd 0 pad",
             "vpad    s pad_node 0",
             f"istrap  pad_core 0 {STRAP_MA}m",
             "",
             "vmiddle refpad 0 {vdd/2}",
             "xref    refpad refpad lo hi vin vref vdd 0 calref",
             "",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "option numdgt=10"]
    step = (HIGH - LOW) * vdd / steps
    for name, (code, half) in SETTINGS.items():
        lines += [f"alter vcode{k} dc={vdd * ((code >> k) & 1):.6g}" for k in range(4)]
        lines += [f"alter vhalf_leg dc={vdd * half:.6g}",
                  f"dc vsweep {LOW * vdd:.9g} {HIGH * vdd + step / 2:.9g} {step:.9g}",
                  f"wrdata {Path(folder) / f'sweep_{name}.txt'} " + " ".join(COMMON + ["i(vu)", "i(vd)"])]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def merge(folder, table):
    """One table of the settings' sweeps, a column a half and setting."""
    names, columns = None, []
    for name in SETTINGS:
        path = Path(folder) / f"sweep_{name}.txt"
        try:
            with open(path) as handle:
                header = handle.readline().split()
            data = numpy.loadtxt(path, ndmin=2, skiprows=1)
        except (OSError, ValueError) as error:
            raise PlantError(f"unreadable sweep {path}: {error}") from error
        if len(header) != len(COMMON) + 3 or data.shape[1] != len(header):
            raise PlantError(f"sweep {path} has columns {header}")
        if names is None:
            names, columns = header[:len(COMMON) + 1], [data[:, k] for k in range(len(COMMON) + 1)]
        elif data.shape[0] != columns[0].size or not numpy.allclose(data[:, 0], columns[0]):
            raise PlantError(f"sweep {path} is not on the grid of the first setting")
        names += [f"i(vu_{name})", f"i(vd_{name})"]
        columns += [data[:, -2], data[:, -1]]
    numpy.savetxt(table, numpy.column_stack(columns), header=" ".join(names), comments="")
    return table


def compose(legs):
    """Current of every code and half-leg setting from the single-leg runs."""
    base = numpy.asarray(legs["base"], dtype=float)
    trims = [numpy.asarray(legs[f"leg{k}"], dtype=float) - base for k in range(4)]
    extra = numpy.asarray(legs["half"], dtype=float) - base
    table = []
    for half in HALVES:
        row = []
        for code in CODES:
            current = base + half * extra
            for k in range(4):
                if (code >> k) & 1:
                    current = current + trims[k]
            row.append(current)
        table.append(row)
    return numpy.array(table)


def read_sweep(path, vdd, steps=STEPS):
    """Curves of one temperature from the sweep's table."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = numpy.loadtxt(path, ndmin=2, skiprows=1)
    except (OSError, ValueError) as error:
        raise PlantError(f"unreadable sweep table {path}: {error}") from error
    if len(names) < 2 or data.shape[1] != len(names):
        raise PlantError(f"sweep table {path} has {data.shape[1]} columns for {len(names)} names")
    if data.shape[0] != steps + 1 or not numpy.all(numpy.isfinite(data)):
        raise PlantError(f"sweep table {path} holds {data.shape[0]} rows or a value that is not a number")
    columns = {name.lower(): data[:, k] for k, name in enumerate(names)}

    def column(name):
        if name not in columns:
            raise PlantError(f"{name} missing from {path}")
        return columns[name]

    grid = column(names[0].lower())
    if not numpy.all(numpy.diff(grid) > 0):
        raise PlantError(f"sweep voltage of {path} does not rise")
    strap = float(numpy.median(grid - column("v(pad_core)"))) / (STRAP_MA * 1e-3)
    if not 0 <= strap < 50:
        raise PlantError(f"pad strap of {strap:.3g} ohm read from {path}")

    curves = {"grid": grid.tolist(), "vdd": float(column("v(vdd)")[0]),
              "vref": float(column("v(vref)")[0]), "strap_ohm": strap,
              "diode": (column("i(vpad)") - STRAP_MA * 1e-3).tolist()}
    for side, probe in (("pull_up", "vu"), ("pull_down", "vd")):
        legs = {name: column(f"i({probe}_{name})") for name in SETTINGS}
        table = compose(legs)
        error = numpy.abs(table[1][15] / legs["full"] - 1).max()
        if not error < SUM_TOLERANCE:
            raise PlantError(f"{side} of {path}: summed legs miss the all-on segment by {100 * error:.2f}%")
        curves[side] = table.tolist()
    if abs(curves["vdd"] - vdd) > 1e-6:
        raise PlantError(f"sweep at vdd {curves['vdd']} V, the run is at {vdd} V")
    check_curves(curves, str(path))
    return curves


def check_curves(curves, where):
    """Every half must source or sink current that grows with its code."""
    for side in ("pull_up", "pull_down"):
        table = numpy.asarray(curves[side], dtype=float)
        if table.shape != (len(HALVES), len(CODES), len(curves["grid"])):
            raise PlantError(f"{side} of {where} has shape {table.shape}")
        if not numpy.all(numpy.isfinite(table)) or numpy.any(table <= 0):
            raise PlantError(f"{side} of {where} holds a current that is not positive")
        if numpy.any(numpy.diff(table[0], axis=0) <= 0):
            raise PlantError(f"{side} of {where} does not grow with the code")
        if numpy.any(table[1] <= table[0]):
            raise PlantError(f"{side} of {where} does not grow with the half-weight leg")


# ------------------------------------------------------------------------------
# Trim linearity
# ------------------------------------------------------------------------------

def trim_dnl(currents):
    """DNL of the 32 settings of a half (setting = 2 code + half), in mean steps.

    currents[half][code] is the current of each setting at one pad voltage."""
    currents = numpy.asarray(currents, dtype=float)
    if currents.shape != (len(HALVES), len(CODES)) or not numpy.all(numpy.isfinite(currents)):
        raise PlantError(f"need one finite current a half and code, got shape {currents.shape}")
    levels = currents.T.reshape(-1)
    mean = (levels[-1] - levels[0]) / (levels.size - 1)
    if not mean > 0:
        raise PlantError(f"trim span of {levels[-1] - levels[0]:.4g} A from the lowest to the highest setting")
    return numpy.diff(levels) / mean - 1


def trim_linearity(curves, where="the curves"):
    """DNL of the pull-up and pull-down trims at VDD/2 of one temperature's curves."""
    # Currents, not conductances: at one pad voltage the legs of a half are
    # parallel branches into one node, so their currents add exactly, and a
    # conductance would only divide every setting by the same drop.
    try:
        grid = numpy.asarray(curves["grid"], dtype=float)
        middle = float(curves["vdd"]) / 2
        tables = {side: numpy.asarray(curves[side], dtype=float) for side in ("pull_up", "pull_down")}
    except (KeyError, TypeError, ValueError) as error:
        raise PlantError(f"{where} hold no trim sweep: {error!r}") from error
    if grid.ndim != 1 or grid.size == 0 or not numpy.all(numpy.isfinite(grid)):
        raise PlantError(f"{where} hold no sweep grid")
    point = int(numpy.argmin(numpy.abs(grid - middle)))
    if abs(grid[point] - middle) > 1e-6 * middle:
        raise PlantError(f"{where} have no sweep point at VDD/2 = {middle:.4g} V")
    found = {}
    for side, table in tables.items():
        if table.shape != (len(HALVES), len(CODES), grid.size):
            raise PlantError(f"{side} of {where} has shape {table.shape}")
        found[side] = trim_dnl(table[:, :, point])
    return found


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

def bisect(function, low, high, count=60):
    """Root of a function that changes sign once between low and high."""
    at_low, at_high = function(low), function(high)
    if at_low == 0:
        return low
    if at_high == 0:
        return high
    if (at_low > 0) == (at_high > 0):
        raise PlantError(f"no crossing between {low:.4f} and {high:.4f} V")
    for _ in range(count):
        middle = 0.5 * (low + high)
        value = function(middle)
        if (value > 0) == (at_low > 0):
            low, at_low = middle, value
        else:
            high = middle
    return 0.5 * (low + high)


def fraction_code(levels, goal):
    """Unrounded code where levels, one a code and monotonic, reach the goal.

    Beyond the end codes the line through the last two codes is extended, so a
    target past 0 or 15 is reported as such."""
    levels = numpy.asarray(levels, dtype=float)
    if levels.shape != (len(CODES),) or not numpy.all(numpy.isfinite(levels)):
        raise PlantError(f"need one finite level a code, got {levels!r}")
    steps = numpy.diff(levels)
    if not (numpy.all(steps > 0) or numpy.all(steps < 0)):
        raise PlantError("levels are not monotonic in the code")
    if steps[0] < 0:
        levels, goal = -levels, -goal
    if goal <= levels[1]:
        low = 0
    elif goal >= levels[-2]:
        low = len(CODES) - 2
    else:
        low = int(numpy.searchsorted(levels, goal)) - 1
    return low + (goal - levels[low]) / (levels[low + 1] - levels[low])


def nearest(levels, half, goal):
    """Code a search reports on levels that rise with the code: of the two codes
    about the goal, the lower one when its half-weight level already passes it."""
    below = [code for code in CODES if levels[code] < goal]
    if not below:
        return CODES[0]
    code = below[-1]
    if code == CODES[-1]:
        return code
    return code if half(code) > goal else code + 1


class Plant:
    """Replica A and B, divider and driver side at the run's corner, by temperature."""

    def __init__(self, corner, curves, rext=REXT):
        if not curves:
            raise PlantError("plant holds no temperature")
        self.corner = corner
        self.rext = float(rext)
        self.curves = {float(temp): table for temp, table in curves.items()}
        for temp, table in self.curves.items():
            check_curves(table, f"the plant at {temp:g} C")
        self.temps = sorted(self.curves)
        self.solved = {}

    # interpolation in temperature

    def at(self, temp, value):
        """Value at a temperature, linear between the characterised ones."""
        temp = float(temp)
        if temp in self.curves:
            return value(self.curves[temp])
        if not self.temps[0] <= temp <= self.temps[-1]:
            raise PlantError(f"{temp:g} C lies outside {self.temps[0]:g} to {self.temps[-1]:g} C")
        upper = next(k for k, known in enumerate(self.temps) if known > temp)
        cold, hot = self.temps[upper - 1], self.temps[upper]
        weight = (temp - cold) / (hot - cold)
        return (1 - weight) * value(self.curves[cold]) + weight * value(self.curves[hot])

    @staticmethod
    def current(table, side, code, half, volts):
        if code not in CODES or half not in HALVES:
            raise PlantError(f"no {side} curve for code {code!r}, half {half!r}")
        grid = table["grid"]
        if not grid[0] <= volts <= grid[-1]:
            raise PlantError(f"{volts:.4f} V lies outside the swept {grid[0]:.3f} to {grid[-1]:.3f} V")
        return float(numpy.interp(volts, grid, table[side][int(half)][int(code)]))

    # replicas

    def calpad_at(self, table, code, half):
        grid = table["grid"]

        def outside(pad):
            external = pad / self.rext + float(numpy.interp(pad, grid, table["diode"]))
            core = min(pad + external * table["strap_ohm"], grid[-1])
            return self.current(table, "pull_up", code, half, core) - external

        return bisect(outside, grid[0], grid[-1] - 1e-3)

    def calmid_at(self, table, code_pu, code_pd, half):
        grid = table["grid"]

        def balance(volts):
            return (self.current(table, "pull_up", code_pu, 0, volts)
                    - self.current(table, "pull_down", code_pd, half, volts))

        return bisect(balance, grid[0], grid[-1])

    def remember(self, key, solve):
        if key not in self.solved:
            self.solved[key] = solve()
        return self.solved[key]

    def calpad(self, code, half, temp):
        """Calibration pad in volts, replica A's pull-up against Rext."""
        return self.remember(("calpad", code, half, float(temp), self.rext), lambda: self.at(
            temp, lambda table: self.calpad_at(table, code, half)))

    def calmid(self, code_pu, code_pd, half, temp):
        """Replica B's midpoint in volts, the half-weight leg on its pull-down."""
        return self.remember(("calmid", code_pu, code_pd, half, float(temp)), lambda: self.at(
            temp, lambda table: self.calmid_at(table, code_pu, code_pd, half)))

    def vref(self, temp):
        return self.at(temp, lambda table: table["vref"])

    # driver side

    def impedance(self, code_pu, code_pd, temp):
        """Pull-up and pull-down ohms of twelve segments and the pad strap."""
        def side(table):
            vdd = table["vdd"]
            up = 0.25 * vdd / self.current(table, "pull_up", code_pu, 0, 0.75 * vdd)
            down = 0.25 * vdd / self.current(table, "pull_down", code_pd, 0, 0.25 * vdd)
            strap = table["strap_ohm"]
            return numpy.array([up / SEGMENTS + strap, down / SEGMENTS + strap])

        up, down = self.at(temp, side)
        return float(up), float(down)

    # targets

    def nearest_pull_up(self, temp):
        """Pull-up code a search reports, the half-weight leg splitting c and c+1."""
        goal = self.vref(temp)
        return nearest([self.calpad(code, 0, temp) for code in CODES],
                       lambda code: self.calpad(code, 1, temp), goal)

    def nearest_pull_down(self, temp):
        """Pull-down code a search reports against the reported pull-up code."""
        goal, applied = self.vref(temp), self.nearest_pull_up(temp)
        return nearest([-self.calmid(applied, code, 0, temp) for code in CODES],
                       lambda code: -self.calmid(applied, code, 1, temp), -goal)

    def target(self, temp):
        """Unrounded pull-up and pull-down codes, the pull-down against the reported pull-up."""
        goal = self.vref(temp)
        pull_up = fraction_code([self.calpad(code, 0, temp) for code in CODES], goal)
        applied = self.nearest_pull_up(temp)
        pull_down = fraction_code([self.calmid(applied, code, 0, temp) for code in CODES], goal)
        return float(pull_up), float(pull_down)

    # file

    def save(self, path):
        text = json.dumps({"corner": self.corner, "rext": self.rext,
                           "curves": {f"{temp:g}": table for temp, table in self.curves.items()}})
        Path(path).write_text(text)

    @classmethod
    def load(cls, path):
        try:
            found = json.loads(Path(path).read_text())
            curves = {float(temp): table for temp, table in found["curves"].items()}
            return cls(found["corner"], curves, found["rext"])
        except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
            raise PlantError(f"unreadable plant file {path}: {error}") from error


def characterise(run, folder, temps=TEMPS, lap=True):
    """Plant from one DC sweep a temperature at the run's corner, one run
    folder and one worker a temperature. lap=False leaves the time line to
    a caller that runs something beside it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    watch = bench.Stopwatch()

    def sweep(temp):
        part = folder / f"t{temp:g}".replace("-", "m")
        part.mkdir(parents=True, exist_ok=True)
        header = run.header_at(temp, part)
        table = part / "sweep.txt"
        if table.exists():
            table.unlink()
        path = part / "replica_plant.sp"
        for stale in part.glob("sweep_*.txt"):
            stale.unlink()
        path.write_text(deck(header, run.netlist, run.vdd, part))
        spice.run(path, part)
        return read_sweep(merge(part, table), run.vdd)

    with ThreadPoolExecutor(max_workers=len(temps)) as pool:
        curves = dict(zip((float(temp) for temp in temps), pool.map(sweep, temps)))
    if lap:
        watch.lap(f"replica plant, {len(temps)} temperatures at {run.corner}")
    return Plant(run.corner, curves)


# ------------------------------------------------------------------------------
# Comparator offset
# ------------------------------------------------------------------------------

def offset_bench():
    """benches/comparator_offset.py, the method and its extraction."""
    path = str(ROOT / "benches")
    if path not in sys.path:
        sys.path.insert(0, path)
    import comparator_offset
    return comparator_offset


def offset_deck(run, span, waves, step_ns=0.4):
    method = offset_bench()
    period, edge = method.PERIOD_NS, method.EDGE_NS
    stop = (method.CYCLES + 1) * period
    stdcell = Path(os.environ["PDK_ROOT"], spice.STDCELL)
    vdd = run.vdd
    return f"""* calref and comparator offset at {run.corner}
.include {run.header}
.include {stdcell}
.include {run.netlist}
.option method=gear

* supplies
vsupply   vdd       0 {vdd}
vground   vss       0 0

* strobe through a kit buffer
vstrobe   strobe_in 0 pulse(0 {vdd} {period / 2}n {edge}n {edge}n {period / 2 - edge}n {period}n)
xstrobe   cmp_clk strobe_in vdd vss sg13g2_buf_4

* calpad selected
vselect   select_in 0 0
xselect   sel select_in vdd vss sg13g2_buf_1

* calibration pad ramp and replica B at rest
vpad      pad_in    0 pwl(0 {vdd / 2 - span} {stop}n {vdd / 2 + span})
rpad      pad_in    calpad {method.SOURCE_OHM}
xpad      calpad    vss cparasitic c={method.PAD_FF}f
vmid      mid_in    0 {vdd / 2}
rmid      mid_in    calmid {method.SOURCE_OHM}

xcalref   calpad calmid sel vdd vin vref vdd vss calref
xcomp     vin vref cmp_clk vdd cmp_out vdd vss comparator
xsync     sync_q sync_qb vss cmp_out vdd vdd vss sg13g2_dfrbp_1

.control
op
print v(vref)
tran {step_ns}n {stop}n
let difference = v(vin) - v(vref)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata {waves} v(cmp_clk) difference v(cmp_out) v(calpad)
.endc
.end
"""


def pad_flip(waves, divided, vdd):
    """Flip point of the pad against the divider's DC output, or None without a flip."""
    method = offset_bench()
    _, decision, edges = method.decisions(waves, vdd, method.PERIOD_NS * 1e-9)
    if decision.min() == decision.max():
        return None
    ramp = method.read_table(waves, ["time", "v(calpad)"])
    pad = numpy.interp(edges - 0.05e-9, ramp["time"], ramp["v(calpad)"])
    return float(method.flip_point(pad - divided, decision))


def comparator_offset(run, folder, lap=True):
    """Pad voltage less the divider's DC output where decisions flip, in volts."""
    method = offset_bench()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    watch = bench.Stopwatch()

    # the ramp widens twice at most when it holds no flip
    for attempt in range(3):
        span = method.SPAN_MV * 2 ** attempt * 1e-3
        waves = folder / "waves.txt"
        if waves.exists():
            waves.unlink()
        path = folder / "comparator_offset.sp"
        path.write_text(offset_deck(run, span, waves))
        # A strobe that lands within microvolts of the offset regenerates so
        # slowly that ngspice's step control can stall on it, so the same ramp
        # is run once more at half the step.
        log = spice.run_past_stall(
            path, folder, lambda: offset_deck(run, span, waves, step_ns=0.2),
            f"# comparator offset at {run.corner}: the time step stalled, ramp rerun at 0.2 ns")
        found = re.search(r"^v\(vref\)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
        if not found:
            raise PlantError(f"divider operating point missing from {folder}")
        offset = pad_flip(waves, float(found.group(1)), run.vdd)
        if offset is not None:
            if lap:
                watch.lap(f"comparator offset at {run.corner}")
            return offset
    raise PlantError(f"no flip within +-{4 * method.SPAN_MV} mV at {run.corner}")
