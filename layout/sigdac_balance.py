# Wiring per unit capacitor of sar_sigdac from an extracted netlist, and the line extensions that equalise it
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
SLOPE = 0.334  # fF per um of one extended line, from two extractions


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
    extend = ast.literal_eval(re.search(r"^EXTEND = (\{.*\})", open(layout).read(), re.M).group(1))
    total, shared = wiring(path)
    held = {unit: (total[unit] - shared[unit]) / WEIGHT[unit] - pads(unit) for unit in WEIGHT}
    target = held["c0"]
    print("unit  total/unit  shared/unit  held less pads  extension")
    for unit in WEIGHT:
        print(f"{unit:4s} {total[unit] / WEIGHT[unit]:10.3f} {shared[unit] / WEIGHT[unit]:11.3f} "
              f"{held[unit]:14.3f} {extend.get(unit, 0.0):10.2f}")

    suggested = {unit: round(extend.get(unit, 0.0) + (target - held[unit]) / SLOPE, 2)
                 for unit in WEIGHT if unit not in ("c0", "c4")}
    c3_node = total["c3"] + (suggested["c3"] - extend["c3"]) * SLOPE
    c4_wanted = c3_node + pads("c4") - pads("c3")
    suggested["c4"] = round(extend["c4"] + (c4_wanted - total["c4"]) / SLOPE, 2)
    print(f"target {target:.3f} fF per unit (c0); c4 node {total['c4']:.2f} fF, wanted {c4_wanted:.2f} fF")
    print("EXTEND =", suggested)


if __name__ == "__main__":
    main(*sys.argv[1:])
