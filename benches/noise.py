#!/usr/bin/env python3
"""Total input-referred noise at the LSB decisions: comparator .noise plus kT/C, an estimate."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.blocks import BenchError, build_model  # noqa: E402
from model.noise import comparator_noise, ktc_sigma, root_sum_square  # noqa: E402


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        cap_corner = os.environ["SIGNOFF_CAP"]
    except KeyError as missing:
        raise SystemExit(f"noise: {missing} is not set; run it through signoff")

    model, _ = build_model(header, netlist, folder, vdd, cap_corner)
    comparator, integration = comparator_noise(header, netlist, folder)

    # the last decision has the largest referral factor
    referral = model.referral_factors()[-1]
    ktc = ktc_sigma(model, temperature)
    lsb = vdd / 1024
    total = root_sum_square(ktc, comparator * referral)

    print(f"noise_lsb = {total / lsb:.4f}")
    print(f"ktc_noise_lsb = {ktc / lsb:.4f}")
    print(f"comparator_noise_uv = {comparator * 1e6:.2f}")
    print(f"integration_ns = {integration * 1e9:.4f}")
    print(f"referral_factor = {referral:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        sys.stderr.write(f"noise: {error}\n")
        sys.exit(1)
