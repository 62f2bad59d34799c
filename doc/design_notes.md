# Design notes

Failures met while designing the first cut, each with its cause and fix. Figures are from
schematic runs named in each note.

## Sampler

**Half-size dummies leave -1.2 to -2.2 fC on S.** The `sampler` bench at tt, ss_cold and ff_hot
gives -1.65, -1.15 and -2.15 fC, more than the plan's estimate without dummies. Cause: each
device's overlap capacitance is large (about 0.46 fF/um), how much of its coupling reaches S
depends on when that device turns off, and the channel charge does not split evenly into 1 pF.
A 3 um NMOS dummy with a 1.75 um PMOS dummy gave +0.35 to +1.35 fC in trial runs. Kept at half
size for now; the residual is a near-constant offset that the offset trim and the model absorb,
and its dependence on VIN (about 0.8 fC from VDD/16 to 15 VDD/16 at tt) goes to the model.

## Reference DAC

**Tie 14.7 LSB low at tt.** The twins' own switch parasitics (about 7% of each twin) had no
partner on the charged half. Fix: C_R0 and Cs carry the same switch set at 32 unit weights, and
the replica copies R's share, tie and slope switch sides. The `tie` bench now gives +0.74, +0.75
and -0.71 LSB at tt, ss_cold and ff_hot.

**R drifted down about 0.5 LSB over 25 ns at ff_hot.** Floating dummy nodes in the lumped
switch sets on S and R leaked back through the L = 0.35 um NMOS. Fix: the far ends of those sets
are shorted to their own node.

**A stacked share TG did not cut leakage.** At L >= 0.26 um a stack halves the off current and
doubles the on-resistance, so the product that sets the leakage error stays the same. Fix: a
single TG at L = 0.35 um, where the reverse short-channel effect lowers the mid-rail
on-resistance at ss_cold from 77.8 to 12.7 kOhm um and the PMOS off current at ff_hot from
2.58 to 0.43 nA/um (switch sweep of the DAC generator's own runs).

**Converter gain 3.8% high at the nominal slope code.** The first whole-converter run at tt
(`convert` bench) turned inputs at codes 260, 512 and 765 into 247, 509 and 771. S carried a
32-unit dummy switch set plus the sampler, comparator and route load, all sampling VIN, while
each unit carried only its own 7.27% of parasitic. Fix: the dummy sets on S and R are gone and
Cs is 31 units plus a 9.2 fF plate, so S samples 32 unit node capacitances at tt (1116.5 fF
against 1115.6 fF, AC run of the arrays).

**Tie moved with corner once C_R0 lost its dummies (+0.98 to -2.24 LSB).** The charged half was
heavy in MIM and the discharged half heavy in junctions, and these move in opposite directions
over corners. Fix: a junction-only tie partner on the charged half (a twin's switch set at 32
unit weights, no capacitor) and a MIM plate on the replica. The `tie` bench gives +0.51, +0.22
and -0.30 LSB at tt, ss_cold and ff_hot.

**Too many devices.** Each unit's missing share, halving and tie switches were separate dummies.
They are now one dummy TG of the summed width per unit and twin, which keeps the junction area
and gate overlap on the node. 530 DAC transistors became 451.

## Comparator

**Offset of 2.5 mV at the nominal trim code.** The 0.15 um single-finger trim segments carried
more current per um than wider ones. Fix: every segment is built from 0.15 um fingers.

**Trim step of 9.8 mV at the 127/128 carry.** Auxiliary gates switched through pass devices
floated during evaluation, and the tail swing kicked them by about 80 mV, differently for each
bit. Fix: the auxiliary gates sit on the divider taps permanently and the code steers each
segment's drain, with a matching cascode on the main pair so main and auxiliary devices see the
same drain voltage.

**DEC race at the end of an evaluation.** A clear term gated by CLK and the latch outputs can
glitch DEC when CLK falls. Fix: DEC is cleared by a short pulse at the rising edge of CLK only.

**Offset sigma over budget (open).** The first cut gives 15.4, 10.3 and 18.2 mV at tt, ss_cold
and ff_hot over 30 samples (limit 5 mV). The 4 um / 0.13 um input pair alone accounts for about
7.7 mV, and the auxiliary pair roughly triples the variance. A second attempt with 10 um /
0.5 um input devices built from the same finger as the trim segments reached 7.4 mV at tt, of
which about 5 mV comes from the latch devices and cascodes, and its decision at -0.5 mV failed
through kickback into the bench's 2 kOhm sources. Both attempts are recorded here; the row stays
in `signoff/pending`.

**Trim gain varies about 5 times between ss_cold and ff_hot (open).** In the first cut the
0.15 um auxiliary fingers see a narrow-width threshold shift that the 4 um main pair does not.
In the second attempt the trim taps sagged about 50 mV at each clock edge, because the trim
fingers draw their channel charge from the taps. A charge-cancelling capacitor from CLK to the
taps, or more decoupling, is the next step.

**Comparator noise four times its budget (open).** The `noise` bench (comparator `.noise` frozen
at the start of evaluation, integrated over the integration time, an estimate) gives 471 uV at
tt, 85 C and 1.08 V against 0.17 mV. The thermal floor is about 15.7 nV/sqrt(Hz) and the
integration time only 0.63 ns. The total is 0.95 LSB against 0.4, and the model's SNDR 53.3 dB
against 55. The next step is a longer integration (more drain capacitance or a smaller tail),
checked against the decision time.

## Drivers

**HOLD came out inverted and the track/hold pair oscillated for 0.2 ns.** The hold buffer was
taken after an extra inverter. Fix: HOLD is buffered from the NOR output directly. The `drivers`
bench at tt then gives a smallest gap of 0.22 ns (track against hold).

**Long delay chains made the transistor runs slow.** The first drivers used chains of 6 and 11
long-channel inverters for the track gap and the dump one-shot, and 4 more for each share. Each
slow edge costs many time steps, and each PSP device costs about 50 us a step. Fix: the gaps come
from feedback of the driven gate lines (a non-overlap pair), and the one-shot is one weak
inverter ramping a 30 fF capacitor.

**Too many devices for the whole-converter runs.** The drivers had 260 MOS, a third of the
converter. Each unit's dump gate was a 3-input NAND and an inverter and its share a NOR with two
inverters, 18 MOS a unit. The dump gate is now one 3-input NOR of the pulse's complement, the
previous unit's inverted share enable and the unit's own share enable, with minimum pull-downs
so the gate still falls slowly. The share is one NOR sized to drive its line, with the
dump gate at the output so the share still follows the dump gate's own fall. The inverted share
enable, needed anyway, arms the next unit. The sampling switch, precharge and clear lines take
one inverter each from whichever polarity of the track window they need. This leaves 202 MOS
(circuits/mos_count.py). The `drivers` bench on the schematic gives:

| Corner | Smallest gap (ns) | Sampling-edge skew (ns) | CPU (s) |
|---|---|---|---|
| tt | 0.247 (was 0.218) | 0.118 (was 0.071) | 169 (was 245) |
| ss_cold | 0.398 | 0.191 | 155 |
| ff_hot | 0.164 | 0.085 | 146 |

The smallest gap is the track/hold pair at every corner; the dump-to-share gap at tt is 1.82 ns
for an early decision and the dump pulse 2.41 ns, as before.

## Whole-converter runs

**Timestep too small at ss_cold.** With reltol = 1e-3 the converter at ss_cold stopped at
2.82 us, 2 ns into decision 9 of the third conversion, with a 5e-21 s step ("cause unrecorded"),
and the ramp at ff_hot stopped at 7.76 us the same way. The codes printed after the stop were
the stale values of the last measures that worked, which is why every later conversion seemed
to give 18; signoff voided both runs. Raising itl4 to 40 or lowering gmin did not help;
reltol = 1e-4 ran through. Every whole-converter bench now runs at reltol = 1e-4, which takes
about 2.4 times the time points.

**XSPICE devices cut the truncation tolerance to 1.** ngspice lowers trtol from 7 to 1 as soon
as a bridge or d_cosim instance is present, which nearly doubles the time points of a
whole-converter run. Every whole-converter deck now sets xtrtol = 7 with gear and
reltol = 1e-4. We compared it with the old setting on one conversion of code 341.5
(0101010101) from reset, the `one_conversion` deck on the first-cut drivers, S - R taken as each
of the ten decisions is clocked:

| Corner | Setting | CPU (s) | Code | S - R at decisions 7 to 10 (mV) |
|---|---|---|---|---|
| tt | trtol 1 | 297 | 343 | -0.199, 2.061, 0.944, 0.403 |
| tt | xtrtol 7 | 178 | 343 | -0.158, 2.101, 0.985, 0.445 |
| ss_cold | trtol 1 | 291 | 343 | -0.102, 1.938, 0.927, 0.441 |
| ss_cold | xtrtol 7 | 173 | 343 | -0.074, 1.967, 0.956, 0.470 |
| ff_hot | trtol 1 | 247 | 346 | 1.920, -0.604, 0.599, -0.220 |
| ff_hot | xtrtol 7 | 145 | 347 | 1.979, -0.544, 0.658, -0.159 |

xtrtol = 7 moves S - R by +0.02 to +0.07 mV at every decision and corner (at most 0.06 LSB),
and the shift is already there at decision 1, so it comes from the sampling edge rather than
from the decisions. At tt and ss_cold every decision is the same. At ff_hot the last decision
flips: its S - R sits within 0.02 mV of the comparator's threshold. Further runs at ff_hot
bracket that threshold. trtol 1 with reltol 5e-5 gives -0.225 mV and code 346 (366 s), while
xtrtol 2 (-0.205 mV, 267 s), xtrtol 4 (-0.187 mV, 193 s) and xtrtol 7 with reltol 5e-5
(-0.194 mV, 233 s) all give 347. A decision that close to its threshold follows any setting, so
we keep xtrtol = 7 and read the ff_hot flip as a 0.05 LSB move of one transition. Trap was not
tried again; it stopped with "timestep too small" at ss_cold on node vin (2 kOhm and only
junction capacitance) in the first cut.

**Timestep too small at ss_cold on node vin, with the leaner drivers.** The `convert`
bench at ss_cold with xtrtol = 7 and the 202-MOS drivers stopped at 0.894 us, as the track
window of the second frame opens, with "timestep too small" on node vin, which sees 2 kOhm and
only junction capacitance. One conversion of code 15.5 from reset at ss_cold (`one_conversion`
deck with that input) stops at the same instant in 97 s; code 341.5 runs through. On the first-cut
drivers the same setting ran the whole convert bench at ss_cold. The same deck at tt and ff_hot
runs: convert gives 4 LSB at tt (14.1 CPU-minutes) and 6 LSB at ff_hot (10.6 CPU-minutes, run by
hand with the signoff header), as before. With trtol 1 the same short run goes through (code 18, 240 s).
Fix: every whole-converter deck now puts the multiplexer's output capacitance, 0.5 pF of
cap_cmim, on vin. The short run then goes through with xtrtol = 7 (code 18, 142 s), and the
`convert` bench gives 3 LSB at ss_cold (13.3 CPU-minutes) and 4 LSB at tt (12.3 CPU-minutes,
run by hand with the signoff header). The ramp, power and supply figures elsewhere in these
notes were made before the capacitance went in.

**The capacitance run spent 30 s in failed operating points.** At tt each of its four AC runs
tried direct Newton and both gmin stepping methods, all failing, before source stepping found
the point (38.6 s in all). Source stepping alone, from a reset circuit each time, finds the same
point, and S and R now share one AC run with R's excitation a quarter period behind, so each
node's coupling to the other adds in quadrature. Without the reset, the solution left by the run
before moved R by 0.04%. The three runs give the same capacitances to six digits at tt and within
2e-5 at ss_cold and ff_hot, in 7.2, 7.6 and 8.4 s (was 38.6, 10.0 and 7.1 s).

**Capacitance run failed at ss_cold.** With hold open, the unselected slope halves float, and
the operating point of the AC run found no solution at ss_cold. Fix: the halves get a 1 GOhm
path to VDD/2 like every probed node.

**Model below the transistors at the low end.** At tt the first-cut model puts codes 3 to 7 LSB
below the transistor converter for inputs near 0 and agrees within 1 LSB near full scale
(`ramp` bench). The model takes each node's capacitance from an AC run at VDD/2, so charge from
junction and gate capacitance that varies with VIN or with the unit's precharge voltage is not
in it. Open; it keeps ramp_model_agreement unmet.

**One code moves on a shared supply at ff_hot (open).** The `supply` bench converts codes
341.5 and 682.5 once from reset, on the converter's 8 Ohm share of the supply grid and on a stiff
supply. At tt the shared supply dips by 9.9 mV and every code is the same. At ff_hot it dips by
14.4 mV and S - R moves by at most 0.087 mV (0.068 LSB) at any decision, but code 341.5 comes
out as 346 instead of 347: its last decision sits within 0.07 mV of the comparator's threshold
(-0.161 mV stiff, -0.229 mV shared), the same decision that the integration setting moves. So
supply_code_shift is 1 at ff_hot, and the bench also prints the largest S - R move as
supply_decision_shift_lsb. The row runs at ff_hot alone, where the droop is largest, because
each corner costs about 11.5 CPU-minutes.

**Two converters in one run crash ngspice.** The supply bench was planned as two converters on
one shared resistor, converting different inputs at the same edges. ngspice stops with a
segmentation fault (a call through a null pointer, gdb) as soon as a second d_cosim instance of
the logic is set up next to a converter, with the same library twice and also with a renamed
copy of sar10 and sar_logic bound to a second copy of the library. Two bare logic instances
run as long as the kit's models are not loaded. The Verilator shim keeps its output state in
static memory and frees its context at the end of set-up, so we suspect a use of freed memory. The
`supply` bench therefore runs one converter on its own 8 Ohm share of the grid (32 converters on
0.25 Ohm) against the same converter on a stiff supply, which stands for every converter in the
array converting the same input. Different inputs on one resistor need a shim that keeps its
state per instance.

## Logic

**A 39-bit output vector reached ngspice scrambled.** The d_cosim shim for Verilator shifts a
32-bit integer, so bits at 31 and above alias. Fix: the co-simulated vector is 27 bits. The
shares form a thermometer code whose edge is the arm pointer, decoded beside each dump gate,
and one track output serves the sampling switch, precharges and clears.
