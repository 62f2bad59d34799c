# sar10 datasheet

10-bit charge-sharing SAR ADC without a reference buffer, IHP SG13G2, sg13_lv devices and
cap_cmim capacitors. Measured figures, each with the run that made it and whether it is from the
model, the schematic or an extracted layout, are in the results table of the README. The
comparator and the signal DAC are drawn; the converter's benches simulate the extracted
comparator and the schematics of every other block, so only the comparator's figures are
extracted in the converter. With the drawn signal DAC the converter fails (codes below mid-scale
are missing), so the figures here hold for the schematic signal DAC only.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply VDDA, VDDD | 1.08 to 1.32 V |
| Temperature | 0 to 85 C |
| Input range | 0 to VDDA, single-ended, full scale = VDDA |
| Clock | 16 MHz, 16 cycles a conversion (1 MS/s) |
| Input source | 2 kOhm, settles in the 250 ns track window |
| LSB | VDDA/1024, 1.05 to 1.29 mV |

The figures are taken at the rows' three corners (tt, ss_cold, ff_hot). At the crossings that
these ranges also allow, run outside CI (`make crossed` on 92ae6cc; schematics with the extracted
comparator), the passives' corner opposite the transistors' moves the reference tie by up to
3.4 LSB, and the converter at the nominal trim codes reads up to 9 LSB from the ideal code
(ss_cold_bcs, against the 8 LSB of convert_corners). A converter trimmed at 27 C was not
simulated there.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | analog in | input, sampled at the rising clock edge of cycle 3 |
| CLK | in | 16 MHz clock, high phase first |
| RST_N | in | asynchronous reset, low active; enters cycle 14 |
| TRIM_OFS[7:0] | static in | comparator offset trim, nominal 128 |
| TRIM_SLOPE[3:0] | static in | gain trim, nominal 8. Its step is not characterised, and with the drawn signal DAC the gain is not monotonic in the code. |
| DOUT[9:0] | out | code, DOUT9 the MSB, updated at the rising edge of cycle 14 |
| DVALID | out | high while DOUT holds a valid code; low for the first conversion after reset |
| VDDA | supply | analog supply, and the only source of DAC charge |
| VDDD | supply | logic supply |
| VSS | supply | ground |

## Timing

| Cycle | Event |
|---|---|
| 15 to 2 | input tracked, DAC units precharged |
| 3 | sampling instant at the rising edge; reference tie in the high phase |
| 4 to 13 | decisions 1 to 10, MSB first, one per high phase |
| 14 | DOUT and DVALID update |

The latency from the sampling instant to DOUT is 11 clock cycles (688 ns at 16 MHz).

## Dynamic performance

SNDR is given for a -0.5 dBFS sine at 497.8 kHz (2039 cycles in 4096 samples at 1 MS/s), near
fs/2 where the sampler tracks worst, driven from 2 kOhm. The figure comes from the charge model
with kT/C and comparator noise and with the sampler's tracking harmonics from a transistor run
(`sampler_thd` bench) at the same corner.

The sampler is a TG whose 2 um NMOS has its gate bootstrapped to VIN plus about 0.9 VDDA while
it tracks, beside a 4 um PMOS at L = 0.35 um. Its tracking distortion at 497.8 kHz is -79.5,
-84.7 and -86.6 dBc at ss_cold, tt and ff_hot (`sampler_thd` bench, `signoff sim`), so it no
longer sets the SNDR. The earlier plain TGs reached -39.7 dBc (4 um) and -50.1 dBc (8 um NMOS,
16 um PMOS) at ss_cold (doc/design_notes.md, Sampler).

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| SNDR, -0.5 dBFS at 497.8 kHz | 59.2 dB | 59.3 dB | 58.3 dB | model of the schematic signal DAC, `.ci/run` on 874597f; fails with the drawn signal DAC |
| Input-referred noise at 85 C, 1.08 V | 0.297 LSB | 0.271 LSB | 0.322 LSB | model with the extracted comparator's .noise, same run |
| Worst DNL of 20 mismatch draws | 1.01 LSB | 1.17 LSB | 2.04 LSB | model, same run; the specification's 1 LSB is not met |
| Worst INL of 20 mismatch draws | 0.86 LSB | 1.02 LSB | 1.48 LSB | model of the schematic signal DAC, same run; fails with the drawn signal DAC |
| Analog supply power at 1 MS/s | 17.3 uW | | | transistors, extracted comparator, same run |
