# ==============================================================================
# test_bathtub_figure.py   Bathtub records read from model bench runs
# ==============================================================================

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bathtub_figure  # noqa: E402

BUDGET = {"random": 5e-12, "quadrature": 5e-12, "supply": 0.0, "noise": 0.01}


def record(corner="slow", **change):
    phases = np.linspace(-0.5, 0.5, 201)
    rates = np.maximum(-0.3 - 400 * (0.5 - np.abs(phases)) ** 2, -200)
    values = {"corner": corner, "target": 1e-12, "budget": dict(BUDGET), "width_ui": 0.5, "height_mv": 480.0,
              "estimate_log10": -100.0, "phase_ui": phases.tolist(), "log10_rate": rates.tolist()}
    values.update(change)
    return values


def folder(tmp_path, values):
    run = tmp_path / values.get("corner", "nocorner")
    (run / "model").mkdir(parents=True)
    (run / "model" / "bathtub.json").write_text(json.dumps(values))
    return run


def test_known_record_reads_back(tmp_path):
    read = bathtub_figure.read(folder(tmp_path, record()) / "model" / "bathtub.json")
    assert read["corner"] == "slow" and read["budget"].bounded == pytest.approx(5e-12)
    assert read["phases"][0] == pytest.approx(-0.5) and read["rates"][100] == pytest.approx(-100.3)
    assert read["width_ui"] == 0.5


@pytest.mark.parametrize("change", [
    {"phase_ui": [0.0, 0.1]},
    {"log10_rate": [0.0] * 200},
    {"log10_rate": [math.nan] * 201},
    {"phase_ui": list(np.linspace(0.5, -0.5, 201))},
    {"budget": dict(BUDGET, noise=-0.01)},
    {"budget": dict(BUDGET, jitter=1e-12)},
    {"corner": ""},
    {"width_ui": "wide"},
], ids=["two phases", "short rates", "NaN", "decreasing", "negative noise", "unknown term", "no corner", "text"])
def test_garbled_record_fails(tmp_path, change):
    with pytest.raises(ValueError):
        bathtub_figure.read(folder(tmp_path, record(**change)) / "model" / "bathtub.json")


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError):
        bathtub_figure.read(tmp_path / "model" / "bathtub.json")
    values = record()
    del values["estimate_log10"]
    with pytest.raises(ValueError):
        bathtub_figure.read(folder(tmp_path, values) / "model" / "bathtub.json")


def test_figure_is_written(tmp_path):
    runs = [folder(tmp_path, record(corner)) for corner in ("typical", "slow")]
    path = tmp_path / "bathtub.png"
    sys.argv = ["bathtub_figure.py", *map(str, runs), "--png", str(path)]
    assert bathtub_figure.main() == 0
    assert path.stat().st_size > 1000


def test_runs_of_different_budgets_or_one_corner_twice_fail(tmp_path):
    typical = folder(tmp_path, record("typical"))
    slow = folder(tmp_path, record("slow", budget=dict(BUDGET, random=10e-12)))
    for runs in ([typical, slow], [typical, typical]):
        sys.argv = ["bathtub_figure.py", *map(str, runs), "--png", str(tmp_path / "bathtub.png")]
        with pytest.raises(ValueError):
            bathtub_figure.main()
    assert not (tmp_path / "bathtub.png").exists()


def test_lane_records_are_read_from_the_lane_part(tmp_path):
    run = folder(tmp_path, record("slow"))
    lane = run / "lane"
    lane.mkdir()
    (run / "model" / "bathtub.json").rename(lane / "bathtub.json")
    path = tmp_path / "bathtub.png"
    sys.argv = ["bathtub_figure.py", str(run), "--bench", "model", "--png", str(path)]
    with pytest.raises(ValueError):
        bathtub_figure.main()
    sys.argv = ["bathtub_figure.py", str(run), "--bench", "lane", "--png", str(path)]
    assert bathtub_figure.main() == 0
