"""Write circuits/sar_sigdac.spice, its drawn device netlist and circuits/sar_refdac.spice."""
import math
import os

UNIT_W = 4.6
CU = 1.5 * UNIT_W**2 + 0.04 * 4 * UNIT_W          # fF, typical
STEP = 2 * CU / 15                                  # slope step, 15 steps = 2 units

# per unit weight (um) and lengths
W_TG, L_TG = 0.15, 0.35        # share, halving, tie
# One minimum precharge PMOS per unit, whatever its weight. A PMOS scaled with the unit left about
# 0.29 fC per unit weight on every kept unit as it opened (injection bench at tt); this one charges
# u2 from 0 to 0.1 mV below VDD in 65 ns at ss_cold. The junction it lacks against a scaled device is
# padded with cparasitic, so every node keeps its parasitic in proportion to its weight.
W_PRE, L_PRE = 0.15, 0.13
C_PRE = 0.13                   # fF, drain of the precharge PMOS at VDD/2 (AC run)
W_DIS, L_DIS = 0.30, 0.13      # discharge stack: dump on units, clear on twins and chain
# The dump gate falls through a long-channel pull-down into a load made equal for every unit with a
# MIM plate, so the discharge channel empties to VSS on every unit alike. What its overlap still
# leaves is cancelled by a PMOS whose gate rises after the fall. That PMOS never inverts at a share
# (its gate is at VDDA whenever the unit floats); twins and c4 carry its capacitance as a pad.
SLOW_L = 2.0
GATE_PER_WEIGHT = 1.5          # fF, discharge stack gates and overlaps per unit weight
DUMP_GATE_LOAD = 25.0          # fF, every dump gate's load after its MIM plate
W_COMP, L_COMP = 0.18, 0.13    # compensation PMOS per unit weight, sized with the injection bench
C_COMP = 0.30                  # fF per unit weight of that PMOS at VDD/2 (AC run), as a pad where it is never switched
W_WIRE = 0.3                   # fF of route per unit weight
# An off TG at L 0.35u presents 1.85 fF per um of width at VDD/2 (1.79 to 1.92 over the corners,
# AC run of one TG). Absent share, halving and tie terminals are this capacitance instead of a device.
C_TERMINAL = 1.85 * W_TG       # fF per absent terminal per unit weight

# sampling capacitor and C_R0, alike: whole units plus a trim plate in fF.
# S samples VIN with 32 unit node capacitances at tt and slope code 8 (1106.9 fF, capacitance run).
# The comparator's input device barely loads S while it tracks: R is at VDD then and its own device
# holds the shared tail up, so the pair's INP side is off. Its 31 fF at VDD/2 (capacitance run) is
# therefore not sampling capacitance, and Cs stays as sized (convert bench: one unit less made the
# gain 2.6% low at tt).
CS_UNITS = 29
CS_TRIM = 9.58

# tie balance, tuned with the tie bench at tt, ss_cold and ff_hot
PARTNER_UNITS = 32
# The comparator's INN in reset, on the charged half of the tie, is mirrored on the replica. Its
# kick capacitor (cap_cmim, CLK low during the tie) gets a copy of the same size. Its input gate
# could be mirrored by a PMOS gate to VDDA of the same area, but that widens the corner spread
# (1 um at L 0.4u moved tt by -1.0 LSB and ff_hot by -1.1 LSB, tie bench), so the gate's charge
# is left to the replica plate below.
COMPARATOR_LOAD_W = 0.0
COMPARATOR_LOAD_L = 0.4
COMPARATOR_LOAD_FINGERS = 8
COMPARATOR_KICK = 2.9
REPLICA = dict(tie_w=1.0, wire=4.0)
# The charged half of the tie was heavy in MIM and the discharged half in junctions, which move
# apart over process and temperature. Off TG fingers (L 0.35u) on the partner give the charged half
# junctions in place of a MIM plate: 180 of them took the spread of the tie bench between ss_cold and
# ff_hot from 1.96 to 0.51 LSB. A MIM plate on the replica (fF) trims the tie by about -0.2 LSB per fF
# and one on the partner by about +0.2 LSB per fF. With the comparator's INN giving up its channel
# charge from VDD to VDD/2 at the tie, the replica plate is 27.7 fF: the tie bench gives +0.22,
# -0.10 and -0.20 LSB at tt, ss_cold and ff_hot.
PARTNER_JUNCTION = 180
REPLICA_PLATE = 86.5
PARTNER_PLATE = 0.0
# the sampler's off copy on R, mirrored on the replica (circuits/sar_sampler.spice)
SAMPLER = dict(wn=2.0, ln=0.13, wp=4.0, lp=0.35, dummy_n=0.0, dummy_p=2.0, plate=2.1)

SIZES = [
    "* sizes per unit weight",
    "* TG 0.15u/0.35u, mid-rail 12.7 kOhm um at ss_cold, PMOS off 0.43 nA/um at ff_hot (own sweep, the",
    "* tables stop at L 0.26u), against 76 kOhm um for L 0.13u (ron_ss_cold.csv)",
    "* discharge 0.3u/0.13u stacked, 1.75 kOhm um at ss_cold (twice 0.88, ron_ss_cold.csv), off 0.40 nA/um",
    "* at ff_hot against 1.88 single (ioff_ff_hot.csv); it dumps a unit, clears a twin or a chain unit",
    "* precharge PMOS 0.15u/0.13u for every unit, padded to its weight",
    "* absent share, halving and tie terminals are cparasitic of an off TG's capacitance",
]

UNITS = [("u2", 16), ("u3", 8), ("u4", 4), ("u5", 2), ("u6", 1),
         ("c0", 1), ("c1", 1), ("c2", 1), ("c3", 1), ("c4", 1)]
WEIGHT = {2: 16, 3: 8, 4: 4, 5: 2, 6: 1, 7: 1, 8: 1, 9: 1, 10: 1}
INDEX = {"u2": 2, "u3": 3, "u4": 4, "u5": 5, "u6": 6, "c0": 7, "c1": 8, "c2": 9, "c3": 10}


def mos(name, d, g, s, kind, w, l, fingers=1):
    """Device drawn as `fingers` single fingers of width w/fingers, each with its own diffusions."""
    wf = w / fingers
    a = fingers * wf * 0.34
    p = fingers * 2 * (wf + 0.34)
    body = "VSS" if kind == "n" else "VDDA"
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    return (f"X{name} {d} {g} {s} {body} {model} w={fmt(w)}u l={fmt(l)}u "
            f"as={fmt(a)}p ad={fmt(a)}p ps={fmt(p)}u pd={fmt(p)}u")


def fmt(x):
    return f"{x:.4g}"


def tg(name, a, b, gn, gp, w, l, fingers=1):
    return [mos(name + "n", a, gn, b, "n", w, l, fingers), mos(name + "p", a, gp, b, "p", w, l, fingers)]


def inverter(name, a, y, wn=0.3, wp=0.6, ln=0.13, lp=0.13):
    return [mos(name + "n", y, a, "VSS", "n", wn, ln), mos(name + "p", y, a, "VDDA", "p", wp, lp)]


def cap_side(side):
    """Square side (um) of a cap_cmim with the given capacitance (fF), typical."""
    return (-0.16 + math.sqrt(0.16**2 + 4 * 1.5 * side)) / 3.0


def discharge_gate(u, twin):
    """Gate of the discharge stack: dump pulse, clear, or both for c1 to c3."""
    base = u[1:] if twin else u
    if twin or base == "c4":
        return "CLR"
    return f"dump_gate{INDEX[base]}"


def unit_group(u, k, twin):
    """Unit or twin u with weight k: caps, then the switch set.

    Unit and twin carry the same devices. The only dummies left are the precharge on twins and
    chain units (gate at VDDA, off at every voltage the node takes) and the capacitance of
    absent TG terminals, so no dummy changes its inversion state at a share.
    """
    idx = INDEX.get(u[1:] if twin else u)
    base = u[1:] if twin else u
    n = u
    out = [f"* {'twin' if twin else 'unit'} {u}"]
    for i in range(k):
        out.append(f"XC{u}_{i} {n} VSS cap_cmim w={UNIT_W}u l={UNIT_W}u")

    chain = base.startswith("c")
    pos = int(base[1]) if chain else None
    # precharge to VDDA
    real_pre = (not twin) and (base in ("u2", "u3", "u4", "u5", "u6", "c0"))
    out.append(mos(f"PRE_{u}", n, "PRE_B" if real_pre else "VDDA", "VDDA", "p", W_PRE, L_PRE))
    # discharge to VSS, stacked
    gate = discharge_gate(u, twin)
    out.append(mos(f"DIS_{u}a", n, gate, f"{u}_dis", "n", W_DIS * k, L_DIS, k))
    out.append(mos(f"DIS_{u}b", f"{u}_dis", gate, "VSS", "n", W_DIS * k, L_DIS, k))
    terminal_pads = 0.0
    if W_COMP > 0:
        if gate.startswith("dump_gate"):
            out.append(mos(f"CMP_{u}", n, f"dump_comp{INDEX[base]}", n, "p", W_COMP * k, L_COMP, k))
        else:
            # junction and overlap of the same PMOS, never inverted
            terminal_pads += C_COMP * k
    # share, halving and tie
    node = "R" if twin else "S"
    absent = 0
    if idx is not None:
        out += tg(f"SH_{u}", n, node, f"SHARE{idx}", f"share_b{idx}", W_TG * k, L_TG, k)
    else:
        absent += 1
    if chain and pos >= 1:
        prev = ("rc" if twin else "c") + str(pos - 1)
        out += tg(f"HV_{u}", n, prev, f"HALVE{pos}", f"halve_b{pos}", W_TG * k, L_TG, k)
    else:
        absent += 1
    # second halving terminal, which c0 to c3 get from the next chain unit
    if not (chain and pos <= 3):
        absent += 1
    if twin and base in ("u2", "u3", "u4", "u5", "u6", "c0"):
        out += tg(f"TIE_{u}", n, "R", "TIE", "tie_b", W_TG * k, L_TG, k)
    else:
        absent += 1
    out.append(f"XW{u} {n} VSS cparasitic c={fmt(W_WIRE * k + C_TERMINAL * k * absent + C_PRE * (k - 1) + terminal_pads)}f")
    return out


def slope_group(node, twin):
    out = []
    for i in range(4):
        half = STEP * 2**i / 2
        side = cap_side(half)
        for h, pre in (("a", True), ("b", False)):
            t = f"slope{i}{h}"
            out.append(f"XC{t} {t} VSS cap_cmim w={fmt(side)}u l={fmt(side)}u")
            if twin:
                # the off precharge or clear drain on the twin, 0.15 and 0.13 fF (AC run at VDD/2)
                out.append(f"XW{t} {t} VSS cparasitic c={'0.13f' if pre else '0.15f'}")
            elif pre:
                out.append(mos(f"PRE_{t}1", f"{t}_pre", "PRE_B", "VDDA", "p", 0.15, 0.13))
                out.append(mos(f"PRE_{t}2", t, f"SLOPE{i}", f"{t}_pre", "p", 0.15, 0.13))
            else:
                out.append(mos(f"CLR_{t}1", t, "CLR", f"{t}_clr", "n", 0.15, 0.13))
                out.append(mos(f"CLR_{t}2", f"{t}_clr", f"select_b{i}", "VSS", "n", 0.15, 0.13))
            if twin:
                out += tg(f"JN_{t}", t, node, "VDDA", "VSS", 0.15, L_TG)
            else:
                out += tg(f"JN_{t}", t, node, f"join{i}", f"join_b{i}", 0.15, L_TG)
    return out


def summing_caps(name, node):
    o = [f"X{name}{i} {node} VSS cap_cmim w={UNIT_W}u l={UNIT_W}u" for i in range(CS_UNITS)]
    if CS_TRIM > 0:
        side = cap_side(CS_TRIM)
        o.append(f"X{name}T {node} VSS cap_cmim w={fmt(side)}u l={fmt(side)}u")
    o.append(f"XW{name} {node} VSS cparasitic c=10f")
    return o


def tie_width():
    """Width and finger count of every tie TG on R: twins, partner and replica."""
    return W_TG * (32 + PARTNER_UNITS) + REPLICA["tie_w"], 33 + PARTNER_UNITS


def sigdac():
    ports = (["S", "PRE_B"] + [f"DUMP{j}" for j in range(2, 11)] + [f"SHARE{j}" for j in range(2, 11)]
             + [f"HALVE{k}" for k in range(1, 5)] + ["CLR", "HOLD"] + [f"SLOPE{i}" for i in range(4)] + ["VDDA", "VSS"])
    o = ["* Signal DAC, generated by circuits/gen/dac.py", ""]
    o.append(".subckt sar_sigdac " + " ".join(ports))
    o.append("")
    o.append("* sampling capacitor")
    o += summing_caps("CS", "S")
    o.append("")
    o.append("* slope trim, selected bits sample VIN, the others add half of VDDA after HOLD")
    o += slope_group("S", False)
    o.append("")
    o.append("* slope trim gates")
    for i in range(4):
        o += inverter(f"SELB{i}", f"SLOPE{i}", f"select_b{i}")
        # join_b = NOR(SLOPE, HOLD)
        o.append(mos(f"JNOR{i}p1", f"join_b{i}_m", f"SLOPE{i}", "VDDA", "p", 0.6, 0.13))
        o.append(mos(f"JNOR{i}p2", f"join_b{i}", "HOLD", f"join_b{i}_m", "p", 0.6, 0.13))
        o.append(mos(f"JNOR{i}n1", f"join_b{i}", f"SLOPE{i}", "VSS", "n", 0.3, 0.13))
        o.append(mos(f"JNOR{i}n2", f"join_b{i}", "HOLD", "VSS", "n", 0.3, 0.13))
        o += inverter(f"JOIN{i}", f"join_b{i}", f"join{i}")
    o.append("")
    o.append("* mirrors of the precharge and tie devices on R")
    o.append(mos("PRE_S", "S", "VDDA", "VDDA", "p", 0.3, L_PRE))
    tie_w, tie_f = tie_width()
    o += tg("TIE_S", "S", "tie_mirror", "VSS", "VDDA", tie_w, L_TG, tie_f)
    o.append("")
    o += SIZES
    for u, k in UNITS:
        o += unit_group(u, k, False)
        o.append("")
    o.append("* switch complements")
    for j in range(2, 11):
        o += inverter(f"SHB{j}", f"SHARE{j}", f"share_b{j}")
    for k in range(1, 5):
        o += inverter(f"HVB{k}", f"HALVE{k}", f"halve_b{k}")
    o.append("")
    o.append("* dump gates fall slowly so the channel charge drains to VSS, their complements rise after them")
    for j in range(2, 11):
        if j >= 8:
            # c1 to c3 are cleared during track through the same stack
            o.append(mos(f"DMN{j}p1", f"dump_n{j}_m", f"DUMP{j}", "VDDA", "p", 0.6, 0.13))
            o.append(mos(f"DMN{j}p2", f"dump_n{j}", "CLR", f"dump_n{j}_m", "p", 0.6, 0.13))
            o.append(mos(f"DMN{j}n1", f"dump_n{j}", f"DUMP{j}", "VSS", "n", 0.3, 0.13))
            o.append(mos(f"DMN{j}n2", f"dump_n{j}", "CLR", "VSS", "n", 0.3, 0.13))
        else:
            o += inverter(f"DMN{j}", f"DUMP{j}", f"dump_n{j}")
        o.append(mos(f"DMG{j}p", f"dump_gate{j}", f"dump_n{j}", "VDDA", "p", 1.0, 0.13))
        o.append(mos(f"DMG{j}n", f"dump_gate{j}", f"dump_n{j}", "VSS", "n", 0.15, SLOW_L))
        plate = DUMP_GATE_LOAD - GATE_PER_WEIGHT * WEIGHT[j]
        if plate >= 5:
            side = cap_side(plate)
            o.append(f"XCG{j} dump_gate{j} VSS cap_cmim w={fmt(side)}u l={fmt(side)}u")
        if W_COMP > 0:
            # complement rises once the gate is low: strong pull-down, weak pull-up
            o.append(mos(f"DMC{j}n", f"dump_comp{j}", f"dump_gate{j}", "VSS", "n", 0.6, 0.13))
            o.append(mos(f"DMC{j}p", f"dump_comp{j}", f"dump_gate{j}", "VDDA", "p", 0.15, 0.5))
    o.append("")
    o.append(".ends sar_sigdac")
    return o


def drawn(lines, title):
    """The devices alone, as drawn: LVS takes no ideal element, so the estimated wire loads and the
    pads of absent terminals are left out, with their notes."""
    kept = [line for line in lines[1:] if not line.startswith("XW") and "padded" not in line and "cparasitic" not in line]
    return [title] + kept


def refdac():
    ports = (["R", "RPRE_B", "TIE"] + [f"SHARE{j}" for j in range(2, 11)]
             + [f"HALVE{k}" for k in range(1, 5)] + ["CLR", "VDDA", "VSS"])
    o = ["* Reference DAC, generated by circuits/gen/dac.py", ""]
    o.append(".subckt sar_refdac " + " ".join(ports))
    o.append("")
    o.append("* C_R0, precharged to VDDA")
    o += summing_caps("CR", "R")
    o.append(mos("PRE_R", "R", "RPRE_B", "VDDA", "p", 0.3, L_PRE))
    o.append("")
    o.append("* twin of the slope trim, held on R so both summing nodes carry the same devices")
    o += slope_group("R", True)
    o.append("")
    if PARTNER_UNITS:
        o.append("* tie partner: a twin's switch set and junction fingers, charged with C_R0 and joined to R only")
        o.append("* during the tie. It carries the junction load that the twins have beyond C_R0, while the replica")
        o.append("* carries R's devices.")
        k = PARTNER_UNITS
        o.append(mos("PRE_P", "partner", "RPRE_B", "VDDA", "p", W_PRE, L_PRE))
        o.append(mos("DIS_P", "partner", "VSS", "partner_dis", "n", W_DIS * k, L_DIS, k))
        o += tg("TIE_P", "partner", "R", "TIE", "tie_b", W_TG * k, L_TG, k)
        if PARTNER_JUNCTION:
            j = PARTNER_JUNCTION
            o += tg("JN_P", "partner", "partner_junction", "VSS", "VDDA", W_TG * j, L_TG, j)
        if PARTNER_PLATE > 0:
            side = cap_side(PARTNER_PLATE)
            o.append(f"XCP partner VSS cap_cmim w={fmt(side)}u l={fmt(side)}u")
        o.append(f"XWP partner VSS cparasitic c={fmt((W_WIRE + 3 * C_TERMINAL + C_COMP) * k + C_PRE * (k - 1))}f")
        o.append("")
    r = REPLICA
    o.append("* R-load replica, cleared with the twins and joined to R during the tie")
    o.append(mos("LD_CLRa", "load", "CLR", "load_clr", "n", 0.15, 0.13))
    o.append(mos("LD_CLRb", "load_clr", "CLR", "VSS", "n", 0.15, 0.13))
    o += tg("LD_TIE", "load", "R", "TIE", "tie_b", r["tie_w"], L_TG)

    if COMPARATOR_LOAD_W > 0:
        o.append("* comparator input gate, retuned when the comparator changes")
        o.append(mos("LD_CMP", "VDDA", "load", "VDDA", "p", COMPARATOR_LOAD_W, COMPARATOR_LOAD_L,
                     COMPARATOR_LOAD_FINGERS))
    if COMPARATOR_KICK > 0:
        o.append("* copy of the comparator's kick capacitor on INN, whose CLK end is low during the tie")
        o.append(f"XCLK load VSS cap_cmim w={fmt(COMPARATOR_KICK)}u l={fmt(COMPARATOR_KICK)}u")
    o.append("* sampler off copy on R")
    smp = SAMPLER
    o.append(mos("LD_SMPn", "load", "VSS", "load_vin", "n", smp["wn"], smp["ln"], int(smp["wn"])))
    o.append(mos("LD_SMPp", "load", "VDDA", "load_vin", "p", smp["wp"], smp["lp"], int(smp["wp"])))
    # R's dummies are on and give up channel charge from VDD to VDD/2; a device of the other type
    # and the same gate area takes up the same charge from 0 to VDD/2 at every corner
    if smp["dummy_p"] > 0:
        o.append(mos("LD_SMPDn", "load", "VDDA", "load", "n", smp["dummy_p"], smp["lp"], int(smp["dummy_p"])))
    if smp["dummy_n"] > 0:
        o.append(mos("LD_SMPDp", "load", "VSS", "load", "p", smp["dummy_n"], smp["ln"], int(smp["dummy_n"])))
    if smp["plate"] > 0:
        o.append(f"XLD_SMPC load VSS cap_cmim w={fmt(smp['plate'])}u l={fmt(smp['plate'])}u")
    if REPLICA_PLATE > 0:
        o.append("* tie trim plate")
        side = cap_side(REPLICA_PLATE)
        o.append(f"XCLD load VSS cap_cmim w={fmt(side)}u l={fmt(side)}u")
    o.append(f"XWLD load VSS cparasitic c={fmt(r['wire'])}f")
    o.append("")
    o += SIZES
    for u, k in UNITS:
        o += unit_group("r" + u, k, True)
        o.append("")
    o.append("* switch complements")
    for j in range(2, 11):
        o += inverter(f"SHB{j}", f"SHARE{j}", f"share_b{j}")
    for k in range(1, 5):
        o += inverter(f"HVB{k}", f"HALVE{k}", f"halve_b{k}")
    o += inverter("TIEB", "TIE", "tie_b")
    o.append("")
    o.append(".ends sar_refdac")
    return o



if __name__ == "__main__":
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
    # The converter's benches simulate sar_sigdac with its estimated wire loads until they take the
    # extracted layout, whose LVS reference is sar_sigdac_drawn.
    signal = sigdac()
    netlists = (("sar_sigdac", signal), ("sar_refdac", refdac()),
                ("sar_sigdac_drawn", drawn(signal, "* Signal DAC as drawn, generated by circuits/gen/dac.py")))
    for name, lines in netlists:
        with open(os.path.join(root, name + ".spice"), "w") as f:
            f.write("\n".join(lines) + "\n")
