#!/usr/bin/env python3
# ==============================================================================
# symbols.py               Symbol versions the AMI library needs
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

# Newest version of each family that the library may need. GCC 8 shipped
# GLIBCXX_3.4.25 with CXXABI_1.3.11 and a libgcc_s up to GCC_7.0.0.
FLOORS = {
    "GLIBC":   (2, 28),
    "GLIBCXX": (3, 4, 25),
    "CXXABI":  (1, 3, 11),
    "GCC":     (7, 0, 0),
}

HEADER  = "DYNAMIC SYMBOL TABLE:"
ENTRY   = re.compile(r"^[0-9a-f]{8,16} .{7} \S+\s+[0-9a-f]{8,16}\s+(.*)$")
VERSION = re.compile(r"^\(?([A-Z]+)_([0-9]+(?:\.[0-9]+)*)\)?$")


class SymbolError(ValueError):
    pass


def dotted(version):
    return ".".join(str(part) for part in version)


# ------------------------------------------------------------------------------
# objdump -T
# ------------------------------------------------------------------------------

def needed(text):
    """Every symbol version named in the output of objdump -T, by family."""
    lines = text.splitlines()
    if HEADER not in (line.strip() for line in lines):
        raise SymbolError("no dynamic symbol table in the objdump output")
    start = [line.strip() for line in lines].index(HEADER) + 1

    found = {}
    for line in lines[start:]:
        if not line.strip():
            continue
        entry = ENTRY.match(line)
        if entry is None:
            raise SymbolError(f"unparsed objdump line: {line.strip()}")
        words = entry.group(1).split()
        if len(words) == 1 or (len(words) == 2 and words[0].strip("()") == "Base"):
            continue
        version = VERSION.match(words[0]) if len(words) == 2 else None
        if version is None:
            raise SymbolError(f"unparsed objdump line: {line.strip()}")
        family, number = version.group(1), tuple(int(part) for part in version.group(2).split("."))
        found.setdefault(family, set()).add(number)
    if not found:
        raise SymbolError("the dynamic symbol table names no symbol version")
    return {family: sorted(numbers) for family, numbers in found.items()}


def beyond(found):
    """Versions past their family's floor, and families that have none."""
    problems = []
    for family, numbers in sorted(found.items()):
        if family not in FLOORS:
            problems.append(f"{family}_{dotted(numbers[-1])} is of a family with no floor")
            continue
        newer = [number for number in numbers if number > FLOORS[family]]
        problems += [f"{family}_{dotted(number)} is newer than {family}_{dotted(FLOORS[family])}"
                     for number in newer]
    return problems


def dump(library):
    library = Path(library)
    if not library.is_file():
        raise SymbolError(f"no library {library}")
    try:
        done = subprocess.run(["objdump", "-T", str(library)], capture_output=True, text=True)
    except FileNotFoundError:
        raise SymbolError("objdump is not installed") from None
    if done.returncode != 0:
        raise SymbolError(f"objdump -T {library} failed: {done.stderr.strip()}")
    return done.stdout


def check(library):
    """Needed versions of a built library, raising if any is past its floor."""
    found = needed(dump(library))
    problems = beyond(found)
    if problems:
        raise SymbolError(f"{library} needs " + "; ".join(problems))
    return found


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1:
        print("usage: symbols.py LIBRARY", file=sys.stderr)
        return 2
    library = arguments[0]
    try:
        found = needed(dump(library))
    except SymbolError as error:
        print(f"symbols: {error}", file=sys.stderr)
        return 1
    for family, numbers in sorted(found.items()):
        floor = f" (at most {dotted(FLOORS[family])})" if family in FLOORS else ""
        print(f"# {library}: {family} {', '.join(dotted(number) for number in numbers)}{floor}")
    problems = beyond(found)
    for problem in problems:
        print(f"symbols: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
