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

Figures come from the `.ci/run` on commit 874597f in a clean clone with an empty HOME on 8
cores: `signoff run` on signoff/sar.toml, signoff/sar_comparator.toml and
signoff/sar_sigdac.toml. It ended SIGNOFF OPEN for sar.toml (21 of 27 spec items passed, every
failure on the pending list, both planted faults caught) and SIGNOFF PASS for the two drawn
blocks. Every row ran at tt, ss_cold and ff_hot unless the row names fewer. The comparator is
drawn and extracted in every bench. The signal DAC is drawn and signed off in its own
configuration, but the converter's benches still simulate its schematic with estimated wire
loads, as they do the other blocks. With the drawn signal DAC in the converter, the converter
fails: a run of codes just below mid-scale never appears, and the code error and INL are far
beyond convert_typical, convert_corners and inl at every corner. "Model" means the Python charge
model with parameters from block runs at the same corner.

| Row | Specification | Figure (worst corner first) | Source | Status |
|---|---|---|---|---|
| convert_typical | at most 4 LSB at tt | 2 LSB | extracted comparator, whole converter with logic | met on the schematic signal DAC; fails with the drawn one |
| convert_corners | at most 8 LSB | 7 LSB (ff_hot); 5 at ss_cold, 2 at tt | extracted comparator, whole converter | met on the schematic signal DAC; fails with the drawn one |
| ramp_model_agreement | within 1 LSB of the model | 8 LSB (ss_cold); 5 at ff_hot, 3 at tt | extracted comparator against the model | open |
| rate_2msps (stretch) | within 1 LSB at 2 MS/s, tt | 3 LSB | extracted comparator against the model | open |
| power | at most 25 uW at tt | 17.3 uW | extracted comparator, whole converter | met |
| decision_time | at most 8 ns at 0.5 mV, 0 and 85 C | 6.72 ns (ss_cold, 85 C); 3.80 at tt, 2.44 at ff_hot | extracted comparator | met |
| offset_sigma | at most 5 mV, 30 samples | 3.02 mV (ff_hot); 2.76 at tt, 2.65 at ss_cold | extracted comparator, mismatch | met |
| noise | at most 0.4 LSB at 85 C, 1.08 V | 0.322 LSB (ff_hot); 0.297 at tt, 0.271 at ss_cold | model with the extracted comparator's .noise | met |
| dnl | below 1 LSB, 20 draws | 2.04 LSB (ff_hot, 16 of 20 draws over); 1.17 at ss_cold (3 over), 1.01 at tt (2 over) | model | open |
| missing_codes | none, 20 draws | 1 (in 3 draws at ff_hot, 2 at ss_cold, 1 at tt) | model | open |
| inl | at most 1.5 LSB, 20 draws | 1.48 LSB (ff_hot); 1.02 at ss_cold, 0.86 at tt | model | met on the schematic signal DAC; fails with the drawn one |
| sndr | at least 55 dB | 58.3 dB (ff_hot); 59.2 at tt, 59.3 at ss_cold | model with the sampler's tracking harmonics | met on the schematic signal DAC; fails with the drawn one |
| sndr_stretch (stretch) | at least 57 dB | 58.3 dB (ff_hot) | model | met on the schematic signal DAC; fails with the drawn one |
| logic_bench | no failure | 0 failures | Icarus | met |
| logic_reset | no unknown output | 0 | Icarus | met |
| flow rows | slack and routing | not run | | open, flow not built |

Rows of the project's own, guarding the design review:

| Row | Bound | Figure | Source | Status |
|---|---|---|---|---|
| reset_dvalid | DVALID low for the first conversion only | 0 errors | extracted comparator, whole converter | met |
| single_conversion | one conversion from reset at the centre of code 341, within 4 LSB at tt | 2 LSB; the planted fault share_swap reads 86 | extracted comparator, whole converter | met |
| driver_gap | smallest non-overlap gap at least 0.1 ns | 0.165 ns (ff_hot); 0.249 at tt, 0.423 at ss_cold | schematic | met |
| sampling_edge_skew | switch openings at the sampling edge within 0.5 ns | 0.191 ns (ss_cold) | schematic | met |
| tie_error | tie within 1 LSB of VDD/2 | -0.76 LSB (ss_cold); -0.19 at tt, +0.03 at ff_hot | extracted comparator on the schematic reference DAC | met |
| sampler_tracking | at most 0.25 LSB after a full-scale step | 0.018 LSB (ff_hot) | schematic | met |
| trim_step | at most 0.3 mV | 0.254 mV (ff_hot) | extracted comparator | met |
| trim_range | at least 20 mV each way | 26.3 mV (ss_cold) | extracted comparator | met |
| trim_residual | at most 0.21 mV at 0 and 85 C after a 27 C trim | 0.163 mV (ff_hot); 0.132 at tt, 0.095 at ss_cold | extracted comparator | met |
| dump_injection | share error per unit weight within 0.02 fC | +0.0106 fC (ff_hot); -0.0103 at ss_cold, -0.0089 at tt | schematic | met |
| supply_code_shift | no code change on an 8 Ohm share of the supply grid, ff_hot | 0 codes | extracted comparator, whole converter | met |
| decision_time in sar_comparator.toml | at most 8 ns on the drawn comparator, DRC and LVS clean | 6.72 ns (ss_cold, 85 C); DRC clean, LVS 110 devices and 15 ports match, planted fault latch_unmirrored caught by LVS | extracted, own configuration | met |
| midscale_weight in sar_sigdac.toml | u2 against u3 to c3 and one LSB, as charge into S held at 0 V, within 0.5 LSB, DRC and LVS clean | +0.40 LSB (ff_hot); -0.35 at tt, -0.40 at ss_cold; DRC clean, LVS 300 devices and 32 ports match, 1961 fF of wiring, 11.4 to 12.8 fF per unit capacitor (c4 13.6), at most 0.20 fF between two groups, 32325 um2 | extracted, own configuration | met; in the converter, where S floats, the drawn DAC's mid-scale step fails |

Open rows, and the parts and faults not built yet, are listed with their reasons in
`signoff/pending`. The crossed corners that the specification's ranges allow (slow MOS when
hot, fast MOS at 1.08 V, passives against transistors) run outside CI with `make -j6 crossed`:
each block's shortest bench, the drawn signal DAC's weight bench and the convert bench. Their
results are in doc/design_notes.md (Crossed corners). There the tie misses its 1 LSB at all four
crossings (up to -3.41 LSB at ff_hot_wcs), and convert_corners reads 9 LSB at ss_cold_bcs against
8; both are listed in `signoff/pending`.

![8-point ramp, transistors (extracted comparator) against the model](doc/plots/ramp.png)

The ramp plot is drawn from that run's ramp bench at all three corners by `doc/plots.py` (`make
plots`, needs matplotlib); the grey band is the row's 1 LSB. The transistors sit up to 8 LSB
from the model, which still takes every node's capacitance from one AC run at VDD/2. At tt they
sit a steady 3 LSB below it and at ff_hot 2 to 5 LSB below; at ss_cold the error runs from -8 LSB
at the bottom to +8 at the top, where the model's gain is about 2% low.

![The drawn signal DAC](doc/plots/sar_sigdac_layout.png)

![The drawn comparator](doc/plots/sar_comparator_layout.png)

## Simulation time

`make benchmark` converts once from reset at tt: 36.7 s of CPU on ca839c7 with the extracted
comparator (643 PSP instances, 629 in the schematics), against a budget of 60 s. The same deck
took 64.8 s on 874597f with the same circuits, so the machine's speed moves such figures by
nearly a factor of two: the same conversion deck also took 97 s of analysis beside two other
runs and 127 s alone, an hour apart. The first cut took 256 s for 830 MOS. What brought it down: xtrtol = 7 in every whole-converter deck (178 s against 297 s on
one conversion), fewer devices in the comparator (111 to 67), the DACs (451 to 345) and the
drivers (260 to 202), cheaper block runs, KLU, and now xtrtol = 50 (8876 Newton iterations
against 15340 at tt, S - R at the last six decisions within 0.044 mV of xtrtol = 7 at every
corner). The drivers bench keeps xtrtol = 7, because its gaps are read on slow edges.

The `.ci/run` on 64cc88d, in a clean clone beside ../shared with an empty HOME, took 86.4
CPU-minutes (user plus system, as it prints) and 12.8 minutes of wall time on 8 cores, against a
budget of at most 150 CPU-minutes (97.7 and 14.4 on ca839c7). The run on 874597f, with the same benches in signoff/sar.toml, had taken 169.7
CPU-minutes and 25.1 minutes and the one on 503427a 150.2 and 22.6, with the same figures, so
the budget is met on this run's machine speed and not on the slower ones. The largest parts
of the run on 874597f: the 60 linearity samples 56.6 minutes, the ramp at three corners 36.5,
the convert bench 31.7, the ramp at 2 MS/s 11.9, the 90 offset samples 10.0 and power 6.9 (the
sum of each single-thread run's wall time, and the CPU that the ramp benches print, since they
run two ngspice processes at a time). The `.ci/run` on b483c98 had taken 237.1 CPU-minutes and
44.0 minutes of wall time. The audit, the cuts and the settings tried are in the design notes
(Simulation cost). `make ramp` takes about 6 minutes of wall time at tt, two conversions at a
time.

## Use

Sign-off is by `signoff`, a required tool, which runs every bench at the typical, slow-cold and
fast-hot corners and holds each figure to the specification. Only a last line of
`SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means every failing item is listed in
`signoff/pending`.

On a fresh machine, from the repository root:

```
make deps ramp    # the converter on the 8-point ramp at tt, codes against the model (exits 2 while ramp_model_agreement is missed)
make deps test    # pytest, then signoff run on every configuration in signoff/
make benchmark    # one conversion from reset at tt: its CPU time and the MOS count
```

`.ci/run` runs the second, builds the sizing tables and prints `signoff/pending`. Each target
builds the logic and the layouts that it simulates.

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
