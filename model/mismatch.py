"""Seeded cap_cmim mismatch on the arrays of the charge model."""

import copy

import numpy as np

from model.charge import SarModel, TWIN_NAMES, UNIT_NAMES
from model.netlist import (NOMINAL_SLOPE, REFERENCE_DAC, SIGNAL_DAC, SLOPE_NODES, NetlistError,
                           cmim_capacitance)

# kit figure: sigma(C)/C = 1% / sqrt(area in um2), one draw per instance
CMIM_MATCHING = 0.01


def cmim_sigma(w, l):
    """Relative sigma of one cap_cmim instance, w and l in metres."""
    area = w * 1e6 * l * 1e6
    if area <= 0:
        raise ValueError("cap_cmim needs a positive area")
    return CMIM_MATCHING / np.sqrt(area)


def draw_node_errors(capacitors, corner, rng):
    """Capacitance error on each top node, every instance drawn on its own, in farad."""
    errors = {}
    for capacitor in capacitors:
        value = cmim_capacitance(capacitor.w, capacitor.l, corner)
        error = value * cmim_sigma(capacitor.w, capacitor.l) * rng.standard_normal()
        top = capacitor.nodes[0]
        errors[top] = errors.get(top, 0.0) + error
    return errors


def array_errors(subcircuits, corner="typ", seed=0, slope_code=NOMINAL_SLOPE):
    """Errors of cs, c_hold, c_r0, the ten units and the ten twins for one seed.

    The slope trim bits that sample VIN count with cs and the others with c_hold. The slope
    twins stay joined to R, so they count with c_r0. The R-load replica is left out because
    the model takes the tie voltage from the tie bench.
    """
    for required in (SIGNAL_DAC, REFERENCE_DAC):
        if required not in subcircuits:
            raise NetlistError(f"netlist has no subcircuit {required}")
    rng = np.random.default_rng(seed)
    signal = draw_node_errors(subcircuits[SIGNAL_DAC].cmim, corner, rng)
    reference = draw_node_errors(subcircuits[REFERENCE_DAC].cmim, corner, rng)

    missing = [name for name in ("s", *UNIT_NAMES) if name not in signal]
    missing += [name for name in ("r", *TWIN_NAMES) if name not in reference]
    if missing:
        raise NetlistError(f"no cap_cmim on nodes {missing}")

    selected = [node for bit, pair in SLOPE_NODES.items() if slope_code >> bit & 1 for node in pair]
    held = [node for bit, pair in SLOPE_NODES.items() if not slope_code >> bit & 1 for node in pair]
    slope = [node for pair in SLOPE_NODES.values() for node in pair]
    return {
        "cs": signal["s"] + sum(signal.get(node, 0.0) for node in selected),
        "c_hold": sum(signal.get(node, 0.0) for node in held),
        "c_r0": reference["r"] + sum(reference.get(node, 0.0) for node in slope),
        "units": np.array([signal[name] for name in UNIT_NAMES]),
        "twins": np.array([reference[name] for name in TWIN_NAMES]),
    }


def with_errors(model, errors):
    """Copy of a SarModel with capacitance errors added, its other effects kept."""
    changed = copy.copy(model)
    changed.cs = model.cs + errors["cs"]
    changed.c_hold = model.c_hold + errors["c_hold"]
    changed.c_r0 = model.c_r0 + errors["c_r0"]
    changed.units = model.units + errors["units"]
    changed.twins = model.twins + errors["twins"]
    if min(changed.cs, changed.c_r0) <= 0 or np.any(changed.units <= 0) or np.any(changed.twins <= 0):
        raise ValueError("a capacitance error leaves an array capacitance at or below zero")
    return changed


def mismatched(model: SarModel, subcircuits, corner="typ", seed=0, slope_code=NOMINAL_SLOPE):
    return with_errors(model, array_errors(subcircuits, corner, seed, slope_code))
