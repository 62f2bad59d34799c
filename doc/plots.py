#!/usr/bin/env python3
"""Plots for the README from a signoff run: ramp codes of the transistors against the model.

Usage: python3 doc/plots.py build/signoff/sar   (writes doc/plots/ramp.png)
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_codes(path):
    rows = [line.split() for line in path.read_text().splitlines()
            if line and not line.startswith("#") and not line.startswith("vin_v")]
    return [[float(row[0]), int(row[2]), int(row[3])] for row in rows]


def main(run_folder):
    tables = sorted(Path(run_folder).glob("**/ramp/*/codes.txt"))
    if not tables:
        raise SystemExit(f"no ramp codes under {run_folder}")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    for table in tables:
        corner = table.parent.name
        rows = read_codes(table)
        vin = [row[0] for row in rows]
        top.plot(vin, [row[1] for row in rows], "o", label=f"transistors, {corner}")
        top.plot(vin, [row[2] for row in rows], "x", color=top.lines[-1].get_color(), label=f"model, {corner}")
        bottom.plot(vin, [row[1] - row[2] for row in rows], "o-", label=corner)
    top.set_ylabel("code")
    top.legend(fontsize=7)
    top.set_title("8-point DC ramp at 1 MS/s, transistors (extracted comparator) against the model")
    bottom.axhspan(-1, 1, color="0.9")
    bottom.set_ylabel("transistors - model (LSB)")
    bottom.set_xlabel("VIN (V)")
    figure.tight_layout()
    out = Path(__file__).resolve().parent / "plots" / "ramp.png"
    figure.savefig(out, dpi=80)
    print(out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sar")
