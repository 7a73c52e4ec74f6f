# ==============================================================================
# test_lane_standins.py    Lane deck, run and figures on stand-in cells
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kazel import lane, spice  # noqa: E402

STANDINS = ROOT / "tests" / "standins"

# The stand-in run stops at 100 ns with a 10 ps step to stay near a minute,
# which still leaves more than 127 compared bits.
STOP = 100e-9
STEP = 10e-12


@pytest.fixture
def inputs(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(spice.header("typical"))
    return header, lane.cell_netlist(tmp_path, STANDINS)


def test_deck_includes_cells_before_parents(inputs, tmp_path):
    header, netlist = inputs
    text = lane.deck(header, netlist, tmp_path / "lane.txt", stdcell=STANDINS / "stdcell.sp")
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes[0] == str(header.resolve())
    assert includes[1] == str(netlist.resolve())
    for name in ("driver", "replica", "tx", "channel"):
        assert includes.index(str(lane.PARENTS[name].resolve())) > 1
    assert text.splitlines()[0].startswith("KAZEL lane")


def test_deck_refuses_a_missing_input(inputs, tmp_path):
    header, netlist = inputs
    with pytest.raises(FileNotFoundError):
        lane.deck(header, tmp_path / "none.sp", tmp_path / "lane.txt")
    with pytest.raises(FileNotFoundError):
        lane.deck(header, netlist, tmp_path / "lane.txt", parents={"channel": tmp_path / "none.sp"})


def test_supply_comes_from_the_header(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(spice.header("slow"))
    assert lane.supply(header) == pytest.approx(1.14)
    header.write_text(".temp 25\n")
    with pytest.raises(ValueError):
        lane.supply(header)


def test_lane_on_standins(inputs, tmp_path):
    header, netlist = inputs
    waves = lane.simulate(header, netlist, tmp_path, stop=STOP, step=STEP, stdcell=STANDINS / "stdcell.sp")
    result = lane.figures(waves, lane.supply(header))
    assert result["prbs7_bits"] >= 127
    assert result["prbs7_errors"] == 0
    assert result["eye_height_mv"] > 200
    assert result["eye_width_ui"] > 0.6
    assert result["energy_pj_per_bit"] > 0
