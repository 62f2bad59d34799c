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

Figures come from the sign-off run of `.ci/run` on commit a650ace (`signoff run
signoff/sar.toml`, schematic netlists with estimated wire loads, every row at tt, ss_cold and
ff_hot unless the row names fewer). No figure in this table is extracted. The worst
corner is given; "model" means the Python charge model with parameters from block runs at the
same corner.

| Row | Specification | Figure | Source | Status |
|---|---|---|---|---|
| convert_typical | at most 4 LSB at tt | 4 LSB | schematic, whole converter with logic | met |
| convert_corners | at most 8 LSB | 6 LSB (ff_hot); 3 at ss_cold | schematic, whole converter | met |
| ramp_model_agreement | within 1 LSB of the model | 13 LSB at ff_hot; tt and ss_cold ran past the 40-minute time-out (7 LSB at tt from `signoff sim ... ramp --corner tt` on the current commit, 40 minutes on one core) | schematic against model | open |
| rate_2msps (stretch) | within 1 LSB at 2 MS/s, tt | 7 LSB | schematic against model | open |
| power | at most 25 uW at tt | 8.46 uW | schematic, whole converter | met |
| decision_time | at most 8 ns at 0.5 mV, 0 and 85 C | 4.80 ns (ss_cold, 0 C) | schematic | met |
| offset_sigma | at most 5 mV, 30 samples | 15.4 / 10.3 / 20.0 mV at tt / ss_cold / ff_hot | schematic, mismatch | open |
| noise | at most 0.4 LSB at 85 C, 1.08 V | 0.96 / 0.66 / 1.31 LSB | model, estimate from .noise | open |
| dnl | below 1 LSB, 20 draws | 0.998 / 0.82 / 1.30 LSB | model | open |
| missing_codes | none, 20 draws | 0 | model | met |
| inl | at most 1.5 LSB, 20 draws | 0.93 LSB (ff_hot) | model | met |
| sndr | at least 55 dB | 53.1 / 56.4 / 50.9 dB | model | open |
| sndr_stretch (stretch) | at least 57 dB | 56.4 dB best (ss_cold) | model | open |
| logic_bench | no failure | 0 failures over 306 conversions | Icarus | met |
| logic_reset | no unknown output | 0 | Icarus | met |
| flow rows | slack and routing | not run | | open, flow not built |

![8-point ramp at ff_hot, transistors against the model](doc/plots/ramp.png)

The plot is the ramp at ff_hot from the same sign-off run, drawn by `doc/plots.py` (`make
plots`); the shaded band is the row's 1 LSB.

Rows of the project's own, guarding the design review:

| Row | Bound | Figure | Source | Status |
|---|---|---|---|---|
| reset_dvalid | DVALID low for the first conversion only | 0 errors | schematic, whole converter | met |
| driver_gap | smallest non-overlap gap at least 0.1 ns | 0.142 ns (ff_hot) | schematic | met |
| sampling_edge_skew | switch openings at the sampling edge within 0.5 ns | 0.117 ns (ss_cold) | schematic | met |
| tie_error | tie within 1 LSB of VDD/2 | +0.51 / +0.22 / -0.30 LSB | schematic | met |
| sampler_tracking | at most 0.25 LSB after a full-scale step | 0.035 LSB (ff_hot) | schematic | met |
| trim_step | at most 0.3 mV | 0.342 mV (ff_hot) | schematic | open |
| trim_range | at least 20 mV each way | 9.1 mV (ss_cold) | schematic | open |
| trim_residual | at most 0.21 mV at 0 and 85 C after a 27 C trim | 0.39 / 5.85 / 1.28 mV | schematic | open |
| supply_code_shift | no code change on an 8 Ohm share of the supply grid, ff_hot | 1 code (S - R moves 0.068 LSB at most; 14.4 mV droop), `signoff sim signoff/sar.toml supply --corner ff_hot` on the current commit | schematic | open |

The comparator has since been drawn (`make layout`, described in doc/design.md under Comparator
layout). Its own configuration, `signoff run signoff/sar_comparator.toml -j 2`, passes DRC and
LVS and, on the extracted comparator, gives a decision time of at most 3.82 ns at tt, 6.70 ns at
ss_cold and 2.44 ns at ff_hot (0 and 85 C). The row stays open only because the decision bench
also uses the drivers, which have no layout yet.

Open rows, and the parts and faults not built yet, are listed with their reasons in
`signoff/pending`. After that run, the offset bench gained the summing nodes' 1 pF on each input;
with it the offset sigma at tt is 18.1 mV (`signoff sim signoff/sar.toml offset --corner tt
--samples 30`).

The longest runs are the whole-converter benches. In that sign-off run, with every bench sharing
8 cores, the ramp at ff_hot took 38 minutes, the ramps at tt and ss_cold ran past their 40-minute
time-out, and the convert bench took 24 to 28 minutes a corner. The whole `.ci/run` took
72 minutes on 8 cores (commit a650ace), of which 25 minutes were the planted faults.

Since then the whole-converter decks keep ngspice's truncation tolerance at 7 (xtrtol), the
drivers have 202 MOS instead of 260, and the ramp converts each level from reset in its own run,
three at a time. On this machine, with other jobs running beside it:

| Run (schematic, tt) | CPU | Wall time |
|---|---|---|
| one conversion from reset, first-cut drivers, trtol 1 | 297 s | |
| the same with xtrtol = 7 | 178 s | |
| `make benchmark`, 772 MOS, xtrtol = 7 | 174 s | |
| `convert` bench, six conversions | 14.1 min | 14.2 min |
| `ramp` bench, eight conversions, one a run, three at a time, with the model's block runs | 23.8 min | 9.3 min |
| `ramp_fast` bench, the same at 32 MHz | 19.2 min | 6.8 min |
| `power` bench, three conversions | 7.7 min | 8.4 min |
| `supply` bench, four conversions, two at a time | 11.5 min | 6.0 min |

These runs were made before the input of every whole-converter deck gained the multiplexer's
0.5 pF output capacitance (see the design notes, Whole-converter runs).

The aim is 60 s of CPU a conversion, which needs fewer devices in the DACs and the comparator
as well. Scaled from these runs to every corner, sample and fault, the whole `.ci/run` needs
about 270 CPU-minutes against its budget of 150: the ramps about 66 and ramp_fast 19, the 60
linearity samples about 63 (mostly the tie bench inside each model build), the convert bench
about 39 and its planted fault 14. Bench time-outs (`minutes` in signoff/sar.toml) are about
twice the slowest run.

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
| layout/ | the comparator's layout: PCell devices (KLayout), assembly and wiring (gdstk), its picture |
| tests/ | pytest cases, their inputs in tests/cases, planted faults in tests/faults |
