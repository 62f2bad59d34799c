# Design notes

Failures met while designing the first cut, each with its cause and fix. Figures are from
schematic runs named in each note.

## Sampler

**S and R leak apart with mismatch at ff_hot (open).** The sampler's off TG toward VIN and its copy
on R leak alike at the nominal corner (`leakage` bench at ff_hot, VIN = 0: -15.3 and -15.4 nA), but
with the kit's MOS mismatch they part: in sample 17 of `signoff sim signoff/sar.toml linearity
--corner ff_hot` the bench gave -21.0 nA on S and -15.7 on R. Replayed in the model without
capacitor mismatch, that sample's S and R leakage alone give 1.37 LSB DNL and 1.78 LSB INL with 6
missing codes, against 0.74 and 0.54 from the units and twins. Over the 20 samples the linearity
run gave DNL 0.64 to 1.74 LSB, up to 14 missing codes and INL up to 2.14 LSB (model). The off
current has to come down several times to fit, which a plain TG cannot do without losing the
tracking figure below. The model takes S and R as leaking at VDD/2 from the sampling instant, while
S starts at VIN.

**Half-size dummies leave -1.2 to -2.2 fC on S.** The `sampler` bench of the first cut (4 um TG at
0.13 um) gave -1.65, -1.15 and -2.15 fC at tt, ss_cold and ff_hot. Cause: with the drivers' edges
most of the TG's channel stays on S, not half. Fix: the dummies are sized against the TG at tt
until the injection is flat against VIN. With the present TG the NMOS dummy is 9 um at 0.13 um and
the PMOS dummy 14 um at 0.35 um; the `sampler` bench gives +0.03 and +0.13 fC at VDD/16 and
15 VDD/16 at tt, +0.14 and +0.26 at ss_cold, +0.24 and +0.41 at ff_hot (8 and 6.75 um NMOS dummies
gave -1.4 and -3.8 fC at VDD/16).

**R carried fewer channels than S.** After sampling, S's dummies are on (that is how they take
charge back), while R's copies had their gates at the off rails, so S carried about 140 fF more
channel than R once the TG was 16 um at 0.35 um. Fix: R's dummy copies are held on.

**A plain TG stays above -65 dBc of tracking distortion.** The `sampler_thd` bench tracks a -0.5 dBFS,
497.8 kHz sine through 2 kOhm into S's track load (1062 fF of cap_cmim, the comparator, the route),
with 512 points of one period after 100 ns. THD in dBc (the first rows with 1118 fF of cap_cmim on S):

| NMOS | PMOS | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| 4 um / 0.13 um | 4 um / 0.13 um | -39.5 | | |
| 8 / 0.35 | 8 / 0.35 | -51.6 | | |
| 16 / 0.35 | 16 / 0.35 | -57.5 (HD2 -59.5) | -63.4 | -67.4 |
| 24 / 0.35, 64 / 0.35 | same | -57.0, -55.2 | | |
| 16 / 0.25, 20 / 0.3 | same | -58.2, -58.1 | | |
| 16 / 0.13 | 16 / 0.35 | -52.4 | | |
| 8 / 0.13 (chosen) | 16 / 0.35 | -50.1 | -59.5 | -64.0 |

Beyond 16 um at 0.35 um HD2 stops falling with width: as each device turns off near one rail its
channel charge (proportional to W L) flows through the other device (resistance proportional to
L / W), so that error depends on L only. A plain TG at this supply does not reach -65 dBc at
ss_cold. The 16 um NMOS at 0.35 um was given up for leakage: the reverse short-channel effect that
lowers its on-resistance raises its off current at ff_hot to 7.7 nA/um against 1.2 at 0.13 um (own
sweep, VDS 0.66 V), and its off TG put 124 nA on R and S toward VIN. The tracking harmonics go
into the `sndr` bench at each corner.

**Large sampler dummies bent the converter's low end (fixed by going back).** With the 8 um / 16 um
TG and its 9 um / 14 um dummies the `convert` bench read 26, 267, 510, 765 and 1009 for codes 15,
260, 512, 765 and 1008 at ss_cold (11 LSB, limit 8) and 10 to 1015 at ff_hot. Cause: the dummies
switch on at the sampling edge with S at VIN and stay on while S moves to about VDD/2 during the
conversion, while R's copies sit at VDD/2 throughout. Their channel charge follows S between the
thresholds, so S loses or gains up to about 10 fC depending on VIN, and the PMOS dummy (4.9 um2
of gate at L 0.35 um) turns on only above |Vtp|, which puts a kink in the transfer curve. Fix: the
TG is 4 um / 0.13 um NMOS and 4 um / 0.35 um PMOS with half-size dummies (0.26 and 0.7 um2 of
gate), Cs is 30 whole units (S at 1106.5 fF against 1106.9 for 32 unit nodes, capacitance run at
tt) and the tie plate is 86.5 fF (tie bench +0.18, +0.01 and -0.13 LSB at tt, ss_cold and
ff_hot). The sampler's tracking distortion is back near the first cut's, so the sndr row stays
open; a switch that is both linear and light on S is the next attempt.

**A bootstrapped NMOS in the TG (third attempt on the sndr row).** The NMOS of the TG now has
its gate bootstrapped: a 150 fF MIM (XCB) is charged to VDDA while the converter holds, and in
track its bottom plate sits on VIN and its top plate on the gate, so the gate is at VIN plus about
0.9 VDDA and the resistance hardly moves over the swing. The PMOS stays at 4 um / 0.35 um, so the
switch is still a CMOS TG. XTC and XTG sit in an n-well tied to the top plate, and the gate
discharges through a cascode whose middle node is held at VDDA in track. The sampler derives every
phase from SAMPLE and SAMPLE_B and has 16 MOS with its R side. THD in the `sampler_thd` bench,
which now holds for 50 ns before it tracks so that the capacitor is charged:

| NMOS (bootstrapped) | ss_cold | tt | ff_hot |
|---|---|---|---|
| 4 um / 0.13 um | -79.8 | -83.5 | -84.8 |
| 2 um / 0.13 um (chosen) | -79.5 (HD3 -81.4) | -84.7 | -86.6 |

The first try failed on injection. With the 4 um NMOS and the former half-size dummies the
`sampler` bench read +3.5 and -2.1 fC at VDD/16 and 15 VDD/16 at ss_cold, +2.9 and -3.8 at tt
and +1.0 and -6.5 at ff_hot. The NMOS dummy on SAMPLE_B takes up less charge as VIN rises, while
the bootstrapped NMOS gives up about the same at every VIN, so that dummy is gone from S and R.
Without it a sweep of nine inputs at tt (one 1 pF hold, 344 ns of track) gave -1.7 fC at VDD/16
and down to -7.0 fC at mid-scale, and three more causes turned up one after the other:

- The 1 um bottom-plate discharge pulled B, and VIN through XBI, down before the NMOS gate had
  fallen. A 0.3 um / 2 um device leaves B to fall over a few ns (+4.1 fC at VDD/16, -2.3 at
  15 VDD/16).
- The NMOS that held P at B from the boosted gate let P's pull-up reach VIN at the sampling edge.
  A 0.3 um PMOS on SAMPLE_B took its place and the NMOS went to 2 um (+0.15 to +1.28 fC).
- A 2 um XTG coupled the rise of P onto T and B and from there onto VIN. At 1 um the sweep
  stayed between -0.60 and +1.49 fC. With P taken to VIN rather than to B, P no longer followed B
  to -0.26 V when the gate took its charge at the start of track.

The sweep now gives +0.07, -0.44, -0.83, -0.74, -0.37, -0.11, +0.66, +1.15 and +1.52 fC at 1, 3,
5, 7, 8, 9, 11, 13 and 15 sixteenths of VDD at tt, against -1.65 to +0.57 fC for the former
sampler. The `sampler` bench gives +0.08 and +1.13 fC at tt, +0.21 and +1.18 at ss_cold, +0.06
and +0.91 at ff_hot, and a tracking error of 0.022 LSB at ff_hot.

The smaller NMOS and the missing dummy took 6.6 fF from S and from R (capacitance run at tt,
S in track 1099.9 fF against 1106.5). A 2.1 um MIM plate on each and one more on the replica
bring S back to 1106.8 fF. The tie moves by -0.08 LSB to -0.19, -0.76 and +0.03 LSB at tt,
ss_cold and ff_hot. The `leakage` bench at ff_hot gives 1.36 nA on S and 1.19 on R at mid-scale
as before, and -1.30 and -1.47 nA at VIN = 0 (was -5.09 and -5.26).

The boosted gate is at VIN + VDDA against the substrate, so the gate of XTN and XBI and the drain
junction of XGC see up to 2.47 V to the bulk at ff_hot, as in any bootstrapped NMOS in a
p-substrate. Their oxide sees the channel at VDDA below the gate. Every other terminal pair stays
within VDDA apart from edge overshoots of up to 1.48 V at ff_hot for about 50 ps (XTG, gate to
drain, at the start of track), where the drivers' own edges put 1.41 V across XDP.

The `convert` bench reads 15, 259, 510, 763 and 1007 for codes 15, 260, 512, 765 and 1008 at tt
(2 LSB), 19, 262, 511, 763 and 1006 at ss_cold (4 LSB) and 9, 256, 508, 763 and 1008 at ff_hot
(6 LSB, as before). The first conversion after reset, whose boost capacitor was never charged,
gives the same code as the next. The model's `sndr` bench gives 59.2 dB at tt and 58.2 dB at
ff_hot. At ss_cold it ran past its 5 minutes before it reached the sampler, so the sndr row stays
open there.

**The sampler bench started from a transient op at one corner (fixed).** The `.ci/run` on
2de81ad noted that an operating point of the `sampler` bench converged only by ngspice's
transient fallback, at ss_cold. Its injection figures are read 100 ns and more after the run
starts from that point, but the bench's AC run for the hold capacitance sat on it. Fix: S and R
see 10 MOhm to VDD/2 through a switch that opens 1 ns into the transient, and the model refuses
a sampler run whose point fell back (Simulation cost, The sampler bench's step and operating
point). The `.ci/run` on 503427a has no such note.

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

**Kept units came out about 0.28 fC per unit weight high.** The `injection` bench on the first
cut put u2 8.3 mV above VDD when its precharge PMOS (0.15 um per unit weight at 0.35 um) opened,
and left dumped units 4 to 6 mV below ground with the dump dummy in place. Kept units then carried
about 4.5 fC more than the model at u2, and dumped ones 0.13 fC per unit weight less, which reads
as codes several LSB high near 0 and low near full scale with a gain error, as the first converter
runs showed. Fix: one minimum precharge PMOS (0.15 um / 0.13 um) on every unit, padded to its
weight with cparasitic. It charges u2 from 0 to within 0.1 mV of VDD in 65 ns at ss_cold, and u2
now ends 0.18 mV above VDD at tt.

**The dump dummy changed state at a share (DR14).** A kept unit's dummy (gate high) had no
channel at VDD and inverted at VDD/2; the twin's had been inverted since the tie. Fix: the dummy is
gone. Without it a dumped unit kept -0.44 fC per unit weight (0.5 um pull-down on the dump gate,
`injection` bench at tt). A 4 um pull-down into a dump-gate load equalled by MIM plates gave
-0.20, and the rest is cancelled by a 0.18 um PMOS per unit weight whose gate rises after the fall;
0.15 and 0.22 um gave -0.026 and +0.014 fC. The pull-down is now 2 um long, so the gate is below
0.1 V about 8 ns after the pulse at ss_cold, well before the share.

**Tie spread over corners.** With the comparator in reset on R (DR16) the tie moved by about
2.5 LSB between ss_cold and ff_hot. The `tie` bench found three causes. The replica's dummy copies
of the sampler were of R's own type, while a dummy that gives up channel charge from VDD to VDD/2
is mirrored from 0 to VDD/2 by the other type with the same gate area (spread 2.55 to 2.08 LSB).
The charged half carried its balance as MIM on the partner and the discharged half its own as
junctions, which move apart over process and temperature (ff_hot at 27 C read 0.7 LSB above ff_hot
at 85 C). A gate standing for the comparator's input widened the spread by 0.3 LSB per 4 um.
Fix: the replica's dummies are of the other type, the partner carries 180 off TG fingers instead
of its plate, the replica a 13.6 fF plate, and the comparator part of the replica is empty (its
width is the one value to retune for a new comparator). The tie reads +0.30, +0.21 and -0.30 LSB at
tt, ss_cold and ff_hot. Junction fingers on the replica instead (36) widened the spread by 0.4 LSB.

**The tie varies with MOS mismatch (open).** A tie error moves the DNL at the major transitions by
about its own size, because every twin carries the tie voltage. In the 20 mismatch samples of
`signoff sim signoff/sar.toml linearity --corner tt` the tie bench ranged from +0.18 to +0.53 LSB
(nominal +0.30, sample 10 +0.52), and that sample's model without capacitor mismatch gives 0.49 LSB
DNL from the tie and 0.03 with the tie exact. That run gave DNL 0.30 to 1.52 LSB (3 of 20 above
0.99), no missing code and INL 0.37 to 1.19 LSB; at ff_hot DNL 0.64 to 1.74 LSB. The first cut gave
0.998 LSB at tt as its worst draw.

**The new comparator put the tie 5.5 LSB high.** Its 16 um / 0.4 um input device and 13 fF kick
capacitor load R with about 31 fF at VDD/2, against about 8 fF for the first cut's pair, and that
device gives up its channel charge as R falls from VDD to VDD/2 at the tie. The `tie` bench read
+5.75, +5.54 and +5.22 LSB at tt, ss_cold and ff_hot. Fix: the replica carries a copy of the kick
capacitor and a 27.7 fF plate, and the tie reads +0.22, -0.10 and -0.20 LSB. A PMOS gate copying
the input device (1 um at L 0.4 um) moved tt by -1.0 and ff_hot by -1.1 LSB, which widens the
spread, so it is not used.

**Cs taken down for the comparator's load made the gain 2.6% low.** The capacitance run (AC, hold
state, both inputs at VDD/2) put S at 1134.4 fF with the new comparator, 2.5% over 32 unit node
capacitances, so Cs and C_R0 first lost one unit. The `convert` bench then read 31, 266, 510, 758
and 998 for codes 15, 260, 512, 765 and 1008 at tt (16 LSB), 21 LSB at ss_cold and 6 LSB at
ff_hot. Cause: while S tracks, R is precharged to VDD and INN's device holds the shared tail up, so
INP's device is off and hardly loads S. Its small-signal capacitance at VDD/2 is not sampling
capacitance. Fix: Cs back to 28 units and its 4.8 fF plate, the tie balanced by the replica as
above. The model's capacitance run still counts the 31 fF in Cs, which the ramp row will show
until the model takes charge against voltage.

**The tie error is an offset that the trim removes.** The tie's error reaches R and every twin,
so it enters each decision as a comparator offset does, C(S) times the error, except that the
chain twins carry it at half, a quarter, an eighth and a sixteenth. A tie error of 1 LSB with an
equal offset trimmed against it leaves (67 - 63.94) / 32 = 0.096 LSB of DNL (pytest of the
model). The static trim set at 27 C therefore takes the tie error of its part with the
comparator's own offset, and the model benches keep only the tie's drift from 27 C to the
corner's temperature (the `tie` bench prints both). With that, the draw-free DNL of the model at tt
is 0.29 LSB at code 511, and replaying one sample without the share error of the `injection`
bench (-0.0102 fC per unit weight at tt) gives 0.04 LSB. The share error is now the largest
systematic term (DR20); it is within its own 0.02 fC bound but costs 0.29 LSB of the DNL row.

**Leakage of waiting units over budget at ff_hot (open).** The `leakage` bench at ff_hot gives 3.6
nA lost by a kept u2 waiting at VDD (most of it through the dump stack, 1 nA of it onto S) and 21
nA drawn from S by a dumped u2 waiting at ground, through its share TG's NMOS (L 0.35 um, 7.7
nA/um). With these currents alone the ideal model at ff_hot (no mismatch, python run of
model.charge, twins included) gives 0.56 LSB DNL and 0.51 LSB INL against the 0.25 LSB leakage
budget. The kept branch alone gives 0.53 LSB, the dumped branch 0.24 LSB, S and R together 0.02. A
dump stack of half the width (0.15 um per unit weight) halves the kept loss but left u3 17 mV above
ground after the dump at ss_cold (`injection` bench), so it was not kept. Share TGs with the NMOS
at 0.13 um would cut the dumped branch sixfold at a higher share resistance at ss_cold. That is not
tried yet.

**Leakage at ss_cold read displacement currents (fixed).** At ss_cold every operating point of
the `leakage` bench failed its gmin and source stepping, and ngspice went on with a "transient
op", whose floating nodes had not settled: the bench printed 459 nA for a kept u2 and about
430 nA on S and R, with the old sampler as with the new one, and the model benches at ss_cold
took those figures. Its off currents are a few pA there, so the solver had nothing to hold the
internal nodes of the off stacks. Fix: `rshunt = 1e12` in the bench, 0.5 pA at half supply on
each node, and the model now refuses any block run that fell back to a transient op. The bench
then gives -0.020 nA for a kept u2 and -0.026 and -0.025 nA on S and R at ss_cold in 6 s
(was 82 s), and the same figures as before at ff_hot within 1% (`signoff sim signoff/sar.toml
leakage --corner X`). The DNL, missing codes and INL of earlier runs at ss_cold rest on the
wrong currents. The capacitance run of the model failed the same way at ss_cold. It now has the same
shunts, its probes hold each node at VDD/2 through 10 MOhm instead of 1 GOhm, and the tie
partner, its junction fingers and the replica, which float after the tie, are held at VDD/2 as
well. At tt and 85 C (noise bench folder) R reads 1140.6 fF against 1134.9 and S 1142.7 against
1142.8, and the figures move by less than 0.01% between shunts of 1 and 10 TOhm. Two mismatch
samples of `signoff sim signoff/sar.toml linearity --corner ss_cold --samples 2` then gave DNL
0.58 and 0.73 LSB, no missing code and INL 0.51 and 0.68 LSB.

**The tie's drift from 27 C sets most of the DNL at ff_hot (open, third attempt on the DNL row).**
We replayed two mismatch samples of `signoff sim signoff/sar.toml linearity --corner ff_hot
--samples 2` (schematic blocks, extracted comparator) in the model, taking their block figures
from the run and removing one effect at a time. The worst-sign DNL was 1.17 and 1.68 LSB and the
draw-free DNL 0.86 and 1.17. Without leakage and share error it was still 0.73 and 0.65 LSB, and
with the tie also exact 0.06 and 0.08. The nominal `tie` bench at ff gives +0.75 LSB at 27 C and
+0.08 at 85 C, so the 27 C trim leaves -0.66 LSB (at ss_cold the drift is +0.07). Runs of the
tie deck at ff with parts removed locate it in the reference DAC. Without the comparator and
sampler the drift is -0.63 LSB, and with the partner's junction fingers replaced by a 50 fF MIM
plate it is -0.73. At 85 C the off share and tie TGs from R into the cleared twins draw about
160 nA (operating point at ff, R at VDDA, 15 nA at 27 C), and R's 0.3 um precharge PMOS lets it
sit 0.63 mV below VDDA before the tie. A 2 um precharge PMOS, with the replica plate 2.9 fF
larger, cut the drift to -0.44 LSB and read -0.62, +0.05 and +0.60 LSB at ss_cold, tt and ff_hot.
It was reverted, because the wider PMOS leaks into R for the whole conversion. The `leakage`
bench put R at +4.42 nA at mid-scale against +1.11 nA, and the same two samples then gave
2.03 and 2.26 LSB of DNL with 15 and 37 missing codes. The precharge strength and the off
current of a switch trade against each other, so the next step is to keep the twins' TGs from
seeing VDDA across them before the tie.

**Too many devices.** Each unit's missing share, halving and tie switches were separate dummies.
They became one dummy TG of the summed width per unit and twin (530 DAC transistors to 451), and
are now cparasitic. The dump and clear stacks are one stack on every unit and twin, the slope
twin's off precharge and clear devices are cparasitic, and the dump dummies and their drivers are
gone: 451 PSP devices became 345 (218 in sar_sigdac, 127 in sar_refdac).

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

**The offset and trim benches spent most of their time after the decision.** Every bisection step
ran its full 30 ns at 100 ps steps, while the latch has split 4 to 6 ns after the clock edge.
Longer steps do not work: with a 1 ns or 0.25 ns limit, gear and trapezoidal integration alike
held a nearly balanced latch in place and the step read as undecided (run void). Fix: each step
stops once one latch output is below 5% of the supply and reads the decision from the latch
outputs there (DEC follows them a few hundred ps later), and still runs to 30 ns otherwise. The
`trim` bench at tt gives the same figures to the last digit in 22.9 s of CPU instead of 55 s, and
the `offset` bench the same 2.767 mV sigma over 30 samples in 143 s instead of 346 s.

**Noise bench stopped on the extracted comparator (fixed).** The noise deck ran its `.noise`
and then a timing transient in one circuit, and the 1 MH chokes that hold drain_p, drain_n, outm
and outp at VDDA for the operating point stayed in the transient. On the extracted netlist the
transient stopped at its first steps with 'timestep too small' at ss_cold and ff_hot, on ofs0 or
ofs7 (only the nodes that moved most, not the cause). The
same deck ran once the chokes were taken out, and also with 1 Ohm in series with each choke, while
trapezoidal integration, maxord=2, rshunt, a 5 ps step limit and the default abstol all stopped
the same way. We take it that the chokes' branch rows (L/h, near 1e19 at the first steps) leave
the matrix badly conditioned, and that the schematic, with fewer nodes, got through by luck. The
extracted netlist keeps the schematic's node names, so the chokes and the noise output were on
the right nets. The 1.06 mV read at ff_hot was the deck's total from 1 kHz to 100 GHz, which no
figure uses, and the schematic gives 1.10 mV for the same total. The 0.163 mV it was compared with is
the boxcar figure.

Fix: the `.noise` stays in the noise deck, with its chokes and the clock held high, and the timing
transient moved to its own deck (`noise_timing`) without chokes. The timing deck runs at the
default abstol, which the old deck had raised to 1e-10 for what was probably the same fault. It
uses KLU, because it runs no `.noise`, and interpolates both crossings instead of taking the next
time point (up to 20 ps off before). It prints no integration time when the latch outputs never
leave VDDA, so such a run fails. The model deletes any old spectrum before the noise run and
checks that the run wrote all its points.

Noise row at 85 C, 1.08 V, from `signoff sim signoff/sar.toml noise --corner CORNER`, with and
without `--schematic`. CPU time is user plus system for the whole command.

| Corner | Comparator | integration_ns | comparator_noise_uv | noise_lsb | CPU |
|---|---|---|---|---|---|
| tt | extracted | 2.421 | 131.7 | 0.297 | 16.1 s |
| tt | schematic | 1.783 | 149.0 | 0.333 | 9.4 s |
| ss_cold | extracted | 3.520 | 117.9 | 0.271 | 16.1 s |
| ss_cold | schematic | 2.624 | 133.2 | 0.303 | 10.6 s |
| ff_hot | extracted | 1.732 | 145.0 | 0.323 | 16.0 s |
| ff_hot | schematic | 1.262 | 165.1 | 0.364 | 10.9 s |

The extracted comparator integrates 34 to 37% longer, and its wiring accounts for that. The
schematic with the extracted wiring totals as grounded capacitors (32 fF on each drain, 16 fF on
each latch output, 35 fF on the tail) integrates for 2.45 ns at tt against 2.42 ns extracted, and
the drains' share alone gives 2.03 ns. CLK's 96 fF of wiring behind the deck's 1 kOhm adds 0.08 ns of
the extracted time. The input-referred densities agree within 2% (8.64 against 8.51 nV/sqrt(Hz)
at 100 MHz, tt), and the schematic's density averaged over the extracted integration time gives
130.4, 116.9 and 143.4 uV, within 1.1% of the extracted figures. So the extracted comparator is
quieter only because it integrates longer.

The timing transient on the extracted netlist took 11.6 s of CPU with the sparse solver, 7.2 s of
it in factorisation. KLU brought it to 4.0 s with the same integration time to five digits at tt, and
starting the clock at 1 ns and stopping at 10 ns to 2.2 to 3.5 s. The `.noise` takes 1.7 s.

The `sndr` bench runs the same two decks at the corner's own temperature and supply, and now
reaches its figure everywhere: 48.6 dB at tt, 52.5 dB at ff_hot and 39.6 dB at ss_cold, within
0.6 dB of its noise-free figure, so the sampler's distortion still sets it.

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

## Crossed corners

Each block's shortest bench, the drawn signal DAC's weight bench and the converter's convert
bench ran once outside CI (`make -j6 crossed` on 92ae6cc, 20.7 CPU-minutes and 4.8 minutes of
wall time; configurations benches/crossed.toml and benches/crossed_sigdac.toml) at four
crossings the specification's ranges allow: ss_hot (slow MOS, 1.08 V, 85 C, passives wcs),
ff_cold_low (fast MOS, 1.08 V, 0 C, passives bcs), ss_cold_bcs (slow MOS, 1.08 V, 0 C, passives
bcs) and ff_hot_wcs (fast MOS, 1.32 V, 85 C, passives wcs). The comparator and the drawn signal
DAC are extracted, the rest are schematics, and the converter runs the schematic signal DAC, as
in signoff/sar.toml. The decision row sets its own 0 and 85 C, so only the crossing's MOS corner,
supply and passives reach it.

| Bench (row) | ss_hot | ff_cold_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| sampler (sampler_tracking, LSB) | 0.0009 | 0.0009 | 0.00001 | 0.017 |
| injection (dump_injection, fC per unit) | -0.017 | -0.018 | -0.010 | +0.012 |
| leakage (u2 dumped, onto S / S at mid-range, nA) | -0.96 / +0.06 | -0.51 / +0.02 | -0.01 / -0.03 | -22.6 / +1.33 |
| trim (step / range / residual, mV) | 0.19 / 25.8 / 0.10 | 0.20 / 26.8 / 0.12 | 0.20 / 26.3 / 0.09 | 0.24 / 31.3 / 0.07 |
| decision (decision_time, ns, worse of 0 and 85 C) | 6.72 | 3.46 | 6.00 | 2.74 |
| drivers (driver_gap / sampling_edge_skew, ns) | 0.123 / 0.195 | 0.234 / 0.114 | 0.400 / 0.177 | 0.179 / 0.093 |
| tie (tie_error at the corner / at 27 C, LSB) | **-1.004** / -0.83 | **+1.47** / +1.31 | **+3.13** / +3.04 | **-3.41** / -2.85 |
| sigdac_weight, drawn (midscale_weight, LSB, S at 0 V) | -0.36 | -0.35 | -0.42 | +0.34 |
| convert (convert_corners, LSB) | 4 | 7 | **9** | 5 |
| convert, codes for 15, 260, 512, 765, 1008 | 19, 261, 511, 763, 1005 | 9, 253, 506, 761, 1006 | 7, 251, 503, 758, 1003 | 20, 265, 515, 768, 1011 |

Two rows miss at the crossings: the tie at all four, and convert_corners at ss_cold_bcs (the
convert bench also prints convert_typical, a row of tt alone, which is not judged here). The
leakage at ff_hot_wcs is the same as at ff_hot to the last printed digit (`signoff sim
signoff/sar.toml leakage --corner ff_hot`), since the passives' corner does not reach it.

**The tie depends on MIM against MOS.** The charged half keeps its balance in junctions (the
partner's 180 TG fingers, the comparator's input, the sampler's copies) and the discharged half in
MIM, so a MIM corner opposite the MOS corner moves the tie by up to 3.4 LSB. The row holds 1 LSB
only at the locked corners. The static trim set at 27 C takes a part's tie error with its offset,
so what reaches the DNL is the drift from 27 C, at most 0.56 LSB (ff_hot_wcs). Listed in
signoff/pending; the mend is a replica whose MIM share matches the charged half's.

**convert_corners at ss_cold_bcs (open).** The convert bench reads code 15 as 7, 9 LSB low,
against 8. Between ss_cold (passives wcs) and ss_cold_bcs, which differ only in the passives, the
codes for 15, 260, 512, 765 and 1008 move from 20, 261, 512, 763, 1006 to 7, 251, 503, 758, 1003
(`signoff sim signoff/sar.toml convert --corner ss_cold`, and the same for tie, beside the crossed
run on the same circuits): an offset of about -13 LSB and a gain about 1% higher. The tie moves by
3.9 LSB between the two (-0.76 to +3.13), and an error on R reaches the input multiplied by
C(S)/Cs, about 2 at the last decisions (DR13), so the tie gives about 8 LSB of the offset by that
arithmetic; the gain change is not traced. The bench converts at the nominal trim code: a part
trimmed at 27 C takes its tie error with its offset, as above. Listed in signoff/pending under the
tie's cause; no mend is made apart from the tie's three attempts below.

**A MOS replica in place of the tie plate (attempt, not taken).** The replica's 86.5 fF MIM plate
moves the tie by -18.4 LSB at every one of the seven corners (within 0.15 LSB), because it scales
with the MIM that makes up most of both halves. What moves with the cap corner is the MOS charge
that the plate stands in for: without the plate the tie reads +18.2 LSB at tt, and the same 20%
of MIM moves it by 3.7 LSB at ss (3.9 with the plate). A PMOS gate on the replica node in its
place (16 um / 0.4 um, source, drain and well at VDDA, `signoff sim` of the tie bench at the three
locked corners and on benches/crossed.toml at the four crossings) cut that to 0.65 LSB, but the
MOS corner then moved it more (ss against ff at 0 C and 1.08 V with bcs: 3.0 LSB against 1.7),
and ff_hot read -1.12 LSB:

| Replica | tt | ss_cold | ff_hot | ss_hot | ff_cold_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|
| MIM plate 86.5 fF (kept) | -0.19 | -0.76 | +0.03 | -1.00 | +1.47 | +3.13 | -3.41 |
| no plate | +18.22 | +17.80 | +18.26 | +17.51 | +19.77 | +21.48 | +15.04 |
| PMOS 16 um / 0.4 um, no plate | +0.93 | +2.51 | -1.12 | +2.48 | +0.19 | +3.16 | -1.16 |

Mixing the two linearly from these runs, the best that keeps the locked corners within 0.8 LSB
(62% of the plate with 40% of the PMOS) leaves 2.9 LSB at the crossings against 3.4, and the
drift from 27 C at ff_hot at 0.55 LSB against 0.64. The gain is too small to take.

**A copy of the comparator's INN device on the replica (second attempt, not taken).** In the tie
the comparator is in reset: its tail is off, and INN's device goes from the edge of conduction,
with R at VDD and the tail near VDD less a threshold, to off. A copy of that device (16 um /
0.4 um, eight fingers, gate on the replica node, drain at VDDA, source on a node of its own) goes
the other way as the replica rises, so its charge should follow the MOS corner as INN's does. In
place of the plate it takes up only 4.1 LSB of the 18.2 (3.7 to 4.6 over the seven corners, tie
bench with no plate: +14.11, +14.01, +13.78, +13.71, +15.19, +16.93 and +11.30 LSB at the corners
in the order of the table above). Fitted linearly with the plate and the PMOS, no mix holds the
crossings within 2.5 LSB while the locked corners stay within 0.6. Most of the spread comes from
the halves themselves: with or without the plate, the cap corner moves the tie by about 3.8 LSB at
ss, which calls for about 44 fF more MIM or estimated wire load on the charged half or less on the
discharged half, with MOS charge to make up for it. Neither the plate nor a copy of one device
does that.

**Charge audit of the tie.** Each element was taken out of the tie bench in turn (`signoff sim`,
tie bench, the seven corners); the change of the tie in LSB says how much of it the element holds
and whether that part follows the cap corner. Negative entries are on the charged half (R, C_R0
and the partner), positive ones on the discharged half (the replica):

| Element taken out | tt | ss_cold | ff_hot | ss_hot | ff_cold_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|
| comparator on R | -11.06 | -10.36 | -11.87 | -10.35 | -11.98 | -11.78 | -10.44 |
| partner's junction fingers | -10.66 | -10.01 | -11.58 | -10.15 | -11.51 | -11.95 | -9.66 |
| partner's estimated wire (49.9 fF) | -10.56 | -10.55 | -10.61 | -10.59 | -10.41 | -10.26 | -10.89 |
| sampler (bench, both sides) | -4.74 | -4.41 | -5.08 | -4.43 | -5.07 | -4.96 | -4.52 |
| replica's sampler copy | +4.76 | +4.43 | +5.16 | +4.43 | +5.14 | +5.04 | +4.52 |
| replica's kick capacitor copy | +2.71 | +2.72 | +2.69 | +2.71 | +2.70 | +2.70 | +2.71 |
| replica's plate (86.5 fF) | +18.41 | +18.56 | +18.23 | +18.51 | +18.30 | +18.35 | +18.45 |

The MIM and estimated wire loads hold the same share at every corner. The comparator and the
junctions hold a share that grows as the MIM shrinks (about 12 LSB at bcs, 10.4 at wcs) and
hardly follows the MOS corner. The sampler and its copy balance at every corner. So the plate,
whose share stays at 18.4 LSB, stands in for the comparator's 11 LSB among others, and the
comparator's share grows as the MIM shrinks while the plate's does not.
A junction in its place (a twin's junction fingers on the replica, 180 of them, and the plate cut
to 34.8 fF) halved the cap corner's move at ss (0.15 against 1.89 LSB), but its leakage at 85 C
put ff_hot at -1.95 LSB (-0.23 at 27 C), outside the row. What holds the comparator's share at
every corner without leaking at 85 C is not found.

**The dump-to-share gap was 0.090 ns at ss_hot** against 0.1 ns, the only driver miss, on u2 and
u6 (the track/hold pair gave 0.43 ns there). The share NOR of each unit tripped as its dump gate
passed half supply. Fix: its two series PMOS went from 3 um to 1.5 um and its DUMP pull-down from
0.8 um to 1.6 um, so the share waits for the gate to fall further and rises more slowly. The
`drivers` bench then gives 0.125, 0.233, 0.397 and 0.178 ns at the four crossings and 0.247,
0.408 and 0.164 ns at tt, ss_cold and ff_hot, where the smallest gap is still the track/hold pair
(`signoff sim` on benches/crossed.toml and signoff/sar.toml, after the change).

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

### Signal DAC

Failures met while drawing sar_sigdac (`make layout`, then `signoff run signoff/sar_sigdac.toml
-j 2`). The row of that configuration is the mid-scale step on the extracted netlist: the
charge of u2 against that of u3 to c3 and one LSB more, counted by benches/sigdac_weight.sp.

**Estimated loads refused by LVS (fixed, with a cost).** The cparasitic loads of the signal DAC
are ideal elements, as on the comparator, and they also held the pads of absent switch terminals
and of the unscaled precharge device. circuits/gen/dac.py now leaves them out of sar_sigdac only.
The twins in sar_refdac keep their estimates (0.3 fF of route per unit weight plus the pads),
while each signal unit now carries 11 to 14 fF of drawn wiring per unit capacitor (below), so the
balance of S against R, the tie and the share settling must be looked at again before sar.toml
takes this layout.

**Wiring that did not scale with the weight (fixed).** The first drawing ran each group's caps
onto Metal3 tracks in the gaps of a common-centroid array and joined them by Metal4 columns in a
band left of the array. Extraction gave 134 fF of wiring on c0 (four times its capacitor) against
12 fF a unit on u2, and 41 fF between the columns of u2 and u3; even with the switches lined up
under their groups, the step at mid-scale was about 13 LSB off. In a charge-sharing DAC every unit node floats, so its wiring is part of its
weight, and it must scale with the weight to about 0.1%. Fix: the groups fill whole columns,
mirrored about the middle one (Cs outermost and between the groups, the one-unit groups and u5
in the three middle columns). Every capacitor has its own Metal4 line from the top of the array
down to the buses under it, between VSS lines, so each capacitor carries the same wire (about
22 fF). What still differs is the group's own bus, riser and switch tracks, up to 13 fF for a
one-unit group. That is evened out by running each group's lines on over the top of the array,
about 0.33 fF a micrometre, as set out in the note on the mid-scale step.

**Top plates of neighbouring groups coupled (fixed).** With u2's columns next to u3's, the
TopMetal1 plates gave 2.95 fF between u2 and u3, and risers 1 um apart gave 1.65 fF between u2
and c3, enough to pull c3 down by about 28 mV when u2 was shared. Fix: columns of Cs sit between
the groups and the risers are 2.5 um apart; the couplings between u2 to u6 are now below
0.12 fF. The chain units, stacked in the middle columns, still couple to each other by up to
0.9 fF.

**Gate columns beside the risers kicked the units (fixed).** The dumped copy of the bench showed
c0 at +33 mV and c4 at +25 mV after the dump pulse, carried down the chain, because the columns
of dump_comp4 and dump_comp10 ran beside the risers of c4 and c0 (2.2 and 1.8 fF). c3 weighed
0.77 LSB of u2 / 256. Fix: the gate columns keep 2 um from the risers; the kicks are now a few
mV, and c3 weighs 0.98, 0.97 and 1.47 LSB at tt, ss_cold and ff_hot (1.04 on the schematic at
tt; ff_hot is its leakage while it waits).

**Couplings to S counted as weight (fixed).** The weight bench on the simulated schematic
(circuits/sar_sigdac.spice, with its estimated wire loads) gives -0.18, -0.18 and +0.12 LSB at tt,
ss_cold and ff_hot. The first drawing, with the same whole wiring per unit capacitor on every
unit, gave +3.3, +3.2 and +3.7 LSB, and u2's lines had been shortened by 2.5 um to centre it. We
looked for the cause with the weight bench at tt on the extracted netlist of that drawing, one
change at a time, starting from u2's trim undone (14.4 fF added to u2):

| Change to the extracted netlist | midscale_error_lsb at tt |
|---|---|
| none, u2 trimmed | -0.08 |
| u2's trim undone | +3.18 |
| and every dump gate's wiring made up to 70.3 fF | +3.13 |
| and the dump gates' wiring removed, with its couplings to the units | +3.65 |
| and the dump complements' wiring removed | +3.14 |
| and the units' couplings to S tied to VSS instead | -0.11 |

So the suspected dump-gate loads were not the cause. The bench holds S and counts the charge into
it, and with S held a unit's coupling to S moves no charge when the unit joins S, so it is no part
of the weight that the bench measures. In the converter it is (see the drawn signal DAC in the
converter, below). u2 has 0.99 fF to S per unit capacitor, where its neighbours' Cs plates face it
on one side only, against 1.4 to 4.4 fF on the rest, which made u2 about 14 fF too heavy. The same
holds for a coupling between two units that both end up on S. Fix: the lines are balanced on the
capacitance to nodes that hold still while a unit shares, with the trim gone. A first balance that
left out only S gave +0.48 LSB at tt, and the couplings among u3 to c0 (about 1.2 fF) made up most
of the difference.

**Pads missing on the drawn units (fixed).** The drawn block has no cparasitic, so the pads of
absent switch terminals and of the unscaled precharge device are missing: u2 to u6 lack three
terminals (0.83 fF per unit capacitor) and c1 to c3 only one. Adding the schematic's pads to the
extracted netlist moved the step by +0.20 LSB at tt. Fix: the balance takes the pads off each
unit's wiring, so the wire makes up for them (`layout/sigdac_balance.py` suggests the lengths
from an extracted netlist, at 0.334 fF per um of one line). Every unit then carries 34.6 fF of
wiring to held nodes per unit capacitor, less its pads, within 0.02 fF.

**Dump-gate loads (checked, small).** The schematic sizes each dump gate's load to 25 fF with its
plate, and the drawn gates carry 30 to 65 fF of wiring on top. On the balanced netlist at tt, the
gates' wiring removed, with its couplings to the units kept as loads to VSS, moved the step by
+0.13 LSB, nearly all of it from u2's gate (the other gates alone: -0.01 LSB). Removing the
wiring together with those couplings moves it by +0.41 LSB, but that takes weight off the units
and says nothing about the gates. u2's gate has 24 fF of discharge devices and no plate, so no
plate size can bring it to 25 fF, and DUMP_GATE_LOAD (25 fF) and the plates in circuits/gen/dac.py
are unchanged. The gate columns were spread from a 0.5 um to a 0.6 um pitch, the most the channel
allows, which took the worst gate from 70 to 65 fF. `signoff run signoff/sar_sigdac.toml -j 2`
then gave -0.38, -0.42 and +0.08 LSB at tt, ss_cold and ff_hot, 0.20, 0.24 and 0.04 LSB below
the schematic. The dump gates explain about 0.13 LSB of that, and the rest is not traced.

**Wiring per unit capacitor about 37 fF (fixed).** The first balanced drawing gave every unit node
36.6 to 41.5 fF of wiring per 32.6 fF capacitor, so the reference DAC's twins, C_R0, the share
settling and the precharge power would all have had to follow it. c0 set the level: its
full-height line was 52.6 um long between VSS lines (about 17 fF), its riser 29 um, its bus and
switch tracks 48 um of Metal3, and 6.2 fF of it coupled to S and the other shared units. With that
block put into a copy of signoff/sar.toml (its layout key added, nothing else changed; `signoff
sim ... one_conversion --corner tt`), one conversion of code 341.5 read 352. S - R at the ten
decisions was -189.7, +92.3, -18.8, +24.9, -0.2, -11.3, -6.4, -4.1, -3.3 and -3.1 mV, against
-194.7, +63.2, -29.1, +11.6, -7.6, +1.8, -2.7, -0.3, +1.0 and +0.6 mV on the schematic, so the
drawn units outweighed their twins on R by their wiring. Fix: a new floorplan. The one-unit
groups sit in a fifth row on top of the array with their switches and gates right over them,
every other group has one line a column down to its bus, and the padding is a stretch of line
between VSS lines rather than a longer line. The first extraction of it gave 6.7 to 18 fF per unit
capacitor before any padding. In the same copy of signoff/sar.toml the new block (commit d8e2d93)
reads 335, with S - R at the ten decisions -187.9, +64.8, -31.1, +9.9, -9.9, -0.2, +4.4, +2.1,
+1.2 and +0.8 mV (94 s of CPU). Decisions 2 to 5 are within 2.3 mV of the schematic's, but the
sixth, +1.8 mV on the schematic, now falls the other way: the twins on R still carry the schematic's
estimates while the drawn units carry about 12 fF of wiring per unit capacitor.

**One-unit groups beside u3 and u2 (fixed).** In the first new floorplan the one-unit groups took
the top row of the four, next to u3's and u2's capacitors, and the TopMetal1 plates coupled c4, c0
and u6 to u3 and u2 by 0.36 fF each. Fix: a fifth row, in which the one-unit groups take every
other place with dummies or Cs beside them, and dummies or Cs under them.

**Switch stretches wider than the line pitch (fixed).** A one-unit group's switches need about
10 um of row and the columns are 6.6 um apart, so with the groups in neighbouring columns the
stretches drifted up to 14 um from their lines, and each chain unit's tracks ran beside its
neighbour's: 3.6 fF between c3 and c4. Fix: the groups sit in every other column and each
stretch is centred on its own line as far as its neighbours allow. c3 to c4 fell to 0.38 fF.

**S and the supplies beside the units' tracks (fixed).** S, VSS and VDDA run the whole length of
the switch rows over the array, and the packing put them on the lines next to the units' own
tracks: c3 had 4.8 fF to S and c2 2.6 fF to VDDA. Fix: they take the far lines of the channel,
a free line away from the units' tracks. The one-unit groups then carried 7.9 to 11.8 fF per
unit capacitor.

**Mid-scale step at -1.2 LSB after the balance (fixed).** The first balanced drawing of the new
floorplan passed DRC and LVS but gave -1.17, -1.14 and -0.62 LSB at tt, ss_cold and ff_hot. A
hand copy of the weight bench that shares each unit on its own showed the small groups heavy:
u6 1.2% and c0 1.6% over u2 per unit capacitor, against 0.4% and 0.5% on the schematic. Two causes
were found, both outside what the balance counted.

- The drawn junctions. The schematic gives every finger of a unit switch its own diffusions,
  but u2 to u5 were drawn as multi-finger devices, whose fingers share them, so u2 carried
  0.19 fF per unit capacitor of junction beyond the schematic's and u6 0.75 fF. The kit's
  diffusions are also larger than the schematic's (a 0.15 um PMOS finger has about four times
  its area), and the chain units, with two more halving terminals each, carry the most.
  Fix: every unit switch finger is drawn as a device of its own, which brought the devices
  alone, with the schematic's pads, to within 0.06% of the schematic's pattern for u2 to u6
  (-1.07 LSB at tt). The balance now counts each unit's drawn junctions beyond the schematic's,
  from the extracted diffusions and the kit's junction parameters over a swing from 0 to VDD
  (-0.73 LSB at tt).
- The middle node of the discharge stack. It floats while its unit shares, so only about 60% of
  a coupling to it counts in the weight: tying u4's coupling to VSS made u4 0.20 fF heavier for
  0.48 fF of coupling. u2's and u3's middle-node tracks ran beside their own tracks along the
  whole row, 1.07 fF per unit capacitor against 0.46 fF on u4 and u5. Fix: the middle nodes take
  the far lines with S and the supplies, which brought every unit to 0.36 to 0.43 fF. The step
  was then -0.09, -0.15 and +0.68 LSB at tt, ss_cold and ff_hot.

Other suspects were tried on the extracted netlist at tt and moved the step by less than
0.07 LSB each: the units' couplings to every gate tied to VSS, their couplings to PRE_B tied to
VSS, and the dump gates' own wiring removed.

**Step up at 85 C (centred).** Between tt and ff_hot the step moves up by 0.75 LSB on the new
drawing, against 0.30 on the schematic and 0.46 on the first drawing, whose nodes were larger. At
85 C the units that share after u2 lose charge to the leakage of their drawn diffusions while
they wait. Fix: u2 is made 0.056 fF per unit capacitor lighter than the rest in the balance,
which moves the step by about -0.3 LSB at every corner. `signoff run signoff/sar_sigdac.toml -j 2`
on commit d8e2d93 gives -0.35, -0.40 and +0.40 LSB at tt, ss_cold and ff_hot.

**Chain units coupled through their halving switch (open).** Neighbouring chain units coupled by
0.30 fF, in the halving switch's drain and source, whose stubs ran side by side 0.8 um apart down
to the tracks in both rows. The stub of the neighbour's terminal now steps 0.8 um towards its own
line first, which took the couplings to 0.19 to 0.20 fF and let the two tracks share a line. What
is left was not traced further. Every other pair of groups couples by at most
0.12 fF (u4 and u5, u2 and u3).

**The drawn signal DAC in the converter (open).** With the drawn signal DAC in place of its
schematic, a run of codes just below mid-scale never appears, and the code error and INL are far
beyond convert_typical, convert_corners and inl at every corner, while the weight bench passes. The
bench holds S at 0 V, where a unit's coupling to S moves no charge. In the converter S floats while
a unit is dumped, so that coupling moves S and counts in the unit's weight in full. The units'
couplings to S differ from group to group (see the design description's table), and the balance
leaves them out, so the drawn units differ in weight. That does not account for all of u2's
shortfall against the smaller units, and the rest is not traced yet. No fix is made yet: the
converter's benches keep the schematic signal DAC, and the drawn one stays in `signoff/pending`
(layout_sigdac).

**Small DRC and LVS slips.** TopMetal1 tabs moved off the middle of their plate left slivers
narrower than 1.64 um (TM1.a), so every tab is as wide as its plate's own TopMetal1 and the
Metal5 landing reaches from the TopVia1 to the line. A landing touched the VSS bridge of the
bottom plates and shorted S to VSS. The tie mirror's 65 fingers of 0.163 um cannot be drawn on
the 10 nm grid, so it is drawn as 20 fingers of 0.17 um and 45 of 0.16 um, 10.6 um in all. Gate
landings on 0.15u fingers came within 0.07 um of their own contact pads (Gat.d), so the landing
now starts at the end of the gate, in the comparator too.

## Logic

**A 39-bit output vector reached ngspice scrambled.** The d_cosim shim for Verilator shifts a
32-bit integer, so bits at 31 and above alias. Fix: the co-simulated vector is 27 bits. The
shares form a thermometer code whose edge is the arm pointer, decoded beside each dump gate,
and one track output serves the sampling switch, precharges and clears.

## Simulation cost

Nearly all of the sign-off's CPU time is ngspice, and two kinds of run take most of it: whole
converter transients (about 150 s of CPU a conversion at tt) and the model benches' block runs,
which each mismatch sample repeats. Every figure below is user plus system CPU of
`/usr/bin/time -f "%U %S" signoff sim signoff/sar.toml BENCH --corner tt -j 1` on this machine,
whose 8 cores were shared with other runs, so a single figure scatters by about 5% (two runs with
the same time points and iterations took 121 s and 135 s). "Before" is commit 7d7cc44 with the
extracted comparator, "after" is the present design. A CI run costs the tt figure times the runs
that the locked rows ask for (corners, samples, a planted fault's rerun), because the other corners
cost about the same (one conversion: 153.7, 151.4 and 150.0 s at tt, ss_cold and ff_hot).

| Bench | Runs in CI | Before (s) | After (s) | CI before (min) | CI after (min) |
|---|---|---|---|---|---|
| convert | 3 corners, and tt again for share_swap | 814.4 | 796.1 | 54.3 | 53.1 |
| ramp | 3 | 1242.5 | 1130.5 | 62.1 | 56.5 |
| ramp_fast | 1 | 991.4 | 1074.5 | 16.5 | 17.9 |
| supply (ff_hot) | 1 | 479.7 | 481.9 | 8.0 | 8.0 |
| power | 1 | 399.6 | 350.9 | 6.7 | 5.8 |
| linearity, a sample | 3 x 20 | 161.3 | 61.9 | 161.3 | 61.9 |
| offset, a sample | 3 x 30 | 22.2 | 7.8 | 33.3 | 11.6 |
| sndr | 3 | 303.3 | 213.3 | 15.2 | 10.7 |
| decision, 0 and 85 C | 3 | 172.4 | 58.5 | 8.6 | 2.9 |
| drivers | 3 | 147.0 | 108.5 | 7.3 | 5.4 |
| trim | 3 | 118.9 | 39.9 | 5.9 | 2.0 |
| noise | 3 | 29.0 | 30.1 | 1.4 | 1.5 |
| tie | 3 | 16.4 | 9.5 | 0.8 | 0.5 |
| injection | 3 | 12.6 | 12.6 | 0.6 | 0.6 |
| sampler | 3 | 5.8 | 5.8 | 0.3 | 0.3 |
| logic_bench | 1, and 1 for logic_share_order | 8.4 | 8.4 | 0.3 | 0.3 |
| logic_reset | 1 | 2.1 | 2.1 | 0.0 | 0.0 |
| signoff/sar_comparator.toml | decision at 3 corners, DRC, LVS, extraction, its fault | 1040 | 699 | 17.3 | 11.6 |
| build and pytest | 1 | 30 | 30 | 0.5 | 0.5 |
| **Total** | | | | **401** | **251** |

How the figures were made, where a row needs more than the command above:

- linearity ran 4 of its 20 samples (645.3 s before, 247.5 s after) and offset 10 of its 30
  (222.3 s before, 77.6 s after), with `--samples 4` and `--samples 10`; a sample is the mean.
- sndr stops at tt in its comparator-noise run on the extracted comparator (listed in
  signoff/pending), before its sampler_thd block run, so that run's 12.9 s is added.
- ramp and ramp_fast ran at tt and supply at ff_hot, the corner of its row, two conversions at a
  time. Every code came out the same before and after. ramp_fast took 8% more after, although its
  model build is 92 s cheaper and its conversions differ only by KLU; that is the scatter of the
  loaded machine, and the estimate keeps the figure as measured.
- drivers after took 88.3 s at ss_cold and 108.4 s at ff_hot.
- The comparator's configuration repeats the decision bench at three corners. Its DRC, LVS,
  extraction and planted fault took about 523 s, the rest of the 16 min 40 s that its whole run
  took with the drawn comparator (`-j 2`, in Design, Comparator layout).
- Build and pytest: `make layout` 1.8 s, `python3 -m pytest -q tests` 6.5 s, and about 15 s for
  vlnggen.

Inside the command benches, each model build runs six block decks. Their figures are
`ngspice -b` on the decks that linearity sample 2 wrote at tt; sampler_thd and the conversion are
the benches' own figures.

| Run | Before (s) | After (s) | Used by |
|---|---|---|---|
| capacitance (AC) | 8.4 | 7.0 | every model build, noise |
| tie | 12.3 | 6.5 | every model build |
| sampler | 4.4 | 4.4 | every model build |
| trim (62 bisection steps, 50 in the model) | 115.7 | 30.5 | every model build |
| injection | 10.6 | 10.6 | every model build |
| leakage | 6.5 | 6.5 | every model build |
| one model build | 158 | 66 | linearity (once a sample), sndr, ramp |
| sampler_thd | 12.9 | 12.9 | sndr |
| comparator noise (transient and .noise), the noise bench less its capacitance run | 21 | 23 | noise, sndr |
| one conversion from reset | 153.7 | 148.7 | ramp (8 a corner), supply (4) |

A conversion at tt takes 4049 time points (1002 of them rejected by the truncation test) and
15238 Newton iterations. Device evaluation is 113 s of it, about 11.6 us per PSP instance and
iteration over the 643 instances (the extracted comparator has 88), and matrix work is 9 s.

### Cuts

**KLU in the decks that hold the comparator or the whole converter.** With the extracted
comparator, ngspice's default solver spent most of each operating point and each step factoring
the matrix of its 1235 wiring capacitors. Each bisection step of the offset and trim benches
starts from an operating point found by gmin stepping, so those benches gained most. KLU gives the same figures to the last
printed digit in the offset, trim, tie, decision and convert benches and in three of four
linearity samples; the fourth moved by 0.0002 LSB. On a conversion KLU only saves the
factoring (15 s to 9 s), and the one_conversion deck gives the same codes and S - R within
0.0001 mV at tt and ff_hot and 0.0007 mV at ss_cold. The noise run keeps the default solver,
because KLU breaks .noise. The sampler, injection, leakage and sampler_thd decks gained nothing
from it, and the leakage bench's sub-nA currents moved by up to 1% at tt, so they keep the
default.

**The model's trim runs skip the two range searches.** The model reads the nominal offset and
the residuals at 0 C and 85 C, so 12 of the 62 steps were wasted in every sample. The trim bench
itself still runs them for trim_range.

**The drivers bench keeps trtol at 7.** It has the logic as d_cosim, so ngspice lowered trtol
to 1 there as in the whole-converter decks. With xtrtol = 7 driver_gap is 0.249, 0.404 and
0.165 ns and sampling_edge_skew 0.118, 0.191 and 0.085 ns at tt, ss_cold and ff_hot, within
6 ps of the old setting.

**The ramp converts two levels at a time** instead of three, for a 2-core CI machine. Its CPU
time is unchanged.

**Time-outs.** Every deck bench now has its own `minutes`, at least three times its slowest
run after the cuts, in place of the 30-minute default. ramp_fast went from 15 to 10 minutes and
power from 15 to 12.

### Settings tried on one conversion

The one_conversion deck (code 341.5 from reset), compared with the present setting, gear,
reltol = 1e-4 and xtrtol = 7. A setting must give the same ten decisions with S - R within
0.01 mV at tt, ss_cold and ff_hot. The CPU figures scatter as said above, so time points and
iterations are the better measure of a setting.

| Setting added | CPU at tt (s) | Time points | Iterations | Largest S - R change (mV) | Kept |
|---|---|---|---|---|---|
| none | 153.7 | | | | |
| klu | 130.7 | 4049 | 15238 | 0.0001 (ss_cold 0.0007, ff_hot 0.0001) | yes |
| klu, method=trap | 105.5 | 2980 | 12108 | 0.014 | no |
| klu, chgtol=2e-14 | 131.3 | 3289 | 13119 | 0.016 | no |
| klu, chgtol=1e-13 | 82.4 | 1966 | 8885 | 0.107 | no |
| klu, abstol=1e-11 | 135.8 | 4051 | 15062 | 0.002 | no gain |
| klu, itl4=20 | 135.3 | 4049 | 15238 | 0.0001 | no gain |
| klu, maxord=3 | 121.6 | 4049 | 15238 | 0.0001 | no gain |
| klu, 20 ns maximum step | 140.9 | 3976 | 15036 | 0.003 | no gain |

Only trap and a looser chgtol cut the time points much, and each moves S - R by more than
0.01 mV. Trap misses by a small margin (S - R 0.012 to 0.014 mV higher from decision 3 on, every
code the same).

### A larger truncation tolerance

The same one_conversion deck (code 341.5 from reset), against gear, reltol = 1e-4, xtrtol = 7 and
KLU at each corner, on a machine shared with other runs. Only the setting named changes. Decisions
1 to 4 sit at 11 to 215 mV of S - R and decisions 5 to 10 within 8 mV of the threshold.

| Corner | Setting | CPU (s) | Iterations | Time points | Code | Largest S - R change, decisions 1-4 / 5-10 (mV) |
|---|---|---|---|---|---|---|
| tt | xtrtol 7 | 137.7 | 15340 | 4065 | 339 | |
| tt | xtrtol 14 | 112.8 | 12811 | 3199 | 339 | 0.002 / 0.014 |
| tt | xtrtol 25 | 100.7 | 10911 | 2591 | 339 | 0.047 / 0.010 |
| tt | xtrtol 50 | 78.0 | 8876 | 1986 | 339 | 0.116 / 0.025 |
| tt | xtrtol 100 | 65.8 | 7659 | 1547 | 339 | 0.191 / 0.133 |
| tt | reltol 2e-4 | 120.7 | 12631 | 3195 | 339 | 0.020 / 0.020 |
| tt | trap | | 12001 | 2961 | 339 | 0.027 / 0.027 |
| ss_cold | xtrtol 7 | | | | 342 | |
| ss_cold | xtrtol 14 | 113.0 | 13385 | 3284 | 342 | 0.011 / 0.004 |
| ss_cold | xtrtol 25 | 93.6 | 10981 | 2554 | 341 | decision 9 flips at S - R = 0.19 mV |
| ss_cold | xtrtol 50 | 78.2 | 9756 | 2030 | 342 | 0.070 / 0.044 |
| ss_cold | trap | | | | | stops at 641 ns, "timestep too small" |
| ff_hot | xtrtol 7 | | | | 336 | |
| ff_hot | xtrtol 25 | 94.6 | 10369 | 2451 | 336 | 0.037 / 0.030 |
| ff_hot | xtrtol 50 | 78.8 | 8489 | 1881 | 336 | 0.124 / 0.043 |
| ff_hot | trap | | 11055 | 2817 | 336 | 0.025 / 0.025 |

CPU follows the Newton iterations. With xtrtol = 50 they fall by 37 to 45%, and S - R moves by at
most 0.044 mV (0.04 LSB) at decisions 5 to 10, where a code's last bits are decided. At decisions
1 to 4 it moves by up to 0.12 mV, about 0.06% of S - R there; that matters to a code only when
S - R at that decision is near zero, where the change is near zero as well, and what S carries on
is what the last decisions show. xtrtol = 25 keeps every change within 0.05 mV. Its flip at
ss_cold is a decision whose S - R was 0.19 mV: S - R itself moved by 0.003 mV, so the
comparator's threshold in the converter moved by that much or more. A decision that close
follows any setting, as xtrtol 7 against trtol 1 showed above. Trap stops at ss_cold as in the
first cut, now at the comparator, so it stays out.

Kept: xtrtol = 50 in every whole-converter deck (convert, ramp at both rates, power, supply,
one_conversion). The drivers bench keeps 7: with 50 its gaps moved by 2 ps, but the
dump-to-share gap, read on the dump gate's slow fall, moved by 0.15 ns. The trim bench gained
nothing from trtol = 25 (32.9 s against 34.1 s at tt) and moved its figures by 10 to 15 uV, nor
from trap (38.6 s) or a 250 ps maximum step (38.0 s, the planted code one lower), so it stays.

The convert bench with xtrtol = 50 (`signoff sim signoff/sar.toml convert`, 7.5, 7.3 and 7.3 CPU
minutes at tt, ss_cold and ff_hot, three at a time) gives 2, 5 and 7 LSB against 2, 4 and 6 in the
.ci/run on b483c98. The codes that moved sit on transitions: at ff_hot the converter's offset of
about -6.5 LSB puts code 260.5 on the 255/256 carry and 15.5 on the 8/9 step, and they read 254
and 8 against 256 and 9; at ss_cold 15.5 reads 20 against 19. convert_corners at ff_hot has 1 LSB
of room left.

**The ramp at 2 MS/s gets its time-out back.** In the `.ci/run` on b483c98 the ramp_fast bench
ran past its 10 minutes and gave no figure for rate_2msps. Its time-out is 20 minutes again, as
the 1 MS/s ramp's. With xtrtol = 50 it took 7.1 minutes of wall time on 503427a and gave 3 LSB
against the model at tt (the stretch row asks for 1).

**The sampler bench's step and operating point.** It ran 1280 ns at a 0.1 ns maximum step, 6.1 s
of the 58 s that each linearity sample spends in block runs. Its injection figures scatter by
about 0.02 fC whatever the step (low and high at tt in one mismatch sample: 0.159 and 1.293 fC at
1 ns, 0.159 and 1.287 at 0.3 ns, 0.173 and 1.269 at 0.1 ns, 0.171 and 1.294 at 0.02 ns), so it now
runs at 1 ns, in 1.3 s. Its operating point, where the AC run reads the hold capacitance, has S
and R floating behind the open switch; at ss_cold every DC method failed there and the point came
from ngspice's transient fallback, which signoff noted. rshunt = 1e12 mended the corner without
mismatch but not a mismatch sample at ss_cold. S and R now see 10 MOhm to VDD/2 through a switch
that opens 1 ns into the transient, and the model refuses a sampler run whose point fell back. The
figures at tt, ss_cold and ff_hot (hold capacitance, injection low and high) moved from 1.021 pF,
0.078 and 1.129 fC to 1.028 pF, 0.103 and 1.180 fC; from 1.122, 0.213 and 1.184 to 1.127, 0.229 and
1.129; and from 0.921, 0.057 and 0.914 to 0.928, 0.058 and 0.896. The hold capacitance is now taken
with S at VDD/2 instead of wherever its leakage left it.

**A short bench for the top-level fault.** The share_swap fault reran the convert bench at tt, six
conversions. It is now aimed at a row of its own, single_conversion: the one_conversion deck's code
against 341 at tt, with convert_typical's 4 LSB. It reads 2 LSB, and 86 LSB with the fault planted
(`signoff sim` on a patched copy). That is two conversions in a CI run instead of six.

### What remains

The `.ci/run` on 503427a, with xtrtol = 50 in the whole-converter decks, the sampler bench at a
1 ns step and the fault on single_conversion, took 150.2 CPU-minutes and 22.6 minutes of wall
time on 8 cores (237.1 and 44.0 on b483c98), 0.2 minutes over the budget of 150. The run on
874597f, with the new signal DAC layout and the same benches in signoff/sar.toml, gave the same
figures in 169.7 CPU-minutes and 25.1 minutes: the machine's speed alone moves the total by more
than the margin that is left. The parts of the run on 503427a, as the sum of each single-thread
run's wall time, or the CPU that the ramp benches print since they run two conversions at a time:

| Bench | Runs | Minutes |
|---|---|---|
| linearity | 60 samples | 54.7 |
| ramp | 3 corners | 28.9 |
| convert | 3 corners | 24.9 |
| ramp_fast | tt | 9.3 |
| offset | 90 samples | 8.8 |
| power | tt | 5.4 |
| supply | ff_hot | 4.4 |
| drivers | 3 corners | 4.1 |
| sndr | 3 corners | 3.4 |
| decision | 3 corners, 0 and 85 C | 2.4 |
| trim | 3 corners | 1.5 |
| one_conversion | tt | 1.2 |
| noise, injection, tie, sampler, logic | | 1.5 |

The two faults, the comparator's and the signal DAC's configurations, the build and pytest make
up the rest. `make benchmark` gives 64.8 s for one conversion against the 60 s aim. On 64cc88d,
with the same circuits and benches, the whole run took 86.4 CPU-minutes and 12.8 minutes, and one
conversion took 36.7 s on ca839c7, on a faster machine: both aims are met there and not on the
slower runs.

A linearity sample spends about 52 s in its block runs: trim 25 s (50 bisection steps of about
0.5 s, one comparator evaluation each), injection 7 to 10, capacitance 7.4, tie 6.6, leakage 2.7
and sampler 1.3. Fewer trim steps in the model were tried (42 instead of 50: the offset at code
128 to 62 uV, the step to 41 uV, the residuals to 16 uV), 4 s a sample. They moved a sample's
residual by 4 uV and its DNL by 0.004 LSB, but the step feeds the rounding of the trim code, and
a part whose planted offset sits within about 10 uV of a half step would take the other code and
move its residual by a whole step; with inl at ff_hot 0.023 LSB inside its bar, that was not
taken. The capacitance run does not depend on the MOS mismatch draw (the capacitor draw is taken
in the model), so it could run once a corner instead of once a sample, about 7 CPU-minutes, but
that needs a result kept between sample runs, which no bench does. The tie, sampler, injection
and leakage runs do depend on the draw, and the trim run is the sample's offset.

A conversion at tt now takes about 1600 accepted time points: about 45 in an idle cycle and 100
to 145 in a decision cycle, at the clock edges, the decision, the end of the dump pulse and the
share. Most of its CPU is PSP evaluation, which grows with the instance count: the DACs
hold 345 of the 643 instances, about 80 of them in the slope trim and its twin on R, and the
drivers 202. Fewer devices in the signal DAC means drawing it again, which its wiring (about 38 fF
a unit capacitor, Layout) calls for as well.
