"""Write circuits/sar_sigdac.spice and circuits/sar_refdac.spice."""
import math
import os

UNIT_W = 4.6
CU = 1.5 * UNIT_W**2 + 0.04 * 4 * UNIT_W          # fF, typical
STEP = 2 * CU / 15                                  # slope step, 15 steps = 2 units

# per unit weight (um) and lengths
W_TG, L_TG = 0.15, 0.35        # share, halving, tie
W_PRE, L_PRE = 0.15, 0.35
W_CLR, L_CLR = 0.15, 0.13
W_DMP, L_DMP = 0.30, 0.13
W_WIRE = 0.3                   # fF of route per unit weight

# sampling capacitor and C_R0, alike: whole units plus a trim plate in fF.
# S samples VIN with 32 unit node capacitances at tt and slope code 8 (1116.6 fF, AC run).
CS_UNITS = 31
CS_TRIM = 9.2

# tie balance, tuned with the tie bench at tt, ss_cold and ff_hot
PARTNER_UNITS = 32
REPLICA = dict(cmp_w=4.0, cmp_l=0.13, tg_w=4.0, tg_dummy_w=2.0, tie_w=1.0, wire=4.0, plate=85.7)

SIZES = [
    "* sizes per unit weight",
    "* TG 0.15u/0.35u, mid-rail 12.7 kOhm um at ss_cold, PMOS off 0.43 nA/um at ff_hot (own sweep, the",
    "* tables stop at L 0.26u), against 76 kOhm um for L 0.13u (ron_ss_cold.csv)",
    "* dump 0.3u/0.13u stacked, 1.75 kOhm um at ss_cold (twice 0.88, ron_ss_cold.csv), off 0.40 nA/um",
    "* at ff_hot against 1.88 single (ioff_ff_hot.csv)",
    "* precharge PMOS 0.15u/0.35u, clear NMOS 0.15u/0.13u stacked (0.40 nA/um, ioff_ff_hot.csv)",
    "* absent share, halving and tie terminals merged into one dummy TG of the summed width",
]

UNITS = [("u2", 16), ("u3", 8), ("u4", 4), ("u5", 2), ("u6", 1),
         ("c0", 1), ("c1", 1), ("c2", 1), ("c3", 1), ("c4", 1)]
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


def unit_group(u, k, twin):
    """Unit or twin u with weight k: caps, then the full switch set."""
    idx = INDEX.get(u[1:] if twin else u)
    base = u[1:] if twin else u
    n = u
    dummy = f"{u}_dummy"
    out = [f"* {'twin' if twin else 'unit'} {u}"]
    for i in range(k):
        out.append(f"XC{u}_{i} {n} VSS cap_cmim w={UNIT_W}u l={UNIT_W}u")
    out.append(f"XW{u} {n} VSS cparasitic c={fmt(W_WIRE * k)}f")
    f = k

    chain = base.startswith("c")
    pos = int(base[1]) if chain else None
    # precharge to VDDA
    real_pre = (not twin) and (base in ("u2", "u3", "u4", "u5", "u6", "c0"))
    out.append(mos(f"PRE_{u}", n, "PRE_B" if real_pre else "VDDA", "VDDA", "p", W_PRE * k, L_PRE, f))
    # clear to VSS, stacked
    real_clr = twin or (chain and pos >= 1)
    g = "CLR" if real_clr else "VSS"
    out.append(mos(f"CLR_{u}a", n, g, f"{u}_clr", "n", W_CLR * k, L_CLR, f))
    out.append(mos(f"CLR_{u}b", f"{u}_clr", g, "VSS", "n", W_CLR * k, L_CLR, f))
    # dump to VSS, stacked, with half-size complementary dummy
    real_dump = (not twin) and idx is not None
    gd = f"dump_gate{idx}" if real_dump else "VSS"
    gc = f"dump_comp{idx}" if real_dump else "VDDA"
    out.append(mos(f"DMP_{u}a", n, gd, f"{u}_dmp", "n", W_DMP * k, L_DMP, f))
    out.append(mos(f"DMP_{u}b", f"{u}_dmp", gd, "VSS", "n", W_DMP * k, L_DMP, f))
    out.append(mos(f"DMPD_{u}", n, gc, n, "n", W_DMP * k / 2, L_DMP, f))
    # share, halving and tie; absent ones become one merged dummy TG towards a floating node
    node = "R" if twin else "S"
    dummies = 0
    if idx is not None:
        out += tg(f"SH_{u}", n, node, f"SHARE{idx}", f"share_b{idx}", W_TG * k, L_TG, f)
    else:
        dummies += 1
    if chain and pos >= 1:
        prev = ("rc" if twin else "c") + str(pos - 1)
        out += tg(f"HV_{u}", n, prev, f"HALVE{pos}", f"halve_b{pos}", W_TG * k, L_TG, f)
    else:
        dummies += 1
    # second halving terminal, which c0 to c3 get from the next chain unit
    if not (chain and pos <= 3):
        dummies += 1
    real_tie = twin and base in ("u2", "u3", "u4", "u5", "u6", "c0")
    if real_tie:
        out += tg(f"TIE_{u}", n, "R", "TIE", "tie_b", W_TG * k, L_TG, f)
    else:
        dummies += 1
    out += tg(f"DMY_{u}", n, dummy, "VSS", "VDDA", W_TG * k * dummies, L_TG, f * dummies)
    return out


def slope_group(node, twin):
    out = []
    for i in range(4):
        half = STEP * 2**i / 2
        side = cap_side(half)
        for h, pre in (("a", True), ("b", False)):
            t = f"slope{i}{h}"
            out.append(f"XC{t} {t} VSS cap_cmim w={fmt(side)}u l={fmt(side)}u")
            if pre:
                out.append(mos(f"PRE_{t}1", f"{t}_pre", "VDDA" if twin else "PRE_B", "VDDA", "p", 0.15, 0.13))
                out.append(mos(f"PRE_{t}2", t, "VDDA" if twin else f"SLOPE{i}", f"{t}_pre", "p", 0.15, 0.13))
            else:
                out.append(mos(f"CLR_{t}1", t, "VSS" if twin else "CLR", f"{t}_clr", "n", 0.15, 0.13))
                out.append(mos(f"CLR_{t}2", f"{t}_clr", "VSS" if twin else f"select_b{i}", "VSS", "n", 0.15, 0.13))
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
    o.append(mos("PRE_S", "S", "VDDA", "VDDA", "p", 1.0, L_PRE))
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
    o.append("* dump gates fall slowly so the channel charge drains to VSS, the dummy gate rises after them")
    for j in range(2, 11):
        k = dict(UNITS)[[u for u, i in INDEX.items() if i == j][0]]
        o += inverter(f"DMN{j}", f"DUMP{j}", f"dump_n{j}")
        o.append(mos(f"DMG{j}p", f"dump_gate{j}", f"dump_n{j}", "VDDA", "p", 1.0, 0.13))
        o.append(mos(f"DMG{j}n", f"dump_gate{j}", f"dump_n{j}", "VSS", "n", 0.15, SLOW_L))
        o.append(mos(f"DMC{j}n", f"dump_comp{j}", f"dump_gate{j}", "VSS", "n", 0.6, 0.13))
        o.append(mos(f"DMC{j}p", f"dump_comp{j}", f"dump_gate{j}", "VDDA", "p", 0.15, SLOW_L))
    o.append("")
    o.append(".ends sar_sigdac")
    return o


def refdac():
    ports = (["R", "RPRE_B", "TIE"] + [f"SHARE{j}" for j in range(2, 11)]
             + [f"HALVE{k}" for k in range(1, 5)] + ["CLR", "VDDA", "VSS"])
    o = ["* Reference DAC, generated by circuits/gen/dac.py", ""]
    o.append(".subckt sar_refdac " + " ".join(ports))
    o.append("")
    o.append("* C_R0, precharged to VDDA")
    o += summing_caps("CR", "R")
    o.append(mos("PRE_R", "R", "RPRE_B", "VDDA", "p", 1.0, L_PRE))
    o.append("")
    o.append("* twin of the slope trim, held on R so both summing nodes carry the same devices")
    o += slope_group("R", True)
    o.append("")
    if PARTNER_UNITS:
        o.append("* tie partner: a twin's switch set without capacitors, charged with C_R0 and joined to R only")
        o.append("* during the tie. It carries the junction load that the twins have beyond C_R0, while the replica")
        o.append("* plate carries the matching capacitor, so both halves of the tie track over corners.")
        k = PARTNER_UNITS
        o.append(mos("PRE_P", "partner", "RPRE_B", "VDDA", "p", W_PRE * k, L_PRE, k))
        o.append(mos("CLR_Pa", "partner", "VSS", "partner_clr", "n", W_CLR * k, L_CLR, k))
        o.append(mos("CLR_Pb", "partner_clr", "VSS", "VSS", "n", W_CLR * k, L_CLR, k))
        o.append(mos("DMP_Pa", "partner", "VSS", "partner_dmp", "n", W_DMP * k, L_DMP, k))
        o.append(mos("DMP_Pb", "partner_dmp", "VSS", "VSS", "n", W_DMP * k, L_DMP, k))
        o.append(mos("DMPD_P", "partner", "VDDA", "partner", "n", W_DMP * k / 2, L_DMP, k))
        o += tg("TIE_P", "partner", "R", "TIE", "tie_b", W_TG * k, L_TG, k)
        o += tg("DMY_P", "partner", "partner_dummy", "VSS", "VDDA", W_TG * k * 3, L_TG, k * 3)
        o.append(f"XWP partner VSS cparasitic c={fmt(W_WIRE * k)}f")
        o.append("")
    r = REPLICA
    o.append("* R-load replica, cleared with the twins and joined to R during the tie")
    o.append(mos("LD_CLRa", "load", "CLR", "load_clr", "n", 0.15, 0.13))
    o.append(mos("LD_CLRb", "load_clr", "CLR", "VSS", "n", 0.15, 0.13))
    o += tg("LD_TIE", "load", "R", "TIE", "tie_b", r["tie_w"], L_TG)
    o.append(mos("LD_CMP", "VSS", "load", "VSS", "n", r["cmp_w"], r["cmp_l"]))
    o += tg("LD_SMP", "load", "load_vin", "VSS", "VDDA", r["tg_w"], 0.13)
    o.append(mos("LD_SMPDn", "load", "VSS", "load", "n", r["tg_dummy_w"], 0.13))
    o.append(mos("LD_SMPDp", "load", "VDDA", "load", "p", r["tg_dummy_w"], 0.13))
    if r["plate"] > 0:
        side = cap_side(r["plate"])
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


SLOW_L = 0.5


if __name__ == "__main__":
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
    for name, lines in (("sar_sigdac", sigdac()), ("sar_refdac", refdac())):
        with open(os.path.join(root, name + ".spice"), "w") as f:
            f.write("\n".join(lines) + "\n")
