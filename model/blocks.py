"""Block runs at one corner that give the charge model its parameters, through ngspice."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from model.charge import SarModel, UNIT_NAMES, TWIN_NAMES
from model.netlist import NOMINAL_SLOPE, SLOPE_NODES, TOP, node_capacitance, parse_netlist

ROOT = Path(__file__).resolve().parent.parent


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


def run_ngspice(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE) or "simulation(s) aborted" in log:
        raise BenchError(f"ngspice failed on {path}, see {name}.log")
    return log


def block_figures(bench, header, netlist, folder, names):
    """Run one of the block benches at this corner and read the figures it prints."""
    body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    deck = f"* {bench} bench for the model\n.include {header}\n.include {netlist}\n{body}"
    log = run_ngspice(deck, folder, bench)
    figures = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)", log, re.MULTILINE)
        if not match:
            raise BenchError(f"{bench} run printed no {name}")
        figures[name] = float(match.group(1))
    return figures


def node_capacitances(header, netlist, folder, vdd, route):
    """Total capacitance of S, R, every unit and twin in the hold state, by AC at VDD/2.

    The arrays, the sampler and the comparator are placed as in sar10, with every switch
    open, so junction and gate capacitance is counted with the capacitors.
    """
    nodes = {"s": "s", "r": "r"}
    nodes.update({name: f"xsig.{name}" for name in UNIT_NAMES})
    nodes.update({name: f"xref.{name}" for name in TWIN_NAMES})
    slope = " ".join("vdda" if NOMINAL_SLOPE >> bit & 1 else "0" for bit in range(4))
    probes = "\n".join(f"RB{k} {node} mid 1G\nIA{k} 0 {node} dc 0 ac 0" for k, node in enumerate(nodes.values()))
    # the slope halves float once hold opens, so they get a DC path too
    probes += "\n" + "\n".join(f"RH{bit}{half} xsig.{node} mid 1G"
                                 for bit, pair in SLOPE_NODES.items() for half, node in zip("ab", pair))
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
* stepping finds the same point on its own in a tenth of the time.
.options noopiter gminsteps=0
.control
{runs}
.endc
.end
"""
    log = run_ngspice(deck, folder, "capacitance")
    found = dict(re.findall(r"^cap (\S+) (\S+)\s*$", log, re.MULTILINE))
    missing = [name for name in list(nodes) + ["s_track"] if name not in found]
    if missing:
        raise BenchError(f"capacitance run printed nothing for {missing}")
    return {name: float(found[name]) for name in list(nodes) + ["s_track"]}


def build_model(header, netlist, folder, vdd, cap_corner):
    """The charge model with this corner's capacitances, tie, sampler injection and offset."""
    subcircuits = parse_netlist(netlist)
    route = node_capacitance(subcircuits[TOP], cap_corner) if TOP in subcircuits else {}
    route = {"s": route.get("s", 0.0), "r": route.get("r", 0.0)}
    caps = node_capacitances(header, netlist, folder, vdd, route)

    # unselected slope halves join S after sampling, at VDD/2
    c_hold = caps["s"] - caps["s_track"]

    tie = block_figures("tie", header, netlist, folder, ["tie_error_lsb"])["tie_error_lsb"]
    injection = block_figures("sampler", header, netlist, folder, ["injection_low_fc", "injection_high_fc"])
    offset_mv = block_figures("offset", header, netlist, folder, ["offset_mv"])["offset_mv"]
    lsb = vdd / 1024
    model = SarModel(
        cs=caps["s_track"], c_hold=c_hold,
        units=[caps[name] for name in UNIT_NAMES], twins=[caps[name] for name in TWIN_NAMES],
        c_r0=caps["r"], vdd=vdd, offset=-offset_mv * 1e-3,
        sampler_injection=[(vdd / 16, injection["injection_low_fc"] * 1e-15),
                           (15 * vdd / 16, injection["injection_high_fc"] * 1e-15)])
    # the tie voltage is taken from the tie bench rather than from linear capacitances
    model.tie_error = vdd / 2 + tie * lsb - model.tie_voltage()
    return model, {"offset_mv": offset_mv, "tie_error_lsb": tie, **injection,
                   "c_s_ff": caps["s"] * 1e15, "c_r_ff": caps["r"] * 1e15, "c_u2_ff": caps["u2"] * 1e15}


