# ==============================================================================
# bench.py                 Run context of a sign-off command bench
# ==============================================================================

import os
import re
import resource
import time
from dataclasses import dataclass
from pathlib import Path

from kazel import spice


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


def from_environment():
    """Header, cell netlist, run folder and corner that sign-off hands a command bench."""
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
               temp=header_value(text, r"^\s*\.temp\s+([-+0-9.eE]+)", "temperature"))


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
