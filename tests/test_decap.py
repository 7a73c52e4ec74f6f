# ==============================================================================
# test_decap.py            Decoupling cell against explicit unit devices
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kazel import spice  # noqa: E402

CELL = ROOT / "circuits" / "decap.sp"


def device(name):
    """Instance line of one device of the cell, and its m."""
    line = next(line for line in CELL.read_text().splitlines() if line.startswith(name + " "))
    line = line.split("$")[0].strip()
    found = re.search(r"\bm=(\d+)", line)
    if not found:
        raise ValueError(f"{name} of the decap cell carries no m")
    return line, int(found.group(1))


def deck(header):
    capacitor, _ = device("xc")
    resistor, _ = device("xr")
    unit_capacitor = re.sub(r"\bm=\d+", "", capacitor).replace("xc vdd plate vdd vdd", "xunit_c uc 0 uc uc")
    unit_resistor = re.sub(r"\bm=\d+", "", resistor).replace("xr plate vss vss", "xunit_r ur 0 0")
    return "\n".join([
        "decap cell against unit devices",
        f".include {header}",
        f".include {CELL}",
        "vcell  cell 0 dc {vdd} ac 1",
        "xcell  cell 0 decap",
        "vunit_c uc 0 dc {vdd} ac 1",
        unit_capacitor,
        "vunit_r ur 0 dc 0.1",
        unit_resistor,
        ".control",
        "op",
        "let leakage = -i(vcell)",
        "let bar = 0.1 / -i(vunit_r)",
        "print leakage bar",
        "ac lin 1 1meg 1meg",
        "let cell_farad = imag(-i(vcell)) / (2 * pi * 1e6)",
        "let unit_farad = imag(-i(vunit_c)) / (2 * pi * 1e6)",
        "print cell_farad unit_farad",
        "ac lin 1 400meg 400meg",
        "let series = real(1 / -i(vcell))",
        "print series",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.fixture(scope="module")
def found(tmp_path_factory):
    folder = tmp_path_factory.mktemp("decap")
    header = folder / "header.sp"
    header.write_text(spice.header("typical"))
    path = folder / "decap.sp"
    path.write_text(deck(header))
    return spice.values(spice.run(path, folder, minutes=5))


def test_capacitance_is_m_unit_gates(found):
    _, count = device("xc")
    assert found["cell_farad"] == pytest.approx(count * found["unit_farad"], rel=0.01)
    assert found["cell_farad"] == pytest.approx(792e-12, rel=0.03)


def test_series_resistance_is_the_parallel_bars(found):
    _, count = device("xr")
    assert found["series"] == pytest.approx(found["bar"] / count, rel=0.03)
    assert found["series"] == pytest.approx(0.22, rel=0.05)


def test_gate_leakage_is_small(found):
    assert 0 < found["leakage"] < 20e-6


def test_a_device_without_m_is_refused(tmp_path, monkeypatch):
    cell = tmp_path / "decap.sp"
    cell.write_text(CELL.read_text().replace("m=6400", ""))
    monkeypatch.setattr(sys.modules[__name__], "CELL", cell)
    with pytest.raises(ValueError):
        device("xc")
