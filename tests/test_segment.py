# ==============================================================================
# test_segment.py          Segment code table and its measurements
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kazel import spice  # noqa: E402
import segment_codes  # noqa: E402
from segment_codes import nearest_code, pick, printed, resistance  # noqa: E402


# ------------------------------------------------------------------------------
# Measurement helpers
# ------------------------------------------------------------------------------

def known_deck(first, second):
    return f"""known resistors
vdd vdd 0 1.2
ra  vdd a {first}
va  a   0 0.9
vb  b   0 0.3
rb  b   0 {second}
.control
op
print i(va) i(vb)
quit
.endc
.end
"""


@pytest.mark.parametrize("first, second", [(500.0, 700.0), (700.0, 500.0)])
def test_resistance_from_known_deck(tmp_path, first, second):
    deck = tmp_path / "known.sp"
    deck.write_text(known_deck(first, second))
    found = printed(spice.run(deck, tmp_path))
    assert resistance(0.3, pick(found, "i(va)")) == pytest.approx(first, rel=1e-6)
    assert resistance(0.3, -pick(found, "i(vb)")) == pytest.approx(second, rel=1e-6)


def test_resistance_rejects_bad_input():
    for drop, current in ((0.3, -1e-3), (0.3, 0.0), (-0.3, 1e-3), (0.3, math.nan), (0.3, None)):
        with pytest.raises(ValueError):
            resistance(drop, current)


def test_nearest_code_both_orders():
    falling = {code: 842.0 - 17.0 * code for code in range(16)}
    assert nearest_code(falling) == 14
    rising = {code: 366.0 + 17.0 * code for code in range(16)}
    assert nearest_code(rising) == 14

    # 600 and 610 lie 4 and 6 ohm from the target, in either position
    table = {code: 1000.0 + code for code in range(16)}
    table[3], table[9] = 600.0, 610.0
    assert nearest_code(table) == 3
    table[3], table[9] = 610.0, 600.0
    assert nearest_code(table) == 9


def test_nearest_code_rejects_bad_table():
    short = {code: 600.0 for code in range(15)}
    with pytest.raises(ValueError):
        nearest_code(short)
    broken = {code: 600.0 for code in range(16)}
    broken[5] = math.nan
    with pytest.raises(ValueError):
        nearest_code(broken)
    broken[5] = "604"
    with pytest.raises(ValueError):
        nearest_code(broken)


def test_missing_figure_raises():
    found = printed("i(va) = 1.0e-3\ngarbled line = ?\n")
    assert found == {"i(va)": 1.0e-3}
    with pytest.raises(KeyError):
        pick(found, "i(vb)")


# ------------------------------------------------------------------------------
# Segment at the typical corner
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return segment_codes.table("typical", tmp_path_factory.mktemp("segment"))


def test_table_is_monotonic(typical):
    for half in ("rpu", "rpd"):
        values = [typical[f"{half}_c{code:02d}"] for code in range(16)]
        assert all(later < earlier for earlier, later in zip(values, values[1:])), half


def test_calibrated_code_is_the_design_code(typical):
    assert typical["code_pu"] == segment_codes.DESIGN
    assert typical["code_pd"] == segment_codes.DESIGN
    assert typical["rpu_c07"] == pytest.approx(604, rel=0.02)
    assert typical["rpd_c07"] == pytest.approx(604, rel=0.02)


def test_lsb_and_resistor_share(typical):
    for half in ("pu", "pd"):
        assert 3.0 < typical[f"lsb_{half}_pct"] < 5.0
        assert typical[f"share_{half}_base"] >= 0.85
        assert typical[f"share_{half}_lsb"] >= 0.85


def test_half_leg_sits_between_codes(typical):
    for half in ("rpu", "rpd"):
        assert typical[f"{half}_c08"] < typical[f"{half}_half"] < typical[f"{half}_c07"]


def test_enable_low_is_high_impedance(typical):
    assert typical["rpu_off"] > 1e6
    assert typical["rpd_off"] > 1e6
