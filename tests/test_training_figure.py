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
       "k=2 478.6 mV, k=3 360.2 mV, k=4 -20.3 mV\n")


def test_heights_of_a_known_line():
    corner, heights = training_figure.heights(LOG)
    assert corner == "slow"
    assert heights[1] == pytest.approx(0.5635)
    assert heights[4] == pytest.approx(-0.0203)
    assert max(heights, key=heights.get) == 1


@pytest.mark.parametrize("text", ["", LOG + LOG, LOG.replace("k=3 360.2 mV, ", ""),
                                  LOG.replace("563.5 mV", "563.5 V")])
def test_missing_or_garbled_line_fails(text):
    with pytest.raises(ValueError):
        training_figure.heights(text)


def test_figure_is_written(tmp_path):
    path = tmp_path / "training.png"
    log = tmp_path / "slow"
    log.mkdir()
    (log / "command.log").write_text(LOG)
    sys.argv = ["training_figure.py", str(log), "--png", str(path)]
    assert training_figure.main() == 0
    assert path.stat().st_size > 1000
