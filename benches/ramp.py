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

from model.blocks import BenchError, build_model, corner_from_environment, run_bench, run_ngspice  # noqa: E402

POINTS = 8
FIRST_CODE = 30
LAST_CODE = 993
RESET_RELEASE_NS = 25.0
CLOCK_DELAY_NS = 10.0

# Each level is converted from reset in its own single-thread ngspice run, three at a time.
# Signoff counts this bench as one core, so we keep the oversubscription small; three runs hold
# the ramp at tt under 10 minutes of wall time.
PARALLEL_RUNS = 3


def ramp_codes():
    """Ideal codes of the eight levels, evenly spread from near 0 to near full scale."""
    step = (LAST_CODE - FIRST_CODE) / (POINTS - 1)
    return [round(FIRST_CODE + k * step) for k in range(POINTS)]


def converter_deck(header, netlist, logic, vdd, period_ns, level, conversions):
    """Deck running sar10 from reset through one or two conversions of one level."""
    high_ns = period_ns / 2 - 0.2
    first_edge = CLOCK_DELAY_NS + period_ns
    frame = 16 * period_ns

    # the first conversion after reset is out at cycle 15 of the next frame, with DVALID low
    strobes = [first_edge + 15 * period_ns + k * frame + period_ns / 2 for k in range(conversions)]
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
    return f"""* sar10 from reset on one DC level
.include {header}
.include {netlist}
.model sar_logic_cosim d_cosim simulation="{logic}" delay=100p

VDDA vdda 0 pwl(0 0 5n {vdd})
VDDD vddd 0 pwl(0 0 5n {vdd})
VCLK clk_src 0 pulse(0 {vdd} {CLOCK_DELAY_NS}n 200p 200p {high_ns:.3f}n {period_ns}n)
RCLK clk_src clk 1k
VRST rst_src 0 pwl(0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + 0.5}n {vdd})
RRST rst_src rst_n 1k
VIN vin_src 0 {level:.6f}
RIN vin_src vin 2k
{trims}

XADC vin clk rst_n ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 ofs7 slp0 slp1 slp2 slp3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dvalid vdda vddd 0 sar10

.options method=gear reltol=1e-4 xtrtol=7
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


def convert_level(corner, logic, period_ns, index, level):
    """One level in its own run folder. The first level runs on into a second conversion of
    the same input, whose code must come out with DVALID high."""
    conversions = 2 if index == 0 else 1
    folder = Path(corner.folder) / f"level{index}"
    folder.mkdir(exist_ok=True)
    deck = converter_deck(corner.header, corner.netlist, logic, corner.vdd, period_ns, level, conversions)
    log = run_ngspice(deck, str(folder), "ramp")
    return converter_codes(log, conversions), log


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

    # level 0 with its two conversions first, the model's block runs in the same pool
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        runs = [pool.submit(convert_level, corner, logic, args.period_ns, 0, levels[0])]
        built = pool.submit(build_model, corner.header, corner.netlist, corner.folder, corner.vdd, corner.cap)
        runs += [pool.submit(convert_level, corner, logic, args.period_ns, k, level)
                 for k, level in enumerate(levels) if k > 0]
        results = [run.result() for run in runs]
        model, inputs = built.result()

    valid = [[flag for _, flag in codes] for codes, _ in results]
    if any(flags[0] for flags in valid) or not valid[0][1]:
        raise BenchError("DVALID does not follow reset: " + str(valid))
    converted = [codes[0][0] for codes, _ in results]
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
