# ==============================================================================
# test_segment_layout.py   Drawn segment script, its GDS and its bench deck
# ==============================================================================

import importlib.util
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk
import pytest

ROOT    = Path(__file__).resolve().parent.parent
SCRIPT  = ROOT / "layout" / "segment.py"
NETLIST = ROOT / "circuits" / "segment.sp"
DECK    = ROOT / "benches" / "segment_cap.sp"
PORTS   = {"m", "mb", "p", "pb", "sel", "pu0", "pu1", "pu2", "pu3", "pd0", "pd1", "pd2", "pd3",
           "hpu", "hpd", "en", "outp", "outn", "vddo", "vdd", "vss"}
TOP     = {"outp": 134, "outn": 134, "vddo": 126, "vss": 126}   # ports on the straps
LABEL   = 25
PIN     = 2
POLYRES = 128

# Via layer to (metal below, metal above)
STACK   = {49: (30, 50), 66: (50, 67), 125: (67, 126), 133: (126, 134)}
NAMES   = {49: "via3", 66: "via4", 125: "topvia1", 133: "topvia2"}

spec = importlib.util.spec_from_file_location("segment_layout", SCRIPT)
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def draw(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, timeout=120)


def edited(tmp_path, old, new):
    """A copy of the netlist with the first line that starts with old replaced."""
    text = NETLIST.read_text()
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if line.startswith(old)]
    assert found, old
    lines[found[0]] = new
    path = tmp_path / "segment.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def bar_lengths(path):
    (top,) = gdstk.read_gds(str(path)).top_level()
    lengths = []
    for polygon in top.polygons:
        if polygon.layer == POLYRES:
            (x0, _), (x1, _) = polygon.bounding_box()
            lengths.append(round(x1 - x0, 3))
    return Counter(lengths)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("segment") / "segment.gds"
    done = draw("--out", str(path))
    assert done.returncode == 0, done.stderr
    return path


# ------------------------------------------------------------------------------
# Written GDS and LEF
# ------------------------------------------------------------------------------

def test_top_cell_labels_every_port_on_a_pin(drawn):
    (top,) = gdstk.read_gds(str(drawn)).top_level()
    assert top.name == "segment"
    names = Counter(label.text for label in top.labels)
    assert set(names) == PORTS
    assert all(names[name] == 1 for name in PORTS)
    pins = [polygon for polygon in top.polygons if polygon.datatype == PIN]
    for label in top.labels:
        assert label.texttype == LABEL, label.text
        assert label.layer == TOP.get(label.text, 30), label.text
        assert any(polygon.layer == label.layer and polygon.contain(label.origin) for polygon in pins), label.text


def test_abstract_is_written_beside_the_layout(drawn):
    text = drawn.with_suffix(".lef").read_text()
    assert set(re.findall(r"^  PIN (\S+)$", text, re.M)) == PORTS
    (top,) = gdstk.read_gds(str(drawn)).top_level()
    (_, _), (width, height) = top.bounding_box()
    (size,) = re.findall(r"^  SIZE (\S+) BY (\S+) ;$", text, re.M)
    assert [float(value) for value in size] == pytest.approx([width, height], abs=1e-3)


def test_abstract_puts_outputs_and_leg_supplies_on_their_straps(drawn):
    text = drawn.with_suffix(".lef").read_text()
    for name, metal in (("outp", "TopMetal2"), ("outn", "TopMetal2"), ("vddo", "TopMetal1"), ("vss", "TopMetal1")):
        pin = text[text.index(f"  PIN {name}\n"):text.index(f"  END {name}\n")]
        assert re.findall(r"LAYER (\S+) ;", pin) == [metal], name
    obstruction = text[text.index("  OBS"):]
    assert all(f"LAYER {metal} ;" in obstruction for metal in ("Metal3", "Metal4", "Metal5", "TopMetal1"))


# ------------------------------------------------------------------------------
# Output and supply straps
# ------------------------------------------------------------------------------

def boxes(top, layer):
    return [tuple(round(value, 3) for corner in polygon.bounding_box() for value in corner)
            for polygon in top.polygons if (polygon.layer, polygon.datatype) == (layer, 0)]


def test_straps_span_the_stated_places(drawn):
    (top,) = gdstk.read_gds(str(drawn)).top_level()
    (_, _), (width, height) = top.bounding_box()
    assert (width, height) == pytest.approx((layout.WIDTH, layout.HEIGHT))
    edge, strap = layout.OUTPUT_EDGE, layout.OUTPUT_STRAP
    assert sorted(boxes(top, 134)) == [(edge, 0.0, edge + strap, height),
                                       (round(width - edge - strap, 3), 0.0, round(width - edge, 3), height)]
    supplies = {(x0, y0, x1, y1) for x0, y0, x1, y1 in boxes(top, 126) if x1 - x0 > 10}
    start, stop = layout.SUPPLY_SPAN
    half = layout.SUPPLY_STRAP / 2
    assert supplies == {(start, round(y - half, 3), stop, round(y + half, 3)) for y in layout.SUPPLY_Y.values()}
    assert stop - start == pytest.approx(width - 2 * layout.SUPPLY_EDGE)
    for label in top.labels:
        if label.text in layout.SUPPLY_Y:
            assert label.origin[1] == pytest.approx(layout.SUPPLY_Y[label.text])


def test_via_counts_follow_the_exported_figures(drawn):
    (top,) = gdstk.read_gds(str(drawn)).top_level()
    (_, _), (width, _) = top.bounding_box()
    for layer, name in NAMES.items():
        size = layout.VIAS[name][0]
        vias = boxes(top, layer)
        assert {(round(x1 - x0, 3), round(y1 - y0, 3)) for x0, y0, x1, y1 in vias} == {(size, size)}
        left = [via for via in vias if via[2] < layout.OUTPUT_EDGE + layout.OUTPUT_STRAP]
        right = [via for via in vias if via[0] > width - layout.OUTPUT_EDGE - layout.OUTPUT_STRAP]
        assert len(left) == len(right) == layout.OUTPUT_VIAS[name], name
        supply = len(vias) - len(left) - len(right)
        assert supply == 4 * layout.SUPPLY_VIAS.get(name, 0), name
    assert all(count >= least for count, least in zip(layout.OUTPUT_VIAS.values(), (100, 100, 20, 10)))


def test_every_via_is_enclosed_by_the_metals_of_its_stack(drawn):
    (top,) = gdstk.read_gds(str(drawn)).top_level()
    metal = {layer: [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (layer, 0)]
             for layer in (30, 50, 67, 126, 134)}
    for layer, (below, above) in STACK.items():
        vias = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (layer, 0)]
        _, _, inside_below, inside_above = layout.VIAS[NAMES[layer]]
        for other, enclosure in ((below, inside_below), (above, inside_above)):
            grown = gdstk.offset(vias, enclosure - 0.001, join="bevel")
            assert not gdstk.boolean(grown, metal[other], "not"), (NAMES[layer], other)


def test_abutted_copies_keep_the_via_space(drawn):
    (top,) = gdstk.read_gds(str(drawn)).top_level()
    (_, _), (_, height) = top.bounding_box()
    for layer, name in NAMES.items():
        space = layout.VIAS[name][1]
        vias = boxes(top, layer)
        assert min(y0 for _, y0, _, _ in vias) >= space / 2 - 1e-6, name
        assert height - max(y1 for _, _, _, y1 in vias) >= space / 2 - 1e-6, name


def test_every_bar_is_drawn_at_its_netlist_length(drawn):
    assert bar_lengths(drawn) == Counter({53.945: 2, 26.715: 2, 13.22: 2, 6.47: 2, 6.4: 2, 2.69: 2,
                                          54.28: 2, 26.695: 2, 13.21: 2, 6.465: 2, 6.395: 2, 2.685: 2})


def test_half_bar_follows_the_netlist(tmp_path):
    old = "xrh dh out vss rppd w=0.5u l=53.945u b=0 m={weight}"
    netlist = edited(tmp_path, old, "xrh dh out vss rppd w=0.5u l=40u b=0 m={weight}")
    path = tmp_path / "segment.gds"
    done = draw("--netlist", str(netlist), "--out", str(path))
    assert done.returncode == 0, done.stderr
    lengths = bar_lengths(path)
    assert lengths[40.0] == 2 and lengths[54.28] == 2


def test_select_gate_keeps_its_own_select_device():
    gates = layout.read_segment()["gates"]
    for side in ("xsp", "xsn"):
        devices = gates[f"xcore/{side}/xs1"]["devices"]
        assert (devices["xmn1"]["finger"], devices["xmn2"]["finger"]) == (0.4, 0.8)


def test_sides_mirror_each_other(drawn):
    (top,) = gdstk.read_gds(str(drawn)).top_level()
    (_, _), (width, _) = top.bounding_box()
    bars = sorted((round(x0, 3), round(x1, 3), round(y0, 3)) for polygon in top.polygons
                  if polygon.layer == POLYRES
                  for (x0, y0), (x1, _) in [polygon.bounding_box()])
    left = sorted((x0, x1, y) for x0, x1, y in bars if x1 < width / 2)
    right = sorted((round(width - x1, 3), round(width - x0, 3), y) for x0, x1, y in bars if x0 > width / 2)
    assert left == right and len(left) == 12


def test_logic_rows_mirror_each_other_outside_the_code_gating(drawn):
    (top,) = gdstk.read_gds(str(drawn)).top_level()
    (_, _), (width, _) = top.bounding_box()
    wiring = {1, 5, 8, 10, 19, 29, 30}          # Activ, GatPoly, Metal1 to Metal3 and their vias
    shapes = [(polygon.layer, round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))
              for polygon in top.polygons if polygon.layer in wiring
              for (x0, y0), (x1, y1) in [polygon.bounding_box()]]
    middle = 12.0                                # half the widest row of code gating
    left = {(layer, x0, y0, x1, y1) for layer, x0, y0, x1, y1 in shapes if x1 < width / 2 - middle}
    right = {(layer, round(width - x1, 3), y0, round(width - x0, 3), y1)
             for layer, x0, y0, x1, y1 in shapes if x0 > width / 2 + middle}
    assert len(left) > 800 and left == right


# ------------------------------------------------------------------------------
# Refused netlists and sizes
# ------------------------------------------------------------------------------

def absent(tmp_path):
    return tmp_path / "absent.sp"


def garbled(tmp_path):
    return edited(tmp_path, "xm2 d2 g2 vddo", "xm2 d2 g2 vddo vddo sg13_lv_pmos w=six l=0.13u ng=4 m={weight}")


def renamed(tmp_path):
    path = tmp_path / "segment.sp"
    path.write_text(NETLIST.read_text().replace(".subckt segment m mb", ".subckt other m mb"))
    return path


def loaded(tmp_path):
    return edited(tmp_path, "xr3 d3 out vss rppd", "xr3 d3 out vss rppd w=1u l=6.47u b=0 m={weight}\n"
                                                   "xc out vss cparasitic c=6f")


def edit(old, new):
    return lambda tmp_path: edited(tmp_path, old, new)


@pytest.mark.parametrize("make, words", [
    (absent, ["can't read"]),
    (garbled, ["xcore/xsp/xup/xm2", "'six'"]),
    (renamed, ["no subcircuit segment"]),
    (loaded, ["xcore/xsp/xup/xc", "cparasitic"]),
    (edit("xgb ab gb vdd vss segment_inv wn=1.6u", "xgb ab gb vdd vss segment_inv wn=1.6u wp=6u ngp=2"),
     ["xcore/xsp/xup/xgb", "3 um", "2.0 um"]),
    (edit("xab datab en  ab vdd vss segment_nand2", "xab datab en ab vdd vss segment_nand2 wn=0.3u ngn=2"),
     ["xcore/xsp/xdn/xab", "ng=2", "one finger"]),
    (edit("xmb db gb vddo vddo sg13_lv_pmos", "xmb db gb vddo vddo sg13_lv_pmos w=45u l=0.13u ng=18"),
     ["xcore/xsp/xup/xmb", "2.5 um", "2.0 um"]),
    (edit("xrb db out vss rppd", "xrb db out vss rppd w=1u l=2.72u b=1"), ["xcore/xsp/xup/xrb", "straight"]),
    (edit("xr0 d0 out vss rppd", "xr0 d0 out vss rppd w=0.4u l=27u b=0"), ["xcore/xsp/xup/xr0", "0.5 um"]),
    (edit("xm0 d0 g0 vss vss", "xm0 d0 g0 vss vss sg13_lv_nmos w=0.6u l=0.15u ng=1"),
     ["xcore/xsp/xdn/xm0", "0.13"]),
    (edit("xm1 d1 g1 vddo", "xm1 d1 g1 vddo vddo sg13_lv_pmos w=3u l=0.13u ng=2 m=2"), ["xcore/xsp/xup/xm1", "m=2"]),
])
def test_netlist_or_size_the_cell_cannot_take_fails(tmp_path, make, words):
    output = tmp_path / "out" / "segment.gds"
    done = draw("--netlist", str(make(tmp_path)), "--out", str(output))
    assert (done.returncode, output.parent.exists()) == (1, False)
    assert all(word in done.stderr for word in words), done.stderr


@pytest.mark.parametrize("name", ["", "segment.txt", "segment"])
def test_garbled_output_name_fails(tmp_path, name):
    done = draw("--out", str(tmp_path / name) if name else name)
    assert done.returncode != 0
    assert not list(tmp_path.iterdir())


# ------------------------------------------------------------------------------
# Capacitance deck on a known load
# ------------------------------------------------------------------------------

STAND_IN = """
.subckt segment m mb p pb sel pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 hpu hpd en outp outn vddo vdd vss
cp outp vss 40f
rp outp vss 600
cn outn vss 70f
rn outn vdd 300
cx outp outn 5f
.ends segment
"""


def test_deck_reads_capacitance_and_leaves_out_conductance(tmp_path):
    text = DECK.read_text().replace("\n.end\n", STAND_IN + ".param vdd=1.2\n.end\n")
    deck = tmp_path / "segment_cap.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    figures = re.findall(r"^output_cap_ff = (\S+)$", done.stdout, re.M)
    assert [float(value) for value in figures] == pytest.approx([45.0, 75.0], rel=1e-3)
    (conductance,) = re.findall(r"^output_conductance_ms = (\S+)$", done.stdout, re.M)
    assert float(conductance) == pytest.approx(1000 / 600, rel=1e-3)
    assert re.search(r"^# ngspice CPU time [0-9.]+ s$", done.stdout, re.M)
