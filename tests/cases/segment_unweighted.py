#!/usr/bin/env python3
# ==============================================================================
# segment_unweighted.py    Segment netlist with its weight taken out
# ==============================================================================

import re
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
SOURCE = ROOT / "circuits" / "segment.sp"
TARGET = Path(__file__).with_suffix(".sp")

BANNER = """* ==============================================================================
* segment_unweighted.sp   Segment netlist with its weight taken out
* ==============================================================================

* Written by tests/cases/segment_unweighted.py from circuits/segment.sp, with
* every weight parameter removed and the cells renamed; do not edit.
"""

# the cell's note on weights, which the copy no longer carries
WEIGHT_NOTE = re.compile(r"^\* Every subcircuit below takes a weight.*?\n\n", re.M | re.S)

# weight forms of the cell, in the order they are removed
FORMS = [
    (re.compile(r"\s+weight=1\b"), ""),
    (re.compile(r"\s+weight=\{weight\}"), ""),
    (re.compile(r"\s+m=\{weight\}"), ""),
    (re.compile(r"c=\{([0-9.]+f)\*weight\}"), r"c=\1"),
]
NAME = re.compile(r"\bsegment(_\w+)?\b")


class CopyError(ValueError):
    pass


def code_line(line):
    """A netlist line without its trailing comment, and the comment."""
    if line.lstrip().startswith("*"):
        return "", line
    code, mark, comment = line.partition("$")
    return code, mark + comment


def unweighted(text):
    """The segment netlist with no weight, its cells named unweighted_*."""
    if ".subckt segment " not in text:
        raise CopyError("the source holds no subcircuit segment")
    body = text.split("\n", 3)[3] if text.startswith("* ===") else text
    body = WEIGHT_NOTE.sub("", body, count=1)

    lines = []
    for line in body.splitlines():
        code, comment = code_line(line)
        for pattern, replacement in FORMS:
            code = pattern.sub(replacement, code)
        if re.search(r"\bweight\b", code):
            raise CopyError(f"a weight form the copy does not know: {line.strip()}")
        code = NAME.sub(lambda match: "unweighted" + (match.group(1) or ""), code)
        lines.append((code + comment).rstrip())
    return BANNER + "\n" + "\n".join(lines).strip("\n") + "\n"


def main():
    TARGET.write_text(unweighted(SOURCE.read_text()))
    print(f"wrote {TARGET.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
