# ==============================================================================
# bench.py                 Run context of a sign-off command bench
# ==============================================================================

import os
import re
import resource
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from kazel import spice, weighted
from kazel.rate import RATE_2G0, Rate

CONFIGURATION = spice.ROOT / "signoff" / "kazel.toml"
PARENTS       = [spice.ROOT / "circuits" / f"{name}.sp"
                 for name in ("driver", "driver_merged", "driver_wires", "replica", "tx")]
SCHEMATIC     = ("segment_core", "segment_gate", "segment_side")


class BenchError(RuntimeError):
    pass


@dataclass
class Run:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    temp: float
    rate: Rate = RATE_2G0

    def part(self, name):
        """Own run folder of one step of the bench."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        return folder

    def header_at(self, temp, folder):
        """Copy of the corner's header at another temperature."""
        text = re.sub(r"^\.temp\s+\S+", f".temp {temp:g}", self.header.read_text(), flags=re.M)
        path = Path(folder) / f"header_t{temp:g}.sp".replace("-", "m")
        path.write_text(text)
        return path


def header_value(text, pattern, what):
    found = re.search(pattern, text, re.M | re.I)
    if not found:
        raise BenchError(f"the header sets no {what}")
    return float(found.group(1))


def from_environment(rate=RATE_2G0):
    """Header, cell netlist, run folder and corner that sign-off hands a command bench, at a line rate."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"no sign-off environment ({', '.join(missing)}); "
                         "run it as 'signoff sim signoff/kazel.toml BENCH --corner CORNER'")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"sign-off input missing: {path}")
    text = header.read_text()
    return Run(header=header, netlist=netlist, folder=Path(os.environ["SIGNOFF_DIR"]).resolve(),
               corner=os.environ["SIGNOFF_CORNER"],
               vdd=header_value(text, r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", "vdd"),
               temp=header_value(text, r"^\s*\.temp\s+([-+0-9.eE]+)", "temperature"), rate=rate)


def at_corner(run, corners):
    """True where the run is at its corner's own supply and temperature, with no mismatch models."""
    if run.corner not in corners:
        raise BenchError(f"corner {run.corner!r} is not one of {', '.join(sorted(corners))}")
    corner = corners[run.corner]
    if re.search(r"^\s*\.lib\s+\S+\s+\S*_mismatch\b", Path(run.header).read_text(), re.M):
        return False
    return abs(run.vdd - float(corner["vdd"])) < 1e-9 and abs(run.temp - float(corner["temp"])) < 1e-9


def workers(setting, default, most, environment=None):
    """Worker processes a bench may start, from an environment setting; the default where unset."""
    environment = os.environ if environment is None else environment
    text = environment.get(setting, "")
    if not text:
        return default
    if not text.strip().isdigit() or not 1 <= int(text) <= most:
        raise BenchError(f"{setting} is {text!r}, not a whole number from 1 to {most}")
    return int(text)


# ------------------------------------------------------------------------------
# Drawn segment
# ------------------------------------------------------------------------------

def segment_drawn(configuration=CONFIGURATION):
    """True where the sign-off configuration gives the segment a layout."""
    try:
        with open(configuration, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"sign-off configuration unreadable: {error}") from error
    cells = table.get("cell", [])
    return any(cell.get("name") == weighted.CELL and cell.get("layout") for cell in cells)


def schematic_statements(text):
    """Statements of a deck or parent that simulate the segment from its schematic."""
    found = []
    for statement in weighted.statements(text):
        words = statement.split()
        if words[0].lower() == ".include" and len(words) > 1:
            if Path(words[1].strip("'\"")).name == f"{weighted.CELL}.sp":
                found.append(statement)
        elif words[0][0].lower() == "x":
            cell = weighted.placed(statement)
            if cell in SCHEMATIC or (cell == weighted.CELL and any("=" in word for word in words)):
                found.append(statement)
    return found


def check_segment(run, configuration=CONFIGURATION, parents=PARENTS):
    """Line on the segment that the run simulates; refuses a schematic segment once it is drawn.

    The cell netlist is the run folder's cells.spice, and it holds either
    the schematic (segment_gate and segment_core under a segment with a
    weight) or the flat extraction.
    """
    line = weighted.describe(run.netlist)
    if not segment_drawn(configuration):
        return line
    if not weighted.flat(run.netlist.read_text(), run.netlist.name):
        raise BenchError(f"the segment has a layout in {Path(configuration).name}, but {run.netlist} holds "
                         "its schematic")
    for path in parents:
        found = schematic_statements(Path(path).read_text())
        if found:
            raise BenchError(f"the segment has a layout, but {Path(path).name} simulates its schematic: {found[0]}")
    return line


def check_decks(run, configuration=CONFIGURATION):
    """Refuses a run whose decks simulated the segment from its schematic once it is drawn; returns
    the count of decks read."""
    if not segment_drawn(configuration):
        return 0
    decks = sorted(Path(run.folder).rglob("*.sp"))
    for path in decks:
        found = schematic_statements(path.read_text())
        if found:
            raise BenchError(f"the segment has a layout, but {path} simulates its schematic: {found[0]}")
    return len(decks)


def cpu_seconds():
    """CPU time of this process and every finished child, ngspice runs included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class Stopwatch:
    """Prints the CPU and wall time of each step of a bench as a comment line."""

    def __init__(self):
        self.cpu = cpu_seconds()
        self.wall = time.monotonic()

    def lap(self, step, workers_cpu=0.0):
        cpu, wall = cpu_seconds(), time.monotonic()
        spent = cpu - self.cpu + workers_cpu
        print(f"# {step}: {spent:.0f} CPU s, {wall - self.wall:.0f} s wall", flush=True)
        self.cpu, self.wall = cpu, wall
        return spent


def figure(name, value, digits=4):
    """One judged figure, as sign-off reads it."""
    if value is None or not isinstance(value, (int, float)) or value != value:
        raise BenchError(f"figure {name} has no value: {value!r}")
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
