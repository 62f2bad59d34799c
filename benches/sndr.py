#!/usr/bin/env python3
"""SNDR of the charge model for a -0.5 dBFS coherent sine, with kT/C and comparator noise."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.blocks import build_model, corner_from_environment, run_bench  # noqa: E402
from model.noise import comparator_noise, noisy_codes  # noqa: E402
from model.spectrum import coherent_cycles, sndr  # noqa: E402

SAMPLES = 4096
SAMPLE_RATE = 1e6
LEVEL_DBFS = -0.5
# the model is static, so the input frequency only picks the sampled phases
CYCLES_WANTED = 2000


def sine(vdd, samples, cycles):
    amplitude = vdd / 2 * 10 ** (LEVEL_DBFS / 20)
    n = np.arange(samples)
    return vdd / 2 + amplitude * np.sin(2 * np.pi * cycles * n / samples + 0.1)


def main():
    corner = corner_from_environment("sndr")

    model, inputs = build_model(corner.header, corner.netlist, corner.folder, corner.vdd, corner.cap)
    comparator, _ = comparator_noise(corner.header, corner.netlist, corner.folder)

    cycles = coherent_cycles(SAMPLES, CYCLES_WANTED)
    vin = sine(corner.vdd, SAMPLES, cycles)

    # offset left after trim, the worse of its two signs; the same noise draw for both
    residual = inputs["offset_residual_mv"] * 1e-3
    noisy, quiet = [], []
    for sign in (1, -1):
        model.offset = sign * residual
        codes = noisy_codes(model, vin, comparator, corner.temperature, np.random.default_rng(corner.seed))
        noisy.append(sndr(codes, cycles))
        quiet.append(sndr(model.codes(vin), cycles))

    print(f"offset_residual_mv = {inputs['offset_residual_mv']:.4f}")
    print(f"sndr_db = {min(noisy):.3f}")
    print(f"sndr_noise_free_db = {min(quiet):.3f}")
    print(f"input_khz = {cycles / SAMPLES * SAMPLE_RATE / 1e3:.3f}")
    return 0


if __name__ == "__main__":
    run_bench("sndr", main)
