# ==============================================================================
# test_weighted.py         Weighted copy of the segment and the drawn-cell guard
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kazel import bench, spice, weighted  # noqa: E402
from kazel.weighted import CopyError  # noqa: E402

CASES = ROOT / "tests" / "cases"
FLAT = CASES / "weighted_flat.sp"
SCHEMATIC = CASES / "weighted_schematic.sp"


def body(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


# ------------------------------------------------------------------------------
# Copy
# ------------------------------------------------------------------------------

def test_flat_copy_scales_every_device_and_capacitance():
    assert body(weighted.copy(FLAT.read_text())) == [
        ".subckt segment_weighted m y out vdd vss weight=1",
        "X0 y m vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.5u l=0.13u pre_layout=0 m={1.0*weight}",
        "X1 y m vdd vdd sg13_lv_pmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=1u l=0.13u pre_layout=0 m={2.0*weight}",
        "X2 y out vss rppd w=0.5u l=5u b=0 m={1.0*weight}",
        "Rfloat0 y 0 1e15 m={1.0*weight}",
        "Cw0 m vss {2.5e-15*weight}",
        "Cw1 y out {1.2e-15*weight}",
        ".ends segment_weighted",
    ]


def test_fingers_of_one_device_are_joined():
    lines = weighted.merged([
        "X0 y a vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.1p ps=1u w=0.5u l=0.13u",
        "X1 vss a y vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=1.8u w=0.5u l=0.13u",  # drain and source exchanged
        "X2 y a vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.1p ps=1u w=0.5u l=0.13u m=2",
        "X3 y a vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.1p ps=1u w=1u l=0.13u",     # wider
        "X4 vss a y vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.1p ps=1u w=0.5u l=0.13u",   # areas not exchanged
        "C0 y vss 1f",
        "C1 y vss 1f",
    ])
    assert lines == [
        "X0 y a vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.1p ps=1u w=0.5u l=0.13u m=4.0",
        "X3 y a vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.1p ps=1u w=1u l=0.13u m=1.0",
        "X4 vss a y vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.1p ps=1u w=0.5u l=0.13u m=1.0",
        "C0 y vss 1f",
        "C1 y vss 1f",
    ]


def test_resistor_bars_are_joined_only_in_the_same_order():
    lines = weighted.merged(["X0 a b vss rppd w=0.5u l=5u b=0", "X1 a b vss rppd w=0.5u l=5u b=0",
                             "X2 b a vss rppd w=0.5u l=5u b=0"])
    assert lines == ["X0 a b vss rppd w=0.5u l=5u b=0 m=2.0", "X2 b a vss rppd w=0.5u l=5u b=0 m=1.0"]


def test_joined_copy_scales_the_summed_fingers():
    text = FLAT.read_text().replace("Cw0 m vss 2.5e-15", "X9 vss m y vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p "
                                    "ps=1.8u w=0.5u l=0.13u pre_layout=0\nCw0 m vss 2.5e-15")
    lines = body(weighted.copy(text))
    assert lines[1] == ("X0 y m vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.5u l=0.13u "
                        "pre_layout=0 m={2.0*weight}")
    assert not any(line.startswith("X9") for line in lines)


def test_schematic_copy_passes_the_weight_down():
    assert body(weighted.copy(SCHEMATIC.read_text())) == [
        ".subckt segment_weighted a y vdd vss weight=1",
        "xsegment a y vdd vss segment weight={1.0*weight}",
        ".ends segment_weighted",
    ]


def test_copy_is_written_into_the_folder(tmp_path):
    path = weighted.write(FLAT, tmp_path / "run")
    assert path == tmp_path / "run" / weighted.FILE
    assert path.read_text() == weighted.copy(FLAT.read_text(), FLAT.name)


@pytest.mark.parametrize("text, value", [("2.2e-16", 2.2e-16), ("0.5u", 0.5e-6), ("12fF", 12e-15),
                                         ("3meg", 3e6), ("-1.5k", -1500.0), (".25p", 0.25e-12)])
def test_numbers_in_spice_form(text, value):
    assert weighted.number(text, "case") == pytest.approx(value, rel=1e-12)


def test_flat_and_schematic_are_told_apart():
    assert weighted.flat(FLAT.read_text())
    assert not weighted.flat(SCHEMATIC.read_text())
    assert not weighted.flat((ROOT / "tests" / "standins" / "segment.sp").read_text())
    assert "extraction" in weighted.describe(FLAT) and "4 devices, 2 capacitors" in weighted.describe(FLAT)
    assert "schematic" in weighted.describe(SCHEMATIC)


@pytest.mark.parametrize("path", ["weighted_no_segment.sp", "weighted_garbled.sp"])
def test_case_netlists_that_fail(path):
    with pytest.raises(CopyError):
        weighted.copy((CASES / path).read_text())


@pytest.mark.parametrize("line", [
    "Cw0 a vss 2.2e-16 3",              # too many fields
    "Cw0 a vss two",                    # value not a number
    "X0 y sg13_lv_nmos",                # too few nodes
    "X0 y a vss w=1u vss sg13_lv_nmos",  # node after a parameter
    "X0 y a vss vss sg13_lv_nmos m=0",
    "X0 y a vss vss sg13_lv_nmos m=2 m=3",
    "X0 y a vss vss sg13_lv_nmos =1u",
    "L0 y a 1n",                        # element the copy cannot weight
    ".param w=1u",
    "X0 y a vss pad",                   # cell of the netlist, which m does not reach
])
def test_garbled_or_unweightable_lines_fail(line):
    text = FLAT.read_text().replace("Cw0 m vss 2.5e-15", line)
    with pytest.raises(CopyError):
        weighted.copy(text)


@pytest.mark.parametrize("text", [
    ".subckt segment a vss\nX0 a vss vss vss sg13_lv_nmos\n",            # no .ends
    "+ l=0.13u\n.subckt segment a vss\n.ends segment\n",                  # continuation first
    ".subckt segment a vss\n.ends segment\n",                             # no device
    ".subckt segment a vss scale=2\nR0 a vss 1k\n.ends segment\n",         # parameters but no weight
    ".subckt segment a vss\n.subckt inner a\n.ends inner\n.ends segment\n",
])
def test_netlists_the_copy_cannot_read_fail(text):
    with pytest.raises(CopyError):
        weighted.copy(text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CopyError):
        weighted.write(tmp_path / "none.spice", tmp_path)


# ------------------------------------------------------------------------------
# Replica on weighted copies
# ------------------------------------------------------------------------------

REPLICA = ROOT / "circuits" / "replica.sp"


def test_replica_places_each_segment_as_the_weighted_copy():
    text = REPLICA.read_text()
    view = weighted.replica(text, REPLICA.name)
    own = weighted.subcircuits(text)["replica"]
    cell = weighted.subcircuits(view)["replica"]
    assert cell["ports"] == own["ports"]
    assert len(cell["body"]) == len(own["body"])
    moved = [(before, after) for before, after in zip(own["body"], cell["body"]) if before.split() != after.split()]
    assert [after.split()[0] for _, after in moved] == ["xa", "xb"]
    for before, after in moved:
        assert after.split()[:-1] == before.split()[:-1] and after.split()[-1] == weighted.NAME
    assert "generated by kazel/weighted.py" in view.splitlines()[0]


def test_replica_view_is_written_into_the_folder(tmp_path):
    path = weighted.write_replica(REPLICA, tmp_path / "run")
    assert path == tmp_path / "run" / weighted.REPLICA_FILE
    assert path.read_text() == weighted.replica(REPLICA.read_text(), REPLICA.name)
    with pytest.raises(CopyError, match="unreadable"):
        weighted.write_replica(tmp_path / "none.sp", tmp_path)


@pytest.mark.parametrize("text, message", [
    (".subckt replica a vss\nxm a a vss vss sg13_lv_nmos w=1u l=0.13u\n.ends replica\n", "places no segment"),
    (".subckt other a vss\nxa a vss segment\n.ends other\n", "not replica alone"),
    (".subckt replica a vss\nxa a vss segment\n.ends replica\n.subckt extra a\n.ends extra\n",
     "not replica alone"),
    (".subckt replica a vss\nxa a vss segment\n", "no .ends"),
])
def test_replicas_the_view_cannot_read_fail(text, message):
    with pytest.raises(CopyError, match=message):
        weighted.replica(text)


# ------------------------------------------------------------------------------
# Copy against placed copies in ngspice
# ------------------------------------------------------------------------------

# Input at mid-rail so that both devices conduct, output held below it.
GROUPS = {"w3": ("segment_weighted", 1, " weight=3"), "x3": ("segment", 3, ""), "w1": ("segment", 1, "")}


def simulation_deck(header, copy):
    lines = ["weighted copy against placed copies",
             f".include {header}",
             f".include {FLAT}",
             f".include {copy}"]
    for name, (cell, count, parameters) in GROUPS.items():
        lines += [f"vdd_{name} vdd_{name} 0 1.2",
                  f"va_{name} a_{name} 0 dc 0.55 ac 1",
                  f"vout_{name} out_{name} 0 0.3"]
        lines += [f"x{name}_{k} a_{name} y_{name}_{k} out_{name} vdd_{name} 0 {cell}{parameters}" for k in range(count)]
    lines += [".option klu", ".control", "op",
              *(f"print i(v{kind}_{name})" for name in GROUPS for kind in ("dd", "out")),
              "ac lin 1 1g 1g",
              *(f"let input_{name} = mag(i(va_{name}))" for name in GROUPS),
              *(f"print input_{name}" for name in GROUPS),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("weighted")
    header = folder / "header.sp"
    header.write_text(spice.header("typical"))
    copy = weighted.write(FLAT, folder)
    path = folder / "weighted.sp"
    path.write_text(simulation_deck(header, copy))
    text = spice.run(path, folder, minutes=5)
    found = {match.group(1): float(match.group(2))
             for match in re.finditer(r"^\s*(i\(v\w+\)|input_\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)}
    if len(found) != 3 * len(GROUPS):
        raise AssertionError(f"{len(found)} of {3 * len(GROUPS)} values printed")
    return found


@pytest.mark.parametrize("probe", ["i(vdd_{})", "i(vout_{})", "input_{}"])
def test_weight_three_draws_three_placed_cells(simulated, probe):
    weighted_three = simulated[probe.format("w3")]
    placed_three = simulated[probe.format("x3")]
    single = simulated[probe.format("w1")]
    assert abs(single) > 1e-6
    assert weighted_three == pytest.approx(placed_three, rel=1e-4)
    assert weighted_three == pytest.approx(3 * single, rel=1e-4)


# ------------------------------------------------------------------------------
# Schematic segment refused once the segment is drawn
# ------------------------------------------------------------------------------

def configuration(folder, layout):
    path = folder / "kazel.toml"
    text = '[library]\ncells = ["segment"]\n\n[[cell]]\nname   = "serializer"\nlayout = "build/serializer.gds"\n'
    if layout is not None:
        text += f'\n[[cell]]\nname   = "segment"\nlayout = "{layout}"\n'
    path.write_text(text)
    return path


def run_of(folder, netlist):
    return bench.Run(header=folder / "header.spice", netlist=netlist, folder=folder, corner="typical",
                     vdd=1.2, temp=25.0)


@pytest.mark.parametrize("layout, drawn", [(None, False), ("", False), ("build/layout/segment.gds", True)])
def test_drawn_segment_is_read_from_the_configuration(tmp_path, layout, drawn):
    assert bench.segment_drawn(configuration(tmp_path, layout)) is drawn


def test_unreadable_configuration_fails(tmp_path):
    path = tmp_path / "kazel.toml"
    path.write_text("[[cell]\nname = segment\n")
    with pytest.raises(bench.BenchError):
        bench.segment_drawn(path)
    with pytest.raises(bench.BenchError):
        bench.segment_drawn(tmp_path / "none.toml")


def test_schematic_segment_passes_while_it_is_not_drawn(tmp_path):
    line = bench.check_segment(run_of(tmp_path, SCHEMATIC), configuration(tmp_path, None))
    assert "schematic" in line


def test_schematic_segment_is_refused_once_drawn(tmp_path):
    drawn = configuration(tmp_path, "build/layout/segment.gds")
    with pytest.raises(bench.BenchError, match="holds its schematic"):
        bench.check_segment(run_of(tmp_path, SCHEMATIC), drawn)
    assert "extraction" in bench.check_segment(run_of(tmp_path, FLAT), drawn)


def test_parent_with_a_schematic_core_is_refused_once_drawn(tmp_path):
    drawn = configuration(tmp_path, "build/layout/segment.gds")
    parent = tmp_path / "driver.sp"
    parent.write_text(".subckt driver m vss\nxs0 m vss u0 uh segment_core weight=8\n.ends driver\n")
    with pytest.raises(bench.BenchError, match="driver.sp"):
        bench.check_segment(run_of(tmp_path, FLAT), drawn, parents=[parent])
    assert bench.check_segment(run_of(tmp_path, FLAT), drawn)


@pytest.mark.parametrize("statement, refused", [
    (".include /work/circuits/segment.sp", True),
    ("xs0 m mb p pb vss en u0 uh enb k0 kh outp outn vddo vdd vss segment_core", True),
    ("xgate pu0 en u0 vdd vss\n+ segment_gate weight=12", True),
    ("xmain m mb p pb low outp outn vdd vdd 0 segment weight=12", True),
    ("xmain m mb p pb low outp outn vdd vdd 0 segment_weighted weight=12", False),
    ("xs8 m mb p pb post0 outp outn vddo vdd vss segment", False),
    (".include /work/circuits/driver_wires.sp", False),
])
def test_decks_of_a_drawn_segment(tmp_path, statement, refused):
    drawn = configuration(tmp_path, "build/layout/segment.gds")
    part = tmp_path / "model" / "edges_k0"
    part.mkdir(parents=True)
    (part / "deck.sp").write_text(f"KAZEL deck\n{statement}\n.end\n")
    run = run_of(tmp_path, FLAT)
    if refused:
        with pytest.raises(bench.BenchError, match="deck.sp"):
            bench.check_decks(run, drawn)
    else:
        assert bench.check_decks(run, drawn) == 1
    assert bench.check_decks(run, configuration(tmp_path, None)) == 0


def test_parents_of_the_project_place_no_schematic_segment():
    for path in bench.PARENTS:
        assert path.is_file() and not bench.schematic_statements(path.read_text()), path


# ------------------------------------------------------------------------------
# Wire loads read from the netlists
# ------------------------------------------------------------------------------

EXTRACTED = """.subckt segment m outp outn vss
X0 outp m vss vss sg13_lv_nmos w=1u l=0.13u
C0 outp vss 3f
C1 m outp 0.5f
C2 outn vss 7f
.ends segment
"""


def test_port_wire_sums_the_capacitors_on_each_port():
    assert weighted.port_wire(EXTRACTED, "outp") == pytest.approx(3.5e-15)
    assert weighted.port_wire(EXTRACTED, "outn") == pytest.approx(7e-15)
    assert weighted.port_wire(EXTRACTED.replace("C2 outn vss 7f\n", ""), "outn") == 0.0


@pytest.mark.parametrize("text, port", [
    (EXTRACTED, "out"),
    (EXTRACTED.replace("C0 outp vss 3f", "C0 outp vss"), "outp"),
    (EXTRACTED.replace("3f", "three"), "outp"),
    (EXTRACTED.replace("segment", "cell"), "outp"),
])
def test_port_wire_refuses_what_it_cannot_read(text, port):
    with pytest.raises(weighted.CopyError):
        weighted.port_wire(text, port)


def test_parent_wire_reads_its_load(tmp_path):
    path = tmp_path / "parent.sp"
    path.write_text(".subckt parent a b vss\nxwa a vss cparasitic c=20f  $ strap\nxwb b vss cparasitic c=6f\n.ends\n")
    assert weighted.parent_wire(path, "xwa") == pytest.approx(20e-15)
    assert weighted.parent_wire(path, "xwb") == pytest.approx(6e-15)
    for name in ("xwc", "xw"):
        with pytest.raises(weighted.CopyError):
            weighted.parent_wire(path, name)
    path.write_text("xwa a vss cpoly c=20f\n")
    with pytest.raises(weighted.CopyError):
        weighted.parent_wire(path, "xwa")


def test_core_wires_of_the_drawn_and_schematic_segment(tmp_path):
    from kazel import model
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(EXTRACTED)
    parents = weighted.parent_wire(ROOT / "circuits" / "driver_wires.sp", "xcoutp") + \
        weighted.parent_wire(ROOT / "circuits" / "tx.sp", "xwoutp")
    assert model.core_wires(drawn) == pytest.approx(12 * 7e-15 + parents)
    assert model.core_wires(ROOT / "circuits" / "segment.sp") == pytest.approx(parents)
