# ==============================================================================
# test_layout.py           Drawn serializer script and its GDS
# ==============================================================================

import importlib.util
import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk
import pytest

ROOT    = Path(__file__).resolve().parent.parent
SCRIPT  = ROOT / "layout" / "serializer.py"
NETLIST = ROOT / "circuits" / "serializer.sp"
PORTS   = {"n0", "n1", "n2", "n3", "ph0", "ph1", "ph2", "ph3", "q", "qb", "vdd", "vss"}
METALS  = {8, 10, 30}
LABEL   = 25
PIN     = 2
ACTIV   = 1
GATES   = 34           # gates with devices in each row: 4 cross-couples, 8 group, 8 branches, 8 stacks, 6 own path

spec = importlib.util.spec_from_file_location("serializer_layout", SCRIPT)
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def draw(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, timeout=60)


def resized(tmp_path, changes):
    """A copy of the netlist with settings of some cards replaced, keyed by (subcircuit, card)."""
    lines, cell, done = [], None, set()
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            cell = words[1]
        change = changes.get((cell, words[0] if words else None))
        if change:
            body, mark, comment = line.partition("$")
            parts = [word for word in body.split() if word.split("=")[0] not in change]
            line = " ".join(parts + [f"{key}={value}" for key, value in change.items()]) + f" {mark}{comment}"
            done.add((cell, words[0]))
        lines.append(line)
    assert done == set(changes), set(changes) - done
    path = tmp_path / "serializer.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def rows(path):
    """Activ rectangles of the NMOS and PMOS rows as (height, x centre)."""
    (top,) = gdstk.read_gds(str(path)).top_level()
    found = {"n": [], "p": []}
    for polygon in top.polygons:
        if polygon.layer != ACTIV or polygon.datatype != 0:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if abs(y1 - layout.N_TOP) < 1e-6:
            found["n"].append((round(y1 - y0, 4), (x0 + x1) / 2, polygon))
        elif abs(y0 - layout.P_BOTTOM) < 1e-6:
            found["p"].append((round(y1 - y0, 4), (x0 + x1) / 2, polygon))
    width = top.bounding_box()[1][0]
    return found, width


# ------------------------------------------------------------------------------
# Written GDS
# ------------------------------------------------------------------------------

def test_top_cell_holds_every_port(tmp_path):
    path = tmp_path / "serializer.gds"
    done = draw("--out", str(path))
    assert done.returncode == 0, done.stderr
    (top,) = gdstk.read_gds(str(path)).top_level()
    assert top.name == "serializer"

    labels = {label.text: label for label in top.labels}
    assert set(labels) == PORTS
    assert len(top.labels) == len(PORTS)
    pins = [polygon for polygon in top.polygons if polygon.datatype == PIN]
    for name, label in labels.items():
        assert label.layer in METALS and label.texttype == LABEL, name
        assert any(polygon.layer == label.layer and polygon.contain(label.origin) for polygon in pins), name


def test_nested_output_folder_is_made(tmp_path):
    path = tmp_path / "deeper" / "still" / "serializer.gds"
    assert draw("--out", str(path)).returncode == 0
    assert path.stat().st_size > 0


# ------------------------------------------------------------------------------
# Sizes from the netlist
# ------------------------------------------------------------------------------

def test_widths_follow_the_netlist(tmp_path):
    netlist = resized(tmp_path, {("serializer_branch", "xm5"): {"w": "1.135u"},
                                 ("serializer_stack", "xm2"): {"w": "1.745u"},
                                 ("serializer_mux", "xm2"): {"w": "2.35u"},
                                 ("serializer", "xi6"): {"wn": "5.78u", "ng": "4"}})
    path = tmp_path / "serializer.gds"
    done = draw("--netlist", str(netlist), "--out", str(path))
    assert done.returncode == 0, done.stderr

    found, _ = rows(path)
    nmos = Counter(height for height, _, _ in found["n"])
    pmos = Counter(height for height, _, _ in found["p"])
    assert pmos[1.135] == 8          # closing PMOS of four branches in each mux
    assert nmos[1.745] == 8          # second device of four stacks in each mux
    assert nmos[1.445] == 4          # four fingers of xi6
    assert pmos[2.35] == 2           # merge PMOS gated by y1, one in each mux
    assert nmos[1.135] == 0 and pmos[1.745] == 0


def test_parameters_of_an_inverter_reach_its_devices(tmp_path):
    netlist = resized(tmp_path, {("serializer", "xk2"): {"wn": "1.2u", "wp": "1.8u", "ng": "2"}})
    sizes = layout.read_sizes(netlist)
    assert sizes["xk2"] == (0.6, 0.9, 2)
    assert sizes["xk1"] != sizes["xk2"]


@pytest.mark.parametrize("wider", ["xk1", "xk2", "xc1"])
def test_halves_mirror_whichever_neighbour_is_wider(tmp_path, wider):
    changes = {("serializer_branch", "xm3"): {"w": "1.905u"},
               ("serializer", wider): {"wn": "2u", "wp": "4u", "ng": "2"}}
    path = tmp_path / "serializer.gds"
    done = draw("--netlist", str(resized(tmp_path, changes)), "--out", str(path))
    assert done.returncode == 0, done.stderr
    found, width = rows(path)

    # The data NMOS of the branches sit at mirrored places
    data = sorted(x for height, x, _ in found["n"] if height == 1.905)
    assert len(data) == 8
    for left, right in zip(data[:4], reversed(data[4:])):
        assert left + right == pytest.approx(width, abs=1e-6)

    # Gates keep the Activ spacing of 0.21 um, so none runs into the next
    for row in ("n", "p"):
        shapes = [polygon for _, _, polygon in found[row]]
        assert len(gdstk.boolean(shapes, [], "or")) == GATES
        assert len(gdstk.offset(shapes, 0.1049, join="round", use_union=True)) == GATES


# ------------------------------------------------------------------------------
# Refused sizes and netlists
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell, card, change, words", [
    ("serializer_branch", "xm1", {"w": "2.05u"}, ["serializer_branch xm1", "2.05 um", "2.0 um"]),
    ("serializer", "xi6", {"wp": "9.8u"}, ["xi6", "2.45 um", "2.4 um"]),
    ("serializer", "xk1", {"wn": "0.25u"}, ["xk1", "0.25 um", "0.3 um"]),
    ("serializer_stack", "xm3", {"ng": "2"}, ["serializer_stack xm3", "one finger"]),
    ("serializer", "xd1", {"wn": "1u", "wp": "2u", "ng": "2"}, ["xd1", "one finger"]),
    ("serializer_branch", "xm4", {"l": "0.15u"}, ["serializer_branch xm4", "0.13"]),
    ("serializer", "xc2", {"wn": "1.0025u"}, ["xc2", "grid"]),
])
def test_size_the_rows_cannot_hold_fails(tmp_path, cell, card, change, words):
    netlist = resized(tmp_path, {(cell, card): change})
    path = tmp_path / "serializer.gds"
    done = draw("--netlist", str(netlist), "--out", str(path))
    assert done.returncode != 0
    for word in words:
        assert word in done.stderr
    assert not path.exists()


def test_missing_netlist_fails(tmp_path):
    done = draw("--netlist", str(tmp_path / "absent.sp"), "--out", str(tmp_path / "serializer.gds"))
    assert done.returncode != 0
    assert "can't read" in done.stderr
    assert not list(tmp_path.iterdir())


def test_garbled_width_fails(tmp_path):
    netlist = resized(tmp_path, {("serializer_branch", "xm2"): {"w": "two"}})
    done = draw("--netlist", str(netlist), "--out", str(tmp_path / "serializer.gds"))
    assert done.returncode != 0
    assert "serializer_branch xm2" in done.stderr and "'two'" in done.stderr


def test_netlist_without_a_drawn_subcircuit_fails(tmp_path):
    text = NETLIST.read_text().replace(".subckt serializer_stack", ".subckt serializer_other")
    netlist = tmp_path / "serializer.sp"
    netlist.write_text(text)
    done = draw("--netlist", str(netlist), "--out", str(tmp_path / "serializer.gds"))
    assert done.returncode != 0
    assert "no subcircuit serializer_stack" in done.stderr


def test_unit_suffixes_are_read():
    assert layout.number("2u", {}, "w") == pytest.approx(2e-6)
    assert layout.number("{wn}", {"wn": "350n"}, "w") == pytest.approx(0.35e-6)
    assert layout.number("1.2e-6", {}, "w") == pytest.approx(1.2e-6)
    with pytest.raises(layout.SizeError):
        layout.number("{wp}", {"wn": "1u"}, "w")


# ------------------------------------------------------------------------------
# Refused output paths
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["", "   ", "serializer.txt", "serializer"])
def test_garbled_output_name_fails(tmp_path, name):
    target = str(tmp_path / name) if name.strip() else name
    done = draw("--out", target)
    assert done.returncode != 0
    assert not list(tmp_path.iterdir())


def test_output_under_a_file_fails(tmp_path):
    blocker = tmp_path / "taken"
    blocker.write_text("not a folder\n")
    done = draw("--out", str(blocker / "serializer.gds"))
    assert done.returncode != 0
    assert "can't write" in done.stderr


def test_missing_output_value_fails():
    assert draw("--out").returncode != 0
