#!/usr/bin/env python3
# ==============================================================================
# segment_codes.py         Segment code table, both halves
# ==============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kazel import spice  # noqa: E402

TARGET = 604.0
CODES  = range(16)
DESIGN = 7


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def resistance(drop, current):
    """Large-signal resistance of a half from its voltage drop and current."""
    for value in (drop, current):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"not a number: {value!r}")
    if current <= 0 or drop <= 0:
        raise ValueError(f"drop {drop} V and current {current} A must both be positive")
    return drop / current


def nearest_code(table, target=TARGET):
    """Code whose resistance lies nearest the target; table maps code to ohms."""
    if len(table) != len(CODES) or sorted(table) != list(CODES):
        raise ValueError(f"table needs codes 0 to 15, got {sorted(table)}")
    for code, ohms in table.items():
        if not isinstance(ohms, (int, float)) or not math.isfinite(ohms) or ohms <= 0:
            raise ValueError(f"code {code} has no resistance: {ohms!r}")
    return min(CODES, key=lambda code: abs(table[code] - target))


def printed(text):
    """Vectors printed by ngspice as 'name = number', names lower case."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.()#]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        found[match.group(1).lower()] = float(match.group(2))
    return found


def pick(found, name):
    if name not in found:
        raise KeyError(f"{name} missing from the simulator output")
    return found[name]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def header(corner, temp=None):
    text = spice.header(corner)
    if temp is not None:
        text = re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.M)
    return text


def deck(corner, temp=None):
    lines = [f"segment code table, {corner} corner",
             header(corner, temp),
             f".include {ROOT / 'circuits' / 'segment.sp'}",
             "vdd vdd 0 {vdd}",
             "vhi hi  0 {vdd}",
             "vlo lo  0 0"]

    # One segment a code with m high: outp shows the pull-up, outn the pull-down
    for code in list(CODES) + ["off", "half"]:
        bits = [0] * 4 if code in ("off", "half") else [(code >> k) & 1 for k in range(4)]
        if code == "half":
            bits = [(DESIGN >> k) & 1 for k in range(4)]
        nets = ["hi" if bit else "lo" for bit in bits]
        half = "hi" if code == "half" else "lo"
        enable = "lo" if code == "off" else "hi"
        tag = code if isinstance(code, str) else f"c{code:02d}"
        lines.append(f"xs_{tag} hi lo lo hi lo {' '.join(nets)} {' '.join(nets)} {half} {half} "
                     f"{enable} op_{tag} on_{tag} vdd vdd 0 segment")
        lines.append(f"vp_{tag} op_{tag} 0 {{0.75*vdd}}")
        lines.append(f"vn_{tag} on_{tag} 0 {{0.25*vdd}}")

    legs = {"pu_base": "xs_c07.xcore.xsp.xup.db", "pu_lsb": "xs_c07.xcore.xsp.xup.d0",
            "pd_base": "xs_c07.xcore.xsn.xdn.db", "pd_lsb": "xs_c07.xcore.xsn.xdn.d0"}
    lines += [".control", "op", "print v(vdd)"]
    lines += [f"print i(vp_{tag}) i(vn_{tag})" for tag in tags()]
    lines += [f"print v({node})" for node in legs.values()]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", legs


def tags():
    return [f"c{code:02d}" for code in CODES] + ["off", "half"]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table(corner, folder, temp=None):
    text, legs = deck(corner, temp)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"segment_codes_{corner}" + ("" if temp is None else f"_t{temp}".replace("-", "m"))
    path = folder / f"{name}.sp"
    path.write_text(text)
    found = printed(spice.run(path, folder))
    vdd = pick(found, "v(vdd)")
    up, down = 0.75 * vdd, 0.25 * vdd

    result = {}
    for tag in tags():
        current_up = pick(found, f"i(vp_{tag})")
        current_down = -pick(found, f"i(vn_{tag})")
        if tag == "off":
            result["rpu_off"] = (vdd - up) / max(abs(current_up), 1e-15)
            result["rpd_off"] = down / max(abs(current_down), 1e-15)
            continue
        result[f"rpu_{tag}"] = resistance(vdd - up, current_up)
        result[f"rpd_{tag}"] = resistance(down, current_down)

    pull_up = {code: result[f"rpu_c{code:02d}"] for code in CODES}
    pull_down = {code: result[f"rpd_c{code:02d}"] for code in CODES}
    result["code_pu"] = nearest_code(pull_up)
    result["code_pd"] = nearest_code(pull_down)
    result["lsb_pu_pct"] = 100 * (1 / pull_up[8] - 1 / pull_up[7]) * TARGET
    result["lsb_pd_pct"] = 100 * (1 / pull_down[8] - 1 / pull_down[7]) * TARGET

    # rppd share of a leg at the code-7 operating point
    result["share_pu_base"] = (pick(found, f"v({legs['pu_base']})") - up) / (vdd - up)
    result["share_pu_lsb"] = (pick(found, f"v({legs['pu_lsb']})") - up) / (vdd - up)
    result["share_pd_base"] = (down - pick(found, f"v({legs['pd_base']})")) / down
    result["share_pd_lsb"] = (down - pick(found, f"v({legs['pd_lsb']})")) / down
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical", choices=sorted(spice.corners()))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--folder", default=str(ROOT / "build" / "segment"))
    arguments = parser.parse_args()
    result = table(arguments.corner, arguments.folder, arguments.temp)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
