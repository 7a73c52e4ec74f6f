# ==============================================================================
# test_runstore.py         Runs of the same deck and inputs, made once
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kazel import runstore, spice  # noqa: E402


def bench(folder, include, text="vsource a 0 1\n"):
    """A deck in its folder that includes a file and writes its output into the folder."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(f"title\n.include {include}\n{text}.control\nwrdata {folder / 'waves.txt'} v(a)\n.endc\n.end\n")
    return deck


class Simulator:
    """Stand-in for ngspice: counts its runs and writes the deck's output."""

    def __init__(self):
        self.runs = 0

    def __call__(self, folder, log, fail=False):
        def simulate():
            self.runs += 1
            if fail:
                raise spice.SimulationError("stand-in failure")
            Path(folder, "waves.txt").write_text(f"run {self.runs}\n")
            Path(log).write_text(f"log of run {self.runs}\n")
            return f"log of run {self.runs}\n"
        return simulate


def made(deck, folder, simulator, environment, fail=False):
    log = folder / "deck.log"
    return runstore.run(deck, folder, log, simulator(folder, log, fail), environment)


@pytest.fixture
def setting(tmp_path):
    return {runstore.SETTING: str(tmp_path / "store")}


def test_same_deck_in_another_folder_is_made_once(tmp_path, setting):
    cells = tmp_path / "cells.sp"
    cells.write_text("* cells\n")
    simulator = Simulator()
    first, second = tmp_path / "lane" / "k0", tmp_path / "model" / "k0"
    text = made(bench(first, cells), first, simulator, setting)
    again = made(bench(second, cells), second, simulator, setting)
    assert simulator.runs == 1
    assert again == text
    assert (second / "waves.txt").read_text() == "run 1\n"
    assert (second / "deck.log").read_text() == text
    assert runstore.reused(second) == str(first.resolve())
    assert runstore.reused(first) is None


def test_changed_include_is_made_again(tmp_path, setting):
    simulator = Simulator()
    for index, content in enumerate(["r1 a 0 1k\n", "r1 a 0 1k\nr2 a 0 1k\n"]):
        cells = tmp_path / f"cells{index}.sp"
        cells.write_text(content)
        folder = tmp_path / f"run{index}"
        made(bench(folder, cells), folder, simulator, setting)
    assert simulator.runs == 2
    assert (tmp_path / "run1" / "waves.txt").read_text() == "run 2\n"


def test_changed_nested_include_is_made_again(tmp_path, setting):
    simulator = Simulator()
    for index, content in enumerate(["r1 a 0 1k\n", "r1 a 0 2k\n"]):
        parts = tmp_path / f"parts{index}"
        parts.mkdir()
        (parts / "wires.sp").write_text(content)
        (parts / "driver.sp").write_text(".include wires.sp\n")
        folder = tmp_path / f"run{index}"
        made(bench(folder, parts / "driver.sp"), folder, simulator, setting)
    assert simulator.runs == 2


def test_changed_deck_is_made_again(tmp_path, setting):
    cells = tmp_path / "cells.sp"
    cells.write_text("* cells\n")
    simulator = Simulator()
    made(bench(tmp_path / "a", cells), tmp_path / "a", simulator, setting)
    made(bench(tmp_path / "b", cells, "vsource a 0 2\n"), tmp_path / "b", simulator, setting)
    assert simulator.runs == 2


def test_other_file_in_the_folder_is_made_again(tmp_path, setting):
    cells = tmp_path / "cells.sp"
    cells.write_text("* cells\n")
    simulator = Simulator()
    for index in range(2):
        folder = tmp_path / f"run{index}"
        folder.mkdir()
        (folder / ".spiceinit").write_text(f"set num_threads={index + 1}\n")
        made(bench(folder, cells), folder, simulator, setting)
    assert simulator.runs == 2


def test_failed_run_is_not_kept(tmp_path, setting):
    cells = tmp_path / "cells.sp"
    cells.write_text("* cells\n")
    simulator = Simulator()
    with pytest.raises(spice.SimulationError):
        made(bench(tmp_path / "a", cells), tmp_path / "a", simulator, setting, fail=True)
    made(bench(tmp_path / "b", cells), tmp_path / "b", simulator, setting)
    assert simulator.runs == 2
    assert runstore.reused(tmp_path / "b") is None


def test_no_setting_makes_every_run(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text("* cells\n")
    simulator = Simulator()
    for name in ("a", "b"):
        made(bench(tmp_path / name, cells), tmp_path / name, simulator, {})
    assert simulator.runs == 2


def test_kit_file_is_named_by_its_path(monkeypatch, tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    model = kit / "models.lib"
    model.write_text("* models\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    assert runstore.file_key(model) == f"kit:{model.resolve()}"


def test_real_run_is_reused(tmp_path, monkeypatch):
    monkeypatch.setenv(runstore.SETTING, str(tmp_path / "store"))
    monkeypatch.delenv("KAZEL_CORES", raising=False)
    text = "quick\nvsource a 0 1\nrload a 0 1k\n.control\nop\nprint i(vsource)\nquit\n.endc\n.end\n"
    logs = []
    for name in ("first", "second"):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "quick.sp").write_text(text)
        logs.append(spice.run(folder / "quick.sp", folder, minutes=0.1))
    assert logs[0] == logs[1] and "i(vsource)" in logs[0]
    assert runstore.reused(tmp_path / "second") == str((tmp_path / "first").resolve())
    assert (tmp_path / "second" / "quick.log").read_text() == logs[0]


def test_reused_runs_under_a_folder_are_listed(tmp_path, setting):
    cells = tmp_path / "cells.sp"
    cells.write_text("* cells\n")
    simulator = Simulator()
    for bench_name in ("lane", "edges"):
        folder = tmp_path / bench_name / "calibration" / "plant"
        made(bench(folder, cells), folder, simulator, setting)
    assert runstore.reused_under(tmp_path / "lane") == []
    assert runstore.reused_under(tmp_path / "edges") == ["calibration/plant"]


def test_comment_lines_of_an_include_do_not_count(tmp_path, setting):
    simulator = Simulator()
    for name in ("lane", "model"):
        cells = tmp_path / f"{name}.sp"
        cells.write_text(f"* The cells of bench {name}\n.subckt pad a\n.ends\n")
        folder = tmp_path / name / "plant"
        made(bench(folder, cells), folder, simulator, setting)
    assert simulator.runs == 1


def test_changed_relative_include_beside_a_deck_outside_its_folder_is_made_again(tmp_path, setting):
    benches = tmp_path / "benches"
    benches.mkdir()
    deck = benches / "channel.sp"
    deck.write_text("title\n.include parts.sp\n.end\n")
    simulator = Simulator()
    for index, content in enumerate(["r1 a 0 1k\n", "r1 a 0 2k\n"]):
        (benches / "parts.sp").write_text(content)
        folder = tmp_path / f"run{index}"
        folder.mkdir()
        made(deck, folder, simulator, setting)
    assert simulator.runs == 2
