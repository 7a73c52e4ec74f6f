# ==============================================================================
# test_lane_taps.py        Lane folder read for reruns at other taps
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lane_taps  # noqa: E402

LOG = ("# lane bench at corner slow, vdd 1.14 V, 125 C, 2.0 Gb/s\n"
       "code_pu = 10\n"
       "lane_pull_up_code = 10\n"
       "lane_pull_down_code = 9\n"
       "search_energy_pj_per_bit = 0.1242\n")


def folder(tmp_path, text=LOG):
    (tmp_path / "command.log").write_text(text)
    (tmp_path / "header.spice").write_text(".param vdd=1.14\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return tmp_path


def test_source_of_a_known_folder(tmp_path):
    corner, vdd, temp, line_rate, codes, search = lane_taps.source(folder(tmp_path))
    assert (corner, vdd, temp) == ("slow", 1.14, 125.0)
    assert line_rate.name == "2g0"
    assert codes == (10, 9)
    assert search == pytest.approx(0.1242)


def test_rate_of_a_faster_folder(tmp_path):
    text = LOG.replace("# lane bench", "# lane_2g5 bench").replace("2.0 Gb/s", "2.5 Gb/s")
    assert lane_taps.source(folder(tmp_path, text))[3].name == "2g5"


@pytest.mark.parametrize("text", ["", LOG + LOG, LOG.replace("2.0 Gb/s", "3.0 Gb/s"), LOG.replace("lane_pull_down_code = 9\n", ""),
                                  LOG.replace("search_energy_pj_per_bit = 0.1242", "search_energy_pj_per_bit = n/a")])
def test_missing_or_garbled_log_fails(tmp_path, text):
    with pytest.raises(ValueError):
        lane_taps.source(folder(tmp_path, text))


def test_missing_cells_fail(tmp_path):
    (folder(tmp_path) / "cells.spice").unlink()
    with pytest.raises(FileNotFoundError):
        lane_taps.source(tmp_path)
