#!/usr/bin/env python3
"""Runs the SAR control's Icarus benches and prints their figure."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "sar_logic.sv"

BENCHES = {
    "reset": ("sar_logic_reset_tb.sv", "unknown_outputs"),
    "bench": ("sar_logic_tb.sv", "failures"),
}

# a guard only: both benches end after a fixed number of clock cycles in well under a minute
TIMEOUT_S = 120


def fail(message, log=None):
    print(f"run.py: {message}", file=sys.stderr)
    if log is not None:
        print(f"run.py: see {log}", file=sys.stderr)
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args()
    source, figure = BENCHES[args.bench]

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench" / args.bench)
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{args.bench}.vvp"
    log = work / f"{args.bench}.log"
    image.unlink(missing_ok=True)

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(RTL), str(Path(__file__).parent / source)],
        capture_output=True, text=True)
    (work / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        fail("compilation failed", work / "iverilog.log")

    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             cwd=work, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        fail(f"simulation did not finish within {TIMEOUT_S} s")
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"vvp exited with {run.returncode}", log)

    # the figure is printed last, just before $finish, so its presence means the bench finished
    values = re.findall(rf"^{figure} = (\d+)$", run.stdout, re.MULTILINE)
    if len(values) != 1:
        fail(f"the bench did not report {figure}", log)

    print(f"{figure} = {values[0]}")


if __name__ == "__main__":
    main()
