# ==============================================================================
# test_lef.py              LEF abstract writer on a small drawn cell
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout.lef import LefError, write_lef  # noqa: E402

PORTS = {"a": "input", "vdd": "power"}


def small(pin_a=True, label_x=1.0):
    """A 4 by 3 um cell: port a on Metal2, vdd on Metal1 with a strap, one Metal1 wire of no port."""
    cell = gdstk.Library().new_cell("small")
    cell.add(gdstk.rectangle((0, 0), (4, 3), layer=1))
    cell.add(gdstk.rectangle((0.5, 1.0), (3.0, 1.3), layer=10))
    cell.add(gdstk.rectangle((0, 2.5), (4, 3), layer=8))
    cell.add(gdstk.rectangle((3.5, 1.5), (3.8, 2.6), layer=8))
    cell.add(gdstk.rectangle((0.5, 0.2), (2.0, 0.5), layer=8))
    if pin_a:
        cell.add(gdstk.rectangle((0.9, 1.05), (1.1, 1.25), layer=10, datatype=2))
    cell.add(gdstk.Label("a", (label_x, 1.15), layer=10, texttype=25))
    cell.add(gdstk.rectangle((0.4, 2.65), (0.6, 2.85), layer=8, datatype=2))
    cell.add(gdstk.Label("vdd", (0.5, 2.75), layer=8, texttype=25))
    return cell


def sections(text):
    """Each PIN's layers and rectangles, and the OBS's, by name."""
    found, current, layer = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            current = words[1]
        elif words[:1] == ["OBS"]:
            current = "OBS"
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            found.setdefault(current, []).append((layer, tuple(float(word) for word in words[1:5])))
        elif words[:1] == ["END"] and len(words) > 1 and words[1] == current:
            current = None
    return found


def test_size_pins_and_obstruction(tmp_path):
    text = write_lef(small(), PORTS, tmp_path / "small.lef").read_text()
    assert re.search(r"^  SIZE 4 BY 3 ;$", text, re.M)
    assert "CLASS BLOCK ;" in text and "FOREIGN small 0 0 ;" in text and "ORIGIN 0 0 ;" in text
    found = sections(text)
    assert found["a"] == [("Metal2", (0.5, 1.0, 3.0, 1.3))]
    assert sorted(found["vdd"]) == [("Metal1", (0.0, 2.5, 4.0, 3.0)), ("Metal1", (3.5, 1.5, 3.8, 2.6))]
    assert found["OBS"] == [("Metal1", (0.5, 0.2, 2.0, 0.5))]
    vdd = text[text.index("PIN vdd"):text.index("END vdd")]
    assert "DIRECTION INOUT ;" in vdd and "USE POWER ;" in vdd
    a = text[text.index("PIN a"):text.index("END a")]
    assert "DIRECTION INPUT ;" in a and "USE SIGNAL ;" in a


def test_top_metal_ports_leave_the_metal_below_as_obstruction(tmp_path):
    cell = small()
    cell.add(gdstk.rectangle((0, 0), (4, 0.6), layer=30))
    cell.add(gdstk.rectangle((0, 0), (4, 2.0), layer=134))
    cell.add(gdstk.rectangle((1.5, 0.5), (2.5, 1.5), layer=134, datatype=2))
    cell.add(gdstk.Label("out", (2.0, 1.0), layer=134, texttype=25))
    text = write_lef(cell, dict(PORTS, out="output"), tmp_path / "small.lef").read_text()
    found = sections(text)
    assert found["out"] == [("TopMetal2", (0.0, 0.0, 4.0, 2.0))]
    assert ("Metal3", (0.0, 0.0, 4.0, 0.6)) in found["OBS"]


def test_port_with_no_pin_shape_fails(tmp_path):
    with pytest.raises(LefError, match="port a .* has no pin shape"):
        write_lef(small(pin_a=False), PORTS, tmp_path / "small.lef")
    assert not (tmp_path / "small.lef").exists()


def test_label_outside_metal_fails(tmp_path):
    cell = small(label_x=3.6)
    cell.add(gdstk.rectangle((3.5, 1.05), (3.7, 1.25), layer=10, datatype=2))
    with pytest.raises(LefError, match="outside every metal shape"):
        write_lef(cell, PORTS, tmp_path / "small.lef")


def test_port_table_and_labels_must_agree(tmp_path):
    with pytest.raises(LefError, match="no label for port vss"):
        write_lef(small(), dict(PORTS, vss="ground"), tmp_path / "small.lef")
    with pytest.raises(LefError, match="not in the port table"):
        write_lef(small(), {"a": "input"}, tmp_path / "small.lef")
    with pytest.raises(LefError, match="unknown port kind"):
        write_lef(small(), {"a": "input", "vdd": "supply"}, tmp_path / "small.lef")


def test_serializer_writes_its_abstract(tmp_path):
    script = ROOT / "layout" / "serializer.py"
    result = subprocess.run([sys.executable, str(script), "--out", str(tmp_path / "serializer.gds")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "serializer.lef").read_text()
    assert sorted(re.findall(r"^  PIN (\S+)$", text, re.M)) == sorted(
        ["n0", "n1", "n2", "n3", "ph0", "ph1", "ph2", "ph3", "q", "qb", "vdd", "vss"])
    assert re.search(r"^  SIZE 102.4 BY 19.65 ;$", text, re.M) and "  OBS" in text
