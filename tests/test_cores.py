# ==============================================================================
# test_cores.py            Cores shared by the ngspice runs of a whole check
# ==============================================================================

import multiprocessing
import os
import signal
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kazel import cores  # noqa: E402


def test_setting_names_folder_and_count(tmp_path):
    assert cores.parse(f"{tmp_path}:3") == (tmp_path, 3)
    assert cores.setting({}) is None
    assert cores.setting({cores.SETTING: f"{tmp_path}:2"}) == (tmp_path, 2)


@pytest.mark.parametrize("text", ["build/cores", "build/cores:0", "build/cores:two", ":4", "build/cores:-1"])
def test_garbled_setting_is_refused(text):
    with pytest.raises(cores.CoresError):
        cores.parse(text)


def test_no_setting_starts_at_once():
    with cores.core(environment={}) as held:
        assert held is None


def test_count_bounds_the_cores_held_at_once(tmp_path):
    first = cores.take(tmp_path, 2)
    second = cores.take(tmp_path, 2)
    assert first is not None and second is not None
    assert cores.take(tmp_path, 2) is None
    second.close()
    third = cores.take(tmp_path, 2)
    assert third is not None
    first.close()
    third.close()


def hold(folder, taken, done):
    with cores.core(environment={cores.SETTING: f"{folder}:1"}):
        taken.set()
        done.wait(30)


def holder(folder):
    """A process that holds the one core of the folder until told; started, with its signal."""
    context = multiprocessing.get_context("fork")
    taken, done = context.Event(), context.Event()
    process = context.Process(target=hold, args=(folder, taken, done))
    process.start()
    assert taken.wait(30)
    return process, done


def test_a_core_held_by_another_process_is_waited_for(tmp_path):
    process, done = holder(tmp_path)
    assert cores.take(tmp_path, 1) is None
    done.set()
    process.join(30)
    handle = cores.take(tmp_path, 1)
    assert handle is not None
    handle.close()


def test_a_killed_process_frees_its_core(tmp_path):
    process, _ = holder(tmp_path)
    os.kill(process.pid, signal.SIGKILL)
    process.join(30)
    handle = cores.take(tmp_path, 1)
    assert handle is not None
    handle.close()


def test_unlock_frees_a_core_whose_file_a_forked_child_still_holds(tmp_path):
    # a pool forked while a core is held inherits its file; the explicit unlock still frees it
    context = multiprocessing.get_context("fork")
    setting = {cores.SETTING: f"{tmp_path}:1"}
    with cores.core(environment=setting):
        sleeper = context.Process(target=signal.pause)
        sleeper.start()
    try:
        handle = cores.take(tmp_path, 1)
        assert handle is not None
        handle.close()
    finally:
        sleeper.kill()
        sleeper.join(30)


def test_a_run_at_niceness_0_looks_most_often(monkeypatch):
    monkeypatch.setattr(cores.os, "nice", lambda increment: 0)
    assert cores.poll(0) == cores.POLL_NOW < cores.poll(5) == cores.POLL
    # a niced process's runs look as often as the benches' runs
    monkeypatch.setattr(cores.os, "nice", lambda increment: 10)
    assert cores.poll(0) == cores.POLL


def test_an_older_waiting_ticket_goes_first(tmp_path):
    older, held = cores.ticket(tmp_path)
    younger, mine = cores.ticket(tmp_path)
    assert older < younger
    assert cores.first(tmp_path, older)
    assert not cores.first(tmp_path, younger)
    cores.leave(tmp_path, older, held)
    assert cores.first(tmp_path, younger)
    cores.leave(tmp_path, younger, mine)
    assert not any((tmp_path / cores.QUEUE).iterdir())


def test_a_dead_processes_ticket_is_removed(tmp_path):
    queue = tmp_path / cores.QUEUE
    queue.mkdir()
    (queue / "00000000000000000001-0000001-1-0").write_text("")   # no process holds it
    name, mine = cores.ticket(tmp_path)
    assert cores.first(tmp_path, name)
    assert sorted(path.name for path in queue.iterdir()) == [name]
    cores.leave(tmp_path, name, mine)


def test_a_queued_run_waits_behind_an_older_one_and_the_lane_does_not(tmp_path, monkeypatch):
    monkeypatch.setattr(cores.os, "nice", lambda increment: 0)
    setting = {cores.SETTING: f"{tmp_path}:1"}
    older, held = cores.ticket(tmp_path)
    done = []

    def queued():
        with cores.core(5, setting):
            done.append("queued")

    import threading
    runner = threading.Thread(target=queued)
    runner.start()
    # the lane's run passes the waiting ticket to the free core
    with cores.core(0, setting):
        done.append("lane")
    runner.join(2)
    # the queued run still waits, behind the older ticket, though the core is free
    assert runner.is_alive() and done == ["lane"]
    cores.leave(tmp_path, older, held)
    runner.join(30)
    assert done == ["lane", "queued"]
