# ==============================================================================
# spice.py                 ngspice runs at the locked corners
# ==============================================================================

import os
import re
import signal
import subprocess
import tomllib
from pathlib import Path

from kazel import cores

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kazel.limits.toml"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(name, mismatch=False):
    """Model and corner lines as the sign-off command writes them, for runs outside it."""
    corner = corners()[name]
    root = os.environ["PDK_ROOT"]
    end = "_mismatch" if mismatch else ""
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    diode = process if process in ("ss", "ff") else "tt"
    lines = [
        f".lib {root}/{MODELS}/cornerMOSlv.lib mos_{process}{end}",
        f".lib {root}/{MODELS}/cornerMOShv.lib mos_{process}{end}",
        f".lib {root}/{MODELS}/cornerRES.lib res_{res}{end}",
        f".lib {root}/{MODELS}/cornerCAP.lib cap_{cap}{end}",
        f".lib {root}/{MODELS}/cornerHBT.lib hbt_{hbt}{end}",
        f".lib {root}/{MODELS}/cornerDIO.lib dio_{diode}",
        f".include {root}/{MODELS}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open input file|no such command|^Undefined parameter|"
                   r"Too (few|many) parameters for subcircuit|could not find a valid modelname",
                   re.I | re.M)


def spiceinit(folder):
    """Start-up file of every run: OSDI devices, one thread, full precision."""
    root = os.environ["PDK_ROOT"]
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(Path(root, OSDI).glob("*.osdi"))]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


# Niceness of a run that names none. The lane bench sets it to 0 for all of
# its runs, because the lane is the longest path of a whole sign-off and the
# other benches' runs fill the cores around it.
NICENESS = 5


def run(deck, folder, minutes=30, niceness=None):
    """Run one deck in batch mode in its folder; raise on any simulator error.

    minutes is the run's CPU budget; a run that spends it is stopped and
    fails. Runs start at NICENESS unless given one; the lane transient
    passes 0.
    """
    niceness = NICENESS if niceness is None else niceness
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = Path(deck).resolve()
    log = folder / (deck.stem + ".log")
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    # CPU time counts the work done, so a run on a busy machine is held to the
    # same budget as on a quiet one, where a wall-clock limit would stop a run
    # that merely waited for a core. prlimit sets it in the child's own image,
    # as no start-up hook may while the benches' threads run beside it.
    seconds = max(1, int(minutes * 60))

    # a whole check shares its cores among the runs of every bench and
    # test, so a run first waits for one of them
    with cores.core(niceness):
        done = subprocess.run(["prlimit", f"--cpu={seconds}:{seconds + 5}", "nice", "-n", str(niceness),
                               "ngspice", "-b", str(deck)], cwd=folder, env=env, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode == -signal.SIGXCPU:
        raise SimulationError(f"ngspice spent its budget of {minutes:g} CPU minutes on {deck.name} and "
                              f"was stopped; see {log}")
    found = ERROR.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0) if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck.name}: {reason}; see {log}")
    return text


STALL = "Timestep too small"


def run_past_stall(deck, folder, finer, note):
    """Run a deck; if ngspice's step control stalls, write the text that finer()
    gives into the deck, say so with the note, and run it once more. A second
    stall or any other error still raises."""
    try:
        return run(deck, folder)
    except SimulationError as error:
        if STALL not in str(error):
            raise
    print(note, flush=True)
    Path(deck).write_text(finer())
    return run(deck, folder)


def values(text):
    """Figures printed as 'name = number'."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        found[match.group(1)] = float(match.group(2))
    return found


def crossing_header(process, vdd, temp, res="typ", cap="typ", hbt="typ", mismatch=False):
    """Model and corner lines for any crossing of process, passives, supply and temperature."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"no MOS corner {process!r}")
    for name, value in (("res", res), ("cap", cap), ("hbt", hbt)):
        if value not in ("typ", "bcs", "wcs"):
            raise ValueError(f"no {name} corner {value!r}")
    root = os.environ["PDK_ROOT"]
    end = "_mismatch" if mismatch else ""
    diode = process if process in ("ss", "ff") else "tt"
    lines = [
        f".lib {root}/{MODELS}/cornerMOSlv.lib mos_{process}{end}",
        f".lib {root}/{MODELS}/cornerMOShv.lib mos_{process}{end}",
        f".lib {root}/{MODELS}/cornerRES.lib res_{res}{end}",
        f".lib {root}/{MODELS}/cornerCAP.lib cap_{cap}{end}",
        f".lib {root}/{MODELS}/cornerHBT.lib hbt_{hbt}{end}",
        f".lib {root}/{MODELS}/cornerDIO.lib dio_{diode}",
        f".include {root}/{MODELS}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
    ]
    return "\n".join(lines) + "\n"
