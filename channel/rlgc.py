#!/usr/bin/env python3
# ==============================================================================
# rlgc.py                  Coupled RLGC ladder of the package trace
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

HERE = Path(__file__).resolve().parent
NETLIST = HERE / "channel.sp"

# ------------------------------------------------------------------------------
# Trace
# ------------------------------------------------------------------------------

LENGTH       = 50e-3       # m
SECTIONS     = 50
WIDTH        = 5e-6        # m, build-up fine line
THICKNESS    = 3e-6        # m
RESISTIVITY  = 1.72e-8     # ohm m, plated copper
IMPEDANCE    = 50.0        # ohm, single-ended
DELAY        = 6.5e-9      # s/m
K_INDUCTIVE  = 0.05        # mutual over self inductance
K_CAPACITIVE = 0.04        # mutual over self capacitance
LOSS_TANGENT = 0.025
REFERENCE    = 50.0        # ohm per side, 100 ohm differential
TARGET_DB    = 6.2         # Sdd21 loss at 1 GHz, pads excluded
TARGET_HZ    = 1e9

# Branch corners are log-spaced over the band of the lane model (to 20 GHz).
SKIN_CORNERS       = (0.5e9, 2e9, 8e9, 32e9)
DIELECTRIC_CORNERS = (0.3e9, 3e9, 30e9)
SKIN_BAND          = (10e6, 20e9)
DIELECTRIC_BAND    = (100e6, 20e9)

MU0 = 4e-7 * math.pi


# ------------------------------------------------------------------------------
# Per-unit-length parameters
# ------------------------------------------------------------------------------

def smooth_skin():
    """Skin resistance of a smooth rectangular conductor, ohm/m per sqrt(Hz)."""
    return math.sqrt(math.pi * MU0 * RESISTIVITY) / (2 * (WIDTH + THICKNESS))


def skin_branches(resistance_dc, skin, frequencies=None):
    """Parallel R-L blocks adding sqrt(Rdc^2 + skin^2 f) - Rdc (ohm/m, H/m)."""
    if frequencies is None:
        frequencies = np.geomspace(*SKIN_BAND, 200)
    corners = np.array(SKIN_CORNERS)
    ratio = (frequencies[:, None] / corners[None, :]) ** 2
    basis = ratio / (1 + ratio)
    target = np.sqrt(resistance_dc ** 2 + skin ** 2 * frequencies) - resistance_dc
    weight = 1 / np.sqrt(resistance_dc ** 2 + skin ** 2 * frequencies)
    resistance, _ = nnls(basis * weight[:, None], target * weight)
    inductance = resistance / (2 * math.pi * corners)
    return [(r, l) for r, l in zip(resistance, inductance) if r > 0]


def dielectric_branches(capacitance, frequencies=None):
    """Series R-C branches whose conductance follows 2 pi f C tan d (ohm m, F/m)."""
    if frequencies is None:
        frequencies = np.geomspace(*DIELECTRIC_BAND, 200)
    corners = np.array(DIELECTRIC_CORNERS)
    x = frequencies[:, None] / corners[None, :]
    basis = 2 * math.pi * frequencies[:, None] * x / (1 + x ** 2)
    target = 2 * math.pi * frequencies * capacitance * LOSS_TANGENT
    weight = 1 / target
    delta, _ = nnls(basis * weight[:, None], target * weight)
    resistance = 1 / (2 * math.pi * corners * np.maximum(delta, 1e-30))
    return [(r, c) for r, c in zip(resistance, delta) if c > 0]


def parameters(skin_factor):
    """Per-metre values of the pair for a given skin-loss factor over smooth copper."""
    inductance = IMPEDANCE * DELAY
    capacitance = DELAY / IMPEDANCE
    mutual_capacitance = K_CAPACITIVE * capacitance
    ground_capacitance = capacitance - mutual_capacitance
    dielectric = dielectric_branches(ground_capacitance)

    # Branch capacitance at 1 GHz comes out of the main capacitor, so Z0 holds there.
    omega = 2 * math.pi * TARGET_HZ
    branch = sum(c / (1 + (omega * r * c) ** 2) for r, c in dielectric)
    resistance = RESISTIVITY / (WIDTH * THICKNESS)
    return {
        "resistance":         resistance,
        "inductance":         inductance,
        "mutual_inductance":  K_INDUCTIVE * inductance,
        "ground_capacitance": ground_capacitance - branch,
        "mutual_capacitance": mutual_capacitance,
        "skin":               skin_branches(resistance, skin_factor * smooth_skin()),
        "dielectric":         dielectric,
        "skin_factor":        skin_factor,
    }


# ------------------------------------------------------------------------------
# Odd-mode response of the ladder
# ------------------------------------------------------------------------------

def series_impedance(p, frequencies, odd=True):
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    mutual = -p["mutual_inductance"] if odd else p["mutual_inductance"]
    z = p["resistance"] + s * (p["inductance"] + mutual)
    for r, l in p["skin"]:
        z = z + r * s * l / (r + s * l)
    return z


def shunt_admittance(p, frequencies, odd=True):
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    y = s * p["ground_capacitance"]
    if odd:
        y = y + 2 * s * p["mutual_capacitance"]
    for r, c in p["dielectric"]:
        y = y + s * c / (1 + s * r * c)
    return y


def sdd21(p, frequencies):
    """Differential insertion gain of the ladder exactly as netlisted."""
    step = LENGTH / SECTIONS
    z = series_impedance(p, frequencies) * step
    y = shunt_admittance(p, frequencies) * step
    one = np.ones_like(z)
    zero = np.zeros_like(z)

    def matmul(first, second):
        a = first[0] * second[0] + first[1] * second[2]
        b = first[0] * second[1] + first[1] * second[3]
        c = first[2] * second[0] + first[3] * second[2]
        d = first[2] * second[1] + first[3] * second[3]
        return a, b, c, d

    half = (one, zero, y / 2, one)
    section = matmul((one, z, zero, one), (one, zero, y, one))
    total = half
    for _ in range(SECTIONS - 1):
        total = matmul(total, section)
    total = matmul(total, (one, z, zero, one))
    total = matmul(total, half)
    a, b, c, d = total
    return 2 / (a + b / REFERENCE + c * REFERENCE + d)


def loss_db(p, frequency=TARGET_HZ):
    return float(-20 * np.log10(abs(sdd21(p, [frequency])[0])))


def fit():
    """Skin factor that puts the loss at 1 GHz on target, by bisection."""
    low, high = 0.0, 20.0
    for _ in range(60):
        middle = (low + high) / 2
        if loss_db(parameters(middle)) < TARGET_DB:
            low = middle
        else:
            high = middle
    return parameters((low + high) / 2)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def netlist(p):
    step = LENGTH / SECTIONS
    coupling = p["mutual_inductance"] / p["inductance"]
    lines = [
        "* " + "=" * 78,
        "* channel.sp               Package pair, generated by channel/rlgc.py, do not edit",
        "* " + "=" * 78,
        "",
        f"* {SECTIONS} sections of {step * 1e3:g} mm, skin factor {p['skin_factor']:.3f}",
        ".subckt channel inp inn outp outn ref",
    ]

    def node(side, index):
        if index == 0:
            return "in" + side
        if index == SECTIONS:
            return "out" + side
        return f"{side}{index}"

    # Series branches
    for i in range(1, SECTIONS + 1):
        lines.append(f"* section {i}")
        for side in "pn":
            start, end = node(side, i - 1), node(side, i)
            lines.append(f"r{side}{i} {start} {side}{i}r {p['resistance'] * step:.6g}")
            lines.append(f"l{side}{i} {side}{i}r {side}{i}s0 {p['inductance'] * step:.6g}")
            for k, (r, l) in enumerate(p["skin"]):
                left = f"{side}{i}s{k}"
                right = end if k == len(p["skin"]) - 1 else f"{side}{i}s{k + 1}"
                lines.append(f"rs{side}{i}_{k} {left} {right} {r * step:.6g}")
                lines.append(f"ls{side}{i}_{k} {left} {right} {l * step:.6g}")
        lines.append(f"k{i} lp{i} ln{i} {coupling:.6g}")

        # Shunt branches, half weight at both ends
        for j in ([i - 1, i] if i == 1 else [i]):
            weight = 0.5 if j in (0, SECTIONS) else 1.0
            for side in "pn":
                here = node(side, j)
                lines.append(f"cg{side}{j} {here} ref {p['ground_capacitance'] * step * weight:.6g}")
                for k, (r, c) in enumerate(p["dielectric"]):
                    lines.append(f"rd{side}{j}_{k} {here} {side}{j}d{k} {r / (step * weight):.6g}")
                    lines.append(f"cd{side}{j}_{k} {side}{j}d{k} ref {c * step * weight:.6g}")
            lines.append(f"cm{j} {node('p', j)} {node('n', j)} {p['mutual_capacitance'] * step * weight:.6g}")

    lines += [".ends channel", ""]
    return "\n".join(lines)


def main():
    p = fit()
    NETLIST.write_text(netlist(p))
    print(f"skin factor    {p['skin_factor']:.3f}")
    print(f"loss at 1 GHz  {loss_db(p):.3f} dB")
    print(f"wrote          {NETLIST}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
