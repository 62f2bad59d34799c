# ata_chargeshare_sar

A 10-bit, 1 MS/s charge-sharing SAR ADC on IHP SG13G2 for the multiplexed readout of a
high-density neural-recording probe. One converter serves many electrode channels through an
analog multiplexer. It has no reference buffer: every DAC unit is charged from VDDA before the
conversion and is only dumped or shared during it, so dozens of copies can convert at the same
clock edge on one supply. The input is single-ended from 0 to VDD with full scale equal to VDD,
from a 1.08 to 1.32 V supply, 0 to 85 C, with a 16 MHz clock and 16 cycles a conversion.

```
             2k    +-------------+  S   +-------------------+
 VIN --/\/\/\------| sampler TG  |--+---| StrongARM, trim   |-- DEC ----> logic (SystemVerilog)
                   | dummy TG, R |--|-+-| (INP = S, INN = R)|-- DUMP_N -> drivers
                   +-------------+  | |  +-------------------+
  signal DAC: Cs 32u with slope     | |  reference DAC: C_R0 32u, twins at half
  trim, u2..u6 (16u..1u), c0..c4 ---+ +--- voltage, R-load replica, tie to VDD/2
                 ^                              ^
                 +-------- switch drivers ------+ <-- CLK, logic (track, tie, halve, share)
```

The sampled charge on S is compared with the charge on R, its mirror image. Each decision
dumps (bit 1) or keeps (bit 0) the next signal unit before it is shared onto S, while its twin,
at half the unit's voltage, is shared onto R. The last four weights come from one-unit chain
capacitors whose precharge is halved in turn, so the smallest capacitor is still a 32 fF unit.
The design is described in [doc/design.md](doc/design.md); the review of the plan is in
[doc/design_review.rst](doc/design_review.rst) and the failures met on the way in
[doc/design_notes.md](doc/design_notes.md).

## Results

Figures come from the `.ci/run` started on commit fcd828e in a clean clone with an empty HOME
(`signoff run` on signoff/sar.toml, then signoff/sar_comparator.toml), read from its run
folders while it ran. Its sign-off of signoff/sar.toml ended its spec check OPEN, 17 of 26 items
passed and every failure on the pending list, after 3178 s; the planted faults and the
comparator's own configuration were still running when this table was made, so they have no
figure from it. Every row ran at tt, ss_cold and
ff_hot unless the row names fewer. The comparator is drawn and extracted; the other blocks are
schematics with estimated wire loads. "Model" means the Python charge model with parameters from
block runs at the same corner; "extracted comparator" means a bench or sar10 with the
comparator's extracted netlist and every other block as schematic.

| Row | Specification | Figure (worst corner first) | Source | Status |
|---|---|---|---|---|
| convert_typical | at most 4 LSB at tt | 1 LSB | extracted comparator, whole converter with logic | met |
| convert_corners | at most 8 LSB | 6 LSB (ff_hot); 4 at ss_cold | extracted comparator, whole converter | met |
| ramp_model_agreement | within 1 LSB of the model | 8 LSB (ss_cold); 5 at ff_hot, 2 at tt | extracted comparator against the model | open |
| rate_2msps (stretch) | within 1 LSB at 2 MS/s, tt | not measured: the bench passed its 15-minute time-out | extracted comparator against the model | open |
| power | at most 25 uW at tt | 16.3 uW | extracted comparator, whole converter | met |
| decision_time | at most 8 ns at 0.5 mV, 0 and 85 C | 6.72 ns (ss_cold, 85 C); 3.80 at tt, 2.44 at ff_hot | extracted comparator | met |
| offset_sigma | at most 5 mV, 30 samples | 2.97 mV (ff_hot); 2.72 at tt, 2.60 at ss_cold | extracted comparator, mismatch | met |
| noise | at most 0.4 LSB at 85 C, 1.08 V | 0.297 LSB at tt; the bench fails on the extracted comparator at ss_cold and ff_hot | model with the extracted comparator's .noise | open |
| dnl | below 1 LSB, 20 draws | 2.26 LSB (ff_hot); 1.24 at ss_cold, 1.00 at tt | model | open |
| missing_codes | none, 20 draws | 1 (ss_cold and ff_hot); 0 at tt | model | open |
| inl | at most 1.5 LSB, 20 draws | 1.79 LSB (ff_hot); 1.00 at ss_cold, 0.89 at tt | model | open |
| sndr | at least 55 dB | 39.6 dB at ss_cold (sampler THD -39.7 dBc); at tt and ff_hot the model's comparator noise run fails on the extracted comparator | model | open |
| sndr_stretch (stretch) | at least 57 dB | as sndr | model | open |
| logic_bench | no failure | 0 failures | Icarus | met |
| logic_reset | no unknown output | 0 | Icarus | met |
| flow rows | slack and routing | not run | | open, flow not built |

Rows of the project's own, guarding the design review:

| Row | Bound | Figure | Source | Status |
|---|---|---|---|---|
| reset_dvalid | DVALID low for the first conversion only | 0 errors | extracted comparator, whole converter | met |
| driver_gap | smallest non-overlap gap at least 0.1 ns | 0.164 ns (ff_hot); 0.247 at tt, 0.398 at ss_cold | schematic | met |
| sampling_edge_skew | switch openings at the sampling edge within 0.5 ns | 0.191 ns (ss_cold) | schematic | met |
| tie_error | tie within 1 LSB of VDD/2 | -0.68 LSB (ss_cold); -0.11 at tt, +0.08 at ff_hot | extracted comparator on the schematic reference DAC | met |
| sampler_tracking | at most 0.25 LSB after a full-scale step | 0.015 LSB (ff_hot) | schematic | met |
| trim_step | at most 0.3 mV | 0.254 mV (ff_hot) | extracted comparator | met |
| trim_range | at least 20 mV each way | 26.3 mV (ss_cold) | extracted comparator | met |
| trim_residual | at most 0.21 mV at 0 and 85 C after a 27 C trim | 0.163 mV (ff_hot); 0.132 at tt, 0.095 at ss_cold | extracted comparator | met |
| dump_injection | share error per unit weight within 0.02 fC | -0.0103 fC (ss_cold); +0.0106 at ff_hot | schematic | met |
| supply_code_shift | no code change on an 8 Ohm share of the supply grid, ff_hot | 0 codes (S - R moves 0.029 LSB; 11.8 mV droop) | extracted comparator, whole converter | met |
| decision_time in sar_comparator.toml | at most 8 ns on the drawn comparator, DRC and LVS clean | 6.72 ns (ss_cold, 85 C) from `signoff run signoff/sar_comparator.toml`; not yet rerun in CI when this table was made | extracted, own configuration | met outside CI, not yet in CI |
| midscale_weight in sar_sigdac.toml | step at mid-scale within 0.5 LSB on the drawn signal DAC, DRC and LVS clean | -0.38 LSB (tt); -0.42 at ss_cold, +0.08 at ff_hot, from `signoff run signoff/sar_sigdac.toml`, no trim | extracted, own configuration | met outside CI, not yet in CI |

Open rows, and the parts and faults not built yet, are listed with their reasons in
`signoff/pending`. The crossed corners that the specification's ranges allow (slow MOS when
hot, fast MOS at 1.08 V, passives against transistors) were run outside CI with `make crossed`;
their results are in doc/design_notes.md. The dump-to-share gap that missed at ss_hot is mended;
the tie still misses where MIM and MOS corners cross.

![8-point ramp, transistors (extracted comparator) against the model](doc/plots/ramp.png)

The ramp plot is drawn from that run's ramp bench at all three corners by `doc/plots.py` (`make
plots`, needs matplotlib); the grey band is the row's 1 LSB. The transistors sit up to 8 LSB
from the model, which still takes every node's capacitance from one AC run at VDD/2.

![The drawn comparator](doc/plots/sar_comparator_layout.png)

## Simulation time

`make benchmark` converts once from reset at tt: 148.7 s of CPU with the extracted comparator
(643 PSP instances, 622 in the schematics), against a budget of 60 s, so it is not met. The first
cut took 256 s for 830 MOS. What brought it down: xtrtol = 7 in every whole-converter deck (178 s
against 297 s on one conversion), fewer devices in the comparator (111 to 67), the DACs (451 to
345) and the drivers (260 to 202), cheaper block runs, and KLU (153.7 s to 148.7 s). PSP
evaluation is now 88% of a conversion, and no integration setting we tried saves time without
moving S - R at the decisions by more than 0.01 mV.

A CI run is estimated at about 251 CPU-minutes (401 before the latest cuts), against a budget of 150,
so the `.ci/run` does not fit a 2-core machine yet. KLU, which the extracted comparator's wiring
made worthwhile, cut the offset, trim and decision benches to about a third and each model build
from 158 s to 66 s of CPU. The whole-converter runs (convert with its planted fault, the ramps,
supply and power) take 141 of the 251 minutes and the 60 linearity samples 62. The audit,
the cuts and the settings tried are in the design notes (Simulation cost). `make ramp` takes
about 10 minutes of wall time at tt, two conversions at a time.

## Use

Sign-off is by `signoff`, a required tool, which runs every bench at the typical, slow-cold and
fast-hot corners and holds each figure to the specification. Only a last line of
`SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means every failing item is listed in
`signoff/pending`.

On a fresh machine, from the repository root:

```
make deps ramp    # the converter on the 8-point ramp at tt, codes against the model
make deps test    # pytest, then signoff run on every configuration in signoff/
make benchmark    # one conversion from reset at tt: its CPU time and the MOS count
```

`.ci/run` does the second with the build in between and prints `signoff/pending`.

| Path | Contents |
|---|---|
| circuits/ | one subcircuit a file: sar_sampler, sar_sigdac, sar_refdac, sar_comparator, sar_drivers, sar_logic (the co-simulated logic), sar10 |
| circuits/gen/dac.py | generator of the two DAC netlists |
| circuits/mos_count.py | MOS count of a cell as flattened, by block |
| rtl/ | sar_logic.sv and its d_cosim wrapper |
| benches/ | ngspice decks and the command benches (ramp, supply and the model benches) |
| model/ | charge model, netlist reader, decoding, histogram linearity, FFT SNDR |
| tables/ | gm/ID, on-resistance, off-current and gate-delay sweeps (make tables) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| layout/ | the comparator's and the signal DAC's layouts: PCell devices (KLayout), shared drawing helpers, assembly and wiring (gdstk), their pictures |
| tests/ | pytest cases, their inputs in tests/cases, planted faults in tests/faults |
