#!/usr/bin/env python3
# ==============================================================================
# training_figure.py       Training trace of the model at every corner
# ==============================================================================

# Writes doc/figures/training_taps.png from the model bench logs of a whole
# sign-off run, for example
#   python3 benches/training_figure.py build/signoff/kazel/spec/model/{typical,slow,fast}

import argparse
import re
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kazel import model  # noqa: E402

Eye = namedtuple("Eye", "height width")

LINE = re.compile(r"^# model at corner (\w+), eyes at 1e-12 by tap: (.+); trained k=(\d), .+$", re.M)
ITEM = re.compile(r"^k=(\d) (-?[0-9.]+) mV (-?[0-9.]+) UI$")


def eyes(text):
    """Corner, eye at 1e-12 by tap (height in volts and width in UI) and the trained tap,
    from one model bench log."""
    found = LINE.findall(text)
    if len(found) != 1:
        raise ValueError(f"the log holds {len(found)} lines of eyes at 1e-12 by tap, not one")
    corner, items, trained = found[0]
    values = {}
    for item in items.split(", "):
        match = ITEM.match(item.strip())
        if not match:
            raise ValueError(f"unreadable eye {item!r}")
        values[int(match.group(1))] = Eye(float(match.group(2)) * 1e-3, float(match.group(3)))
    if sorted(values) != list(model.TAPS):
        raise ValueError(f"eyes for taps {sorted(values)}, not 0 to 4")
    return corner, (values, int(trained))


def main():
    parser = argparse.ArgumentParser(description="training trace of the model from model bench logs")
    parser.add_argument("folders", nargs="+", help="run folders of the model bench, one a corner")
    parser.add_argument("--png", default=str(model.FIGURE))
    options = parser.parse_args()
    traces = dict(eyes((Path(folder) / "command.log").read_text()) for folder in options.folders)
    model.plot_training(traces, options.png)
    print(f"# wrote {options.png} for {', '.join(sorted(traces))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
