# ==============================================================================
# channel.py               Channel sweeps, step check and loss plot
# ==============================================================================

import math
from pathlib import Path

import numpy as np

from kazel import spice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "channel" / "channel.sp"
FIGURE = ROOT / "doc" / "figures" / "channel_loss.png"

PORT      = 50.0       # ohm per side
STOP      = 20e9       # Hz
STEP      = 20e6       # Hz, sets a 50 ns record
RISE      = 50e-12     # s, first spectral null of the ramp at 20 GHz
AMPLITUDE = 1.0        # V, differential source step
DURATION  = 10e-9      # s

DECK = """KAZEL channel {title}
.include {netlist}
vp  sp  0   {plus}
vn  sn  0   {minus}
rsp sp  inp {port}
rsn sn  inn {port}
xchannel inp inn outp outn 0 channel
rlp outp 0  {port}
rln outn 0  {port}
.control
set wr_singlescale
{analysis}
wrdata {output} {vector}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def sweep(folder, stop=STOP, step=STEP):
    """Sdd21 from 0 to stop on a uniform grid, by an AC run of the netlist."""
    points = int(round(stop / step)) + 1
    deck = DECK.format(title="Sdd21 sweep", netlist=NETLIST, port=PORT,
                       plus="dc 0 ac 0.5", minus="dc 0 ac -0.5",
                       analysis=f"ac lin {points} 0 {stop:g}\nlet sdd21 = 2 * (v(outp) - v(outn))",
                       output="sweep.txt", vector="sdd21")
    table = _run(folder, "sweep", deck, columns=3)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def transient(folder, rise=RISE, amplitude=AMPLITUDE, duration=DURATION):
    """Differential far-end voltage for a ramp step of the differential source."""
    half = amplitude / 2
    deck = DECK.format(title="step response", netlist=NETLIST, port=PORT,
                       plus=f"pulse(0 {half:g} 0 {rise:g} {rise:g} 1 2)",
                       minus=f"pulse(0 {-half:g} 0 {rise:g} {rise:g} 1 2)",
                       analysis=f"tran 1p {duration:g} 0 2p\nlet vdiff = v(outp) - v(outn)",
                       output="step.txt", vector="vdiff")
    table = _run(folder, "step", deck, columns=2)
    return table[:, 0], table[:, 1]


def _run(folder, name, text, columns):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    spice.run(deck, folder)
    return read_table(output, columns)


def read_table(path, columns):
    """Numeric table written by wrdata; a missing, short or garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no simulator output {path}")
    if not path.read_text().strip():
        raise ValueError(f"empty simulator output {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"garbled simulator output {path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise ValueError(f"unexpected simulator output {path}: shape {table.shape}")
    return table


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def loss_db(frequencies, transfer, at):
    """Insertion loss in positive dB at one frequency, interpolated in dB."""
    frequencies = np.asarray(frequencies, dtype=float)
    gain = 20 * np.log10(np.abs(np.asarray(transfer)))
    if not frequencies[0] <= at <= frequencies[-1]:
        raise ValueError(f"{at:g} Hz outside the sweep")
    return float(-np.interp(at, frequencies, gain))


def step_response(frequencies, transfer, rise, upsample=4):
    """Response to a unit step with a linear ramp of the given rise, by inverse FFT.

    The transfer must start at 0 Hz on a uniform grid. The ramp's own spectrum is
    applied before the transform, and the back half of the record, which holds
    the wrapped negative times, is cleared as the causal window.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequencies.ndim != 1 or frequencies.shape != transfer.shape or len(frequencies) < 8:
        raise ValueError("frequencies and transfer must be equal 1-D arrays of 8 points or more")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(transfer))):
        raise ValueError("non-finite value in the transfer")
    step = frequencies[1] - frequencies[0]
    if frequencies[0] != 0 or step <= 0 or not np.allclose(np.diff(frequencies), step, rtol=1e-6):
        raise ValueError("transfer must start at 0 Hz on a uniform grid")

    # Ramp spectrum, centred at rise/2
    spectrum = transfer * np.sinc(frequencies * rise) * np.exp(-1j * math.pi * frequencies * rise)

    # Zero padding above the sweep only refines the time grid
    count = 2 * (len(frequencies) - 1) * upsample
    impulse = np.fft.irfft(spectrum, count)
    impulse[count // 2:] = 0
    time = np.arange(count) / (count * step)

    # Trapezoid sum, because a plain running sum leads by half a sample
    response = np.cumsum(impulse) - impulse / 2
    return time[:count // 2], response[:count // 2]


def step_error(time, response, reference_time, reference):
    """Largest difference over the reference span, as a fraction of its final value."""
    final = reference[-1]
    if final == 0:
        raise ValueError("reference settles at zero")
    span = (time >= reference_time[0]) & (time <= reference_time[-1])
    if np.count_nonzero(span) < 8:
        raise ValueError("records do not overlap")
    expected = np.interp(time[span], reference_time, reference)
    return float(np.max(np.abs(response[span] - expected)) / abs(final))


def compare(folder, rise=RISE, amplitude=AMPLITUDE):
    """Transient step against the FFT of Sdd21, both from the same netlist."""
    frequencies, sdd21 = sweep(Path(folder) / "sweep")
    time, response = step_response(frequencies, sdd21 / 2 * amplitude, rise)
    simulated_time, simulated = transient(Path(folder) / "step", rise, amplitude)
    return {
        "error":     step_error(time, response, simulated_time, simulated),
        "final":     float(simulated[-1]),
        "fft_final": float(np.interp(simulated_time[-1], time, response)),
        "time":      time,
        "response":  response,
        "simulated": (simulated_time, simulated),
    }


def delay(frequencies, transfer, low=0.2e9, high=2e9):
    """Group delay from the phase slope between two frequencies."""
    frequencies = np.asarray(frequencies, dtype=float)
    phase = np.unwrap(np.angle(np.asarray(transfer)))
    span = (frequencies >= low) & (frequencies <= high)
    if np.count_nonzero(span) < 2:
        raise ValueError("too few points for a delay")
    slope = np.polyfit(frequencies[span], phase[span], 1)[0]
    return float(-slope / (2 * math.pi))


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

def plot_loss(frequencies, transfer, path=FIGURE, marker=1e9, stop=5e9):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequencies = np.asarray(frequencies, dtype=float)
    shown = frequencies <= stop
    loss = -20 * np.log10(np.abs(np.asarray(transfer)[shown]))
    at = loss_db(frequencies, transfer, marker)

    figure, axes = plt.subplots(figsize=(4.8, 3.0), dpi=120)
    axes.plot(frequencies[shown] / 1e9, loss, color="tab:blue")
    axes.axvline(marker / 1e9, color="gray", linestyle=":", linewidth=1)
    axes.plot([marker / 1e9], [at], "o", color="tab:red")
    axes.annotate(f"{at:.2f} dB at {marker / 1e9:g} GHz", (marker / 1e9, at),
                  xytext=(8, -14), textcoords="offset points", fontsize=8)
    axes.set_xlim(0, stop / 1e9)
    axes.set_ylim(0, None)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Sdd21 insertion loss (dB)")
    axes.grid(True, linewidth=0.4)
    figure.tight_layout()

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return path
