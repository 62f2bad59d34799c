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

The comparator is a StrongARM latch whose drains carry about 180 fF of MIM each, so the input
pair integrates for 1.7 ns (tt) to 2.9 ns (ss_cold) before the latch takes over. The offset trim
is a pair of the input pair's own fingers on the same tail, with gates driven by two 8-bit R-2R
ladders through a resistive bridge. Small capacitors from CLK onto the inputs and the trim gates
return the charge that the pair draws at the clock edge. The block has 67 MOS devices (111 in
the first cut).

| Device | Size | Reason |
|---|---|---|
| Input pair | 16u / 0.4u, 8 fingers | 6.4 um2 a device for about 2.2 mV of pair offset, long channel for a high gm/I |
| Trim pair | 4u / 0.4u, 2 of the same fingers | a quarter of the pair, at its current density |
| Latch NMOS and PMOS | 2u / 0.13u | highest lv threshold, so the drains fall furthest before regeneration |
| Tail | 1.4u / 0.5u | sets the integration time |
| Drain capacitors | cap_cmim 11u x 11u | integration time and noise |
| Trim gate capacitors | cap_cmim 14u x 14u | about r C(S), so the trim gates hold like the inputs |
| Kick cancellation | cap_cmim 2.9u x 2.9u (inputs), 1.1u x 1.1u (trim gates) | charge returned at the clock edge |
| Ladders | rhigh 0.5u x 170u (R), 340u (2R) | 500 kOhm keeps both ladders near 1 uA |

The trim is a width ratio (1/4) times the bridge ratio times VDDA/128 a code, so it follows
neither I/gm nor temperature. The code moves the two trim gates in opposite directions around
VDD/2, which cancels the pair's even-order error, and code 128 leaves them equal.

The input presents the following load to each summing node at VDD/2 (AC run of the comparator
alone at 1 MHz, INN and CLK at AC ground, trim code 128). It includes the 13 fF kick
cancellation capacitor. The reference DAC's R-load replica must copy it.

| Corner | Reset (CLK low) | Start of evaluation (CLK high, drains at VDDA) |
|---|---|---|
| tt | 31.4 fF | 44.9 fF |
| ss_cold | 32.5 fF | 43.4 fF |
| ff_hot | 29.7 fF | 45.1 fF |

In evaluation, INP also couples to INN through the shared tail by -8.4 fF at tt.

**Offset sigma 15 to 20 mV in the first cut (fixed).** The 4u / 0.13u pair alone gave about
7.7 mV, and the narrow auxiliary fingers tripled the variance. A second attempt with 10u / 0.5u
input devices reached 7.4 mV at tt, of which about 5 mV came from the latch and the cascodes.
Fix: a 16u / 0.4u pair without cascodes, one fixed trim pair instead of switched segments, and
integration long enough that the latch's own offset is divided by a gain of about ten.

**Trim gain followed the narrow fingers' threshold, and the taps sagged at each clock edge
(fixed).** The trim pair is built from the input pair's own finger, and each trim gate carries
300 fF, close to a quarter of the summing node's capacitance, so both see a similar kick.

**Trim pair at half the input pair's width (attempt).** With 8u and a 150 fF gate capacitor
the `.noise` of the noise deck showed the bridge resistor as the largest single contributor,
because the trim gates carry their own kT/C, which reaches the input times the width ratio.
A quarter of the pair with 300 fF lowered the comparator noise from 210 to 182 uV (noise deck
by hand at ff, 85 C, 1.08 V, before the drain capacitors grew to 11u x 11u).

**Wider latch NMOS made the integration shorter (attempt).** At 4u the latch NMOS conducts
earlier, the integration time at ff, 1.08 V fell from 1.18 to 0.86 ns and the noise rose from
182 to 210 uV (same hand runs). The latch stays at 2u.

**Trim residual followed the input's kick (fixed).** Without kick cancellation the `trim` bench
left 0.03, 0.22 and at least 0.32 mV at tt, ss_cold and ff_hot against 0.21 mV. The pair draws
about 17 fC from each input at the clock edge at ff_hot (16 mV), and the bench's 2 kOhm source
restores the input within the integration while the trim gates keep their own kick. The trim
pair then runs at a current density several mV of gate voltage away from the input pair's,
and in weak inversion the ratio error changes with temperature. Hand runs of the `trim` deck
at ff_hot showed the cause: with 20 Ohm sources and ideal 10 pF on the trim gates the
residual spread between 0 and 85 C was 0.02 mV. Changing the trim gate capacitor alone moved
ss_cold and ff_hot in opposite directions (75 fF to 870 fF), and a wider trim pair (3/8 and
1/2 of the input pair) did not narrow the spread. Fix: cancellation capacitors from CLK, which
rises as the tail falls. The inputs get 13 fF and the trim gates 2 fF, tuned on the `trim`
deck at tt, ss_cold and ff_hot. Note that the summing nodes float during the conversion,
without the bench's 2 kOhm, so the whole-converter runs must confirm the trim there.

**An undecided step read as S < R (fixed, second review DR18).** The `offset` and `trim`
benches stopped each step at 6 ns. Each step now runs to 30 ns with CLK still high, and a
measure of the latch outputs splitting to 90% of the supply must succeed, or the run is void.
Two traps came up on the way. A mismatch-free run is balanced exactly at zero input, so the
bisection windows sit slightly off centre. A 1 ns time step let the implicit integration hold
a balanced latch at 0.62 V for 30 ns, so the steps stay at 100 ps.

**Trim search kept the code above the planted offset (fixed).** The code search at 27 C took
the largest code whose offset still exceeds the planted 15 mV, which can leave a whole step
(0.21 mV) before any drift. It now searches against half a measured step, so it rounds to the
nearest code.

**Decision time 5.3 ns at ss_cold (open against the 5 ns aim, within the 8 ns limit).** The
integration takes about 2.9 ns of it, and the latch regenerates slowly because its NMOS
sources sit on the drain capacitors.

**Trim bench costs about three times its 20 s target (open).** Each step is one evaluation of
30 ns at 100 ps steps, about 1 s of CPU, and the bench needs 56 steps.

**Energy per decision nearly doubled.** The `decision` bench (comparator and drivers from
VDDA) gives 984 fJ per decision at tt, 0 C, against 506 fJ for the first cut. Most of it charges
the drain capacitors. With about ten decisions a conversion that is roughly 5 uW more at
1 MS/s, and the two ladders and the bridge add 1.09 uA from VDDA at tt (operating point,
1.3 uW). The `power` bench has not been rerun with this comparator.

### Results

Schematic runs of `signoff sim signoff/sar.toml BENCH --corner CORNER -j 2`, with the CPU time
of each run (user and system, all processes).

| Bench | Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| offset, 30 samples | offset_mv, sigma | 2.77 mV | 2.65 mV | 2.98 mV | at most 5 mV |
| decision, 0 and 85 C | decision_ns, slower | 2.94 ns | 5.32 ns | 1.84 ns | at most 8 ns |
| decision, 0 C | energy_fj | 984 fJ | 809 fJ | 1193 fJ | |
| noise, 85 C, 1.08 V | noise_lsb | 0.321 | 0.290 | 0.352 | at most 0.4 LSB |
| noise, 85 C, 1.08 V | comparator_noise_uv (estimate) | 147 uV | 131 uV | 163 uV | |
| trim | trim_step_mv | 0.213 | 0.193 | 0.244 | at most 0.3 mV |
| trim | trim_range_min_mv | 28.25 | 25.25 | 31.25 | at least 20 mV |
| trim | trim_residual_signed_0c_mv | +0.101 | +0.051 | -0.031 | |
| trim | trim_residual_signed_85c_mv | +0.061 | +0.132 | -0.183 | |
| trim | trim_residual_mv | 0.101 | 0.132 | 0.183 | at most 0.21 mV |
| trim | offset_nominal_mv | -0.134 | -0.071 | -0.196 | near zero |

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset (30 samples) | 346 s | 359 s | 363 s |
| trim | 59 s | 56 s | 60 s |
| decision (both temperatures) | 159 s | 158 s | 155 s |
| noise (model with its block runs) | 64 s | 66 s | 67 s |

The noise row's margin at ff_hot is small (0.352 against 0.4 LSB), and the trim residual at
ff_hot leaves 0.03 mV.

## Drivers

**HOLD came out inverted and the track/hold pair oscillated for 0.2 ns.** The hold buffer was
taken after an extra inverter. Fix: HOLD is buffered from the NOR output directly. The `drivers`
bench at tt then gives a smallest gap of 0.22 ns (track against hold).

**Long delay chains made the transistor runs slow.** The first drivers used chains of 6 and 11
long-channel inverters for the track gap and the dump one-shot, and 4 more for each share. Each
slow edge costs many time steps, and each PSP device costs about 50 us a step. Fix: the gaps come
from feedback of the driven gate lines (a non-overlap pair), and the one-shot is one weak
inverter ramping a 30 fF capacitor.

## Whole-converter runs

**Timestep too small at ss_cold.** With reltol = 1e-3 the converter at ss_cold stopped at
2.82 us, 2 ns into decision 9 of the third conversion, with a 5e-21 s step ("cause unrecorded"),
and the ramp at ff_hot stopped at 7.76 us the same way. The codes printed after the stop were
the stale values of the last measures that worked, which is why every later conversion seemed
to give 18; signoff voided both runs. Raising itl4 to 40 or lowering gmin did not help;
reltol = 1e-4 ran through. Every whole-converter bench now runs at reltol = 1e-4, which takes
about 2.4 times the time points.

**Capacitance run failed at ss_cold.** With hold open, the unselected slope halves float, and
the operating point of the AC run found no solution at ss_cold. Fix: the halves get a 1 GOhm
path to VDD/2 like every probed node.

**Model below the transistors at the low end.** At tt the first-cut model puts codes 3 to 7 LSB
below the transistor converter for inputs near 0 and agrees within 1 LSB near full scale
(`ramp` bench). The model takes each node's capacitance from an AC run at VDD/2, so charge from
junction and gate capacitance that varies with VIN or with the unit's precharge voltage is not
in it. Open; it keeps ramp_model_agreement unmet.

## Layout

Failures met while drawing the comparator (`make layout`, then `signoff run
signoff/sar_comparator.toml --only drc,lvs,pex -j 2`).

**The trim gates' kick capacitors could not be drawn (fixed).** The cmim PCell draws nothing
below 1.14u a side, and the DRC deck also wants at least 1.30 um2 of MIM a device (MIM.f), so
1.1u x 1.1u fails both ways. Fix: 1.15u x 1.15u in the schematic, about 9% more area, 2.2 fF
instead of 2.0 fF. The trim bench has not been rerun with it.

**Estimated wire loads refused by LVS (fixed).** The cparasitic instances on the drains, the
latch outputs, CLK, DUMP_N and DEC are ideal elements, which LVS cannot match. They were taken
out of the schematic, because the extracted netlist now carries the real wiring.

**Full-width tracks coupled the latch outputs (fixed).** The first wiring ran every Metal3 track
across the whole block to Metal4 columns at its two edges. Extraction gave 136 fF between outm
and outp, 90 fF between the two drains and 45 fF from CLK to DUMP_N, and the decision bench on
that netlist never resolved the second evaluation (31 ns at tt). Fix: each track ends at its
last stub, and the columns sit near the axis.

**A trim gate next to a latch output (fixed).** With the columns side by side, trim_p ran beside
outm for about 140 um (5.2 fF). When outm fell in the first evaluation, trim_p moved by about
18 mV, and its 500 kOhm ladder had not restored it 60 ns later: a hand copy of the decision deck
showed trim_p 2.6 mV above trim_n at the second evaluation, 0.65 mV at the input, so the
-0.5 mV step was decided as positive. Fix: every pair's columns run between VSS columns, the
output logic moved next to the latch, and the trim pair's columns no longer share a height with
outm and outp. The drift fell to 0.12 mV.

**Wiring that is the same for both nets of a pair, but not mirrored (fixed).** Every later
failure of the decision bench came from the two halves seeing a different neighbour, each worth
a few tenths of a femtofarad, which the 0.5 mV bench does not forgive. A CLK column on one side
only ran next to INN's via stack, the columns of CLK and the tail passed over one half of the
input array, and in the channel under the array, whichever drain lay farther from the array
carried about 1 fF more than the other; reversing the order reversed the sign, and each order
failed one temperature at tt (a -0.5 mV input decided as positive, or +0.5 mV as negative at
85 C). Fix: the two drain tracks swap at the axis, drain_p on Metal2 and drain_n on Metal1, so
each drain runs half its length on either track. The drains then differ by 0.13 fF. On the way,
the pairs whose nets lie on opposite halves were given one track split at the axis, CLK and the
tail a column on each side, and the input array a gap in the middle for the columns.

**Clear pulse lost in the wiring (fixed).** With the decision latch placed across the gate rows'
gap from the clear-pulse nand, clear_n carried 34 fF, and the pulse of a few hundred ps only
brought it down to 0.51 V, so DEC stayed high after a negative decision. Fix: the decision latch
sits next to the nand and the slow inverter, and nets that stay in the gate rows take columns
near their stubs. clear_n now carries 11 fF and falls to 0.12 V.

**Decision latch not cleared at ss_cold, 0 C (fixed).** A whole run of the comparator's
configuration met the decision time everywhere but at ss_cold, 0 C, where DEC stayed high after
the negative decision although both decisions were right (6.54 and 5.72 ns). The clear pulse
reached 0.13 V, but held_n (16.6 fF of wiring, reaching the DEC inverter at the far end of the
row) did not flip the latch within it. Fix: the DEC inverter sits next to the decision latch and
the pulse's nets take the tracks nearest the rows; held_n carries 10.4 fF and clear_n 7.7 fF,
and DEC clears with 6.56 ns. The pulse has little margin, so a wider one would be worth a
schematic change.

**Latch outputs loaded by their shields (fixed).** VSS columns on both sides of outm and outp
added about 10 fF to each. They share no height with another pair's column, so they run without
shields; each carries about 16 fF of wiring.

**Small DRC slips of the first drawing (fixed).** Via landings on the 0.3u fingers were under
Metal1's 0.09 um2 minimum area, so they now reach 0.2u below the finger. The row's NWell stopped
short of the PCells' own wells and left notches (NW.b), so it now covers them. Two ntap1 side
by side broke the 1.5u nBuLay spacing. The smallest MIM's top plate is narrower than
TopMetal1's 1.64u minimum, so the plate is covered whole. Rhigh pieces at a 1.0u pitch left
EXTBlock and SalBlock notches, so each resistor's implant and block layers are drawn as one
rectangle over all its pieces. Tracks shorter than 0.8u, centred on an odd half-grid, were off
the 5 nm grid.

## Logic

**A 39-bit output vector reached ngspice scrambled.** The d_cosim shim for Verilator shifts a
32-bit integer, so bits at 31 and above alias. Fix: the co-simulated vector is 27 bits. The
shares form a thermometer code whose edge is the arm pointer, decoded beside each dump gate,
and one track output serves the sampling switch, precharges and clears.
