# ==============================================================================
# test_driver_merged.py    Merged-segment driver against the full driver
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kazel import spice, weighted  # noqa: E402

CIRCUITS = ROOT / "circuits"

# Data high on main and low on post, codes 9 and 5: every leg kind carries
# current, and the post segments oppose the main ones.
CONTROLS = dict(m=1, mb=0, p=0, pb=1, pu=9, pd=5, en=1)


def deck(header, copy, driver, tap, weight=True):
    bits = dict(m=CONTROLS["m"], mb=CONTROLS["mb"], p=CONTROLS["p"], pb=CONTROLS["pb"], en=CONTROLS["en"])
    for half in ("pu", "pd"):
        bits.update({f"{half}{k}": (CONTROLS[half] >> k) & 1 for k in range(4)})
    bits.update({f"post{k}": int(k < tap) for k in range(4)})
    pins = "m mb p pb pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 post0 post1 post2 post3 en".split()
    lines = ["driver view against the full driver",
             f".include {header}",
             f".include {CIRCUITS / 'segment.sp'}",
             f".include {copy}",
             f".include {driver}",
             *([f".param driver_post_weight = {max(tap, 1)}"] if weight else []),
             "vdd vdd 0 1.2",
             "vmiddle middle 0 0.6",
             *(f"v{pin} {pin} 0 {1.2 * bits[pin]:g}" for pin in pins),
             f"xdriver {' '.join(pins)} outp outn vdd vdd 0 driver",
             "rp outp middle 50",
             "rn outn middle 50",
             ".option klu",
             ".control", "op", "print v(outp) v(outn) i(vdd)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def levels(tmp_path, name, driver, tap, weight=True):
    folder = tmp_path / name
    folder.mkdir()
    header = folder / "header.sp"
    header.write_text(spice.header("typical"))
    path = folder / f"{name}.sp"
    path.write_text(deck(header, weighted.write(CIRCUITS / "segment.sp", folder), driver, tap, weight))
    text = spice.run(path, folder)
    found = {match.group(1).lower(): float(match.group(2))
             for match in re.finditer(r"^\s*(v\(outp\)|v\(outn\)|i\(vdd\))\s*=\s*([-+0-9.eE]+)", text, re.M)}
    assert set(found) == {"v(outp)", "v(outn)", "i(vdd)"}, text[-2000:]
    return found


@pytest.mark.parametrize("tap", [0, 2, 4])
def test_merged_driver_holds_the_full_driver_levels(tmp_path, tap):
    full = levels(tmp_path, "full", CIRCUITS / "driver.sp", tap)
    merged = levels(tmp_path, "merged", CIRCUITS / "driver_merged.sp", tap)
    assert full["v(outp)"] - full["v(outn)"] > 0.1
    for probe in ("v(outp)", "v(outn)"):
        assert merged[probe] == pytest.approx(full[probe], abs=1e-4)
    assert merged["i(vdd)"] == pytest.approx(full["i(vdd)"], rel=1e-3)


def test_merged_driver_needs_the_post_weight(tmp_path):
    with pytest.raises(spice.SimulationError, match="Undefined parameter"):
        levels(tmp_path, "unweighted", CIRCUITS / "driver_merged.sp", 2, weight=False)
