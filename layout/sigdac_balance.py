# Wiring per unit capacitor of sar_sigdac from an extracted netlist, and the padded lengths that equalise it
import ast
import collections
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits", "gen"))
import dac  # noqa: E402

WEIGHT = dict(dac.UNITS)
# nodes that end up on S with a shared unit, so their couplings move no charge into S
SHARED = {"S", "u2", "u3", "u4", "u5", "u6", "c0", "c1", "c2", "c3"}
# the schematic's pads (fF): off TG per absent terminal and unit weight, the precharge drain that
# one device lacks against a scaled one, and c4's unswitched compensation PMOS
TERMINAL, PRECHARGE, COMPENSATION = dac.C_TERMINAL, dac.C_PRE, dac.C_COMP
ABSENT = dict(u2=3, u3=3, u4=3, u5=3, u6=3, c0=2, c1=1, c2=1, c3=1, c4=3)
SLOPE = 0.24  # fF per um of one line between VSS lines, from two extractions
MARGIN = 0.2  # fF per unit capacitor
LINES = dict(u2=8, u3=4, u4=2, u5=1, u6=1, c0=1, c1=1, c2=1, c3=1, c4=1)


def pads(unit):
    weight = WEIGHT[unit]
    pad = TERMINAL * ABSENT[unit] + PRECHARGE * (weight - 1) / weight
    return pad + (COMPENSATION if unit == "c4" else 0.0)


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
    padded = ast.literal_eval(re.search(r"^PAD = (\{.*\})", open(layout).read(), re.M).group(1))
    total, shared = wiring(path)
    held = {unit: (total[unit] - shared[unit]) / WEIGHT[unit] - pads(unit) for unit in WEIGHT}
    # The level is set by the heaviest unit without its padding, and a little over it, because every
    # padded line needs room for the via of its VSS lines.
    target = MARGIN + max(held[unit] - padded.get(unit, 0.0) * LINES[unit] * SLOPE / WEIGHT[unit]
                          for unit in WEIGHT if unit != "c4")
    print("unit  total/unit  shared/unit  held less pads  padded")
    for unit in WEIGHT:
        print(f"{unit:4s} {total[unit] / WEIGHT[unit]:10.3f} {shared[unit] / WEIGHT[unit]:11.3f} "
              f"{held[unit]:14.3f} {padded.get(unit, 0.0):10.2f}")

    def length(unit, more):
        return padded.get(unit, 0.0) + more / (LINES[unit] * SLOPE)

    suggested = {unit: length(unit, (target - held[unit]) * WEIGHT[unit]) for unit in WEIGHT if unit != "c4"}
    c3_node = total["c3"] + (suggested["c3"] - padded.get("c3", 0.0)) * SLOPE
    c4_wanted = c3_node + pads("c4") - pads("c3")
    suggested["c4"] = length("c4", c4_wanted - total["c4"])
    print(f"target {target:.3f} fF per unit; c4 node {total['c4']:.2f} fF, wanted {c4_wanted:.2f} fF")
    print("PAD =", {unit: round(value, 2) for unit, value in suggested.items() if value > 0.005})


if __name__ == "__main__":
    main(*sys.argv[1:])
