# ==============================================================================
# test_crossed.py          Crossed-corner headers and judging
# ==============================================================================

import math
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kazel import spice  # noqa: E402
import crossed  # noqa: E402


# ------------------------------------------------------------------------------
# Headers
# ------------------------------------------------------------------------------

def test_crossing_header_lines():
    text = spice.crossing_header("ss", 1.14, -40, res="bcs", cap="bcs")
    assert re.search(r"cornerMOSlv\.lib mos_ss$", text, re.M)
    assert re.search(r"cornerRES\.lib res_bcs$", text, re.M)
    assert re.search(r"cornerCAP\.lib cap_bcs$", text, re.M)
    assert re.search(r"cornerDIO\.lib dio_ss$", text, re.M)
    assert re.search(r"^\.temp -40$", text, re.M)
    assert re.search(r"^\.param vdd=1\.14$", text, re.M)


def test_crossing_header_mismatch():
    text = spice.crossing_header("ff", 1.26, 125, res="wcs", cap="wcs", mismatch=True)
    for name in ("mos_ff_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch", "hbt_typ_mismatch"):
        assert name in text
    assert "dio_ff\n" in text
    assert ".option seed=1\n" in text


def test_crossing_header_files_exist():
    text = spice.crossing_header("ff", 1.14, 125, res="bcs", cap="wcs")
    paths = re.findall(r"^\.(?:lib|include)\s+(\S+)", text, re.M)
    assert len(paths) == 7
    for path in paths:
        assert os.path.isfile(path), path


@pytest.mark.parametrize("name", ["typical", "slow", "fast"])
def test_crossing_header_matches_locked_corners(name):
    corner = spice.corners()[name]
    for mismatch in (False, True):
        text = spice.crossing_header(corner["process"], corner["vdd"], corner["temp"],
                                     res=corner.get("res", "typ"), cap=corner.get("cap", "typ"),
                                     hbt=corner.get("hbt", "typ"), mismatch=mismatch)
        assert text == spice.header(name, mismatch=mismatch)


@pytest.mark.parametrize("options", [dict(process="nokit"), dict(res="slow"), dict(cap="")])
def test_crossing_header_refuses_unknown_corner(options):
    arguments = dict(process="ss", vdd=1.14, temp=125) | options
    with pytest.raises(ValueError):
        spice.crossing_header(**arguments)


def test_crossings_are_the_four_allowed():
    found = {(c["process"], c["vdd"], c["temp"], c["res"], c["cap"]) for c in crossed.CROSSINGS.values()}
    assert found == {("ss", 1.14, -40, "wcs", "wcs"), ("ff", 1.14, 125, "bcs", "bcs"),
                     ("ss", 1.14, 125, "bcs", "bcs"), ("ff", 1.26, -40, "wcs", "wcs")}


def test_as_corner_swaps_and_restores():
    locked = spice.header("slow")
    with crossed.as_corner("slow_cold") as base:
        assert base == "slow"
        assert ".temp -40\n" in spice.header("slow")
        assert "mos_ss_mismatch" in spice.header("slow", mismatch=True)
        with pytest.raises(ValueError):
            spice.header("fast")
    assert spice.header("slow") == locked
    with pytest.raises(RuntimeError):
        with crossed.as_corner("ff_wcs_passive"):
            raise RuntimeError("bench failed")
    assert spice.header("fast") != crossed.header_text("ff_wcs_passive")


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, result", [(1.0, "pass"), (14.0, "pass"), (0.99, "FAIL"), (14.01, "FAIL"),
                                           (7.0, "pass"), (math.nan, "FAIL (no value)"),
                                           (None, "FAIL (no value)")])
def test_window_edges(value, result):
    assert crossed.Check("segment", "target_pu", value, "window", 1.0, 14.0).result == result


def test_info_row_is_not_judged_but_needs_a_value():
    assert crossed.Check("pad", "pad_cap_ff", 250.0, "typical only", judged=False).result == "info"
    assert crossed.Check("pad", "pad_cap_ff", None, "typical only", judged=False).result == "FAIL (no value)"


@pytest.mark.parametrize("ohms, expected", [
    ({code: 604.0 * 14.5 / (7.25 + code) for code in range(16)}, 7.25),
    ({code: 604.0 * 14.5 / (7.25 + 15 - code) for code in range(16)}, 7.75),
    ({code: 604.0 * 14.5 / (0.25 + 0.5 * code) for code in range(16)}, 28.5),
])
def test_unrounded_code_known_crossing(ohms, expected):
    assert crossed.unrounded_code(ohms) == pytest.approx(expected, abs=1e-9)


def test_unrounded_code_needs_every_code():
    with pytest.raises(KeyError):
        crossed.unrounded_code({code: 600.0 - code for code in range(15)})


def test_pick_refuses_missing_and_garbled():
    with pytest.raises(KeyError):
        crossed.pick({"skew_ps": 3.0}, "phase_skew_max_ps")
    with pytest.raises(ValueError):
        crossed.pick({"skew_ps": math.nan}, "skew_ps")
    with pytest.raises(ValueError):
        crossed.pick({"skew_ps": "3"}, "skew_ps")


def outcome(values, errors=None):
    found = crossed.Outcome("slow_cold")
    for block, value in values:
        found.add(block, "figure", value, "at most 10", high=10.0)
    found.errors.update(errors or {})
    return found


def test_verdict_needs_every_row_to_pass():
    assert crossed.verdict([outcome([("clkbuf", 3.0), ("serializer", 9.0)])])
    assert not crossed.verdict([outcome([("clkbuf", 3.0), ("serializer", 11.0)])])
    assert not crossed.verdict([outcome([("clkbuf", 11.0), ("serializer", 3.0)])])
    assert not crossed.verdict([outcome([])])
    assert not crossed.verdict([outcome([("clkbuf", 3.0)], {"datapath": "SimulationError: stop"})])


def test_table_lists_a_bench_that_did_not_run():
    text = crossed.table([outcome([("clkbuf", 3.0)], {"datapath": "SimulationError: no convergence"})])
    lines = text.splitlines()
    assert lines[0] == "| Block | Crossing | Figure | Rule | Result |"
    assert "| clkbuf | slow_cold | figure = 3 | at most 10 | pass |" in lines
    assert sum("FAIL (no run)" in line for line in lines) == 2
    assert any(line.startswith("| retimer |") and "no convergence" in line for line in lines)
