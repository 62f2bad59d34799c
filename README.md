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

Figures come from the sign-off run of `.ci/run` on commit fcd828e in a clean clone (`signoff
run` on signoff/sar.toml and signoff/sar_comparator.toml, every row at tt, ss_cold and ff_hot
unless the row names fewer). The comparator is drawn and extracted; the other blocks are
schematics with estimated wire loads. "Model" means the Python charge model with parameters from
block runs at the same corner; "extracted comparator" means sar10 or a bench with the
comparator's extracted netlist and every other block as schematic.

RESULTS_TABLE

Rows of the project's own, guarding the design review:

OWN_TABLE

Open rows, and the parts and faults not built yet, are listed with their reasons in
`signoff/pending`. The crossed corners that the specification's ranges allow (slow MOS when
hot, fast MOS at 1.08 V, passives against transistors) were run outside CI with `make crossed`;
their results and the two misses (tie and one driver gap) are in doc/design_notes.md.

![The drawn comparator](doc/plots/sar_comparator_layout.png)

## Simulation time

RUNTIME_TEXT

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
