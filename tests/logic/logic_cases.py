# ==============================================================================
# logic_cases.py           Self-checking cocotb cases of the transmitter logic
# ==============================================================================

import os
import random

import cocotb
from cocotb.triggers import Edge, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

import plants
from kazel import calibration, lane, logic_model
from kazel.calibration import Comparator, Loop, port, reset
from kazel.logic_model import CAL_INTERVAL, CODES, CTRL, STATUS, TIMEOUT, Logic, ctrl_word
from kazel.rate import RATE_2G0, RATE_2G5

SETTINGS = plants.load_cases(os.environ["KAZEL_LOGIC_CASES"])
NOTES    = os.environ["KAZEL_LOGIC_CASES"] + ".notes"
TARGET_BAND = 0.1        # a target this near a half code may round either way
SEED        = 20261


# ------------------------------------------------------------------------------
# Start and register reads
# ------------------------------------------------------------------------------

async def start(dut, comparator, temperature, model=True, rate=RATE_2G0):
    await reset(dut, rate)
    loop = Loop(dut, comparator, temperature, Logic() if model else None)
    return loop


async def word_period(loop, rate):
    """Word clock period between two loop steps, which must be the rate's own."""
    before = loop.rise_ps
    await loop.step()
    period = (loop.rise_ps - before) * 1e-12
    assert abs(period - rate.word_period) < 1e-12, \
        f"word clock period {1e9 * period:.3f} ns, not {1e9 * rate.word_period:.3f} ns " \
        f"for {rate.label()}"
    return period


async def read_register(loop, address):
    """Register read with its word of latency: the address is set after one word edge
    and the data taken after the next, with the loop stepped through the word."""
    await Timer(1, unit="ns")
    loop.dut.reg_addr.value = address
    if loop.model is not None:
        loop.model.reg_addr = address
    await loop.step()
    return port(loop.dut, "reg_rdata")


# ------------------------------------------------------------------------------
# Plants and expected codes
# ------------------------------------------------------------------------------

def corner(name):
    from kazel import replica
    entry = SETTINGS["corners"][name]
    return replica.Plant.load(entry["plant"]), entry["temp"], entry["vdd"]


def nearest(weak):
    """Code a correct search reports from a sweep: the flip pair, then the half-weight leg.
    Returns None where it must time out."""
    low = [code for code in range(15) if weak(code, 0) and not weak(code + 1, 0)]
    if len(low) != 1:
        return None
    code = low[0]
    report = code + 1 if weak(code, 1) else code
    return None if report in (0, 15) else report


def expected_codes(plant, temp, offset=0.0):
    vref = plant.vref(temp)
    pull_up = nearest(lambda code, half: plant.calpad(code, half, temp) - vref <= offset)
    if pull_up is None:
        return None, None
    pull_down = nearest(lambda code, half:
                        plant.calmid(pull_up, code, half, temp) - vref > offset)
    return pull_up, pull_down


def rounded(target):
    """Nearest code of an unrounded target, or None inside the band around a half code."""
    if abs(target - int(target) - 0.5) < TARGET_BAND:
        return None
    return int(target + 0.5)


def check_model(loop):
    assert not loop.mismatches, f"RTL and model differ (word, port: RTL, model): {loop.mismatches[:5]}"


def check_steps(loop):
    for word, name, old, new in loop.changes:
        assert abs(new - old) == 1, f"{name} stepped {old} to {new} at word {word}"


async def watch_edges(dut, loop, name, errors):
    """A code may change only at a rising edge of the word clock."""
    handle = getattr(dut, name)
    while True:
        await Edge(handle)
        if get_sim_time("ps") != loop.rise_ps:
            errors.append(f"{name} changed at {get_sim_time('ps')} ps, off a word edge")


async def bring_up(loop, words=calibration.BRING_UP):
    """Run to the end of bring-up, holding en low until both codes sit at their results."""
    before = []

    def stop(now, loop):
        before.append(now)
        return now["en"] or now["cal_timeout"]

    now = await loop.run(words, stop)
    return now, before


def internal(dut, block, name):
    """A register inside the logic, for checks that the ports cannot show."""
    value = getattr(getattr(dut, block), name).value
    if not value.is_resolvable:
        raise AssertionError(f"{block}.{name} is unknown: {value}")
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


def log(dut, text):
    """Log line, also kept for the bench's own output."""
    dut._log.info(text)
    with open(NOTES, "a") as handle:
        handle.write(text + "\n")


# ------------------------------------------------------------------------------
# Data path
# ------------------------------------------------------------------------------

async def byte_stream(dut, model, edges, writes=(), words=None):
    """Ports at every clkb edge, held against the model. writes maps an edge to a
    register write, held until the next word edge takes it."""
    writes = dict(writes)
    history, errors = [], []
    writing = False
    for edge in range(edges):
        await RisingEdge(dut.clkb)
        await ReadOnly()
        model.clkb_edge()
        now = {name: port(dut, name) for name in ("dm", "dp", "post", "word_clk", "data")}
        if (now["dm"], now["dp"], now["post"]) != (model.dm, model.dp, model.post) \
                and len(errors) < 5:
            errors.append((edge, now, (model.dm, model.dp, model.post)))
        history.append(now)
        await Timer(1, unit="ns")
        if words is not None and model.clkw:
            value = words(edge)
            dut.word.value = value
            model.word = value
        if writing and model.clkw:
            writing = False
            dut.reg_we.value = model.reg_we = 0
        if edge in writes:
            address, data = writes[edge]
            writing = True
            dut.reg_addr.value, dut.reg_wdata.value, dut.reg_we.value = address, data, 1
            model.reg_addr, model.reg_wdata, model.reg_we = address, data, 1
    assert not errors, f"ports differ from the model (edge, RTL, model dm dp post): {errors}"
    return history


def serial(stream):
    return [(byte >> bit) & 1 for byte in stream for bit in range(8)]


def check_post(history):
    """dp is the main stream one bit late wherever post is non-zero within one clkb edge
    of it, and zero elsewhere. Returns the counts of exact and held bytes."""
    exact = held = 0
    for edge in range(1, len(history) - 1):
        late = ((history[edge]["dm"] << 1) & 0xFF) | (history[edge - 1]["dm"] >> 7)
        if any(history[near]["post"] for near in (edge - 1, edge, edge + 1)):
            assert history[edge]["dp"] == late, \
                f"post byte at edge {edge} is not the main stream one bit late"
            exact += 1
        else:
            assert history[edge]["dp"] == 0, f"post byte at edge {edge} not held at tap 0"
            held += 1
    assert exact, "no post byte was checked against the main stream"
    return exact, held


@cocotb.test()
async def prbs7_bytes(dut):
    """PRBS7 bytes from reset against the model and the recurrence."""
    await reset(dut)
    model = Logic()
    history = await byte_stream(dut, model, 600, writes={5: (CTRL, ctrl_word(tap=1))})
    bits = serial(byte["dm"] for byte in history)
    reference = lane.prbs7(1024)
    start = next((k for k in range(64) if bits[k:k + 64] == reference[:64]), None)
    assert start is not None, "PRBS7 not found in the first bytes"
    assert bits[start:start + 1024] == reference, "main stream is not PRBS7"
    check_post(history)
    log(dut, f"PRBS7 from bit {start}, {len(bits) - start} bits checked against the recurrence")


@cocotb.test()
async def prbs31_bytes(dut):
    """PRBS31 bytes after a switch, against the model and x^31 + x^28 + 1."""
    await reset(dut)
    model = Logic()
    history = await byte_stream(dut, model, 1200, writes={5: (CTRL, ctrl_word(long=1, tap=2))})
    bits = serial(byte["dm"] for byte in history)
    begin = 200
    wrong = [n for n in range(begin, len(bits)) if bits[n] != bits[n - 28] ^ bits[n - 31]]
    assert not wrong, f"{len(wrong)} bits break the PRBS31 recurrence, first at {wrong[0]}"
    seven = [n for n in range(begin, len(bits)) if bits[n] != bits[n - 6] ^ bits[n - 7]]
    assert seven, "stream still follows PRBS7"
    check_post(history)


@cocotb.test()
async def external_words(dut):
    """Words from the word input reach both byte streams in order, bit 0 first."""
    await reset(dut)
    model = Logic()
    generator = random.Random(SEED)
    sent = {}

    def words(edge):
        sent[edge] = generator.getrandbits(16)
        return sent[edge]

    history = await byte_stream(dut, model, 400, writes={3: (CTRL, ctrl_word(external=1, tap=3))},
                                words=words)
    bits = serial(byte["dm"] for byte in history)
    # words sent before the switch to the word input are not in the stream
    stream = [(sent[edge] >> bit) & 1 for edge in sorted(sent)[8:] for bit in range(16)]
    found = next((k for k in range(0, len(bits) - 256) if bits[k:k + 256] == stream[:256]), None)
    assert found is not None, "sent words not found in the main stream"
    length = min(len(bits) - found, len(stream))
    assert bits[found:found + length] == stream[:length], "main stream differs from the words"
    check_post(history)


# ------------------------------------------------------------------------------
# Registers and tap
# ------------------------------------------------------------------------------

@cocotb.test()
async def registers(dut):
    """Reset values, writes and reads of every register, read-only fields kept, and the
    read data one word behind its address."""
    plant = plants.SegmentPlant(7.2, 7.0)
    loop = await start(dut, Comparator(plant), lambda word, en: 25.0)
    errors = []
    cocotb.start_soon(watch_edges(dut, loop, "reg_rdata", errors))

    async def read(address):
        return await read_register(loop, address)

    # read latency
    assert port(dut, "reg_rdata") == 0, "read data not cleared by reset"
    await loop.run(1)
    assert port(dut, "reg_rdata") == 0xC1, "CTRL not read at the first word edge"
    await Timer(1, unit="ns")
    dut.reg_addr.value = loop.model.reg_addr = TIMEOUT
    await Timer(2, unit="ns")
    assert port(dut, "reg_rdata") == 0xC1, "read data followed the address within its word"
    await loop.step()
    assert port(dut, "reg_rdata") == 64, "TIMEOUT not read one word after its address"

    # reset values
    assert await read(CTRL) == 0xC1, "CTRL reset value"
    assert await read(TIMEOUT) == 64, "TIMEOUT reset value"
    assert await read(CODES) == 0x7777, "CODES reset value"
    assert await read(CAL_INTERVAL) == 1024, "CAL_INTERVAL reset value"
    for address in (5, 6, 7):
        assert await read(address) == 0, f"unused address {address} reads non-zero"

    # writes
    await loop.run(2)
    for value, expected in ((ctrl_word(tap=3, background=0), ctrl_word(tap=3, background=0)),
                            (ctrl_word(tap=7), ctrl_word(tap=4)),
                            (ctrl_word(enable=0, long=1, external=1), ctrl_word(0, 1, 1))):
        loop.write(CTRL, value)
        await loop.run(2)
        assert await read(CTRL) == expected, f"CTRL wrote {value:#x}, expected {expected:#x}"

    for value, expected in ((0x55, 0x55), (0xFFFF, 0x7F), (64, 64)):
        loop.write(TIMEOUT, value)
        await loop.run(2)
        assert await read(TIMEOUT) == expected, f"TIMEOUT wrote {value:#x}"

    # The read data taken at the edge of a write is the old value
    previous = 1024
    for value in (0xBEEF, 64, 1024):
        loop.write(CAL_INTERVAL, value)
        await loop.run(2)
        assert port(dut, "reg_rdata") == previous, f"CAL_INTERVAL read {value:#x} at its write"
        assert await read(CAL_INTERVAL) == value, f"CAL_INTERVAL wrote {value:#x}"
        previous = value
    loop.write(6, 0xFFFF)
    await loop.run(2)
    assert await read(6) == 0, "unused address took a write"
    assert await read(TIMEOUT) == 64, "write to an unused address reached TIMEOUT"

    # read-only registers
    codes = await read(CODES)
    loop.write(CODES, 0x0000)
    await loop.run(2)
    assert await read(CODES) == codes, "CODES took a write"
    status = await read(STATUS)
    loop.write(STATUS, 0xFFFF)
    await loop.run(2)
    assert (await read(STATUS)) & 0x78 == status & 0x78, "STATUS took a write"
    await loop.run(50)
    assert not errors, errors[:3]
    check_model(loop)


@cocotb.test()
async def tap_on_word_boundary(dut):
    """post changes at a word edge, so ctlreg takes it on the edge of a new word's first byte."""
    await reset(dut)
    model = Logic()
    taps = (3, 1, 4, 0, 2)
    writes = {21 + 40 * k: (CTRL, ctrl_word(tap=tap)) for k, tap in enumerate(taps)}
    history = await byte_stream(dut, model, 240, writes=writes)
    exact, held = check_post(history)
    assert held > 10, "post byte was not held while the tap was 0"

    seen = []
    for edge in range(1, len(history) - 1):
        if history[edge]["post"] == history[edge - 1]["post"]:
            continue
        seen.append(history[edge]["post"])
        assert history[edge]["word_clk"] == 1 and history[edge - 1]["word_clk"] == 0, \
            f"post changed at clkb edge {edge}, off a word edge"
        # ctlreg's capture edge is the one that launches the low byte of a new word
        captured = history[edge + 1]
        assert captured["word_clk"] == 0, f"capture edge {edge + 1} is not mid-word"
        assert captured["dm"] == history[edge]["data"] & 0xFF, \
            f"capture edge {edge + 1} does not launch a new word's first byte"
    assert seen == [logic_model.thermometer(tap) for tap in taps], f"post sequence {seen}"


# ------------------------------------------------------------------------------
# Bring-up on the corner plants
# ------------------------------------------------------------------------------

async def corner_bring_up(dut, name, rate=RATE_2G0):
    plant, temp, vdd = corner(name)
    loop = await start(dut, Comparator(plant), lambda word, en: temp, rate=rate)
    now, before = await bring_up(loop)
    words = loop.word
    period = await word_period(loop, rate)
    pull_up, pull_down = expected_codes(plant, temp)
    target = plant.target(temp)
    log(dut, f"{name} at {temp:g} C, {rate.label()} ({1e9 * period:.1f} ns word): codes "
             f"{now['pu']} / {now['pd']}, sweep {pull_up} / {pull_down}, unrounded target "
             f"{target[0]:.3f} / {target[1]:.3f}, {words} words")
    assert now["en"] == 1 and now["cal_timeout"] == 0, f"bring-up did not enable the driver: {now}"
    assert (now["pu"], now["pd"]) == (pull_up, pull_down), "codes are not the nearest ones"
    for index, value in enumerate(target):
        near = rounded(value)
        assert near is None or near == (now["pu"], now["pd"])[index], \
            f"code {(now['pu'], now['pd'])[index]} is not the nearest to {value:.3f}"
    assert all(not word["en"] for word in before[:-1]), "en rose before the end of bring-up"

    # the pull-down search starts only once the pull-up code is applied
    for word in before:
        if word["calsel"]:
            assert word["pu"] == pull_up and word["bpu"] == pull_up, \
                "pull-down search ran before the pull-up code was applied"
    await loop.run(300)
    check_model(loop)
    check_steps(loop)
    return loop


@cocotb.test()
async def bring_up_typical(dut):
    await corner_bring_up(dut, "typical")


@cocotb.test()
async def bring_up_slow(dut):
    await corner_bring_up(dut, "slow")


@cocotb.test()
async def bring_up_fast(dut):
    await corner_bring_up(dut, "fast")


@cocotb.test()
async def bring_up_typical_2g5(dut):
    await corner_bring_up(dut, "typical", RATE_2G5)


@cocotb.test()
async def comparator_offset(dut):
    """A three-sigma comparator offset of either sign moves only the pull-up, to the
    code a search with that offset must report."""
    plant, temp, vdd = corner("typical")
    for offset in (3 * 2.5e-3, -3 * 2.5e-3):
        loop = await start(dut, Comparator(plant, offset), lambda word, en: temp)
        now, _ = await bring_up(loop)
        expected = expected_codes(plant, temp, offset)
        error = calibration.impedance_error_pct(plant, now["pu"], now["pd"], temp)
        log(dut, f"offset {1e3 * offset:+.1f} mV: codes {now['pu']} / {now['pd']}, expected "
                 f"{expected[0]} / {expected[1]}, impedance error {error:.2f} %")
        assert now["en"] == 1, "bring-up failed with the offset"
        assert (now["pu"], now["pd"]) == expected, "codes differ from the offset sweep"
        check_model(loop)


# ------------------------------------------------------------------------------
# Background calibration
# ------------------------------------------------------------------------------

async def ramp(dut, rate):
    """Background tracking from -40 to 125 C at a 64-word interval written through the
    register: one LSB a step, on word edges, to the hot codes."""
    plant, temp, vdd = corner(SETTINGS["ramp_corner"])
    temperature = calibration.ramp_schedule()
    loop = await start(dut, Comparator(plant), temperature, rate=rate)
    errors = []
    cold = expected_codes(plant, calibration.RAMP_COLD)
    hot = expected_codes(plant, calibration.RAMP_HOT)
    for name in ("pu", "pd"):
        cocotb.start_soon(watch_edges(dut, loop, name, errors))

    loop.write(CAL_INTERVAL, calibration.RAMP_INTERVAL)
    worst = 0.0
    now, _ = await bring_up(loop)
    assert now["en"] == 1, "bring-up failed at -40 C"
    assert (now["pu"], now["pd"]) == cold, f"cold codes {now['pu']} / {now['pd']}, sweep {cold}"
    period = await word_period(loop, rate)
    assert await read_register(loop, CAL_INTERVAL) == calibration.RAMP_INTERVAL, "interval not written"
    assert calibration.RAMP_SETTLE >= 8 * calibration.RAMP_INTERVAL, "hot end held too briefly"

    hot_from = loop.word + calibration.RAMP_SETTLE + calibration.RAMP_WORDS
    words = hot_from + calibration.RAMP_SETTLE
    hot_searches = 0
    busy = 0
    while loop.word < words:
        now = await loop.step()
        started = internal(dut, "zcal", "busy")
        hot_searches += loop.word > hot_from and started and not busy
        busy = started
        if loop.word % logic_model.STROBE == 0:
            temp = temperature(loop.word, 1)
            worst = max(worst, calibration.impedance_error_pct(plant, now["pu"], now["pd"], temp))
    log(dut, f"ramp on the {SETTINGS['ramp_corner']} plant at {rate.label()} ({1e9 * period:.1f} ns "
             f"word), {calibration.RAMP_INTERVAL}-word interval: codes {cold} at -40 C to {now['pu']} / {now['pd']} at 125 C (sweep "
             f"{hot}), {len(loop.changes)} steps, worst impedance error {worst:.2f} %, "
             f"{hot_searches} searches at the hot end, {loop.word} words")
    assert not errors, errors[:3]
    assert now["cal_timeout"] == 0, "time-out during the ramp"
    assert hot_searches >= 8, "too few searches at the hot end"
    assert (now["pu"], now["pd"]) == hot, "codes at 125 C are not the nearest ones"
    assert cold != hot and loop.changes, "the ramp moved no code, so it proves nothing"
    check_steps(loop)
    check_model(loop)


@cocotb.test()
async def temperature_ramp(dut):
    await ramp(dut, RATE_2G0)


@cocotb.test()
async def temperature_ramp_2g5(dut):
    await ramp(dut, RATE_2G5)


def rises(rows, name):
    return [row["word"] for before, row in zip(rows, rows[1:]) if row[name] and not before[name]]


@cocotb.test()
async def interval_and_enable(dut):
    """Default interval of 1024 words between search starts in operation. rep_en is high
    through bring-up, rises exactly 16 words before each search start in operation and
    falls on the word after its done, and is low otherwise, with cmp_clk quiet while it
    is low and off with background calibration."""
    plant, temp, vdd = corner("typical")
    loop = await start(dut, Comparator(plant), lambda word, en: temp)
    errors = []
    for name in ("rep_en", "cmp_clk"):
        cocotb.start_soon(watch_edges(dut, loop, name, errors))

    async def watch(words):
        rows = []
        for _ in range(words):
            now = await loop.step()
            rows.append({"word": loop.word, "rep_en": now["rep_en"], "cmp_clk": now["cmp_clk"],
                         "busy": internal(dut, "zcal", "busy"), "done": internal(dut, "zcal", "done"),
                         "state": internal(dut, "sequencer", "state")})
        return rows

    rows = await watch(4700)
    entry = next(row["word"] for row in rows if row["state"] == logic_model.RUN)
    before = [row for row in rows if row["word"] < entry]
    after = [row for row in rows if row["word"] >= entry]
    starts, up = rises(after, "busy"), rises(after, "rep_en")
    done = rises(after, "done")
    down = [row["word"] for previous, row in zip(after, after[1:]) if previous["rep_en"] and not row["rep_en"]]
    log(dut, f"run from word {entry}, searches start at {starts}, rep_en rises at {up} and "
             f"falls at {down}, done at {done}")
    assert before[0]["word"] == 1 and all(row["rep_en"] for row in before), \
        "rep_en low during bring-up"
    assert not after[0]["rep_en"], "rep_en still high in the run state"
    assert len(starts) == 4, f"{len(starts)} searches in operation, expected 4"
    assert entry + 1024 <= starts[0] < entry + 1024 + logic_model.STROBE, "first search not due"
    assert [b - a for a, b in zip(starts, starts[1:])] == [1024] * 3, "interval is not 1024 words"
    assert up == [word - 16 for word in starts], "rep_en does not lead the starts by 16 words"
    assert down == [word + 1 for word in done], "rep_en does not fall on the word after done"
    for row in after:
        biased = any(rise <= row["word"] < fall for rise, fall in zip(up, down))
        assert row["rep_en"] == biased, f"rep_en {row['rep_en']} at word {row['word']}"
        assert row["rep_en"] or not row["cmp_clk"], f"cmp_clk high without rep_en at word {row['word']}"
    strobes = rises(after, "cmp_clk")
    for rise, fall in zip(up, down):
        assert sum(rise < word < fall for word in strobes) >= 12, "too few strobes in a search"

    loop.write(CTRL, ctrl_word(background=0))
    rows = await watch(2500)
    low = next(row["word"] for row in rows if not row["rep_en"])
    late = [row for row in rows if row["word"] >= low]
    assert not any(row["rep_en"] or row["cmp_clk"] or row["busy"] for row in late), \
        "rep_en or a search without background calibration"
    assert not errors, errors[:3]
    check_model(loop)


@cocotb.test()
async def boundary_no_dither(dut):
    """A pull-up target on a code boundary, reported alternately as 7 and 8, leaves the
    applied code where bring-up put it."""
    plant = plants.SegmentPlant(7.5, 7.25)
    comparator = plants.Dithering(plant, 1e-3)
    loop = await start(dut, comparator, lambda word, en: 25.0)
    now, _ = await bring_up(loop)
    assert now["en"] == 1, "bring-up failed"
    applied = now["pu"]
    reports = []
    last_done = 0

    def stop(now, loop):
        nonlocal last_done
        model = loop.model
        if model.done and not last_done and model.side == 0:
            reports.append(model.previous[0])
        last_done = model.done
        return len(reports) >= 12

    changes = len(loop.changes)
    await loop.run(30000, stop)
    log(dut, f"pull-up reports in operation {reports}, applied code {applied}")
    assert len(reports) >= 12, "too few background searches"
    assert set(reports) == {7, 8}, f"the plant did not dither: {reports}"
    assert len(loop.changes) == changes, f"applied code moved: {loop.changes[changes:]}"
    check_model(loop)


# ------------------------------------------------------------------------------
# Faults and end codes
# ------------------------------------------------------------------------------

async def rext_at_bring_up(dut, state):
    plant, temp, vdd = corner("typical")
    faulty = plants.Rext(plant, vdd, state)
    loop = await start(dut, Comparator(faulty), lambda word, en: temp)
    now, before = await bring_up(loop)
    await loop.run(400)
    status = await read_register(loop, STATUS)
    now = loop.last
    log(dut, f"Rext {state} at bring-up: STATUS {status:#x}, codes {now['pu']} / {now['pd']}, "
             f"replica A at {now['apu']}")
    assert now["cal_timeout"] == 1 and status & 0x20, "pull-up flag not set"
    assert status & 7 == logic_model.FAULT, "sequencer not in its fault state"
    assert now["en"] == 0 and not any(word["en"] for word in before), "driver enabled"
    assert not loop.changes and (now["pu"], now["pd"]) == (7, 7), "applied codes moved"
    assert now["apu"] == (0 if state == "open" else 15), "search did not run to the end code"
    check_model(loop)


@cocotb.test()
async def open_rext_bring_up(dut):
    await rext_at_bring_up(dut, "open")


@cocotb.test()
async def short_rext_bring_up(dut):
    await rext_at_bring_up(dut, "short")


class Shifted(plants.Rext):
    """Rext fault plus a pull-down that has drifted by some codes, so that a good
    pull-down search asks for another code."""

    shift = 0

    def calmid(self, code_pu, code_pd, half, temp):
        return self.plant.calmid(code_pu, max(code_pd - self.shift, 0), half, temp)


async def rext_in_operation(dut, state):
    plant, temp, vdd = corner("typical")
    faulty = Shifted(plant, vdd, "good")
    loop = await start(dut, plants.Cleared(faulty), lambda word, en: temp)
    now, _ = await bring_up(loop)
    assert now["en"] == 1, "bring-up failed"
    await loop.run(600)
    applied = (loop.last["pu"], loop.last["pd"])
    changes = len(loop.changes)

    faulty.state, faulty.shift = state, 2
    reports = []
    last_done = 0
    flagged = []

    def stop(now, loop):
        nonlocal last_done
        model = loop.model
        if now["cal_timeout"] and not flagged:
            flagged.append(loop.word)
        if flagged and not now["cal_timeout"]:
            flagged.append(f"cleared at word {loop.word}")
        if flagged and model.done and not last_done and model.side == 1:
            reports.append((model.previous[1], model.flag_pd))
        last_done = model.done
        return len(reports) >= 4

    now = await loop.run(16000, stop)
    status = await read_register(loop, STATUS)
    log(dut, f"Rext {state} in operation: STATUS {status:#x}, codes {applied} kept as "
             f"{now['pu']} / {now['pd']}, pull-down reports after the fault {reports}")
    assert len(flagged) == 1, f"time-out flag cleared after it was set: {flagged}"
    assert len(reports) >= 4, "too few pull-down searches after the fault"
    assert all(not flag and code != applied[1] for code, flag in reports), \
        "the pull-down searches after the fault were not good ones asking for another code"
    assert now["cal_timeout"] == 1 and status & 0x20, "pull-up flag not set"
    assert len(loop.changes) == changes, f"applied codes moved: {loop.changes[changes:]}"
    assert now["en"] == 1 and status & 7 == logic_model.RUN, "driver left running state"
    check_model(loop)


@cocotb.test()
async def open_rext_in_operation(dut):
    await rext_in_operation(dut, "open")


@cocotb.test()
async def short_rext_in_operation(dut):
    await rext_in_operation(dut, "short")


async def end_target(dut, target, expected):
    plant = plants.SegmentPlant(target, target)
    loop = await start(dut, Comparator(plant), lambda word, en: 25.0)
    now, _ = await bring_up(loop)
    await loop.run(2000)
    now = loop.last
    log(dut, f"target {target}: codes {now['pu']} / {now['pd']}, cal_timeout {now['cal_timeout']}")
    if expected is None:
        assert now["cal_timeout"] == 1 and now["en"] == 0, "end code reported without a time-out"
        assert (now["pu"], now["pd"]) == (7, 7), "applied codes moved"
    else:
        assert now["cal_timeout"] == 0 and now["en"] == 1, "usable code timed out"
        assert (now["pu"], now["pd"]) == (expected, expected), "codes are not the nearest ones"
    check_model(loop)


@cocotb.test()
async def target_14p3(dut):
    await end_target(dut, 14.3, 14)


@cocotb.test()
async def target_0p7(dut):
    await end_target(dut, 0.7, 1)


@cocotb.test()
async def target_14p7(dut):
    """Nearest code 15 is an end code, so it sets the flag."""
    await end_target(dut, 14.7, None)


@cocotb.test()
async def decision_limit(dut):
    """A search that needs more decisions than TIMEOUT allows times out."""
    plant = plants.SegmentPlant(12.2, 12.0)
    loop = await start(dut, Comparator(plant), lambda word, en: 25.0)
    loop.write(TIMEOUT, 3)
    now, _ = await bring_up(loop)
    await loop.run(50)
    now = loop.last
    status = await read_register(loop, STATUS)
    assert now["cal_timeout"] == 1 and status & 7 == logic_model.FAULT, "no time-out"
    assert now["apu"] == 9, f"search stopped at code {now['apu']}, not after three decisions"
    assert (now["pu"], now["pd"]) == (7, 7), "applied codes moved"
    check_model(loop)
