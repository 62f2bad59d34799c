#!/usr/bin/env python3
"""8-point DC ramp on the transistor converter, against the model's noise-free code."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.blocks import BenchError, build_model, corner_from_environment, run_bench, run_ngspice  # noqa: E402

POINTS = 8
FIRST_CODE = 30
LAST_CODE = 993
RESET_RELEASE_NS = 25.0
CLOCK_DELAY_NS = 10.0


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

.options method=gear reltol=1e-4
.tran 4n {stop:.3f}n uic
.control
save vdda d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dvalid
run
let h = {vdd / 2}
{measures}
.endc
.end
"""


def converter_codes(log, count):
    found = {}
    for line in log.splitlines():
        match = re.match(r"ramp_result (\d+) (\S+) (\S+)\s*$", line.strip())
        if match:
            found[int(match.group(1))] = (int(round(float(match.group(2)))), float(match.group(3)) > 0.5)
    if sorted(found) != list(range(count)):
        raise BenchError(f"converter run printed {len(found)} of {count} results")
    return [found[k] for k in range(count)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--period-ns", type=float, default=62.5, help="clock period")
    args = parser.parse_args(argv)

    corner = corner_from_environment("ramp")
    logic = ROOT / "build" / "logic" / "sar_logic.so"
    if not logic.exists():
        raise SystemExit(f"ramp: {logic} is missing; run make logic")

    lsb = corner.vdd / 1024
    ideal = ramp_codes()
    levels = [(code + 0.5) * lsb for code in ideal]

    deck = converter_deck(corner.header, corner.netlist, logic, corner.vdd, args.period_ns, levels)
    log = run_ngspice(deck, corner.folder, "ramp")
    results = converter_codes(log, len(levels) + 1)
    if results[0][1] or not all(valid for _, valid in results[1:]):
        raise BenchError("DVALID does not follow reset: " + str([valid for _, valid in results]))
    converted = [code for code, _ in results[1:]]

    model, inputs = build_model(corner.header, corner.netlist, corner.folder, corner.vdd, corner.cap)
    predicted = [int(code) for code in model.codes(levels)]

    rows = ["vin_v ideal transistors model difference"]
    for vin, code, got, want in zip(levels, ideal, converted, predicted):
        rows.append(f"{vin:.6f} {code} {got} {want} {got - want:+d}")
    table = "\n".join(rows) + "\n"
    notes = "".join(f"# {name} {value:.4g}\n" for name, value in inputs.items())
    (Path(corner.folder) / "codes.txt").write_text(notes + table)
    sys.stderr.write(table)

    print(f"comparator_offset_mv = {inputs['offset_mv']:.4f}")
    print(f"code_error_lsb = {max(abs(got - want) for got, want in zip(converted, predicted))}")
    return 0


if __name__ == "__main__":
    run_bench("ramp", main)
