#!/usr/bin/env python3
"""PSP MOS instances of a cell as flattened from the project's netlists, by block."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"^sg13_(lv|hv)_[np]mos$", re.IGNORECASE)


def subcircuits(paths):
    """Each subcircuit's instances as (name, cell) pairs, continuations joined."""
    cells = {}
    current = None
    for path in paths:
        lines = []
        for line in Path(path).read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                cells[current] = []
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                model = next(word for word in reversed(words) if "=" not in word)
                cells[current].append((words[0], model.lower()))
    return cells


def count(cells, cell):
    """MOS of cell, flattened."""
    if DEVICE.match(cell):
        return 1
    if cell not in cells:
        return 0
    return sum(count(cells, model) for _, model in cells[cell])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", nargs="?", default="sar10")
    args = parser.parse_args()
    cells = subcircuits(sorted((ROOT / "circuits").glob("*.spice")))
    if args.cell not in cells:
        sys.exit(f"mos_count: no subcircuit {args.cell}")
    blocks = Counter()
    for name, model in cells[args.cell]:
        blocks[f"{name.lower()} ({model})"] += count(cells, model)
    for block, number in blocks.items():
        print(f"{block}: {number}")
    print(f"psp_mos_{args.cell} = {count(cells, args.cell)}")


if __name__ == "__main__":
    main()
