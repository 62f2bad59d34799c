"""Block runs at one corner that give the charge model its parameters, through ngspice."""

import copy
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.charge import Leakage, SarModel, UNIT_NAMES, UNIT_SIZES, TWIN_NAMES, injection_function
from model.netlist import NOMINAL_SLOPE, SLOPE_NODES, TOP, node_capacitance, parse_netlist

ROOT = Path(__file__).resolve().parent.parent
# the top level is no listed cell, so that the drawn blocks' layouts reach it, and is read from here
TOP_LEVEL = ROOT / "circuits" / "sar10.spice"
RESIDUAL_WINDOW_MV = 1.9


class BenchError(RuntimeError):
    pass


@dataclass
class Corner:
    """Where and at what conditions signoff runs a command bench."""
    folder: str
    header: str
    netlist: str
    vdd: float
    temperature: float
    cap: str
    seed: int


def corner_from_environment(bench):
    try:
        return Corner(folder=os.environ["SIGNOFF_DIR"], header=os.environ["SIGNOFF_HEADER"],
                      netlist=os.environ["SIGNOFF_NETLIST"], vdd=float(os.environ["SIGNOFF_VDD"]),
                      temperature=float(os.environ["SIGNOFF_TEMP"]), cap=os.environ["SIGNOFF_CAP"],
                      seed=int(os.environ.get("SIGNOFF_SEED") or 0))
    except KeyError as missing:
        raise SystemExit(f"{bench}: {missing} is not set; run it through signoff")


def run_bench(bench, main):
    """Run a command bench's main; a failed simulation exits non-zero with no figure."""
    try:
        sys.exit(main())
    except BenchError as error:
        sys.stderr.write(f"{bench}: {error}\n")
        sys.exit(1)


def run_ngspice(deck, folder, name, operating_point=False):
    """Run a deck in batch; operating_point marks a run whose figures are its operating point."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE) or "simulation(s) aborted" in log:
        raise BenchError(f"ngspice failed on {path}, see {name}.log")
    # After every DC method fails, ngspice takes a "transient op", which is no operating point:
    # the floating nodes have not settled, and their currents are displacement currents. Runs
    # whose figures are that point refuse it, and so does the sampler run, which reads its hold
    # capacitance by AC at its operating point. A transient bench only starts from it.
    if operating_point and "Transient op started" in log:
        raise BenchError(f"no operating point found in {path}, see {name}.log")
    return log


def block_figures(bench, header, netlist, folder, names, replace=None, operating_point=False):
    """Run one of the block benches at this corner and read the figures it prints.

    replace maps lines of the bench to the lines the model runs in their place.
    """
    body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    for line, substitute in (replace or {}).items():
        if body.count(line + "\n") != 1:
            raise BenchError(f"{bench} bench has no single line '{line}' to replace")
        body = body.replace(line + "\n", substitute + "\n")
    deck = f"* {bench} bench for the model\n.include {header}\n.include {netlist}\n{body}"
    log = run_ngspice(deck, folder, bench, operating_point)
    figures = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)", log, re.MULTILINE)
        if not match:
            raise BenchError(f"{bench} run printed no {name}")
        figures[name] = float(match.group(1))
    return figures


TIE_NODES = ("partner", "partner_junction", "load")


def node_capacitances(header, netlist, folder, vdd, route):
    """Total capacitance of S, R, every unit and twin in the hold state, by AC at VDD/2.

    The arrays, the sampler and the comparator are placed as in sar10, with every switch
    open, so junction and gate capacitance is counted with the capacitors.
    """
    nodes = {"s": "s", "r": "r"}
    nodes.update({name: f"xsig.{name}" for name in UNIT_NAMES})
    nodes.update({name: f"xref.{name}" for name in TWIN_NAMES})
    slope = " ".join("vdda" if NOMINAL_SLOPE >> bit & 1 else "0" for bit in range(4))
    # 10 MOhm holds each node at VDD/2 against the solver's shunts (below) and changes its
    # admittance at 100 MHz by under 1e-5
    probes = "\n".join(f"RB{k} {node} mid 10meg\nIA{k} 0 {node} dc 0 ac 0" for k, node in enumerate(nodes.values()))
    # the slope halves float once hold opens, so they get a DC path too
    probes += "\n" + "\n".join(f"RH{bit}{half} xsig.{node} mid 10meg"
                                 for bit, pair in SLOPE_NODES.items() for half, node in zip("ab", pair))
    # the tie partner, its junction fingers and the replica float once the tie opens, at about VDD/2
    probes += "\n" + "\n".join(f"RT{k} xref.{node} mid 10meg" for k, node in enumerate(TIE_NODES))
    # S and R in one run, R a quarter period behind, so that each node's coupling to the other
    # adds in quadrature and changes its magnitude by about (C_SR/C_S)^2 / 2. Then every unit
    # and twin at once: with every switch open the units couple to each other and to S and R
    # only through off-switch overlap, well under 1% of a unit.
    index = {name: k for k, name in enumerate(nodes)}
    groups = [["s", "r"], list(UNIT_NAMES) + list(TWIN_NAMES)]
    # Each run starts from a reset circuit, because a solution left by the run before steers
    # source stepping to a slightly different point on the floating nodes (0.04% on R).
    runs = []
    for group in groups:
        runs += ["reset"] if runs else []
        runs += [f"alter @ia{index[name]}[acmag]=1" for name in group]
        runs += [f"alter @ia{index['r']}[acphase]=90"] if "r" in group else []
        runs.append("ac lin 1 100meg 100meg")
        runs += [f"let c = 1/(2*pi*1e8*mag(v({nodes[name]})))\necho \"cap {name} $&c\"" for name in group]
    # S once more with the unselected slope halves held off: the capacitance that samples VIN
    runs += ["reset", "alter vhold dc=0", f"alter @ia{index['s']}[acmag]=1", "ac lin 1 100meg 100meg",
             "let c = 1/(2*pi*1e8*mag(v(s)))", 'echo "cap s_track $&c"']
    runs = "\n".join(runs)
    deck = f"""* node capacitances of the arrays in the hold state
.include {header}
.include {netlist}
VDDA vdda 0 {vdd}
VMID mid 0 {vdd / 2}
XSMP mid s r 0 vdda vdda 0 sar_sampler
VHOLD hold 0 {vdd}
XSIG s vdda {" ".join(["0"] * 9)} {" ".join(["0"] * 9)} 0 0 0 0 0 hold {slope} vdda 0 sar_sigdac
XREF r vdda 0 {" ".join(["0"] * 9)} 0 0 0 0 0 vdda 0 sar_refdac
XCMP s r 0 0 0 0 0 0 0 0 vdda dec dump_n vdda 0 sar_comparator
XWS s 0 cparasitic c={route["s"]:.4e}
XWR r 0 cparasitic c={route["r"]:.4e}
{probes}
* Direct Newton and both gmin stepping methods fail on this circuit every time, and source
* stepping finds the same point on its own in a tenth of the time. At ss_cold the off stacks'
* inner nodes see only fA and source stepping fails too; 1 TOhm on every node holds them. The
* nodes that hang on R through MIM terminals and on switches draw about 25 pA that way, which
* pulled R 25 mV low through a 1 GOhm probe at ss_cold and moved its capacitance by 0.5%.
.options noopiter gminsteps=0 rshunt=1e12 klu
.control
{runs}
.endc
.end
"""
    log = run_ngspice(deck, folder, "capacitance", operating_point=True)
    found = dict(re.findall(r"^cap (\S+) (\S+)\s*$", log, re.MULTILINE))
    missing = [name for name in list(nodes) + ["s_track"] if name not in found]
    if missing:
        raise BenchError(f"capacitance run printed nothing for {missing}")
    return {name: float(found[name]) for name in list(nodes) + ["s_track"]}


def comparator_offsets(header, netlist, folder):
    """Offset at the nominal trim code, and the offset left after a 27 C trim.

    The residual is the larger magnitude at 0 C and 85 C. Both signs are possible in a part,
    so the model benches try it each way.
    """
    names = ["offset_nominal_mv", "trim_residual_0c_mv", "trim_residual_85c_mv"]
    figures = block_figures("trim", header, netlist, folder, names, {".csparam ranges=1": ".csparam ranges=0"})
    residual = max(abs(figures["trim_residual_0c_mv"]), abs(figures["trim_residual_85c_mv"]))
    # the trim bench bisects the residual within -2 to +2.01 mV and reads the edge beyond it
    if residual > RESIDUAL_WINDOW_MV:
        raise BenchError(f"offset left after trim ({residual:.3f} mV) reached the trim bench's window")
    return figures["offset_nominal_mv"], residual


def capacitance_model(header, netlist, folder, vdd, cap_corner):
    """The charge model from the node capacitances of the arrays alone, with those capacitances."""
    route = node_capacitance(parse_netlist(TOP_LEVEL)[TOP], cap_corner)
    route = {"s": route.get("s", 0.0), "r": route.get("r", 0.0)}
    caps = node_capacitances(header, netlist, folder, vdd, route)

    # unselected slope halves join S after sampling, at VDD/2
    model = SarModel(cs=caps["s_track"], c_hold=caps["s"] - caps["s_track"],
                     units=[caps[name] for name in UNIT_NAMES], twins=[caps[name] for name in TWIN_NAMES],
                     c_r0=caps["r"], vdd=vdd)
    return model, caps


def build_model(header, netlist, folder, vdd, cap_corner):
    """The charge model with this corner's capacitances, tie, sampler injection and offset.

    The model's offset is the comparator's at the nominal trim code, as in a converter run
    without mismatch. The offset left after trim is returned with the other inputs.
    """
    model, caps = capacitance_model(header, netlist, folder, vdd, cap_corner)
    ties = block_figures("tie", header, netlist, folder, ["tie_error_lsb", "tie_error_27c_lsb"])
    injection = block_figures("sampler", header, netlist, folder, ["injection_low_fc", "injection_high_fc"],
                               operating_point=True)
    offset_mv, residual_mv = comparator_offsets(header, netlist, folder)

    model.offset = -offset_mv * 1e-3
    model.sampler_injection = injection_function([(vdd / 16, injection["injection_low_fc"] * 1e-15),
                                                  (15 * vdd / 16, injection["injection_high_fc"] * 1e-15)])
    # the tie voltage is taken from the tie bench rather than from linear capacitances
    model.tie_error = vdd / 2 + ties["tie_error_lsb"] * model.lsb - model.tie_voltage()
    dac = add_dac_effects(model, header, netlist, folder, vdd)
    return model, {**dac, **ties, **injection, "offset_mv": offset_mv, "offset_residual_mv": residual_mv,
                   "c_s_ff": caps["s"] * 1e15, "c_r_ff": caps["r"] * 1e15, "c_u2_ff": caps["u2"] * 1e15}


# Charges and currents of the DAC switches, from the injection and leakage benches

INJECTION_FIGURES = ["share_error_fc_per_unit", "share_error_chain_fc"]
LEAKAGE_FIGURES = [f"{unit}_{branch}{path}_na" for unit in ("u2", "u6") for branch in ("kept", "dumped")
                   for path in ("", "_onto_s")]
LEAKAGE_FIGURES += [f"{node}_{point}_na" for node in ("s", "r") for point in ("vin0", "mid", "vin1")]
LEAKAGE_FIGURES += ["ru2_na", "ru6_na"]
TRACKING_HARMONICS = (2, 3, 4, 5)


def share_charges(figures):
    """Charge (C) a unit brings beyond C V at its share, the same on both branches.

    The injection bench gives the sum of a kept and a dumped unit of equal weight, which needs no
    capacitance to read; how it splits between the branches is not known, so each takes half.
    Every unit scales the binary figure with its weight. The chain figure is not used: its kept
    unit starts from VDD rather than VDD/2, and at ff_hot it holds the leakage of its waits, which
    the leakage bench already gives.
    """
    return [figures["share_error_fc_per_unit"] * size * 1e-15 for size in UNIT_SIZES]


def weight_interpolated(at_one, at_sixteen):
    """Per-unit values from u6 (weight 1) and u2 (weight 16), for u2 to u6 and c0.

    The precharge PMOS is the same on every unit and the other switches scale with the weight.
    The chain units below c0 sit at a quarter of VDD or less and are left at zero.
    """
    values = [at_one + (at_sixteen - at_one) * (size - 1) / 15 for size in UNIT_SIZES[:6]]
    return values + [0.0] * (len(UNIT_NAMES) - 6)


def leakage_from(figures, vdd):
    """A Leakage of the waiting units, S and R, currents in A."""
    def unit(branch, path=""):
        return weight_interpolated(figures[f"u6_{branch}{path}_na"] * 1e-9, figures[f"u2_{branch}{path}_na"] * 1e-9)

    def node(name):
        return [(0.0, figures[f"{name}_vin0_na"] * 1e-9), (vdd / 2, figures[f"{name}_mid_na"] * 1e-9),
                (vdd, figures[f"{name}_vin1_na"] * 1e-9)]

    return Leakage(kept_unit=unit("kept"), kept_onto_s=unit("kept", "_onto_s"),
                   dumped_unit=unit("dumped"), dumped_onto_s=unit("dumped", "_onto_s"),
                   s_current=node("s"), r_current=node("r"),
                   twin=weight_interpolated(figures["ru6_na"] * 1e-9, figures["ru2_na"] * 1e-9))


def add_dac_effects(model, header, netlist, folder, vdd):
    """Share injection and leakage from their block benches at this corner, set on the model."""
    injection = block_figures("injection", header, netlist, folder, INJECTION_FIGURES)
    leakage = block_figures("leakage", header, netlist, folder, LEAKAGE_FIGURES, operating_point=True)
    charges = share_charges(injection)
    model.kept_injection = np.array(charges)
    model.dump_injection = np.array(charges)
    model.leakage = leakage_from(leakage, vdd)
    return {**injection, **leakage}


def tracking_harmonics(header, netlist, folder):
    """Harmonics of the sampler tracking the SNDR sine, in dBc, from the sampler_thd bench."""
    names = [f"hd{order}_dbc" for order in TRACKING_HARMONICS] + ["thd_dbc"]
    figures = block_figures("sampler_thd", header, netlist, folder, names)
    return {order: figures[f"hd{order}_dbc"] for order in TRACKING_HARMONICS}, figures["thd_dbc"]


def after_trim(model, inputs, sign):
    """The model as a part whose static offset trim was set at 27 C.

    The tie error enters every decision as a comparator offset does, so the trim code that
    centres the converter at 27 C cancels the tie error at 27 C with the comparator's own
    offset. What is left is the tie's drift to the corner's temperature and the comparator's
    residual at 0 C or 85 C, taken here with the sign given.
    """
    trimmed = copy.copy(model)
    trimmed.tie_error = model.tie_error - inputs["tie_error_27c_lsb"] * model.lsb
    trimmed.offset = sign * inputs["offset_residual_mv"] * 1e-3
    return trimmed
