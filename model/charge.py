"""Charge model of the conversion: precharge, tie, halvings, sampling and ten decisions."""

import argparse
import sys
from collections.abc import Mapping

import numpy as np

BITS = 10
CODES = 1 << BITS

# signal units in the order they are shared, c4 closes the chain and is never shared
UNIT_NAMES = ("u2", "u3", "u4", "u5", "u6", "c0", "c1", "c2", "c3", "c4")
TWIN_NAMES = ("ru2", "ru3", "ru4", "ru5", "ru6", "rc0", "rc1", "rc2", "rc3", "rc4")
UNIT_SIZES = (16, 8, 4, 2, 1, 1, 1, 1, 1, 1)
SHARED = 9
CHAIN = slice(5, 10)

CLOCK_PERIOD = 62.5e-9


def per_unit(value, name):
    """Spread a scalar, a sequence or a mapping by unit name over the ten units."""
    if value is None:
        return np.zeros(len(UNIT_NAMES))
    if isinstance(value, Mapping):
        unknown = set(value) - set(UNIT_NAMES)
        if unknown:
            raise ValueError(f"{name}: unknown units {sorted(unknown)}")
        return np.array([float(value.get(unit, 0.0)) for unit in UNIT_NAMES])
    array = np.asarray(value, dtype=float)
    if array.ndim == 0:
        return np.full(len(UNIT_NAMES), float(array))
    if array.shape == (SHARED,):
        return np.append(array, 0.0)
    if array.shape == (len(UNIT_NAMES),):
        return array.copy()
    raise ValueError(f"{name}: expected a scalar, 9 or 10 values or a mapping, got shape {array.shape}")


def plain_function(spec):
    """A function of VIN for None (zero), a callable or a constant, else None."""
    if spec is None:
        return lambda vin: np.zeros_like(vin)
    if callable(spec):
        return lambda vin: np.broadcast_to(np.asarray(spec(vin), dtype=float), vin.shape)
    if np.ndim(spec) == 0:
        return lambda vin: np.full_like(vin, float(spec))
    return None


def injection_function(spec):
    """Sampler injection on S against VIN, from a constant, two (vin, charge) points or a callable."""
    plain = plain_function(spec)
    if plain is not None:
        return plain
    array = np.asarray(spec, dtype=float)
    if array.shape == (2, 2):
        (vin_a, charge_a), (vin_b, charge_b) = array
        if vin_a == vin_b:
            raise ValueError("sampler injection: the two points need different VIN")
        slope = (charge_b - charge_a) / (vin_b - vin_a)
        return lambda vin: charge_a + slope * (vin - vin_a)
    raise ValueError("sampler injection: expected a constant, ((vin, q), (vin, q)) or a callable")


def halve_chain(capacitances, start):
    """Voltages left on a chain after sharing each member with the next one in turn."""
    voltages = np.array(start, dtype=float)
    for k in range(1, len(voltages)):
        shared = capacitances[k - 1] + capacitances[k]
        voltages[k - 1] = voltages[k] = (
            capacitances[k - 1] * voltages[k - 1] + capacitances[k] * voltages[k]) / shared
    return voltages


def current_function(spec, name):
    """A current against VIN from a constant or (vin, current) points, linear between them."""
    plain = plain_function(spec)
    if plain is not None:
        return plain
    array = np.asarray(spec, dtype=float)
    if array.ndim == 2 and array.shape[1] == 2 and array.shape[0] >= 2 and np.all(np.diff(array[:, 0]) > 0):
        return lambda vin: np.interp(vin, array[:, 0], array[:, 1])
    raise ValueError(f"{name}: expected a constant, rising (vin, current) points or a callable")


class Leakage:
    """Leakage currents (A, positive charges the node) of the floating nodes of a conversion.

    A waiting unit sits at its precharge until its decision. A kept one stays there until its
    share; a dumped one sits at ground from its decision to its share. kept_unit and
    dumped_unit are what the unit itself gains in those states, kept_onto_s and dumped_onto_s
    what S gains because of it. twin is what a twin gains waiting at the tie voltage from the end
    of the tie to its share. s_current and r_current are the currents into S and R against
    VIN. Timing follows the converter's conversion table: S floats from the sampling instant
    (rising edge of cycle 3), R from the end of the tie half a period later, decision n (from 0)
    falls in the high phase n + 1 periods after sampling and unit n is shared at the next falling
    edge. Decisions are taken at the start of their high phase.
    """

    def __init__(self, kept_unit=0.0, kept_onto_s=0.0, dumped_unit=0.0, dumped_onto_s=0.0,
                 s_current=None, r_current=None, twin=0.0):
        self.kept_unit = per_unit(kept_unit, "kept_unit")
        self.kept_onto_s = per_unit(kept_onto_s, "kept_onto_s")
        self.dumped_unit = per_unit(dumped_unit, "dumped_unit")
        self.dumped_onto_s = per_unit(dumped_onto_s, "dumped_onto_s")
        self.s_current = current_function(s_current, "s_current")
        self.r_current = current_function(r_current, "r_current")
        self.twin = per_unit(twin, "twin")

    @staticmethod
    def decision_time(n, period):
        return (n + 1) * period

    def before_decision(self, n, vin, period):
        """Charge that S and R gain between decision n - 1 (or their floating) and decision n."""
        waiting = self.kept_onto_s[n:SHARED].sum()
        s = (self.s_current(vin) + waiting) * period
        r = self.r_current(vin) * (period / 2 if n == 0 else period)
        return s, r

    def at_share(self, n, period):
        """Charge that S and unit n together gain by the share, kept and dumped.

        The kept unit's own loss runs from the sampling instant, and it still feeds S for the
        half period after its decision. The dumped unit's charge before its dump is gone.
        """
        kept = (self.kept_unit[n] * (self.decision_time(n, period) + period / 2)
                + self.kept_onto_s[n] * period / 2)
        dumped = (self.dumped_unit[n] + self.dumped_onto_s[n]) * period / 2
        twin = self.twin[n] * self.decision_time(n, period)
        return kept, dumped, twin


class SarModel:
    """Noise-free conversion of the charge-sharing SAR, capacitances in farad, voltages in volt.

    cs is everything on S that samples VIN (sampling units, selected slope trim and the node's
    parasitic). c_hold is the unselected slope trim that joins S after sampling, half of it
    charged to VDD and half to ground. units and twins are the ten signal units u2..c4 and
    their twins, each with its node parasitic. c_r0 and c_r_parasitic sit on R, c_replica
    is the R-load replica on the discharged half of the tie.

    Effects, all zero by default: offset (V, added to V(S) - V(R) at every decision),
    sampler_injection (C onto S, against VIN), dump_injection (C left on a dumped unit),
    tie_error (V, added to the tie voltage), leakage_kept and leakage_dumped (C gained by a
    unit before its share, per branch), leakage_s and leakage_r (A into S and R from the
    sampling instant). kept_injection (C brought by a kept unit beyond its capacitance) and
    leakage (a Leakage of currents and floating times) come from the block benches. Per-unit
    effects take a scalar, 9 or 10 values or a mapping by unit name.
    """

    def __init__(self, cs, units, twins, c_r0, vdd=1.2, c_r_parasitic=0.0, c_replica=0.0,
                 c_hold=0.0, offset=0.0, sampler_injection=None, dump_injection=0.0,
                 tie_error=0.0, leakage_kept=0.0, leakage_dumped=0.0,
                 leakage_s=0.0, leakage_r=0.0, clock_period=CLOCK_PERIOD,
                 kept_injection=0.0, leakage=None):
        self.cs = float(cs)
        self.units = per_unit(units, "units")
        self.twins = per_unit(twins, "twins")
        self.c_r0 = float(c_r0)
        self.vdd = float(vdd)
        self.c_r_parasitic = float(c_r_parasitic)
        self.c_replica = float(c_replica)
        self.c_hold = float(c_hold)
        self.offset = float(offset)
        self.sampler_injection = injection_function(sampler_injection)
        self.dump_injection = per_unit(dump_injection, "dump_injection")
        self.tie_error = float(tie_error)
        self.leakage_kept = per_unit(leakage_kept, "leakage_kept")
        self.leakage_dumped = per_unit(leakage_dumped, "leakage_dumped")
        self.leakage_s = float(leakage_s)
        self.leakage_r = float(leakage_r)
        self.clock_period = float(clock_period)
        self.kept_injection = per_unit(kept_injection, "kept_injection")
        self.leakage = leakage
        if min(self.cs, self.c_r0) <= 0 or np.any(self.units <= 0) or np.any(self.twins <= 0):
            raise ValueError("every capacitance of the arrays must be positive")

    @classmethod
    def ideal(cls, unit=32.5e-15, vdd=1.2, **effects):
        """Exact binary units, no parasitics, tie at VDD/2."""
        sizes = np.array(UNIT_SIZES, dtype=float) * unit
        return cls(cs=32 * unit, units=sizes, twins=sizes, c_r0=32 * unit, vdd=vdd, **effects)

    @property
    def lsb(self):
        return self.vdd / CODES

    # reference side
    def tie_voltage(self):
        c_r = self.c_r0 + self.c_r_parasitic
        discharged = self.twins[:6].sum() + self.c_replica
        return c_r * self.vdd / (c_r + discharged) + self.tie_error

    def unit_voltages(self):
        voltages = np.full(len(UNIT_NAMES), self.vdd)
        voltages[CHAIN] = halve_chain(self.units[CHAIN], [self.vdd, 0, 0, 0, 0])
        return voltages

    def twin_voltages(self):
        tie = self.tie_voltage()
        voltages = np.full(len(TWIN_NAMES), tie)
        voltages[CHAIN] = halve_chain(self.twins[CHAIN], [tie, 0, 0, 0, 0])
        return voltages

    def referral_factors(self):
        """C(S) at each decision over the sampling capacitance, the gain from comparator to input."""
        c_s = self.cs + self.c_hold + np.concatenate(([0.0], np.cumsum(self.units[:SHARED])))
        return c_s / self.cs

    # block-bench effects, shared with the noisy conversion
    def drift(self, n, vin):
        """Leakage charge gained by S and R before decision n."""
        if self.leakage is None:
            return 0.0, 0.0
        return self.leakage.before_decision(n, vin, self.clock_period)

    def share_extras(self, n):
        """Charge that a kept and a dumped unit n bring to S beyond C V, and its twin to R."""
        kept = self.kept_injection[n]
        dumped = 0.0
        twin = 0.0
        if self.leakage is not None:
            leak_kept, leak_dumped, twin = self.leakage.at_share(n, self.clock_period)
            kept += leak_kept
            dumped += leak_dumped
        return kept, dumped, twin

    # conversion
    def bits(self, vin):
        """Decisions, MSB first, shape (10, len(vin))."""
        vin = np.atleast_1d(np.asarray(vin, dtype=float))
        unit_v = self.unit_voltages()
        twin_v = self.twin_voltages()
        leak_s = self.leakage_s * self.clock_period
        leak_r = self.leakage_r * self.clock_period

        # sampling instant
        q_s = self.cs * vin + self.c_hold * self.vdd / 2 + self.sampler_injection(vin)
        c_s = self.cs + self.c_hold
        c_r = self.c_r0 + self.c_r_parasitic
        q_r = c_r * twin_v[0]

        decisions = np.zeros((BITS, vin.size), dtype=bool)
        for n in range(BITS):
            drift_s, drift_r = self.drift(n, vin)
            q_s = q_s + leak_s + drift_s
            q_r = q_r + leak_r + drift_r
            dump = q_s / c_s - q_r / c_r + self.offset > 0
            decisions[n] = dump
            if n == SHARED:
                break

            # share unit n+1 and its twin
            extra_kept, extra_dumped, extra_twin = self.share_extras(n)
            kept = self.units[n] * unit_v[n] + self.leakage_kept[n] + extra_kept
            dumped = self.dump_injection[n] + self.leakage_dumped[n] + extra_dumped
            q_s = q_s + np.where(dump, dumped, kept)
            c_s += self.units[n]
            q_r = q_r + self.twins[n] * twin_v[n] + extra_twin
            c_r += self.twins[n]
        return decisions

    def codes(self, vin):
        weights = 1 << np.arange(BITS - 1, -1, -1)
        return weights @ self.bits(vin).astype(np.int64)

    def code(self, vin):
        return int(self.codes([vin])[0])

    def transitions(self, iterations=64):
        """Input voltage at which the code first reaches k, for k = 1..1023, by bisection.

        The code is monotonic in VIN because every decision compares a quantity that rises
        with VIN, so a missing code k gets the same transition as k+1.
        """
        targets = np.arange(1, CODES)
        low = np.full(targets.size, -0.5 * self.vdd)
        high = np.full(targets.size, 1.5 * self.vdd)
        for _ in range(iterations):
            middle = 0.5 * (low + high)
            above = self.codes(middle) >= targets
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        return high


def main(argv=None):
    from model.netlist import model_from_netlist

    parser = argparse.ArgumentParser(prog="python3 -m model.charge",
                                     description="Codes of the charge model for given inputs.")
    parser.add_argument("--netlist", nargs="+", required=True, help="one file or one per cell")
    parser.add_argument("--corner", default="typ", choices=("typ", "wcs", "bcs"))
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--slope", type=int, default=None, help="slope trim code 0..15")
    parser.add_argument("--offset", type=float, default=0.0, help="comparator offset (V)")
    parser.add_argument("--tie-error", type=float, default=0.0, help="tie error (V)")
    parser.add_argument("--dump-injection", type=float, default=0.0, help="charge left on a dumped unit (C)")
    parser.add_argument("--vin", type=float, nargs="+", required=True)
    args = parser.parse_args(argv)

    effects = dict(offset=args.offset, tie_error=args.tie_error, dump_injection=args.dump_injection)
    if args.slope is not None:
        effects["slope_code"] = args.slope
    model = model_from_netlist(args.netlist, corner=args.corner, vdd=args.vdd, **effects)
    for code in model.codes(args.vin):
        print(int(code))
    return 0


if __name__ == "__main__":
    sys.exit(main())
