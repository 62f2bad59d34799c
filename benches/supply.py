#!/usr/bin/env python3
"""The converter on its share of a supply grid, codes against those on a stiff supply."""

import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.blocks import TOP_LEVEL, BenchError, corner_from_environment, run_bench, run_ngspice  # noqa: E402

# centres of codes 341 (0101010101) and 682 (1010101010), opposite decisions on every edge
CODES = (341, 682)
STROBE_NS = 1040.0

# In the product about 32 converters switch on the same clock edge, and we take 0.25 Ohm from
# the pad through the grid to the array, or 8 Ohm for each converter: silicided poly at
# 7 Ohm/sq with 0.45 Ohm at each end. Each converter on it sees the drop of the whole array
# converting its own input.
SHARED_RESISTOR = "rsil w=10u l=10.1u"


def deck(corner, logic, code, shared):
    """sar10 from reset through one conversion, on the shared resistor or the stiff supply."""
    # xtrtol=50 as in the convert bench: both decks compared run at the same setting
    vdd = corner.vdd
    supply = "vdda_shared" if shared else "vdda"
    trims = "\n".join([f"RT{b} ofs{b} {'vdda' if b == 7 else '0'} 1k" for b in range(8)]
                      + [f"RS{b} slp{b} {'vdda' if b == 3 else '0'} 1k" for b in range(4)])
    # S - R as each decision is clocked, then the code
    measures = []
    for k in range(1, 11):
        measures += [f"meas tran s{k} find v(xadc.s) when v(xadc.cmpclk)=h rise={k}",
                     f"meas tran r{k} find v(xadc.r) when v(xadc.cmpclk)=h rise={k}",
                     f"let sr = s{k} - r{k}", f'echo "supply_sr {k} $&sr"']
    measures += [f"meas tran q{b} find v(d{b}) at={STROBE_NS}n" for b in range(10)]
    measures += [f"meas tran qv find v(dvalid) at={STROBE_NS}n",
                 "let code = " + " + ".join(f"{1 << b}*(q{b} gt h)" for b in range(10)),
                 "let valid = qv gt h",
                 'echo "supply_result $&code $&valid"',
                 f"meas tran vmin min v({supply}) from=50n to={STROBE_NS}n",
                 "let droop = (vdd_run - vmin)*1e3",
                 'echo "supply_droop $&droop"']
    measures = "\n".join(measures)
    return f"""* sar10 from reset on {'its share of the supply grid' if shared else 'a stiff supply'}
.include {corner.header}
.include {corner.netlist}
.include {TOP_LEVEL}
.model sar_logic_cosim d_cosim simulation="{logic}" delay=100p

VDDA vdda 0 pwl(0 0 5n {vdd})
VDDD vddd 0 pwl(0 0 5n {vdd})
XRSH vdda vdda_shared 0 {SHARED_RESISTOR}
VCLK clk_src 0 pulse(0 {vdd} 10n 200p 200p 31.05n 62.5n)
RCLK clk_src clk 1k
VRST rst_src 0 pwl(0 0 40n 0 40.5n {vdd})
RRST rst_src rst_n 1k
VIN vin_src 0 {(code + 0.5) * vdd / 1024:.6f}
RIN vin_src vin 2k
XCIN vin 0 cap_cmim w=18u l=18u
{trims}

XADC vin clk rst_n ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 ofs7 slp0 slp1 slp2 slp3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dvalid {supply} vddd 0 sar10

.options method=gear reltol=1e-4 xtrtol=50 klu
.tran 4n {STROBE_NS + 4}n uic
.control
save vdda vdda_shared xadc.s xadc.r xadc.cmpclk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dvalid
run
meas tran vdd_run find v(vdda) at=10n
let h = vdd_run/2
{measures}
.endc
.end
"""


def result(log):
    """Code of the first conversion after reset, S - R at the ten decisions, the deepest supply dip."""
    code = re.search(r"^supply_result (\S+) (\S+)\s*$", log, re.MULTILINE)
    droop = re.search(r"^supply_droop (\S+)\s*$", log, re.MULTILINE)
    decisions = dict(re.findall(r"^supply_sr (\d+) (\S+)\s*$", log, re.MULTILINE))
    if not code or not droop or sorted(decisions, key=int) != [str(k) for k in range(1, 11)]:
        raise BenchError("run printed no code, no supply droop or not every decision")
    if float(code.group(2)) > 0.5:
        raise BenchError("DVALID high on the first conversion after reset")
    return (int(round(float(code.group(1)))), [float(decisions[str(k)]) for k in range(1, 11)],
            float(droop.group(1)))


def main():
    corner = corner_from_environment("supply")
    folder = Path(corner.folder)
    logic = ROOT / "build" / "logic" / "sar_logic.so"
    if not logic.exists():
        raise SystemExit(f"supply: {logic} is missing; run make logic")

    def run(name, code, shared):
        run_folder = folder / name
        run_folder.mkdir(exist_ok=True)
        return result(run_ngspice(deck(corner, logic, code, shared), str(run_folder), name))

    # four single-thread runs, two at a time: signoff counts this bench as one core
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {(code, shared): pool.submit(run, f"{'shared' if shared else 'stiff'}{code}", code, shared)
                for code in CODES for shared in (True, False)}
        found = {key: job.result() for key, job in jobs.items()}

    lsb = corner.vdd / 1024
    shift = max(abs(a - b) for code in CODES for a, b in zip(found[code, True][1], found[code, False][1])) / lsb
    for code in CODES:
        sys.stderr.write(f"input code {code}: shared {found[code, True][0]}, stiff {found[code, False][0]}\n")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    print(f"supply_droop_mv = {max(found[code, True][2] for code in CODES):.3f}")
    print(f"supply_decision_shift_lsb = {shift:.4f}")
    print(f"supply_code_shift = {max(abs(found[code, True][0] - found[code, False][0]) for code in CODES)}")
    return 0


if __name__ == "__main__":
    run_bench("supply", main)
