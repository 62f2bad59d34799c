# Wiring per unit capacitor of sar_sigdac from an extracted netlist, and the padded lengths that equalise it
import ast
import collections
import os
import re
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "circuits", "gen"))
sys.path.insert(0, ROOT)
import dac  # noqa: E402
from model.netlist import parse_value  # noqa: E402

WEIGHT = dict(dac.UNITS)
# nodes that end up on S with a shared unit, left out: their couplings move no charge into a held S
# (the weight bench), though in the converter S floats at a dump and a unit's coupling to S counts
SHARED = {"S", "u2", "u3", "u4", "u5", "u6", "c0", "c1", "c2", "c3"}
# the schematic's pads (fF): off TG per absent terminal and unit weight, the precharge drain that
# one device lacks against a scaled one, and c4's unswitched compensation PMOS
TERMINAL, PRECHARGE, COMPENSATION = dac.C_TERMINAL, dac.C_PRE, dac.C_COMP
ABSENT = dict(u2=3, u3=3, u4=3, u5=3, u6=3, c0=2, c1=1, c2=1, c3=1, c4=3)
# fF per um of one line between VSS lines, from extractions: the lines in the array run under the
# bottom plates, the one-unit groups' lines partly beside the switches' tracks
SLOPE = dict(u2=0.32, u3=0.32, u4=0.32, u5=0.32, u6=0.24, c0=0.24, c1=0.24, c2=0.24, c3=0.24, c4=0.24)
MARGIN = 0.2  # fF per unit capacitor
# At 85 C the units that share after u2 lose charge to junction leakage while they wait, which moves
# the mid-scale step up by about 0.8 LSB against 27 C. u2 is set this much lighter (fF per unit
# capacitor, 5.6 LSB per fF) to put the step in the middle of that spread.
CENTRE = dict(u2=-0.056)
# padded lines of each group
LINES = dict(u2=8, u3=4, u4=2, u5=1, u6=1, c0=1, c1=1, c2=1, c3=1, c4=2)


def pads(unit):
    weight = WEIGHT[unit]
    pad = TERMINAL * ABSENT[unit] + PRECHARGE * (weight - 1) / weight
    return pad + (COMPENSATION if unit == "c4" else 0.0)


# The kit's junction capacitance at zero bias (fF/um2, fF/um), built-in voltage and grading
# (sg13g2_moslv_parm.lib), for the unit's swing between 0 and VDD from a grounded body (NMOS) or
# from VDD against a body at VDDA (PMOS)
JUNCTION = {"nmos": (0.97636, 0.025279, 0.70829, 0.31309), "pmos": (0.86306, 0.031915, 0.7686, 0.3618)}
VDD = 1.2
SCHEMATIC = os.path.join(ROOT, "circuits", "sar_sigdac.spice")


def mean_junction(kind):
    """mean capacitance over the swing, per um2 and per um"""
    area, side, built_in, grading = JUNCTION[kind]
    mean = built_in / ((1 - grading) * VDD) * ((1 + VDD / built_in) ** (1 - grading) - 1)
    return area * mean, side * mean


def junctions(path):
    """junction capacitance (fF) of the MOS diffusions on each unit node"""
    found = collections.defaultdict(float)
    for line in open(path).read().replace("\n+", " ").split("\n"):
        words = line.split()
        if not words or not words[0].startswith("X") or "sg13_lv_" not in line:
            continue
        kind = "pmos" if "pmos" in line else "nmos"
        params = dict(word.split("=") for word in words if "=" in word)
        per_area, per_side = mean_junction(kind)
        for node, area, side in ((words[1], "ad", "pd"), (words[3], "as", "ps")):
            if node in WEIGHT:
                found[node] += parse_value(params[area]) * 1e12 * per_area + parse_value(params[side]) * 1e6 * per_side
    return found


def wiring(path):
    """total wiring and the part to shared nodes, fF, of each unit node"""
    total, shared = collections.defaultdict(float), collections.defaultdict(float)
    for line in open(path):
        if not line.startswith("C"):
            continue
        _, a, b, value = line.split()[:4]
        for node, other in ((a, b), (b, a)):
            total[node] += float(value) * 1e15
            if other in SHARED:
                shared[node] += float(value) * 1e15
    return total, shared


def main(path, layout="layout/sar_sigdac.py"):
    padded = ast.literal_eval(re.search(r"^PAD = (\{.*?\})", open(layout).read(), re.M | re.S).group(1))
    total, shared = wiring(path)
    # The drawn diffusions are larger than the schematic's, which the pads of absent terminals
    # follow, so what a unit's drawn junctions carry beyond the schematic's counts with its wiring.
    drawn, schematic = junctions(path), junctions(SCHEMATIC)
    excess = {unit: (drawn[unit] - schematic[unit]) / WEIGHT[unit] for unit in WEIGHT}
    held = {unit: (total[unit] - shared[unit]) / WEIGHT[unit] - pads(unit) + excess[unit] for unit in WEIGHT}
    # The level is set by the heaviest unit without its padding, and a little over it, because every
    # padded line needs room for the via of its VSS lines.
    target = MARGIN + max(held[unit] - padded.get(unit, 0.0) * LINES[unit] * SLOPE[unit] / WEIGHT[unit]
                          for unit in WEIGHT if unit != "c4")
    print("unit  total/unit  shared/unit  junction excess  balanced  padded")
    for unit in WEIGHT:
        print(f"{unit:4s} {total[unit] / WEIGHT[unit]:10.3f} {shared[unit] / WEIGHT[unit]:11.3f} "
              f"{excess[unit]:15.3f} {held[unit]:9.3f} {padded.get(unit, 0.0):7.2f}")

    def length(unit, more):
        return padded.get(unit, 0.0) + more / (LINES[unit] * SLOPE[unit])

    suggested = {unit: length(unit, (target + CENTRE.get(unit, 0.0) - held[unit]) * WEIGHT[unit])
                 for unit in WEIGHT if unit != "c4"}
    c3_node = total["c3"] + (suggested["c3"] - padded.get("c3", 0.0)) * SLOPE["c3"]
    c4_wanted = c3_node + pads("c4") - pads("c3") + excess["c3"] - excess["c4"]
    suggested["c4"] = length("c4", c4_wanted - total["c4"])
    print(f"target {target:.3f} fF per unit; c4 node {total['c4']:.2f} fF, wanted {c4_wanted:.2f} fF")
    print("PAD =", {unit: round(value, 2) for unit, value in suggested.items() if value > 0.005})


if __name__ == "__main__":
    main(*sys.argv[1:])
