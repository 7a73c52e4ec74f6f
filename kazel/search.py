# ==============================================================================
# search.py                Energy of one calibration search window
# ==============================================================================

import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kazel import bench, logic_model, spice, weighted
from kazel import measure as signals
from kazel.rate import RATE_2G0

ROOT = spice.ROOT
REPLICA = ROOT / "circuits" / "replica.sp"

# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------

# A search in operation starts at the applied code and takes at least two full
# decisions and the half-weight decision, four strobes each. cmp_clk runs
# whenever rep_en is high, so the lead holds strobes too, and rep_en falls on
# the word after the last decision.
WORD          = RATE_2G0.word_period   # default word clock; a run's rate sets its own
LEAD_WORDS    = 16         # rep_en ahead of the search's first strobe period
STROBE_WORDS  = 8          # cmp_clk period, word clock / 8
STROBES       = 12         # strobes of the shortest search
CLOSE_WORDS   = 1
INTERVAL      = logic_model.INTERVAL   # words from one search to the next, CAL_INTERVAL after reset
BITS_A_WORD   = 16

START         = 16e-9      # off state from the operating point, then rep_en rises
TAIL_WORDS    = 8          # off state after the window
QUIET         = 32e-9      # end of the run, where the current must be back at the off state
EDGE          = 50e-12
STEP          = 0.5e-9     # largest time step; at half of it the energy moved by under 0.01 %
RESISTOR_REXT = 604
SETTLE_BAND   = 0.1e-3     # vref and vin settled within this of their level at the last strobe
SAMPLE_AHEAD  = 0.1e-9
MARGIN        = 1e-9       # off state taken up to this long before rep_en rises
RETURNED      = 1e-3       # current left at the end of the run, as a fraction of the window's

# Wire loads of the calibration nets, as tx places them.
WIRES = {"calcore": "20f", "calmid": "10f", "vin": "10f", "vref": "10f"}

PROBES = ["i(vcalibration)", "v(rep_en)", "v(cmp_clk)", "v(vref)", "v(vin)", "v(cmp_out)"]


class SearchError(RuntimeError):
    pass


def window_words(strobes=STROBES, lead=LEAD_WORDS):
    return lead + strobes * STROBE_WORDS + CLOSE_WORDS


def strobe_count(strobes=STROBES, lead=LEAD_WORDS):
    """Strobes while rep_en is high, the lead's included."""
    return lead // STROBE_WORDS + strobes


def seconds(value):
    return f"{value * 1e9:.4f}n"


def pwl(points):
    return "pwl(" + " ".join(f"{seconds(time)} {level}" for time, level in points) + ")"


def timing(strobes=STROBES, lead=LEAD_WORDS, word=WORD):
    """rep_en rise and fall, and the cmp_clk pulses, each high for the second half of its period."""
    if strobes < 1 or lead < 0 or lead % STROBE_WORDS:
        raise ValueError(f"a window of {strobes} strobes after a lead of {lead} words")
    rise = START
    period = STROBE_WORDS * word
    pulses = [(rise + (k + 0.5) * period, rise + (k + 1) * period) for k in range(strobe_count(strobes, lead))]
    fall = rise + window_words(strobes, lead) * word
    return rise, fall, pulses


def stop_time(strobes=STROBES, lead=LEAD_WORDS, word=WORD):
    return START + (window_words(strobes, lead) + TAIL_WORDS) * word


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def code_nets(code, name):
    if int(code) != code or not 0 <= code <= 15:
        raise ValueError(f"{name} code {code!r} is not 0 to 15")
    return ["high" if (int(code) >> bit) & 1 else "low" for bit in range(4)]


def deck(header, netlist, output, pull_up, pull_down, step=STEP, stdcell=None, replica=REPLICA,
         strobes=STROBES, lead=LEAD_WORDS, word=WORD, copy=None):
    """Text of the search-window deck: replicas, divider and comparator of tx on their own supply.
    A replica placed on the weighted copy of the segment comes with that copy."""
    stdcell = stdcell or Path(os.environ["PDK_ROOT"]) / spice.STDCELL
    for path in (header, netlist, replica, stdcell, *([copy] if copy else [])):
        if not Path(path).is_file():
            raise FileNotFoundError(f"search deck input missing: {path}")
    rise, fall, pulses = timing(strobes, lead, word)
    stop = stop_time(strobes, lead, word)
    up = code_nets(pull_up, "pull-up")
    down = code_nets(pull_down, "pull-down")

    enable = pwl([(0, 0), (rise, 0), (rise + EDGE, "{vdd}"), (fall, "{vdd}"), (fall + EDGE, 0)])
    clock = [(0, 0)]
    for high, low in pulses:
        clock += [(high, 0), (high + EDGE, "{vdd}"), (low, "{vdd}"), (low + EDGE, 0)]

    lines = [
        f"KAZEL search window, codes {pull_up} / {pull_down}, {lead}-word lead and {strobes} search strobes",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        *([f".include {Path(copy).resolve()}"] if copy else []),
        f".include {Path(replica).resolve()}",
        f".include {Path(stdcell).resolve()}",
        "",
        "* supplies; the three cells and the calibration pad draw through their own meter",
        "vsupply     vdd 0 {vdd}",
        "vcalibration vdd vdd_calibration 0",
        "vbench      vddb 0 {vdd}",
        "",
        "* rep_en and cmp_clk from kit buffers",
        f"vrep_en rep_en_source 0 {enable}",
        "xbuffer_rep_en rep_en rep_en_source vddb 0 sg13g2_buf_4",
        f"vcmp_clk cmp_clk_source 0 {pwl(clock)}",
        "xbuffer_cmp_clk cmp_clk cmp_clk_source vddb 0 sg13g2_buf_4",
        "",
        f"* replica codes from tie cells, A and B at pull-up {pull_up}, B's pull-down at {pull_down},",
        "* half-weight legs off, calpad selected",
        "xtie_high high vddb 0 sg13g2_tiehi",
        "xtie_low  low  vddb 0 sg13g2_tielo",
        "",
        "* calibration cells as tx wires them",
        "xreplica " + " ".join(up + ["low"] + up + down + ["low"]),
        "+ calcore calmid rep_en vdd_calibration 0 replica",
        "xpadcal calpad calcore vdd_calibration 0 pad",
        "xreference calpad calmid low rep_en vin vref vdd_calibration 0 calref",
        "xcompare vin vref cmp_clk rep_en cmp_out vdd_calibration 0 comparator",
        *(f"xw{net} {net} 0 cparasitic c={value}" for net, value in WIRES.items()),
        "",
        "* synchroniser input as the comparator's load, and Rext",
        "xsync sync_q sync_qb low cmp_out high vddb 0 sg13g2_dfrbp_1",
        f"rext calpad 0 {RESISTOR_REXT}",
        "",
        ".option method=gear",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "save " + " ".join(PROBES),
        f"tran {seconds(step)} {seconds(stop)} 0 {seconds(step)}",
        f"wrdata {Path(output).name} " + " ".join(PROBES),
        "rusage totiter traniter tranpoints time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def mean(time, values, start, stop):
    return signals.integral(time, values, start, stop) / (stop - start)


def window_energy(time, current, supply, rise, fall, quiet=QUIET, margin=MARGIN):
    """Supply energy of the whole run above the off state (J) and the off-state current (A).

    current is what the cells draw. The off state is the mean before rep_en
    rises, which starts from the operating point, and the window must close a
    quiet span before the run ends, by which the current is back at it."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    signals.check_wave(time, current)
    if not supply > 0:
        raise signals.MeasurementError(f"supply of {supply!r} V")
    if not (time[0] < rise - margin and rise < fall <= time[-1] - quiet):
        raise signals.MeasurementError(f"window {rise:.4g} to {fall:.4g} s leaves no off state in the run "
                                       f"from {time[0]:.4g} to {time[-1]:.4g} s")
    leak = mean(time, current, time[0], rise - margin)
    during = mean(time, current, rise, fall)
    after = mean(time, current, time[-1] - quiet, time[-1])
    if not during > leak or not abs(after - leak) <= RETURNED * (during - leak):
        raise signals.MeasurementError(f"the current has not returned to leakage: {after:.4g} A at the end, "
                                       f"{leak:.4g} A before and {during:.4g} A in the window")
    drawn = signals.integral(time, current, time[0], time[-1])
    return supply * (drawn - leak * (time[-1] - time[0])), leak


def edge(time, wave, level, rising, after=None):
    """First crossing of the level in one direction, after a time if given."""
    found = signals.crossings(time, wave, level, rising)
    if after is not None:
        found = found[found > after]
    if not found.size:
        raise signals.MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V")
    return float(found[0])


def settled(edges, samples, rise, band=SETTLE_BAND):
    """Time from rise to the first strobe from which every sample stays within
    band of the last one, whose inputs are those of a search in steady state."""
    edges = np.asarray(edges, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or samples.shape != edges.shape or not np.all(np.isfinite(samples)):
        raise signals.MeasurementError("settling needs a finite sample at each of two strobes or more")
    outside = np.flatnonzero(np.abs(samples - samples[-1]) > band)
    first = outside[-1] + 1 if outside.size else 0
    return float(edges[first] - rise)


@dataclass
class Window:
    energy: float          # J above the off state
    words: int
    seconds: float
    off_power: float       # W
    strobes: int
    vref_settle: float     # s from rep_en rising to the strobe from which the input holds
    vin_settle: float
    input_error: float     # V, vin less vref at the search's first strobe against the last
    cpu: float             # ngspice analysis time, s

    def per_bit(self, interval=INTERVAL):
        return energy_per_bit(self.energy, interval)


def energy_per_bit(energy, interval=INTERVAL):
    """Window energy spread over the bits sent from one search to the next (J)."""
    if int(interval) != interval or interval < window_words():
        raise ValueError(f"a search interval of {interval!r} words is shorter than the window")
    if not np.isfinite(energy):
        raise ValueError(f"window energy {energy!r}")
    return energy / (interval * BITS_A_WORD)


def figures(waves, vdd, strobes=STROBES, lead=LEAD_WORDS, word=WORD):
    """Window energy, off state, strobe count and settling from the run's waveforms."""
    missing = [name for name in ["time", *PROBES] if name not in waves]
    if missing:
        raise signals.MeasurementError(f"the search waveforms lack {', '.join(missing)}")
    time = waves["time"]
    rise = edge(time, waves["v(rep_en)"], vdd / 2, True)
    fall = edge(time, waves["v(rep_en)"], vdd / 2, False, rise)
    expected = window_words(strobes, lead) * word
    if abs((fall - rise) - expected) > word / 8:
        raise signals.MeasurementError(f"rep_en is high for {(fall - rise) * 1e9:.2f} ns, "
                                       f"not {expected * 1e9:.0f} ns")
    clock = signals.crossings(time, waves["v(cmp_clk)"], vdd / 2, True)
    count = strobe_count(strobes, lead)
    if clock.size != count or clock[0] < rise or clock[-1] > fall:
        raise signals.MeasurementError(f"{clock.size} strobes, not {count} while rep_en is high")

    energy, leak = window_energy(time, waves["i(vcalibration)"], vdd, rise, fall)

    # inputs as the comparator samples them, just ahead of each strobe
    inputs = {name: np.interp(clock - SAMPLE_AHEAD, time, waves[f"v({name})"]) for name in ("vref", "vin")}
    difference = inputs["vin"] - inputs["vref"]
    first = lead // STROBE_WORDS
    return {"energy": float(energy), "off_power": float(vdd * leak), "seconds": float(fall - rise),
            "strobes": int(clock.size), "vref_settle": settled(clock, inputs["vref"], rise),
            "vin_settle": settled(clock, inputs["vin"], rise),
            "input_error": float(abs(difference[first] - difference[-1]))}


def read(path):
    """Waveforms of a search run, every probe present by name and finite."""
    path = Path(path)
    if path.is_file():
        with open(path) as handle:
            names = handle.readline().split()
        if names != ["time", *PROBES]:
            raise signals.MeasurementError(f"{path} has columns {names}, expected time and {', '.join(PROBES)}")
    return signals.read_table(path, PROBES)


def analysis_seconds(log):
    found = re.search(r"^Total analysis time \(seconds\) = ([-+0-9.eE]+)", log, re.M)
    if not found:
        raise SearchError("ngspice reported no analysis time")
    return float(found.group(1))


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def window(run, found, folder=None, step=STEP, stdcell=None, strobes=STROBES, lead=LEAD_WORDS):
    """One search window at the run's corner and word clock, replicas held at the found codes."""
    folder = Path(folder) if folder else run.part("search")
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "search.txt"
    if output.exists():
        output.unlink()
    path = folder / "search.sp"
    # no mismatch here, so the replica's segments are weighted copies at weight 1
    copy = weighted.write(run.netlist, folder)
    replica = weighted.write_replica(REPLICA, folder)
    path.write_text(deck(run.header, run.netlist, output, found.pull_up, found.pull_down, step, stdcell,
                         replica, strobes=strobes, lead=lead, word=run.rate.word_period, copy=copy))
    log = spice.run(path, folder)
    waves = read(output)
    return Window(words=window_words(strobes, lead), cpu=analysis_seconds(log),
                  **figures(waves, run.vdd, strobes, lead, run.rate.word_period))


def measure(run, found, interval=INTERVAL, folder=None, step=STEP, stdcell=None):
    """Search window at the run's corner; prints its figures."""
    return report(window(run, found, folder, step, stdcell), run, found, interval, step)


def report(result, run, found, interval=INTERVAL, step=STEP):
    """Prints the figures of a search window run."""
    print(f"# search window at corner {run.corner}, {run.temp:g} C, replicas at {found.pull_up} / "
          f"{found.pull_down}: rep_en high {result.words} words, {result.strobes} strobes of which "
          f"{LEAD_WORDS // STROBE_WORDS} in the {LEAD_WORDS}-word lead, {step * 1e12:.0f} ps step cap")
    bench.figure("search_window_energy_nj", result.energy * 1e9)
    bench.figure("search_window_words", result.words)
    bench.figure("search_window_ns", result.seconds * 1e9)
    bench.figure("search_off_power_uw", result.off_power * 1e6)
    bench.figure("search_vref_settle_ns", result.vref_settle * 1e9)
    bench.figure("search_vin_settle_ns", result.vin_settle * 1e9)
    bench.figure("search_input_error_mv", result.input_error * 1e3)
    bench.figure("search_interval_words", int(interval))
    bench.figure("search_energy_pj_per_bit", result.per_bit(interval) * 1e12)
    bench.figure("search_ngspice_cpu_s", result.cpu)
    return result
