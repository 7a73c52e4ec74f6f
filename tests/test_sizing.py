# ==============================================================================
# test_sizing.py           sanity of the committed sizing tables
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

from tables import CORNERS, FANOUTS, LENGTHS, LOADS, STAMP, read_table  # noqa: E402

SIZING = ROOT / "sizing"
BOLTZMANN_OVER_CHARGE = 8.617333e-5       # V/K
TEMPERATURE = {"typical": 25, "slow": 125, "fast": -40}


def table(kind, corner):
    return read_table(SIZING / f"{kind}_{corner}.csv")


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", ["gmid_nmos", "gmid_pmos", "invdelay", "ron", "rppd"])
def test_file_is_stamped_and_small(kind, corner):
    path = SIZING / f"{kind}_{corner}.csv"
    assert path.stat().st_size < 30_000
    found = read_table(path)
    assert found.meta["corner"].startswith(corner + " ")
    assert found.meta["units"]


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "gmid_nmos_typical.csv")


@pytest.mark.parametrize("damage", ["stamp", "corner", "cells", "text", "nan", "header", "empty"])
def test_garbled_file_raises(tmp_path, damage):
    lines = (SIZING / "invdelay_typical.csv").read_text().splitlines()
    first_row = next(i for i, line in enumerate(lines) if line and line[0].isdigit())
    if damage == "stamp":
        lines = lines[1:]
    elif damage == "corner":
        lines = [line for line in lines if not line.startswith("# corner")]
    elif damage == "cells":
        lines[first_row] += ",1"
    elif damage == "text":
        lines[first_row] = lines[first_row].replace(".", "x", 1)
    elif damage == "nan":
        lines[first_row] = "nan" + lines[first_row][1:]
    elif damage == "header":
        lines[first_row - 1] = lines[first_row - 1].replace("tphl_ps", "tplh_ps")
    elif damage == "empty":
        lines = lines[:first_row]
    path = tmp_path / "invdelay_typical.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        read_table(path)


def test_reader_keeps_values(tmp_path):
    path = tmp_path / "known.csv"
    path.write_text(f"{STAMP}\n# corner: typical\n# units: none\na,b\n1,2.5\n3,-4e-3\n")
    found = read_table(path)
    assert list(found["a"]) == [1, 3]
    assert list(found["b"]) == [2.5, -4e-3]
    assert len(found.rows(a=3).data) == 1
    with pytest.raises(KeyError):
        found["c"]


# ------------------------------------------------------------------------------
# gm/ID
# ------------------------------------------------------------------------------

def test_typical_nmos_weak_inversion():
    short = table("gmid_nmos", "typical").rows(l_um=0.13)
    weak = short["gm_per_id_1_per_V"][short["vgs_V"] <= 0.3]
    assert 20 < weak.max() < 35
    peak = int(np.argmax(short["gm_per_id_1_per_V"]))
    above = short["gm_per_id_1_per_V"][peak:]
    assert np.all(np.diff(above) < 0)
    assert above[-1] < 6


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_subthreshold_slope_factor(kind, corner):
    # The long device's slope factor n stays within 1.15 to 1.35 at every corner, so a
    # corner run at the wrong temperature (a 30% shift of kT/q) fails here.
    found = table(f"gmid_{kind}", corner)
    thermal = BOLTZMANN_OVER_CHARGE * (TEMPERATURE[corner] + 273.15)
    limits = {0.13: (1.1, 1.8), 0.5: (1.15, 1.35)}
    for length in LENGTHS:
        slope = 1 / (found.rows(l_um=length)["gm_per_id_1_per_V"].max() * thermal)
        low, high = limits[length]
        assert low < slope < high, (length, slope)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_columns_agree(kind, corner):
    found = table(f"gmid_{kind}", corner)
    assert np.allclose(found["id_per_w_uA_per_um"], found["id_A"] * 1e6, rtol=1e-3)
    ft = found["gm_mS"] * 1e-3 / (2 * math.pi * found["cgg_fF"] * 1e-15) * 1e-9
    assert np.allclose(found["ft_GHz"], ft, rtol=2e-3)
    assert np.allclose(found["gm_per_id_1_per_V"], found["gm_mS"] * 1e-3 / found["id_A"], rtol=2e-3)
    for length in LENGTHS:
        assert np.all(np.diff(found.rows(l_um=length)["id_A"]) > 0)


@pytest.mark.parametrize("corner", CORNERS)
def test_nmos_stronger_and_short_faster(corner):
    nmos, pmos = table("gmid_nmos", corner), table("gmid_pmos", corner)
    for length in LENGTHS:
        ratio = nmos.rows(l_um=length)["id_A"][-1] / pmos.rows(l_um=length)["id_A"][-1]
        assert 1.2 < ratio < 5
    for found in (nmos, pmos):
        assert found.rows(l_um=0.13)["ft_GHz"].max() > 3 * found.rows(l_um=0.5)["ft_GHz"].max()


def test_corner_order_of_drive():
    drive = {corner: table("gmid_nmos", corner).rows(l_um=0.13)["id_A"][-1] for corner in CORNERS}
    assert drive["slow"] < drive["typical"] < drive["fast"]


# ------------------------------------------------------------------------------
# Inverter delay
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_delay_grows_with_load(corner):
    found = table("invdelay", corner)
    for load in LOADS:
        delay = found.rows(cload_fF=load)
        assert list(delay["fanout"]) == list(FANOUTS)
        for name in ("tphl_ps", "tplh_ps", "rise_ps", "fall_ps"):
            assert np.all(np.diff(delay[name]) > 0), (load, name)
    for fanout in FANOUTS:
        delay = found.rows(fanout=fanout)
        assert list(delay["cload_fF"]) == list(LOADS)
        assert np.all(np.diff(delay["tp_ps"]) > 0)


def test_corner_order_of_delay():
    tp = {corner: table("invdelay", corner)["tp_ps"] for corner in CORNERS}
    assert np.all(tp["slow"] > tp["typical"])
    assert np.all(tp["typical"] > tp["fast"])


def test_typical_fo4_delay():
    fo4 = table("invdelay", "typical").rows(fanout=4, cload_fF=0)["tp_ps"][0]
    assert 25 < fo4 < 100


# ------------------------------------------------------------------------------
# On-resistance and rppd
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_on_resistance(corner):
    found = table("ron", corner)
    assert found["vds_V"][0] == 0
    for kind in ("nmos", "pmos"):
        ron = found[f"{kind}_ron_ohm"]
        assert np.all(np.diff(ron) > 0)
        assert np.all(found[f"{kind}_rds_ohm"] >= ron - 0.1)
    ratio = found["pmos_ron_ohm"][0] / found["nmos_ron_ohm"][0]
    assert 1.5 < ratio < 4
    assert 300 < found["nmos_ron_ohm"][0] < 1500


def test_corner_order_of_resistance():
    ron = {corner: table("ron", corner)["nmos_ron_ohm"][0] for corner in CORNERS}
    assert ron["fast"] < ron["typical"] < ron["slow"]
    sheet = {corner: float(table("rppd", corner).meta["sheet"].split()[0]) for corner in CORNERS}
    assert sheet["fast"] < sheet["typical"] < sheet["slow"]
    assert 240 < sheet["typical"] < 280


@pytest.mark.parametrize("corner", CORNERS)
def test_rppd_heads(corner):
    found = table("rppd", corner)
    sheet = float(found.meta["sheet"].split()[0])
    assert np.all(np.diff(found["r_ohm"]) > 0)
    assert np.all(np.diff(found["r_per_square_ohm"]) < 0)
    assert np.all(found["r_per_square_ohm"] > sheet)
