"""Noise estimates of the conversion: kT/C of the switched arrays and the comparator's .noise."""

import math
from pathlib import Path

import numpy as np

from model.blocks import BenchError, block_figures
from model.charge import BITS, CHAIN, SHARED

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# charge nodes: S, the held slope trim, ten units, R, ten twins
S = 0
HOLD = 1
UNITS = slice(2, 12)
R = 12
TWINS = slice(13, 23)
NODES = 23

# the twins tied with C_R0 to make VDD/2, u2 to u6 and c0
TIED = 6


def thermal_energy(temperature_c):
    return BOLTZMANN * (temperature_c + ZERO_CELSIUS)


def node_capacitances(model):
    capacitances = np.zeros(NODES)
    capacitances[S] = model.cs
    capacitances[HOLD] = model.c_hold
    capacitances[UNITS] = model.units
    capacitances[R] = model.c_r0 + model.c_r_parasitic
    capacitances[TWINS] = model.twins
    return capacitances


def open_switches(covariance, capacitances, group, kt):
    """Charge covariance after the nodes in group are joined, settle and are parted again.

    The total charge of the group is kept and spread in proportion to capacitance, and the
    parting leaves each node with the thermal charge of the joined network, kT (C - C C'/sum C).
    """
    group = np.asarray(group)
    share = capacitances[group] / capacitances[group].sum()
    transfer = np.eye(covariance.shape[0])
    transfer[np.ix_(group, group)] = np.outer(share, np.ones(group.size))
    partition = kt * (np.diag(capacitances[group]) - np.outer(capacitances[group], share))
    result = transfer @ covariance @ transfer.T
    result[np.ix_(group, group)] += partition
    return result


def charge_covariance(model, temperature_c):
    """Covariance of the node charges (C^2) once sampling, tie and halvings are done.

    Every node starts from its own reset (sampling on S, precharge or clear elsewhere). R is
    then tied with the twins of u2 to u6 and c0, and both chains are halved in turn.
    """
    kt = thermal_energy(temperature_c)
    capacitances = node_capacitances(model)
    covariance = np.diag(kt * capacitances)

    units = np.arange(NODES)[UNITS]
    twins = np.arange(NODES)[TWINS]
    covariance = open_switches(covariance, capacitances, [R, *twins[:TIED]], kt)
    for chain in (units[CHAIN], twins[CHAIN]):
        for first, second in zip(chain[:-1], chain[1:]):
            covariance = open_switches(covariance, capacitances, [first, second], kt)
    return covariance


def decision_weights(model, decision):
    """Weights that turn node charges into the input-referred voltage at a decision (0 is the MSB).

    The comparator sees Q_S/C_S - Q_R/C_R, and the referral factor C_S/Cs brings that to the input.
    """
    if not 0 <= decision < BITS:
        raise ValueError(f"decision {decision} outside 0..{BITS - 1}")
    shared = min(decision, SHARED)
    c_s = model.cs + model.c_hold + model.units[:shared].sum()
    c_r = model.c_r0 + model.c_r_parasitic + model.twins[:shared].sum()
    weights = np.zeros(NODES)
    weights[S] = weights[HOLD] = 1.0
    weights[UNITS.start:UNITS.start + shared] = 1.0
    weights[R] = -c_s / c_r
    weights[TWINS.start:TWINS.start + shared] = -c_s / c_r
    return weights / model.cs


def ktc_sigma(model, temperature_c, decision=BITS - 1):
    """Input-referred kT/C noise at one decision, in volt rms, every unit taken as kept."""
    weights = decision_weights(model, decision)
    return float(np.sqrt(weights @ charge_covariance(model, temperature_c) @ weights))


def root_sum_square(*terms):
    return math.sqrt(sum(term * term for term in terms))


def boxcar_sigma(frequency, density, integration_time):
    """Rms of a noise density (V/sqrt(Hz), one-sided) averaged over integration_time.

    Integrating for a time T weights the spectrum with sinc^2(pi f T), whose noise bandwidth
    is 1/(2T). The sum runs over the given frequencies only, trapezoid in f.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("need matching frequency and density arrays of two points or more")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("frequencies must rise and densities be finite and positive")
    weight = np.sinc(frequency * integration_time) ** 2
    power = weight * density ** 2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


def noisy_codes(model, vin, comparator_sigma, temperature_c, rng):
    """Codes with kT/C charge noise and comparator noise drawn for every conversion.

    The charge noise of each node comes from charge_covariance, and a dumped unit carries
    the reset noise of its dump switch instead. Comparator noise is drawn anew at every
    decision at the comparator's input, so its weight on the input follows the referral factor.
    """
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    kt = thermal_energy(temperature_c)
    charges = rng.multivariate_normal(np.zeros(NODES), charge_covariance(model, temperature_c),
                                      size=vin.size, method="eigh").T
    unit_v = model.unit_voltages()
    twin_v = model.twin_voltages()
    leak_s = model.leakage_s * model.clock_period
    leak_r = model.leakage_r * model.clock_period

    q_s = (model.cs * vin + model.c_hold * model.vdd / 2 + model.sampler_injection(vin)
           + charges[S] + charges[HOLD])
    c_s = model.cs + model.c_hold
    c_r = model.c_r0 + model.c_r_parasitic
    q_r = c_r * twin_v[0] + charges[R]

    weights = 1 << np.arange(BITS - 1, -1, -1)
    codes = np.zeros(vin.size, dtype=np.int64)
    for n in range(BITS):
        drift_s, drift_r = model.drift(n, vin)
        q_s = q_s + leak_s + drift_s
        q_r = q_r + leak_r + drift_r
        dump = q_s / c_s - q_r / c_r + model.offset + comparator_sigma * rng.standard_normal(vin.size) > 0
        codes += weights[n] * dump
        if n == SHARED:
            break

        extra_kept, extra_dumped, extra_twin = model.share_extras(n)
        kept = model.units[n] * unit_v[n] + model.leakage_kept[n] + extra_kept + charges[UNITS.start + n]
        dumped = (model.dump_injection[n] + model.leakage_dumped[n] + extra_dumped
                  + math.sqrt(kt * model.units[n]) * rng.standard_normal(vin.size))
        q_s = q_s + np.where(dump, dumped, kept)
        c_s += model.units[n]
        q_r = q_r + model.twins[n] * twin_v[n] + extra_twin + charges[TWINS.start + n]
        c_r += model.twins[n]
    return codes


def read_spectrum(path):
    """Frequency and density columns of an ngspice wrdata file of one noise vector."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"noise spectrum not found: {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2:
        raise ValueError(f"{path}: expected two columns of two rows or more")
    return table[:, 0], table[:, 1]


def comparator_noise(header, netlist, folder):
    """Comparator sigma at its input (V) and the integration time (s), from the noise benches."""
    spectrum = Path(folder) / "noise_density.txt"
    spectrum.unlink(missing_ok=True)
    points = block_figures("noise", header, netlist, folder, ["noise_points"])["noise_points"]
    frequency, density = read_spectrum(spectrum)
    if frequency.size != points:
        raise BenchError(f"noise run wrote {frequency.size} of its {points:.0f} points")

    integration = block_figures("noise_timing", header, netlist, folder, ["integration_ns"])["integration_ns"] * 1e-9
    if integration <= 0:
        raise BenchError("noise timing run found no end of integration")
    return boxcar_sigma(frequency, density, integration), integration
