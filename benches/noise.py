#!/usr/bin/env python3
"""Total input-referred noise at the LSB decisions: comparator .noise plus kT/C, an estimate."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.blocks import capacitance_model, corner_from_environment, run_bench  # noqa: E402
from model.noise import comparator_noise, ktc_sigma, root_sum_square  # noqa: E402


def main():
    corner = corner_from_environment("noise")

    # A static offset does not change the noise, so only the arrays' capacitances are needed.
    model, _ = capacitance_model(corner.header, corner.netlist, corner.folder, corner.vdd, corner.cap)
    comparator, integration = comparator_noise(corner.header, corner.netlist, corner.folder)

    # the last decision has the largest referral factor
    referral = model.referral_factors()[-1]
    ktc = ktc_sigma(model, corner.temperature)
    lsb = corner.vdd / 1024
    total = root_sum_square(ktc, comparator * referral)

    print(f"noise_lsb = {total / lsb:.4f}")
    print(f"ktc_noise_lsb = {ktc / lsb:.4f}")
    print(f"comparator_noise_uv = {comparator * 1e6:.2f}")
    print(f"integration_ns = {integration * 1e9:.4f}")
    print(f"referral_factor = {referral:.4f}")
    return 0


if __name__ == "__main__":
    run_bench("noise", main)
