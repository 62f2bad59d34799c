#!/usr/bin/env python3
"""8-point DC ramp on the transistor converter, against the model's noise-free code."""

import argparse
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.blocks import TOP_LEVEL, BenchError, build_model, corner_from_environment, run_bench, run_ngspice  # noqa: E402

POINTS = 8
FIRST_CODE = 30
LAST_CODE = 993
RESET_RELEASE_NS = 25.0
CLOCK_DELAY_NS = 10.0

# Each level is converted from reset in its own single-thread ngspice run, two at a time, so
# that a 2-core CI machine is not oversubscribed. Signoff counts this bench as one core.
PARALLEL_RUNS = 2

# ngspice lowers the truncation tolerance to 1 when XSPICE devices are present. xtrtol = 50, as in
# the convert bench, moved S - R on one conversion at each corner by at most 0.044 mV at decisions
# 5 to 10 and by up to 0.12 mV (0.06%) at decisions 1 to 4, where S - R is 11 to 215 mV
# (doc/design_notes.md, Simulation cost)
XTRTOL = 50


def ramp_codes():
    """Ideal codes of the eight levels, evenly spread from near 0 to near full scale."""
    step = (LAST_CODE - FIRST_CODE) / (POINTS - 1)
    return [round(FIRST_CODE + k * step) for k in range(POINTS)]


def converter_deck(header, netlist, logic, vdd, period_ns, level):
    """Deck running sar10 from reset through one conversion of one level."""
    high_ns = period_ns / 2 - 0.2
    first_edge = CLOCK_DELAY_NS + period_ns

    # the first conversion after reset is out at cycle 15 of the next frame, with DVALID low
    strobe = first_edge + 15 * period_ns + period_ns / 2

    trims = "\n".join(
        [f"RT{b} ofs{b} {'vdda' if b == 7 else '0'} 1k" for b in range(8)]
        + [f"RS{b} slp{b} {'vdda' if b == 3 else '0'} 1k" for b in range(4)])
    measures = "\n".join(
        [f"meas tran b{b} find v(d{b}) at={strobe:.3f}n" for b in range(10)]
        + [f"meas tran bv find v(dvalid) at={strobe:.3f}n",
           "let code = " + " + ".join(f"{1 << b}*(b{b} gt h)" for b in range(10)),
           "let valid = bv gt h",
           'echo "ramp_result $&code $&valid"'])
    return f"""* sar10 from reset on one DC level
.include {header}
.include {netlist}
.include {TOP_LEVEL}
.model sar_logic_cosim d_cosim simulation="{logic}" delay=100p

VDDA vdda 0 pwl(0 0 5n {vdd})
VDDD vddd 0 pwl(0 0 5n {vdd})
VCLK clk_src 0 pulse(0 {vdd} {CLOCK_DELAY_NS}n 200p 200p {high_ns:.3f}n {period_ns}n)
RCLK clk_src clk 1k
VRST rst_src 0 pwl(0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + 0.5}n {vdd})
RRST rst_src rst_n 1k
VIN vin_src 0 {level:.6f}
RIN vin_src vin 2k
XCIN vin 0 cap_cmim w=18u l=18u
{trims}

XADC vin clk rst_n ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 ofs7 slp0 slp1 slp2 slp3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dvalid vdda vddd 0 sar10

.options method=gear reltol=1e-4 xtrtol={XTRTOL} klu
.tran 4n {strobe + 1:.3f}n uic
.control
save vdda d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dvalid
run
let h = {vdd / 2}
{measures}
.endc
.end
"""


def converter_codes(log):
    """Code and DVALID of the run's one conversion."""
    match = re.search(r"^ramp_result (\S+) (\S+)\s*$", log, re.MULTILINE)
    if not match:
        raise BenchError("converter run printed no result")
    return int(round(float(match.group(1)))), float(match.group(2)) > 0.5


def convert_level(corner, logic, period_ns, index, level):
    """One level from reset in its own run folder."""
    folder = Path(corner.folder) / f"level{index}"
    folder.mkdir(exist_ok=True)
    deck = converter_deck(corner.header, corner.netlist, logic, corner.vdd, period_ns, level)
    return converter_codes(run_ngspice(deck, str(folder), "ramp"))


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

    # the model's block runs share the pool with the eight conversions
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        built = pool.submit(build_model, corner.header, corner.netlist, corner.folder, corner.vdd, corner.cap)
        runs = [pool.submit(convert_level, corner, logic, args.period_ns, k, level)
                for k, level in enumerate(levels)]
        results = [run.result() for run in runs]
        model, inputs = built.result()

    # Every run shows the first conversion after reset, so DVALID must be low in each; the
    # convert bench holds it high from the second conversion on.
    if any(valid for _, valid in results):
        raise BenchError("DVALID high on the first conversion after reset: " + str([valid for _, valid in results]))
    converted = [code for code, _ in results]
    predicted = [int(code) for code in model.codes(levels)]

    rows = ["vin_v ideal transistors model difference"]
    for vin, code, got, want in zip(levels, ideal, converted, predicted):
        rows.append(f"{vin:.6f} {code} {got} {want} {got - want:+d}")
    table = "\n".join(rows) + "\n"
    notes = "".join(f"# {name} {value:.4g}\n" for name, value in inputs.items())
    (Path(corner.folder) / "codes.txt").write_text(notes + table)
    sys.stderr.write(table)

    # every ngspice run of this bench, model included
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    print(f"comparator_offset_mv = {inputs['offset_mv']:.4f}")
    print(f"code_error_lsb = {max(abs(got - want) for got, want in zip(converted, predicted))}")
    return 0


if __name__ == "__main__":
    run_bench("ramp", main)
