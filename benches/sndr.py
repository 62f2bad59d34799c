#!/usr/bin/env python3
"""SNDR of the charge model for a -0.5 dBFS coherent sine near fs/2, with kT/C, comparator noise
and the sampler's tracking distortion from a transistor run at the same corner."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.blocks import after_trim, build_model, corner_from_environment, run_bench, tracking_harmonics  # noqa: E402
from model.noise import comparator_noise, noisy_codes  # noqa: E402
from model.spectrum import coherent_cycles, sndr  # noqa: E402

SAMPLES = 4096
SAMPLE_RATE = 1e6
LEVEL_DBFS = -0.5
# 2039 cycles in 4096 samples: 497.8 kHz, where the sampler tracks worst
CYCLES_WANTED = 2039


def sine(vdd, samples, cycles, harmonics=None):
    """Sampled input, with the tracking harmonics (order: dBc) of the sampler added."""
    amplitude = vdd / 2 * 10 ** (LEVEL_DBFS / 20)
    phase = 2 * np.pi * cycles * np.arange(samples) / samples + 0.1
    vin = vdd / 2 + amplitude * np.sin(phase)
    for order, dbc in (harmonics or {}).items():
        vin += amplitude * 10 ** (dbc / 20) * np.sin(order * phase)
    return vin


def main():
    corner = corner_from_environment("sndr")

    model, inputs = build_model(corner.header, corner.netlist, corner.folder, corner.vdd, corner.cap)
    comparator, _ = comparator_noise(corner.header, corner.netlist, corner.folder)
    harmonics, thd = tracking_harmonics(corner.header, corner.netlist, corner.folder)

    cycles = coherent_cycles(SAMPLES, CYCLES_WANTED)
    vin = sine(corner.vdd, SAMPLES, cycles, harmonics)

    # trimmed at 27 C, the residual's worse sign; the same noise draw for both
    noisy, quiet = [], []
    for sign in (1, -1):
        trimmed = after_trim(model, inputs, sign)
        codes = noisy_codes(trimmed, vin, comparator, corner.temperature, np.random.default_rng(corner.seed))
        noisy.append(sndr(codes, cycles))
        quiet.append(sndr(trimmed.codes(vin), cycles))

    print(f"offset_residual_mv = {inputs['offset_residual_mv']:.4f}")
    print(f"sndr_db = {min(noisy):.3f}")
    print(f"sndr_noise_free_db = {min(quiet):.3f}")
    print(f"input_khz = {cycles / SAMPLES * SAMPLE_RATE / 1e3:.3f}")
    print(f"sampler_thd_dbc = {thd:.2f}")
    return 0


if __name__ == "__main__":
    run_bench("sndr", main)
