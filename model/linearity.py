"""DNL, INL and missing codes from a ramp histogram or from transition voltages."""

from dataclasses import dataclass

import numpy as np

BITS = 10


@dataclass
class Linearity:
    """DNL of codes 1..2^N-2 and INL at the 2^N-1 transitions, in LSB, end-point fit."""

    dnl: np.ndarray
    inl: np.ndarray
    missing_codes: int
    worst_dnl: float
    worst_inl: float


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no values")
    return float(values[np.argmax(np.abs(values))])


def end_point_inl(dnl):
    """Accumulated DNL at each transition, with the line through both end points removed."""
    edges = np.concatenate(([0.0], np.cumsum(dnl)))
    return edges - np.linspace(edges[0], edges[-1], edges.size)


def summarize(dnl, inl, missing):
    return Linearity(dnl=dnl, inl=inl, missing_codes=int(missing),
                     worst_dnl=worst(dnl), worst_inl=worst(inl))


def from_histogram(codes, bits=BITS):
    """Linearity of a slow uniform ramp that overdrives both ends.

    The end codes collect the overdrive, so they are left out of the average.
    """
    codes = np.asarray(codes, dtype=np.int64).ravel()
    if codes.min() < 0 or codes.max() >= 1 << bits:
        raise ValueError(f"codes outside 0..{(1 << bits) - 1}")
    hits = np.bincount(codes, minlength=1 << bits)[1:-1].astype(float)
    if hits.sum() == 0:
        raise ValueError("no hits on the inner codes")
    dnl = hits / hits.mean() - 1.0
    return summarize(dnl, end_point_inl(dnl), np.count_nonzero(hits == 0))


def from_transitions(transitions, bits=BITS, tolerance=1e-6):
    """Linearity from the 2^N-1 transition voltages (T[k-1] is where code k begins).

    The LSB is the end-point one, (T[last] - T[first]) / (2^N - 2). A code narrower than
    tolerance (in LSB) counts as missing.
    """
    transitions = np.asarray(transitions, dtype=float).ravel()
    if transitions.size != (1 << bits) - 1:
        raise ValueError(f"expected {(1 << bits) - 1} transitions, got {transitions.size}")
    lsb = (transitions[-1] - transitions[0]) / (transitions.size - 1)
    if lsb <= 0:
        raise ValueError("transitions do not rise")
    widths = np.diff(transitions) / lsb
    dnl = widths - 1.0
    ideal = transitions[0] + lsb * np.arange(transitions.size)
    inl = (transitions - ideal) / lsb
    return summarize(dnl, inl, np.count_nonzero(widths < tolerance))
