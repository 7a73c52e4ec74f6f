# ==============================================================================
# test_spice_run.py        CPU budget of an ngspice run
# ==============================================================================

import resource
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kazel import spice  # noqa: E402

# A control loop that keeps ngspice busy for far longer than its budget
BUSY = """busy loop
vsource a 0 1
rload a 0 1k
.control
let count = 0
repeat 100000000
  let count = count + 1
end
print count
quit
.endc
.end
"""

QUICK = """quick operating point
vsource a 0 1
rload a 0 1k
.control
op
print i(vsource)
quit
.endc
.end
"""


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def test_run_past_its_budget_is_stopped_and_fails(tmp_path):
    deck = tmp_path / "busy.sp"
    deck.write_text(BUSY)
    before = child_cpu()
    with pytest.raises(spice.SimulationError, match="budget of 0.02 CPU minutes"):
        spice.run(deck, tmp_path, minutes=0.02)
    # stopped at its one CPU second, not after the loop's minutes
    assert child_cpu() - before < 10


def test_run_within_its_budget_passes(tmp_path):
    deck = tmp_path / "quick.sp"
    deck.write_text(QUICK)
    text = spice.run(deck, tmp_path, minutes=0.1)
    assert "i(vsource)" in text


def test_run_waits_for_a_shared_core(tmp_path, monkeypatch):
    import threading
    from kazel import cores
    folder = tmp_path / "cores"
    monkeypatch.setenv(cores.SETTING, f"{folder}:1")
    deck = tmp_path / "quick.sp"
    deck.write_text(QUICK)
    held = cores.take(folder, 1)
    found = []
    runner = threading.Thread(target=lambda: found.append(spice.run(deck, tmp_path, minutes=0.1)))
    runner.start()
    runner.join(3)
    # the quick run takes well under a second once it has a core
    assert runner.is_alive() and not found
    held.close()
    runner.join(60)
    assert found and "i(vsource)" in found[0]
