"""SNDR of a coherently sampled sine from its code record."""

import math

import numpy as np


def coherent_cycles(samples, cycles_wanted):
    """Largest cycle count up to cycles_wanted that shares no factor with the record length."""
    for cycles in range(int(cycles_wanted), 0, -1):
        if math.gcd(cycles, samples) == 1:
            return cycles
    raise ValueError("no coherent cycle count")


def sine_codes(bits, samples, cycles, amplitude=None, offset=None, phase=0.1):
    """Codes of an ideal N-bit quantizer (floor, clipped) for a sine in LSB."""
    full = 1 << bits
    amplitude = full / 2 if amplitude is None else amplitude
    offset = full / 2 if offset is None else offset
    n = np.arange(samples)
    signal = offset + amplitude * np.sin(2 * np.pi * cycles * n / samples + phase)
    return np.clip(np.floor(signal), 0, full - 1).astype(np.int64)


def power_spectrum(codes):
    """One-sided power per bin of the record, no window."""
    record = np.asarray(codes, dtype=float).ravel()
    spectrum = np.abs(np.fft.rfft(record)) ** 2
    spectrum[1:] *= 2
    if record.size % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def sndr(codes, signal_bin=None):
    """Signal over noise and distortion in dB. DC and the signal bin are left out of the noise.

    The record must hold a whole number of input cycles, because without a window any
    leakage from the signal bin counts as noise.
    """
    power = power_spectrum(codes)
    if power.size < 3:
        raise ValueError("record too short")
    if signal_bin is None:
        signal_bin = 1 + int(np.argmax(power[1:]))
    if not 0 < signal_bin < power.size:
        raise ValueError(f"signal bin {signal_bin} outside 1..{power.size - 1}")
    noise = power[1:].sum() - power[signal_bin]
    if noise <= 0:
        return math.inf
    return 10 * math.log10(power[signal_bin] / noise)


def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02
