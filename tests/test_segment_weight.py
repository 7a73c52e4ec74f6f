# ==============================================================================
# test_segment_weight.py   Segment weight against explicit copies
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
from kazel import spice, weighted  # noqa: E402
import segment_unweighted  # noqa: E402

UNWEIGHTED = ROOT / "tests" / "cases" / "segment_unweighted.sp"

# Static inputs of each case, as logic levels. The outputs are held at 0.45 V
# and 0.75 V, so both halves carry current whichever side drives.
CASES = {
    "main": dict(m=1, mb=0, p=0, pb=1, sel=0, pu=7, pd=10, hpu=1, hpd=0, en=1),
    "post": dict(m=0, mb=1, p=1, pb=0, sel=1, pu=12, pd=3, hpu=0, hpd=1, en=1),
}
PINS = "m mb p pb sel pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 hpu hpd en".split()
PREFIXES = ("w3", "c3", "x3", "w1", "old")


def levels(case):
    bits = dict(case)
    for half in ("pu", "pd"):
        code = bits.pop(half)
        bits.update({f"{half}{k}": (code >> k) & 1 for k in range(4)})
    return bits


def group(case, name, count, cell, weight=None):
    """count instances of cell on their own supply and output sources."""
    inputs = " ".join(f"{pin}_{case}" for pin in PINS)
    lines = [f"vdd_{name} vdd_{name} 0 1.2",
             f"vp_{name} p_{name} 0 0.45",
             f"vn_{name} n_{name} 0 0.75"]
    for k in range(count):
        extra = f" weight={weight}" if weight else ""
        lines.append(f"x{name}_{k} {inputs} p_{name} n_{name} vdd_{name} vdd_{name} 0 {cell}{extra}")
    return lines


def deck(header, copy):
    lines = ["segment weight against explicit copies",
             f".include {header}",
             f".include {ROOT / 'circuits' / 'segment.sp'}",
             f".include {copy}",
             f".include {UNWEIGHTED}"]
    for case, values in CASES.items():
        for pin, level in levels(values).items():
            lines.append(f"v{pin}_{case} {pin}_{case} 0 {1.2 * level:g}")
        lines += group(case, f"w3{case}", 1, "segment", weight=3)
        lines += group(case, f"c3{case}", 1, weighted.NAME, weight=3)
        lines += group(case, f"x3{case}", 3, "segment")
        lines += group(case, f"w1{case}", 1, "segment")
        lines += group(case, f"old{case}", 1, "unweighted")
    probes = [f"i(v{kind}_{prefix}{case})" for case in CASES
              for prefix in PREFIXES for kind in ("dd", "p", "n")]
    lines += [".option klu", ".control", "op", *(f"print {probe}" for probe in probes),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def currents(text):
    found = {}
    for match in re.finditer(r"^\s*(i\(v\w+\))\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        found[match.group(1)] = float(match.group(2))
    return found


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    folder = tmp_path_factory.mktemp("weight")
    header = folder / "header.sp"
    header.write_text(spice.header("typical"))
    path = folder / "weight.sp"
    path.write_text(deck(header, weighted.write(ROOT / "circuits" / "segment.sp", folder)))
    found = currents(spice.run(path, folder, minutes=5))
    expected = 3 * len(CASES) * len(PREFIXES)
    if len(found) != expected:
        raise AssertionError(f"{len(found)} of {expected} currents printed")
    return found


@pytest.mark.parametrize("case", list(CASES))
@pytest.mark.parametrize("kind", ["dd", "p", "n"])
def test_weight_three_draws_three_segments(result, case, kind):
    weighted = result[f"i(v{kind}_w3{case})"]
    copies = result[f"i(v{kind}_x3{case})"]
    single = result[f"i(v{kind}_w1{case})"]
    assert abs(single) > 50e-6
    assert weighted == pytest.approx(copies, rel=1e-3)
    assert weighted == pytest.approx(3 * single, rel=1e-3)


@pytest.mark.parametrize("case", list(CASES))
@pytest.mark.parametrize("kind", ["dd", "p", "n"])
def test_weighted_copy_draws_three_segments(result, case, kind):
    assert result[f"i(v{kind}_c3{case})"] == pytest.approx(result[f"i(v{kind}_x3{case})"], rel=1e-3)


@pytest.mark.parametrize("case", list(CASES))
@pytest.mark.parametrize("kind", ["dd", "p", "n"])
def test_weight_one_is_the_unweighted_segment(result, case, kind):
    assert result[f"i(v{kind}_w1{case})"] == pytest.approx(result[f"i(v{kind}_old{case})"], rel=1e-3)


def test_outputs_carry_opposite_halves(result):
    # main case: outp pulled up, so current flows into the plus side of vp
    assert result["i(vp_w1main)"] > 0 > result["i(vn_w1main)"]
    # inverted post with p high: outp pulled down, outn pulled up
    assert result["i(vp_w1post)"] < 0 < result["i(vn_w1post)"]


# ------------------------------------------------------------------------------
# The unweighted copy
# ------------------------------------------------------------------------------

def test_unweighted_copy_follows_the_cell():
    made = segment_unweighted.unweighted(segment_unweighted.SOURCE.read_text())
    assert UNWEIGHTED.read_text() == made, "rerun python3 tests/cases/segment_unweighted.py"
    code = "\n".join(segment_unweighted.code_line(line)[0] for line in made.splitlines())
    assert not re.search(r"\bweight\b", code)


def test_unweighted_copy_takes_out_every_form():
    text = """* ==
* banner
* ==
.subckt segment_inv a y vdd vss wn=0.3u weight=1
xmn y a vss vss sg13_lv_nmos w={wn} m={weight}  $ segment unit
.ends segment_inv
.subckt segment a y vdd vss weight=1
xi a y vdd vss segment_inv weight={weight}
xc y vss cparasitic c={12f*weight}
.ends segment
"""
    made = segment_unweighted.unweighted(text)
    assert ".subckt unweighted_inv a y vdd vss wn=0.3u\n" in made
    assert "xmn y a vss vss sg13_lv_nmos w={wn}  $ segment unit" in made
    assert "xi a y vdd vss unweighted_inv\n" in made
    assert "xc y vss cparasitic c=12f\n" in made
    assert ".subckt unweighted a y vdd vss\n" in made


@pytest.mark.parametrize("text", [
    ".subckt segment a vss weight=1\nxr a vss rppd w=1u m={2*weight}\n.ends segment\n",
    ".subckt cell a vss\n.ends cell\n",
])
def test_unweighted_copy_refuses_what_it_cannot_copy(text):
    with pytest.raises(segment_unweighted.CopyError):
        segment_unweighted.unweighted(text)
