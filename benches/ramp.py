#!/usr/bin/env python3
"""8-point DC ramp on the transistor converter, against the model's noise-free code."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.charge import SarModel, UNIT_NAMES, TWIN_NAMES  # noqa: E402
from model.netlist import (NOMINAL_SLOPE, SLOPE_NODES, TOP, cmim_capacitance,  # noqa: E402
                           node_capacitance, parse_netlist)

POINTS = 8
FIRST_CODE = 30
LAST_CODE = 993
RESET_RELEASE_NS = 25.0
CLOCK_DELAY_NS = 10.0


class BenchError(RuntimeError):
    pass


def ramp_codes():
    """Ideal codes of the eight levels, evenly spread from near 0 to near full scale."""
    step = (LAST_CODE - FIRST_CODE) / (POINTS - 1)
    return [round(FIRST_CODE + k * step) for k in range(POINTS)]


def converter_deck(header, netlist, logic, vdd, period_ns, levels):
    """Deck running sar10 from reset through one conversion per level, plus the first."""
    high_ns = period_ns / 2 - 0.2
    first_edge = CLOCK_DELAY_NS + period_ns
    frame = 16 * period_ns

    # level k is converted in frame k + 1; frame 0 converts level 0 with DVALID low.
    # Each step falls in cycle 14, before the track window of its frame opens.
    pwl = [f"0 {levels[0]:.6f}"]
    for k in range(1, len(levels)):
        step_at = first_edge + (k + 1) * frame - 3.0
        pwl.append(f"{step_at:.3f}n {levels[k - 1]:.6f} {step_at + 1:.3f}n {levels[k]:.6f}")
    strobes = [first_edge + 15 * period_ns + k * frame + period_ns / 2 for k in range(len(levels) + 1)]
    stop = strobes[-1] + 1.0

    trims = "\n".join(
        [f"RT{b} ofs{b} {'vdda' if b == 7 else '0'} 1k" for b in range(8)]
        + [f"RS{b} slp{b} {'vdda' if b == 3 else '0'} 1k" for b in range(4)])
    measures = "\n".join(
        "\n".join(f"meas tran b{b} find v(d{b}) at={t:.3f}n" for b in range(10))
        + f"\nmeas tran bv find v(dvalid) at={t:.3f}n\n"
        + "let code = " + " + ".join(f"{1 << b}*(b{b} gt h)" for b in range(10)) + "\n"
        + "let valid = bv gt h\n"
        + f'echo "ramp_result {k} $&code $&valid"'
        for k, t in enumerate(strobes))
    return f"""* sar10 on a DC ramp
.include {header}
.include {netlist}
.model sar_logic_cosim d_cosim simulation="{logic}" delay=100p

VDDA vdda 0 pwl(0 0 5n {vdd})
VDDD vddd 0 pwl(0 0 5n {vdd})
VCLK clk_src 0 pulse(0 {vdd} {CLOCK_DELAY_NS}n 200p 200p {high_ns:.3f}n {period_ns}n)
RCLK clk_src clk 1k
VRST rst_src 0 pwl(0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + 0.5}n {vdd})
RRST rst_src rst_n 1k
VIN vin_src 0 pwl({' '.join(pwl)})
RIN vin_src vin 2k
{trims}

XADC vin clk rst_n ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 ofs7 slp0 slp1 slp2 slp3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dvalid vdda vddd 0 sar10

.options method=gear reltol=1e-3
.tran 4n {stop:.3f}n uic
.control
save vdda d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dvalid
run
let h = {vdd / 2}
{measures}
.endc
.end
"""


def run_ngspice(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE) or "simulation(s) aborted" in log:
        raise BenchError(f"ngspice failed on {path}, see {name}.log")
    return log


def converter_codes(log, count):
    found = {}
    for line in log.splitlines():
        match = re.match(r"ramp_result (\d+) (\S+) (\S+)\s*$", line.strip())
        if match:
            found[int(match.group(1))] = (int(round(float(match.group(2)))), float(match.group(3)) > 0.5)
    if sorted(found) != list(range(count)):
        raise BenchError(f"converter run printed {len(found)} of {count} results")
    return [found[k] for k in range(count)]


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
    runs = "\n".join(
        f"alter @ia{k}[acmag]=1\nac lin 1 100meg 100meg\n"
        f"let c = 1/(2*pi*1e8*mag(v({node})))\necho \"cap {name} $&c\"\nalter @ia{k}[acmag]=0"
        for k, (name, node) in enumerate(nodes.items()))
    deck = f"""* node capacitances of the arrays in the hold state
.include {header}
.include {netlist}
VDDA vdda 0 {vdd}
VMID mid 0 {vdd / 2}
XSMP mid s r 0 vdda vdda 0 sar_sampler
XSIG s vdda {" ".join(["0"] * 9)} {" ".join(["0"] * 9)} 0 0 0 0 0 vdda {slope} vdda 0 sar_sigdac
XREF r vdda 0 {" ".join(["0"] * 9)} 0 0 0 0 0 vdda 0 sar_refdac
XCMP s r 0 0 0 0 0 0 0 0 vdda dec dump_n vdda 0 sar_comparator
XWS s 0 cparasitic c={route["s"]:.4e}
XWR r 0 cparasitic c={route["r"]:.4e}
{probes}
.control
{runs}
.endc
.end
"""
    log = run_ngspice(deck, folder, "capacitance")
    found = dict(re.findall(r"^cap (\S+) (\S+)\s*$", log, re.MULTILINE))
    missing = [name for name in nodes if name not in found]
    if missing:
        raise BenchError(f"capacitance run printed nothing for {missing}")
    return {name: float(found[name]) for name in nodes}


def build_model(header, netlist, folder, vdd, cap_corner):
    """The charge model with this corner's capacitances, tie, sampler injection and offset."""
    subcircuits = parse_netlist(netlist)
    route = node_capacitance(subcircuits[TOP], cap_corner) if TOP in subcircuits else {}
    route = {"s": route.get("s", 0.0), "r": route.get("r", 0.0)}
    caps = node_capacitances(header, netlist, folder, vdd, route)

    # unselected slope halves join S after sampling, at VDD/2
    signal = {c.name: c for c in subcircuits["sar_sigdac"].cmim}
    c_hold = sum(cmim_capacitance(c.w, c.l, cap_corner)
                 for bit, halves in SLOPE_NODES.items() if not NOMINAL_SLOPE >> bit & 1
                 for c in signal.values() if c.nodes[0] in halves)

    tie = block_figures("tie", header, netlist, folder, ["tie_error_lsb"])["tie_error_lsb"]
    injection = block_figures("sampler", header, netlist, folder, ["injection_low_fc", "injection_high_fc"])
    offset_mv = block_figures("offset", header, netlist, folder, ["offset_mv"])["offset_mv"]
    lsb = vdd / 1024
    model = SarModel(
        cs=caps["s"] - c_hold, c_hold=c_hold,
        units=[caps[name] for name in UNIT_NAMES], twins=[caps[name] for name in TWIN_NAMES],
        c_r0=caps["r"], vdd=vdd, offset=-offset_mv * 1e-3,
        sampler_injection=[(vdd / 16, injection["injection_low_fc"] * 1e-15),
                           (15 * vdd / 16, injection["injection_high_fc"] * 1e-15)])
    # the tie voltage is taken from the tie bench rather than from linear capacitances
    model.tie_error = vdd / 2 + tie * lsb - model.tie_voltage()
    return model, {"offset_mv": offset_mv, "tie_error_lsb": tie, **injection,
                   "c_s_ff": caps["s"] * 1e15, "c_r_ff": caps["r"] * 1e15, "c_u2_ff": caps["u2"] * 1e15}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--period-ns", type=float, default=62.5, help="clock period")
    args = parser.parse_args(argv)

    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        cap_corner = os.environ["SIGNOFF_CAP"]
    except KeyError as missing:
        raise SystemExit(f"ramp: {missing} is not set; run it through signoff")
    logic = ROOT / "build" / "logic" / "sar_logic.so"
    if not logic.exists():
        raise SystemExit(f"ramp: {logic} is missing; run make logic")

    lsb = vdd / 1024
    ideal = ramp_codes()
    levels = [(code + 0.5) * lsb for code in ideal]

    log = run_ngspice(converter_deck(header, netlist, logic, vdd, args.period_ns, levels), folder, "ramp")
    results = converter_codes(log, len(levels) + 1)
    if results[0][1] or not all(valid for _, valid in results[1:]):
        raise BenchError("DVALID does not follow reset: " + str([valid for _, valid in results]))
    converted = [code for code, _ in results[1:]]

    model, inputs = build_model(header, netlist, folder, vdd, cap_corner)
    predicted = [int(code) for code in model.codes(levels)]

    rows = ["vin_v ideal transistors model difference"]
    for vin, code, got, want in zip(levels, ideal, converted, predicted):
        rows.append(f"{vin:.6f} {code} {got} {want} {got - want:+d}")
    table = "\n".join(rows) + "\n"
    notes = "".join(f"# {name} {value:.4g}\n" for name, value in inputs.items())
    (Path(folder) / "codes.txt").write_text(notes + table)
    sys.stderr.write(table)

    print(f"comparator_offset_mv = {inputs['offset_mv']:.4f}")
    print(f"code_error_lsb = {max(abs(got - want) for got, want in zip(converted, predicted))}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        sys.stderr.write(f"ramp: {error}\n")
        sys.exit(1)
