# ==============================================================================
# calibration.py           Codes from the calibration logic on the replica plant
# ==============================================================================

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from kazel import bench, logic_model
from kazel.rate import RATE_2G0

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = ("clocks", "synchroniser", "prbs", "ser16to8", "regs", "zcal", "sequencer", "kazel_logic")

TARGET_OHM   = 50.3      # a driver side, Rext / 12
DECISION_NS  = 2.0       # comparator decision after its strobe
BRING_UP      = 8000     # words allowed for a bring-up
RAMP_COLD     = -40.0
RAMP_HOT      = 125.0
RAMP_INTERVAL = 64       # CAL_INTERVAL written for the ramp, in words
RAMP_WORDS    = 24000    # words of the ramp, 3000 strobe periods
RAMP_SETTLE   = 3200     # words held at each end, 50 intervals


class CalibrationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Comparator on the plant
# ------------------------------------------------------------------------------

class Comparator:
    """Decision of the comparator on the replica plant.

    The offset follows kazel.replica.comparator_offset: the node must lie more
    than the offset above vref for cmp_out to go high. While rep_en is low the
    replicas and the divider carry no current. Rext then pulls calpad to
    ground, and calmid and vref float, taken at ground as well, so the
    decision follows the offset alone and a search on unbiased replicas
    never flips."""

    def __init__(self, plant, offset=0.0):
        self.plant = plant
        self.offset = float(offset)
        self.cache = {}

    def node(self, codes, temp):
        if codes["calsel"]:
            return self.plant.calmid(codes["bpu"], codes["bpd"], codes["bhalf"], temp)
        return self.plant.calpad(codes["apu"], codes["ahalf"], temp)

    def level(self, codes, temp):
        """Selected node less vref, in volts."""
        if not codes["rep_en"]:
            return 0.0
        return self.node(codes, temp) - self.plant.vref(temp)

    def decide(self, codes, temp):
        key = (codes["rep_en"], codes["calsel"], codes["apu"], codes["ahalf"], codes["bpu"],
               codes["bpd"], codes["bhalf"], float(temp))
        if key in self.cache:
            return self.cache[key]
        if len(self.cache) > 4096:
            self.cache.clear()
        self.cache[key] = decision = int(self.level(codes, temp) > self.offset)
        return decision


def impedance_error_pct(plant, code_pu, code_pd, temp):
    """Larger deviation of the two halves of a side from the target, in percent."""
    up, down = plant.impedance(code_pu, code_pd, temp)
    return 100 * max(abs(up - TARGET_OHM), abs(down - TARGET_OHM)) / TARGET_OHM


# ------------------------------------------------------------------------------
# Model loop
# ------------------------------------------------------------------------------

COMPARATOR_INPUTS = ("rep_en", "calsel", "apu", "ahalf", "bpu", "bpd", "bhalf")


def model_loop(logic, comparator, temperature, words, stop=None, on_strobe=None, on_word=None):
    """Run the logic model on the plant for up to a number of words.

    The comparator decides at every rising edge of cmp_clk, as in the RTL
    loop. temperature(word, en) gives the plant's temperature, on_strobe and
    on_word see the logic after each strobe and each word, and stop(logic)
    ends the run early. Returns the words run."""
    strobe = 0
    strobing = logic.cmp_clk
    for word in range(words):
        while True:
            logic.clkb_edge()
            if logic.clkw:
                break
        rose = logic.cmp_clk and not strobing
        strobing = logic.cmp_clk
        if rose or on_word:
            temp = temperature(word, logic.en)
        if rose:
            codes = {name: getattr(logic, name) for name in COMPARATOR_INPUTS}
            logic.cmp_out = comparator.decide(codes, temp)
            if on_strobe:
                on_strobe(strobe, temp, logic)
            strobe += 1
        if on_word:
            on_word(word, temp, logic)
        if stop and stop(logic):
            return word + 1
    return words


def write_register(logic, comparator, temperature, address, data):
    """One register write through the model's port, taken at the next word edge."""
    logic.reg_addr, logic.reg_wdata, logic.reg_we = address, data, 1
    model_loop(logic, comparator, temperature, 1)
    logic.reg_we = 0


# ------------------------------------------------------------------------------
# RTL loop
# ------------------------------------------------------------------------------

PORTS = logic_model.OUTPUTS


def port(dut, name):
    value = getattr(dut, name).value
    if not value.is_resolvable:
        raise CalibrationError(f"{name} is unknown: {value}")
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


CLOCK = {}


async def reset(dut, rate=RATE_2G0):
    """Byte clock of the rate running, every input known, reset released between clkb edges."""
    await Timer(1, unit="ns")
    dut.rstb.value = 0
    dut.cmp_out.value = 0
    dut.word.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0

    # one byte clock at a time, restarted when the rate changes
    period_ps = round(rate.byte_period * 1e12)
    running = CLOCK.get("task")
    if running is None or running.done() or CLOCK["period_ps"] != period_ps:
        if running is not None and not running.done():
            CLOCK["clock"].stop()
        clock = Clock(dut.clkb, period_ps, unit="ps")
        CLOCK.update(clock=clock, task=clock.start(), period_ps=period_ps)

    for _ in range(3):
        await FallingEdge(dut.clkb)
    dut.rstb.value = 1


class Loop:
    """The RTL on the plant, one word at a time, optionally beside the model.

    At every rising edge of the word clock the outputs are read and compared
    with the model, and at every strobe the plant's decision is driven onto
    cmp_out after the comparator's decision time."""

    def __init__(self, dut, comparator, temperature, model=None):
        self.dut = dut
        self.comparator = comparator
        self.temperature = temperature
        self.model = model
        self.strobe = 0
        self.word = 0
        self.rise_ps = -1
        self.last = None
        self.pending = None
        self.writing = False
        self.mismatches = []
        self.changes = []        # (word, name, old, new) of pu and pd

    def read(self):
        return {name: port(self.dut, name) for name in PORTS}

    def write(self, address, data):
        """Register write taken at the next word edge."""
        self.pending = (address, data)

    async def step(self):
        await RisingEdge(self.dut.word_clk)
        self.rise_ps = get_sim_time("ps")
        await ReadOnly()
        now = self.read()
        self.word += 1

        if self.model is not None:
            while True:
                self.model.clkb_edge()
                if self.model.clkw:
                    break
            expected = self.model.outputs()
            if expected != now and len(self.mismatches) < 20:
                differ = {k: (now[k], expected[k]) for k in now if now[k] != expected[k]}
                self.mismatches.append((self.word, differ))

        if self.last is not None:
            for name in ("pu", "pd"):
                if now[name] != self.last[name]:
                    self.changes.append((self.word, name, self.last[name], now[name]))
        rose = now["cmp_clk"] and not (self.last or {}).get("cmp_clk", 0)
        self.last = now

        if self.pending is not None or self.writing:
            await Timer(1, unit="ns")
            address, data = self.pending if self.pending is not None else (0, 0)
            self.writing = self.pending is not None
            self.dut.reg_addr.value = address
            self.dut.reg_wdata.value = data
            self.dut.reg_we.value = int(self.writing)
            if self.model is not None:
                self.model.reg_addr, self.model.reg_wdata = address, data
                self.model.reg_we = int(self.writing)
            self.pending = None
            waited = 1
        else:
            waited = 0

        if rose:
            temp = self.temperature(self.word, now["en"])
            decision = self.comparator.decide(now, temp)
            await Timer(DECISION_NS - waited, unit="ns")
            self.dut.cmp_out.value = decision
            if self.model is not None:
                self.model.cmp_out = decision
            self.strobe += 1
        return now

    async def run(self, words, stop=None):
        """Up to a number of words, or until stop(outputs, loop) holds."""
        now = None
        for _ in range(words):
            now = await self.step()
            if stop and stop(now, self):
                break
        return now

    async def read_register(self, address):
        """Register read with its word of read latency: the address is set
        between word edges and the data taken after the next word; the
        address is left set."""
        await Timer(1, unit="ns")
        self.dut.reg_addr.value = address
        if self.model is not None:
            self.model.reg_addr = address
        await self.step()
        return port(self.dut, "reg_rdata")


def finished(now, loop):
    """Bring-up over: the driver is enabled or the sequencer sits in its fault state."""
    return now["en"] == 1 or now["cal_timeout"] == 1


# ------------------------------------------------------------------------------
# Bring-up in Icarus
# ------------------------------------------------------------------------------

@cocotb.test()
async def bring_up(dut):
    """Bring-up of the RTL on a saved plant; settings and result as JSON files."""
    settings = json.loads(Path(os.environ["KAZEL_BRING_UP"]).read_text())
    from kazel import replica
    plant = replica.Plant.load(settings["plant"])
    comparator = Comparator(plant, settings["offset"])
    temp = settings["temp"]

    await reset(dut)
    loop = Loop(dut, comparator, lambda strobe, en: temp)
    await loop.run(BRING_UP, finished)
    now = await loop.run(2)
    words, strobes = loop.word, loop.strobe
    status = await loop.read_register(logic_model.STATUS)
    result = {"pull_up": now["pu"], "pull_down": now["pd"], "en": now["en"],
              "cal_timeout": now["cal_timeout"], "state": status & 7,
              "words": words, "strobes": strobes}
    Path(settings["result"]).write_text(json.dumps(result))


def build(folder):
    """Icarus build of the logic, in its own folder."""
    from cocotb_tools.runner import get_runner
    folder = Path(folder).resolve()
    runner = get_runner("icarus")
    runner.build(sources=[RTL / f"{name}.sv" for name in SOURCES], hdl_toplevel="kazel_logic",
                 build_dir=Path(folder), timescale=("1ns", "1ps"), build_args=["-g2012"],
                 always=True, log_file=Path(folder) / "build.log")
    return runner


def cocotb_run(runner, folder, module, testcase=None, env=None, paths=()):
    """One cocotb run; returns its results file."""
    folder = Path(folder).resolve()
    # The runner hands the simulator this process's sys.path as PYTHONPATH.
    for path in (ROOT, *paths):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    extra = dict(env or {})
    results = folder / f"results_{module.split('.')[-1]}.xml"
    if results.exists():
        results.unlink()
    runner.test(test_module=module, hdl_toplevel="kazel_logic", testcase=testcase,
                test_dir=folder, build_dir=folder, extra_env=extra, results_xml=str(results),
                log_file=folder / f"{module.split('.')[-1]}.log", seed=1)
    if not results.is_file():
        raise CalibrationError(f"cocotb wrote no results in {folder}")
    return results


def rtl_bring_up(plant, temp, offset, folder):
    """Applied codes at the end of an RTL bring-up on the plant."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    plant_file = folder / "plant.json"
    plant.save(plant_file)
    result_file = folder / "bring_up.json"
    if result_file.exists():
        result_file.unlink()
    settings = folder / "settings.json"
    settings.write_text(json.dumps({"plant": str(plant_file), "offset": offset, "temp": temp,
                                    "result": str(result_file)}))
    runner = build(folder)
    cocotb_run(runner, folder, "kazel.calibration", "bring_up",
             env={"KAZEL_BRING_UP": str(settings)})
    if not result_file.is_file():
        raise CalibrationError(f"the bring-up run wrote no result; see {folder}")
    return json.loads(result_file.read_text())


# ------------------------------------------------------------------------------
# Interface of the benches
# ------------------------------------------------------------------------------

@dataclass
class Calibration:
    pull_up: int
    pull_down: int
    plant: object
    offset: float
    temp: float
    target: tuple
    words: int
    cpu: float = 0.0
    notes: list = field(default_factory=list)

    def report(self):
        print(f"# calibration: RTL bring-up in Icarus on the replica plant at {self.temp:g} C, "
              f"comparator offset {1e3 * self.offset:.2f} mV, {self.words} words")
        bench.figure("code_pu", self.pull_up)
        bench.figure("code_pd", self.pull_down)
        bench.figure("target_pu", round(self.target[0], 3))
        bench.figure("target_pd", round(self.target[1], 3))


def calibrate(run, temps=None):
    """Replica and comparator runs at the run's corner, then the RTL bring-up on them.

    The plant holds the run's own temperature unless more are asked for, as the
    temperature ramp does.
    """
    from kazel import replica
    watch = bench.Stopwatch()
    folder = run.part("calibration")
    temps = temps or (run.temp,)
    # the replica sweeps and the comparator run side by side, one worker each
    with ThreadPoolExecutor(max_workers=2) as pool:
        plant = pool.submit(replica.characterise, run, folder / "plant", temps, False)
        offset = pool.submit(replica.comparator_offset, run, folder / "offset", False)
        plant, offset = plant.result(), offset.result()
    cpu = watch.lap(f"calibration: replica plant at {len(temps)} temperatures and comparator offset, side by side")
    result = rtl_bring_up(plant, run.temp, offset, folder / "logic")
    cpu += watch.lap("calibration: RTL bring-up in Icarus")
    if result["cal_timeout"] or not result["en"]:
        raise CalibrationError(
            f"bring-up at {run.corner} ended without enabling the driver: state "
            f"{logic_model.STATES[result['state']]}, cal_timeout {result['cal_timeout']}, "
            f"codes {result['pull_up']} / {result['pull_down']}")
    return Calibration(pull_up=result["pull_up"], pull_down=result["pull_down"], plant=plant,
                       offset=offset, temp=run.temp, target=plant.target(run.temp),
                       words=result["words"], cpu=cpu)


def ramp_schedule(words=RAMP_WORDS, settle=RAMP_SETTLE):
    """Temperature at each word: held cold through bring-up and settle words after it,
    ramped over words, then held hot."""
    begun = {}

    def temperature(word, en):
        if "at" not in begun:
            if not en:
                return RAMP_COLD
            begun["at"] = word
        elapsed = word - begun["at"] - settle
        if elapsed <= 0:
            return RAMP_COLD
        return min(RAMP_HOT, RAMP_COLD + (RAMP_HOT - RAMP_COLD) * elapsed / words)

    return temperature


def ramp(run, found):
    """Worst impedance error, in percent, through a -40 to 125 C ramp under background
    calibration, with CAL_INTERVAL written to the ramp's interval. The logic is the
    Python model, which the logic bench holds bit for bit against the RTL."""
    watch = bench.Stopwatch()
    plant, offset = found.plant, found.offset
    comparator = Comparator(plant, offset)
    logic = logic_model.Logic()
    temperature = ramp_schedule()
    worst = {"pct": 0.0, "temp": None, "codes": None}
    searches = {"all": 0, "hot": 0, "busy": 0}

    def on_word(word, temp, logic):
        if logic.busy and not searches["busy"]:
            searches["all"] += 1
            searches["hot"] += temp == RAMP_HOT
        searches["busy"] = logic.busy
        if not logic.en or word % logic_model.STROBE:
            return
        error = impedance_error_pct(plant, logic.pu, logic.pd, temp)
        if error > worst["pct"]:
            worst.update(pct=error, temp=temp, codes=(logic.pu, logic.pd))

    write_register(logic, comparator, temperature, logic_model.CAL_INTERVAL, RAMP_INTERVAL)
    limit = RAMP_WORDS + 2 * RAMP_SETTLE + BRING_UP
    model_loop(logic, comparator, temperature, limit, on_word=on_word)
    if not logic.en or logic.cal_timeout:
        raise CalibrationError(f"the ramp at {run.corner} ended with en {logic.en}, "
                               f"cal_timeout {logic.cal_timeout}")
    # two agreeing searches of each half move a code, so fewer than eight at the
    # hot end may leave it short of its hot value
    if searches["hot"] < 8:
        raise CalibrationError(f"the ramp at {run.corner} held the hot end for only "
                               f"{searches['hot']} searches")
    print(f"# ramp: Python logic model, CAL_INTERVAL {logic.interval} words, {RAMP_WORDS} words "
          f"from {RAMP_COLD:g} to {RAMP_HOT:g} C after {RAMP_SETTLE} held cold, "
          f"{searches['all']} searches, {searches['hot']} at {RAMP_HOT:g} C, worst {worst['pct']:.2f} % at {worst['temp']:.1f} C with "
          f"codes {worst['codes'][0]} / {worst['codes'][1]}, final codes {logic.pu} / {logic.pd}")
    watch.lap("temperature ramp")
    return worst["pct"]
