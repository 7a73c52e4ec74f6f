# ==============================================================================
# test_training_figure.py  Eye heights by tap read from a model bench log
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import training_figure  # noqa: E402

LOG = ("# model bench at corner slow, vdd 1.14 V, 125 C\n"
       "# model at corner slow, codes 10/10, eye heights by tap: k=0 552.7 mV, k=1 563.5 mV, "
       "k=2 478.6 mV, k=3 360.2 mV, k=4 -20.3 mV\n"
       "# model at corner slow, eyes at 1e-12 by tap: k=0 453.5 mV 0.8030 UI, k=1 462.0 mV 0.7900 UI, "
       "k=2 380.1 mV 0.7100 UI, k=3 250.2 mV 0.5000 UI, k=4 0.0 mV 0.0000 UI; trained k=0, "
       "the smallest within 5% of the best height and width\n")


def test_eyes_of_a_known_line():
    corner, (eyes, trained) = training_figure.eyes(LOG)
    assert corner == "slow"
    assert trained == 0
    assert eyes[1].height == pytest.approx(0.462)
    assert eyes[0].width == pytest.approx(0.803)
    assert eyes[4].height == 0.0
    assert max(eyes, key=lambda k: eyes[k].height) == 1


@pytest.mark.parametrize("text", ["", LOG + LOG, LOG.replace("k=3 250.2 mV 0.5000 UI, ", ""),
                                  LOG.replace("462.0 mV", "462.0 V"), LOG.replace("; trained k=0", "")])
def test_missing_or_garbled_line_fails(text):
    with pytest.raises(ValueError):
        training_figure.eyes(text)


def test_figure_is_written(tmp_path):
    path = tmp_path / "training.png"
    log = tmp_path / "slow"
    log.mkdir()
    (log / "command.log").write_text(LOG)
    sys.argv = ["training_figure.py", str(log), "--png", str(path)]
    assert training_figure.main() == 0
    assert path.stat().st_size > 1000
