#!/usr/bin/env python3
# ==============================================================================
# bathtub_figure.py        Model bathtub at every corner
# ==============================================================================

# Draws the bathtubs that finished model bench runs wrote, for example
#   python3 benches/bathtub_figure.py build/signoff/kazel/spec/model/{typical,slow,fast} --png bathtub.png

import argparse
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kazel import stateye  # noqa: E402

FIGURE  = ROOT / "doc" / "figures" / "bathtub.png"
FLOOR   = -20              # log10, lowest rate drawn
NUMBERS = ("target", "width_ui", "height_mv", "estimate_log10")


def read(path):
    """One corner's bathtub record, checked."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no bathtub record {path}")
    try:
        record = json.loads(path.read_text())
        corner = record["corner"]
        budget = stateye.Budget(**record["budget"]).check()
        phases = [float(value) for value in record["phase_ui"]]
        rates = [float(value) for value in record["log10_rate"]]
        numbers = {name: float(record[name]) for name in NUMBERS}
    except (ValueError, KeyError, TypeError) as error:
        raise ValueError(f"garbled bathtub record {path}: {error}") from None
    if not isinstance(corner, str) or not corner:
        raise ValueError(f"{path} names no corner")
    if len(phases) < 3 or len(phases) != len(rates):
        raise ValueError(f"{path} holds {len(phases)} phases and {len(rates)} rates")
    if not all(math.isfinite(value) for value in phases + rates + list(numbers.values())):
        raise ValueError(f"{path} holds a value that is not finite")
    if any(later <= earlier for earlier, later in zip(phases, phases[1:])):
        raise ValueError(f"{path} holds phases that do not increase")
    return {"corner": corner, "budget": budget, "phases": phases, "rates": rates, **numbers}


def plot(records, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    budgets = {record["budget"] for record in records}
    targets = {record["target"] for record in records}
    if len(budgets) != 1 or len(targets) != 1:
        raise ValueError("the runs assume different budgets or target rates")
    budget, target = budgets.pop(), targets.pop()

    figure, axes = pyplot.subplots(figsize=(4.0, 2.8), dpi=100)
    for record in sorted(records, key=lambda record: record["corner"]):
        axes.plot(record["phases"], record["rates"], linewidth=1.2,
                  label=f"{record['corner']}: {record['width_ui']:.2f} UI, {record['height_mv']:.0f} mV")
    axes.axhline(math.log10(target), color="gray", linestyle=":", linewidth=1)
    axes.set_ylim(FLOOR, 0.5)
    axes.set_xlim(-0.5, 0.5)
    axes.set_xlabel("phase from the sampling phase (UI)")
    axes.set_ylabel("log10 error rate")
    axes.set_title(f"RJ {budget.random * 1e12:g} ps rms, DJ +/-{budget.bounded * 1e12:.1f} ps dual-Dirac, "
                   f"noise {budget.noise * 1e3:g} mV rms", fontsize=7)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, title=f"eye at {target:g}", title_fontsize=6, loc="lower center")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)
    return path


def main():
    parser = argparse.ArgumentParser(description="bathtubs of finished model or lane bench runs")
    parser.add_argument("folders", nargs="+", help="run folders of the model or lane bench, one a corner")
    parser.add_argument("--bench", choices=("model", "lane"), default="model",
                        help="lane: the budget with the supply term of the lane's own rail")
    parser.add_argument("--png", default=str(FIGURE))
    options = parser.parse_args()
    records = [read(Path(folder) / options.bench / "bathtub.json") for folder in options.folders]
    corners = [record["corner"] for record in records]
    if len(set(corners)) != len(corners):
        raise ValueError(f"a corner is given twice: {corners}")
    plot(records, options.png)
    print(f"# wrote {options.png} for {', '.join(sorted(corners))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
