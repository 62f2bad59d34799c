# Design

The converter compares two charges. S carries the sampled input on Cs and receives the signal
units one by one, each either kept at its precharge voltage or dumped to ground first. R is the
mirror of S: it carries C_R0 tied to VDD/2 and receives each unit's twin, precharged to half the
unit's voltage, at the same edge. Because the two nodes carry the same capacitance at every step,
the comparator decides the sign of

    Q_S - Q_R = Cs (VIN - VDD/2) + sum over shared units of C_j V_j (b_j - 1/2)

and every unit adds or removes half its charge around mid-scale. The binary units u2 to u6 are
16, 8, 4, 2 and 1 unit capacitors at VDD. The four smallest weights come from the chain c0 to
c4, single units whose precharge is halved in turn (VDD/2, VDD/4, VDD/8, VDD/16), so no
capacitor is smaller than the 32 fF unit (cap_cmim, 4.6 um square).

Nothing in the converter needs a reference voltage. Every unit charges from VDDA while the input
is tracked, and R reaches VDD/2 by tying C_R0, charged to VDDA, to 32 units of discharged twins.
R's own load (comparator input, switch junctions, sampler dummy, route) has a replica on the
discharged half so the tie lands at VDD/2.

## Blocks

| Block | File | Contents |
|---|---|---|
| sar_sampler | circuits/sar_sampler.spice | 4 um TG from VIN to S, half-size anti-phase dummies on S, the same devices switched off on R |
| sar_sigdac | circuits/sar_sigdac.spice | Cs with the 4-bit slope array, u2 to u6, the c0 to c4 chain, precharge, clear, dump, share and halving switches |
| sar_refdac | circuits/sar_refdac.spice | C_R0, the twins, the tie switches and the R-load replica |
| sar_comparator | circuits/sar_comparator.spice | StrongARM latch, DEC latch cleared at each evaluation, DUMP_N, offset trim by a ratioed auxiliary pair |
| sar_drivers | circuits/sar_drivers.spice | clock phases, track/hold non-overlap pair, tie, halvings, comparator clock, dump one-shot, dump and share of each unit |
| sar_logic | rtl/sar_logic.sv, circuits/sar_logic.spice | cycle counter, windows, decisions, DOUT and DVALID, co-simulated through d_cosim |
| sar10 | circuits/sar10.spice | the top level |

Both DAC netlists are written by `circuits/gen/dac.py`, which keeps every unit and its twin
electrically identical and gives every unit the same set of switch terminals (dummies where a
function is absent) so their parasitic fraction is equal.

## Conversion

One conversion is 16 clock cycles, numbered 0 to 15; reset enters cycle 14.

| Cycle | What happens |
|---|---|
| 15 to 2 | track: the sampling switch is on, u2 to u6 and c0 charge to VDDA, c1 to c4 and every twin are cleared, R charges to VDDA |
| 3, rising edge | sampling instant: the sampling switch, every precharge and every clear open together |
| 3, high phase | hold rises; R is tied to r2 to r6 and rc0 while S holds |
| 4 to 13, high phase | decision n = cycle - 3; if S > R the comparator fires a dump pulse into unit n+1 |
| 4 to 12, low phase | unit n+1 and its twin are shared; halving k = cycle - 3 for k = 1 to 4 |
| 14 | DOUT and DVALID update; every share opens |

Opening everything at one edge means that S and R start floating together and sample the same
VDDA, so a supply step between clock edges does not move R against the units. The tie happens
afterwards because it only redistributes R's own charge.

The dump is driven by the comparator itself: DUMP_N fires a one-shot of about 2.5 ns (tt) into
the unit the logic has armed, and the logic only records the bit. The shares form a thermometer
code, so the armed unit is the first one not yet shared. Every share waits for its own dump gate
to fall, and hold and track are a non-overlap pair built from the driven gate lines, so no two
switches on a common node are ever on together.

## Logic

`rtl/sar_logic.sv` runs on both clock edges. Track, halvings, DOUT and DVALID are set on the
rising edge; tie, comparator enable and shares on the falling edge, so the drivers gate each with
one clock phase without glitches. The first conversion after reset is output with DVALID low.

In ngspice the logic runs through d_cosim with Verilator. `make logic` builds
`build/logic/sar_logic.so` with `ngspice vlnggen` from the wrapper `rtl/sar_logic_cosim.sv`,
which has one input vector {dec, rst_n, clk} and one 27-bit output vector. The ngspice shim
indexes vectors MSB first and shifts a 32-bit integer, so no vector may reach 32 bits. Bridges
switch at VDDD/2 with 20 ps input delay, 100 ps model delay and 100 ps output edges.

## Comparator layout

The comparator is the only drawn block so far. `make layout` builds it in two steps:
`layout/comparator_devices.py` instantiates every device size once from the kit's PCells
(KLayout's Python, library SG13_dev), and `layout/sar_comparator.py` (gdstk) places them, wires
them and labels the ports. The result is `build/layout/sar_comparator.gds`, about 129 um x
294 um.

![Comparator layout](plots/sar_comparator_layout.png)

From bottom to top the block holds the 16 trim-code inverters, the two R-2R ladders with the
bridge between them, the capacitors, the input array, the latch and tail NMOS, the latch and
reset PMOS, and the output and decision-latch gates. Each resistor is drawn in 85 um rhigh
pieces (16.5 um for the bridge) joined in series with both ends at the top, so the ladders hang
from their own wiring channel; LVS merges the pieces.

Every row is a mirror image about the block's axis, with p-side nets on the left. The input
array is a common centroid of two-finger units with the drain in the middle: dummy, INP, INN,
INP, INN, trim_p, trim_n, dummy on the left and its mirror image on the right, so each net sits
symmetrically about the axis. A gap in the middle carries the vertical wiring, because columns
over the interleaved drains had loaded drain_n 0.5 fF more than drain_p. The integration, kick and trim capacitors, the latch and the
reset devices all mirror their partners, and outm and outp each drive their gate load across
the same gap.

Wiring follows one pattern. A device terminal goes down or up on Metal2 to a Metal3 track in the
channel beside its row, and tracks of the same net in different channels meet on a Metal4
column. The columns of the five pairs (drains, inputs, trim gates, latch outputs, ladder
outputs) sit at mirrored places next to the axis, each pair between VSS columns except the
latch outputs. A pair whose nets lie on opposite halves shares one track split at the axis; the
drains and the gates of the input array, which lie on both halves, are nested around the tail,
and the two drain tracks swap places at the axis so each drain runs half its length on either.
CLK, the tail, VDDA and VSS have a column on each side.

Results of `signoff run signoff/sar_comparator.toml -j 2`, all on the extracted netlist of the
comparator with the drivers' schematic:

| Check or row | Result |
|---|---|
| DRC (KLayout deck, one thread) | no error, 190 s wall on a loaded machine (about 20 s alone) |
| LVS (Magic and netgen) | match: 67 MOS (88 drawn devices with the fingers and 4 shorted dummies), 8 MIM, 104 rhigh pieces merged into 35 resistors |
| Extraction | capacitance only; the drains carry about 32 fF of wiring each, outm and outp 16 fF |
| decision_time at tt, 0 / 85 C | 3.48 / 3.82 ns |
| decision_time at ss_cold, 0 / 85 C | 6.56 / 6.70 ns |
| decision_time at ff_hot, 0 / 85 C | 2.14 / 2.44 ns |
| planted fault latch_unmirrored | caught by LVS |

The whole run took 8 min 41 s of wall time and 16 min 40 s of CPU (`-j 2`). Against the schematic
(2.69 / 2.90 ns at tt) the wiring adds about 0.9 ns. The row still counts as unmet, because the
bench makes the clock with the drivers, which have no layout yet.

## Simulation time

The kit's PSP model costs about 16 us per device per Newton iteration, and the whole converter
(about 750 devices) takes a few thousand time points a conversion. The benches start from a
supply ramp rather than an operating point (which took 40 s of gmin stepping), with gear
integration, reltol = 1e-4 and a 4 ns maximum step. A looser reltol of 1e-3 halved the time but
stopped with "timestep too small" at ss_cold in the middle of a decision, so it is not used.
A convert run (six conversions) takes 24 to 28 minutes on one core, a ramp (nine) 38 minutes or
more.
