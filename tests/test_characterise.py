# ==============================================================================
# test_characterise.py     Characterisation deck text and its timing
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kazel import characterise, weighted  # noqa: E402

CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "model_ctlreg_ports.sp"
UI = characterise.UI


@pytest.fixture
def inputs(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=1.2\n.temp 25\n")
    stdcell = tmp_path / "stdcell.sp"
    stdcell.write_text("* kit cells\n")
    return header, stdcell, weighted.write(NETLIST, tmp_path)


def lines_of(text, start):
    return [line for line in text.splitlines() if line.startswith(start)]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_weights_follow_the_tap(inputs):
    header, stdcell, copy = inputs
    text = characterise.deck(header, NETLIST, "waves.txt", 3, stdcell=stdcell, copy=copy)
    assert lines_of(text, "xmain")[0].endswith("segment_weighted weight=9")
    assert lines_of(text, "xpost")[0].endswith("segment_weighted weight=3")
    assert lines_of(text, "xpost")[0].split()[5] == "qpost0"
    assert lines_of(text, "xmain")[0].split()[5] == "low"


def test_no_post_segment_at_tap_zero(inputs):
    header, stdcell, copy = inputs
    text = characterise.deck(header, NETLIST, "waves.txt", 0, stdcell=stdcell, copy=copy)
    assert lines_of(text, "xmain")[0].endswith("segment_weighted weight=12")
    assert not lines_of(text, "xpost")


def test_weighted_deck_takes_the_copy_and_the_driver_wires(inputs):
    header, stdcell, copy = inputs
    text = characterise.deck(header, NETLIST, "waves.txt", 1, 7, 8, stdcell=stdcell, copy=copy)
    includes = [line.split()[1] for line in lines_of(text, ".include")]
    assert includes[1:4] == [str(NETLIST.resolve()), str(copy.resolve()), str(characterise.WIRES)]
    assert str(characterise.DRIVER) not in includes
    wires = lines_of(text, "xwires")[0].split()
    assert wires[1:5] == ["m", "mb", "p", "pb"] and wires[-4:] == ["outp", "outn", "0", "driver_wires"]
    assert wires[5:14] == [f"qpu{bit}" for bit in range(4)] + [f"qpd{bit}" for bit in range(4)] + ["qen"]
    assert "cparasitic c=25f" not in text
    with pytest.raises(ValueError):
        characterise.deck(header, NETLIST, "waves.txt", 1, 7, 8, stdcell=stdcell)


def test_weighted_copies_sit_behind_the_column(inputs):
    header, stdcell, copy = inputs
    text = characterise.deck(header, NETLIST, "waves.txt", 2, 7, 8, stdcell=stdcell, copy=copy)
    for name in ("xmain", "xpost"):
        assert lines_of(text, name)[0].split()[-7:-2] == ["cp", "cn", "co", "vdd", "cg"]
    assert lines_of(text, "xcolumn")[0].split() == ["xcolumn", "cp", "cn", "co", "cg", "outp", "outn", "vdd", "0",
                                                   "driver_column_lumped"]


def test_cells_come_before_the_driver_parent(inputs):
    header, stdcell, copy = inputs
    text = characterise.deck(header, NETLIST, "waves.txt", 2, 7, 8, full=True, stdcell=stdcell)
    includes = lines_of(text, ".include")
    assert includes[0].endswith("header.sp") and includes[1].endswith(NETLIST.name)
    assert includes[2].endswith("driver.sp")
    assert lines_of(text, "xdriver") and not lines_of(text, "xmain") and not lines_of(text, "xwires")
    assert ".tran" not in text and "tran " in text


def test_weighted_runs_write_the_code_lines_of_each_copy(inputs):
    header, stdcell, copy = inputs
    lines = [f"{line}{bit}" for line in ("u", "k") for bit in range(4)]
    for tap, copies in ((0, ["xmain"]), (3, ["xmain", "xpost"])):
        text = characterise.deck(header, NETLIST, "waves.txt", tap, stdcell=stdcell, copy=copy)
        written = lines_of(text, "wrdata")[0].split()[2:]
        assert written == characterise.PROBES + [f"v({name}.{line})" for name in copies for line in lines]
        assert lines_of(text, "save")[0].split()[1:] == written
    full = characterise.deck(header, NETLIST, "waves.txt", 2, 7, 8, full=True, stdcell=stdcell)
    assert lines_of(full, "wrdata")[0].split()[2:] == characterise.PROBES


def test_step_cap_reaches_the_transient(inputs):
    header, stdcell, copy = inputs
    coarse = characterise.deck(header, NETLIST, "waves.txt", 1, 7, 8, stdcell=stdcell, copy=copy)
    fine = characterise.deck(header, NETLIST, "waves.txt", 1, 7, 8, stdcell=stdcell, copy=copy, step=5e-12, periods=1)
    assert lines_of(coarse, "tran")[0].split()[1:3] == ["0.0200n", "19.7500n"]
    assert lines_of(fine, "tran")[0].split()[1:3] == ["0.0050n", "9.2500n"]
    assert lines_of(fine, "tran")[0].split()[4] == "0.0050n"


def test_register_ports_by_name(inputs):
    header, stdcell, copy = inputs
    text = characterise.deck(header, NETLIST, "waves.txt", 1, 7, 8, stdcell=stdcell, copy=copy)
    lines = text.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("xcontrol"))
    control = (lines[first] + " " + lines[first + 1].lstrip("+ ")).split()
    ports = characterise.ports(NETLIST, "ctlreg")
    pins = dict(zip(ports, control[1:]))
    assert control[-1] == "ctlreg" and len(control) == len(ports) + 2
    assert pins["rstb"] == "rstb" and pins["clkb"] == "clkb" and pins["vss"] == "0"
    assert [pins[f"post{index}"] for index in range(4)] == ["high", "low", "low", "low"]
    assert pins["pu0"] == "cu0" and pins["pd0"] == "cd0"


def test_refuses_bad_settings(inputs, tmp_path):
    header, stdcell, copy = inputs
    with pytest.raises(ValueError):
        characterise.deck(header, NETLIST, "waves.txt", 5, stdcell=stdcell, copy=copy)
    with pytest.raises(ValueError):
        characterise.deck(header, NETLIST, "waves.txt", 2, 16, 7, stdcell=stdcell, copy=copy)
    with pytest.raises(ValueError):
        characterise.deck(header, NETLIST, "waves.txt", 2, 7, None, stdcell=stdcell, copy=copy)
    for periods in (0, characterise.PERIODS + 1):
        with pytest.raises(ValueError):
            characterise.deck(header, NETLIST, "waves.txt", 2, 7, 7, stdcell=stdcell, copy=copy, periods=periods)
    with pytest.raises(FileNotFoundError):
        characterise.deck(header, tmp_path / "none.sp", "waves.txt", 2, stdcell=stdcell, copy=copy)
    with pytest.raises(FileNotFoundError):
        characterise.ports(NETLIST, "nocell")
    with pytest.raises(ValueError):
        characterise.simulate_all([], 8)


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def test_nibble_flops_carry_the_byte_pattern():
    lines = characterise.nibble_flops(20e-9)
    sources = [line for line in lines if line.startswith("vn")]
    assert len(sources) == 8
    sent = [characterise.bit(index) for index in range(16)]
    assert sum(sent[:8]) == 3 and sum(sent[8:]) == 3
    assert sent[:8] == list(characterise.BYTE[-characterise.OFFSET:] + characterise.BYTE[:-characterise.OFFSET])


def edges_of(sent, stop):
    count = int((stop - characterise.FIRST_PHASE) / UI)
    rises = [index for index in range(1, count) if sent(index) and not sent(index - 1)]
    falls = [index for index in range(1, count) if not sent(index) and sent(index - 1)]
    return rises, falls


def test_fixed_pattern_has_both_edges_in_every_slot():
    sent = characterise.pattern(True)
    rises, falls = edges_of(sent, characterise.fixed_stop())
    assert rises == [8, 15, 22, 29] and falls == [11, 18, 25, 32]
    assert sorted(index % 4 for index in rises) == [0, 1, 2, 3]
    assert sorted(index % 4 for index in falls) == [0, 1, 2, 3]
    # three steady bits after each edge hold its record and the post edge one UI later
    for index in rises + falls:
        assert len({sent(index + step) for step in range(3)}) == 1
    assert edges_of(characterise.pattern(True, 1), characterise.fixed_stop(1)) == ([8], [11])


def test_fixed_slots_follow_the_pattern():
    assert characterise.fixed_slots(1) == {"rise": {0}, "fall": {3}}
    assert characterise.fixed_slots(2) == {"rise": {0, 3}, "fall": {3, 2}}
    assert characterise.fixed_slots() == {"rise": {0, 1, 2, 3}, "fall": {0, 1, 2, 3}}
    for periods in (0, characterise.PERIODS + 1):
        with pytest.raises(ValueError):
            characterise.fixed_slots(periods)


def test_fixed_run_ends_after_the_last_record():
    for periods in (1, characterise.PERIODS):
        _, falls = edges_of(characterise.pattern(True, periods), characterise.fixed_stop(periods) + 10 * UI)
        room = characterise.fixed_stop(periods) - characterise.FIRST_PHASE - falls[-1] * UI
        assert room == pytest.approx(characterise.LATENCY + characterise.RECORD * UI)


def test_fixed_deck_sends_the_fixed_pattern(inputs):
    header, stdcell, copy = inputs
    text = characterise.deck(header, NETLIST, "waves.txt", 0, 7, 7, stdcell=stdcell, copy=copy)
    source = lines_of(text, "vnm0 ")[0]
    # slot 0 carries bits 8 (rising), 12 (low), 16 (high), 20 (low), ...
    changes = [characterise.FIRST_PHASE + (index - 4) * UI for index in (8, 12, 16, 20)]
    for change, level in zip(changes, ("{vdd}", "0", "{vdd}", "0")):
        assert f"{change * 1e9 + 0.05:.4f}n {level}" in source
    stepped = characterise.deck(header, NETLIST, "waves.txt", 0, stdcell=stdcell, copy=copy)
    assert lines_of(stepped, "vnm0 ")[0] != source


def test_codes_move_between_capture_edges():
    lines = characterise.code_inputs("cu", [0, 1, 2, 3])
    bit0 = lines[0]
    assert "5.0000n 0 5.0500n {vdd}" in bit0
    assert "9.0000n {vdd} 9.0500n 0" in bit0


def test_stepped_run_ends_after_the_last_code():
    stop = characterise.stepped_stop()
    last = characterise.FIRST_CAPTURE + 16 * characterise.BYTE_PERIOD
    assert last + characterise.BYTE_PERIOD / 2 < stop < last + 2 * characterise.BYTE_PERIOD


def test_supply_step_raises_the_ip_alone(inputs):
    header, stdcell, copy = inputs
    plain = characterise.deck(header, NETLIST, "waves.txt", 0, 7, 7, stdcell=stdcell, copy=copy)
    raised = characterise.deck(header, NETLIST, "waves.txt", 0, 7, 7, stdcell=stdcell, copy=copy, supply_step=0.01)
    assert lines_of(plain, "vsupply") == ["vsupply vdd  0 {vdd}"]
    assert lines_of(raised, "vsupply") == ["vsupply vdd  0 {vdd + 0.01}"]
    for start in ("vbench", "vmiddle"):
        assert lines_of(raised, start) == lines_of(plain, start)
    for step in (0.2, -0.2, "0.01", float("nan")):
        with pytest.raises(ValueError):
            characterise.deck(header, NETLIST, "waves.txt", 0, 7, 7, stdcell=stdcell, copy=copy, supply_step=step)


def test_nibble_flops_launch_two_ui_ahead_and_post_one_bit_late():
    sent = characterise.pattern(True)
    lines = characterise.nibble_flops(characterise.fixed_stop(), sent)
    flops = {line.split()[0]: line.split() for line in lines if line.startswith("xflop_")}
    for slot in range(4):
        for stream in "mp":
            words = flops[f"xflop_n{stream}{slot}"]
            assert words[1] == f"n{stream}{slot}" and words[3] == f"ph{(slot - 2) % 4}"

    def levels(name):
        line = next(line for line in lines if line.startswith(f"v{name} "))
        values = line[line.index("pwl(") + 4:-1].split()
        return [(float(time.rstrip("n")) * 1e-9, level) for time, level in zip(values[::2], values[1::2])]

    # the main rise of bit 8 (slot 0) moves D at bit 4, the post rise of bit 9 (slot 1) at bit 5
    main = levels("nm0")
    post = levels("np1")
    first_main = next(time for time, level in main if level != "0")
    first_post = next(time for time, level in post if level != "0")
    assert first_main == pytest.approx(characterise.FIRST_PHASE + 4 * UI + characterise.EDGE, abs=1e-13)
    assert first_post == pytest.approx(characterise.FIRST_PHASE + 5 * UI + characterise.EDGE, abs=1e-13)


def test_stepped_codes_take_every_code_once_one_bit_a_step():
    codes = characterise.stepped_codes()
    assert codes[0] == codes[1] == 0
    assert sorted(codes[1:]) == list(characterise.CODES)
    for before, after in zip(codes[1:], codes[2:]):
        assert bin(before ^ after).count("1") == 1


def test_report_gives_each_run_its_own_cpu(tmp_path, capsys):
    jobs = [characterise.Job("edges_k1", tmp_path / "edges_k1", "", characterise.probes(1)),
            characterise.Job("edges_k0", tmp_path / "edges_k0", "", characterise.probes(0))]
    characterise.report(jobs, {"edges_k1": 41.6, "edges_k0": 170.2})
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["# edges_k1: ngspice CPU 42 s", "# edges_k0: ngspice CPU 170 s"]
