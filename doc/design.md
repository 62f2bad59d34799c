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
| sar_sampler | circuits/sar_sampler.spice | TG from VIN to S (NMOS 2 um / 0.13 um with its gate bootstrapped from a 150 fF MIM, PMOS 4 um / 0.35 um), a half-size anti-phase PMOS dummy and a 7 fF plate on S, an off copy of the TG, the plate and the dummy held on, on R |
| sar_sigdac | circuits/sar_sigdac.spice | Cs with the 4-bit slope array, u2 to u6, the c0 to c4 chain, precharge, clear, dump, share and halving switches |
| sar_refdac | circuits/sar_refdac.spice | C_R0, the twins, the tie switches and the R-load replica |
| sar_comparator | circuits/sar_comparator.spice | StrongARM latch, DEC latch cleared at each evaluation, DUMP_N, offset trim by a ratioed auxiliary pair |
| sar_drivers | circuits/sar_drivers.spice | clock phases, track/hold non-overlap pair, tie, halvings, comparator clock, dump one-shot, dump and share of each unit |
| sar_logic | rtl/sar_logic.sv, circuits/sar_logic.spice | cycle counter, windows, decisions, DOUT and DVALID, co-simulated through d_cosim |
| sar10 | circuits/sar10.spice | the top level |

Both DAC netlists are written by `circuits/gen/dac.py`, which keeps every unit and its twin
electrically identical and gives every unit the same set of switch terminals, so their parasitic
fraction is equal. A terminal that a unit lacks is a cparasitic of an off TG's capacitance rather
than a device, and so is the junction that the one minimum precharge PMOS of every unit lacks
against a scaled one.

No MOS device on a unit or twin changes its inversion state when the unit is shared, whether the
unit was kept or dumped. A dummy that does (an NMOS with its gate high sits without a channel at
VDD and inverts at VDD/2) brings charge to S that its twin does not bring to R. The dump stack on
each unit and the clear stack on each twin are one discharge stack of the same size. The dump gate
falls through a long-channel pull-down into a load made equal for every unit by a MIM plate, so the
channel drains to ground, and a PMOS on the unit, whose gate rises after the dump, cancels the
overlap charge that is left. That PMOS is off at every voltage a floating unit takes.

| Effect | Figure at tt / ss_cold / ff_hot | Bench |
|---|---|---|
| Share error per unit weight, kept plus dumped | -0.009 / -0.010 / +0.011 fC | `injection` |
| Same, chain unit c0 with c1 | +0.067 / +0.045 / +0.28 fC | `injection` |
| Sampler injection on S at VDD/16 and 15 VDD/16 | +0.08 and +1.13 / +0.21 and +1.18 / +0.06 and +0.91 fC | `sampler` |
| Tie against VDD/2, drawn comparator | -0.19 / -0.76 / +0.03 LSB | `tie` |

The chain figure holds c0's own precharge injection (about 0.11 fC, because c0 carries the same
precharge PMOS as u2 at a sixteenth of the capacitance) and, at ff_hot, leakage while c1 waits at
ground. All are figures from `signoff sim` runs of these benches; the share errors were taken with
the larger sampler of an earlier attempt, which does not load those benches.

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
The shim keeps its output state in static memory and frees its Verilator context at the end of
set-up, so a run holds exactly one converter: two instances crash ngspice, even when each loads
its own copy of the library under its own model name.

## Charge model

The model benches (`linearity`, `sndr`, `noise`) build the charge model at their corner from the
capacitance run and from block benches run on the same netlist. Besides the tie, the sampler
injection and the comparator offset, it takes:

| Bench | Figures | In the model |
|---|---|---|
| `injection` | share error per unit weight (binary units) and of a chain unit | the binary figure times the weight, the same on the kept and the dumped branch of each unit |
| `leakage` | currents of a waiting kept and dumped u2 and u6 and what they put on S, of their waiting twins, and of S and R at VIN = 0, VDD/2, VDD | per unit, interpolated over the weight; S and R against VIN, over each node's floating time |
| `sampler_thd` | HD2 to HD5 of the SNDR sine | added to the sampled sine (`sndr` only) |

Timing follows the conversion table above: S floats from the sampling instant, R from the end of
the tie, decision n falls n periods after sampling and its unit is shared half a period later. The
injection bench gives only the sum of a kept and a dumped unit, so how that charge splits between
the branches, which acts like a weight error, is not in the model. Chain units below c0 get no
leakage.

## Comparator layout

`make layout` builds each drawn block in two steps: a device script instantiates every device
size once from the kit's PCells (KLayout's Python, library SG13_dev), and a gdstk script places
them, wires them and labels the ports. The helpers both gdstk scripts use (device rows with their
stubs, capacitors, stubs, columns and pins) are in `layout/drawing.py`. For the comparator the
scripts are `layout/comparator_devices.py` and `layout/sar_comparator.py`. The result is `build/layout/sar_comparator.gds`, about 129 um x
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
| decision_time at tt, 0 / 85 C | 3.50 / 3.80 ns |
| decision_time at ss_cold, 0 / 85 C | 6.60 / 6.72 ns |
| decision_time at ff_hot, 0 / 85 C | 2.16 / 2.44 ns |
| planted fault latch_unmirrored | caught by LVS |

The whole run took 8 min 41 s of wall time and 16 min 40 s of CPU (`-j 2`). Against the schematic
(2.69 / 2.90 ns at tt) the wiring adds about 0.9 ns. The decision bench has since taken its own
clock buffer in place of the drivers, which have no layout, so the row is judged on the
comparator alone. In signoff/sar.toml the comparator's `layout` key makes every bench, sar10
included, simulate the extracted comparator; sar10 is no listed cell, and the decks include it.

## Signal DAC layout

`layout/sigdac_devices.py` and `layout/sar_sigdac.py` read every size from
circuits/sar_sigdac_drawn.spice, the device netlist that circuits/gen/dac.py writes beside the
simulated one without its estimated wire loads and pads, and the LVS reference of
signoff/sar_sigdac.toml. A resize in circuits/gen/dac.py reaches the layout through `make
dac` and `make layout`. The block is about 130 um x 250 um.

![Signal DAC layout](plots/sar_sigdac_layout.png)

The unit array sits in the middle of the block. Under it are the buses of the groups of two or
more units, their switches, the slope trim, their switch gates and a row of odd plates (the Cs
trim plate, the eight slope plates and the dump-gate loads of u3 to u5). Over it are the switches
of the one-unit groups (u6 and c0 to c4), their gates and their dump-gate loads. VSS, VDDA, CLR
and PRE_B, the only nets used on both sides, run in columns left of the array.

The 65 unit capacitors and 20 dummies sit in 5 rows of 17 columns inside a ring of dummies.
Every dummy has both plates on VSS, so LVS drops it and the schematic needs none. The groups of
two or more units fill the lower four rows in mirrored columns or mirrored places, with Cs or a
dummy between any two groups, so each is centred on the middle of those rows:

| Columns from the middle | Lower four rows, bottom up | Top row |
|---|---|---|
| 0 | u5, dummy, dummy, u5 | dummy |
| +-1 | dummies | c2 (left), c1 (right) |
| +-2 | Cs, u4, u4, Cs | dummy |
| +-3 | Cs | c3 (left), c0 (right) |
| +-4 | u3 | dummy |
| +-5 | Cs | c4 (left), u6 (right) |
| +-6, +-7 | u2 | dummy |
| +-8 | Cs | Cs (left), dummy (right) |

A one-unit group has nothing to be centred with, so it takes every other place of the top row,
between dummies or Cs, and its switches sit right over it. Its Metal4 line rises from its landing
across the ring to its own tracks over the array, about 18 um, with no bus or riser. The switches
of each one-unit group take one stretch of an NMOS row and a PMOS row, centred on its line, and
the halving switch between two chain units sits at the edge facing the next one. The stub of the
neighbour's terminal on that switch steps 0.8 um towards its own line before it drops to its
track, so the two stubs do not run side by side. Every other unit has one Metal4 line for each
column, which joins the landings of all the group's capacitors in that column and runs down to
the group's bus. The buses lie between VSS shields, from the array down S, u5, u4, u3 and u2, so
a unit's line crosses few buses of other units. S joins the switches over the array on the line
of its column at the far left. The bottom plates are one VSS sheet.

The units are floating nodes, so their wiring counts in their weight and has to scale with it.
Only the capacitance to nodes that hold still while a unit shares is weight. In the converter S
floats while a unit is dumped, so a unit's coupling to S counts in its weight. The balance below
leaves it out, and the sigdac_weight bench, which holds S at 0 V, cannot see it. The drawn
block also lacks the schematic's pads for absent switch terminals and for the one unscaled
precharge device, so the wire makes up for them. Each switch finger of a unit is drawn as a
device of its own, with its own diffusions, as the schematic's junctions assume. The kit's
diffusions are still larger than the schematic's, by 0.60 fF per unit capacitor on u2 and
1.36 fF on c1 to c3 with their halving switches, so this excess counts with the wiring.
`python3 layout/sigdac_balance.py` on an extracted netlist prints each unit's figures and the
padding that evens them out: a stretch of each line between two VSS lines, which drop onto the
bottom plates over them. u2 and u3 need more than their columns' height and get a second line
beside the first. c4 is never shared, and its whole node matches c3's for the last halving.
u2 is set 0.056 fF per unit capacitor below the others to centre the step over temperature: at
85 C the units that share after u2 lose charge to junction leakage while they wait.

The middle node of each discharge stack floats while its unit shares, so only part of a coupling
to it counts in the weight (about 60% on u4). Its tracks keep a free line from the unit's own
tracks, which brings that coupling to 0.35 to 0.40 fF per unit capacitor on every unit.

Results of `signoff run signoff/sar_sigdac.toml -j 2` on commit d8e2d93, on the extracted
netlist:

| Check or row | Result |
|---|---|
| DRC (KLayout deck, one thread) | no error |
| LVS (Magic and netgen) | match: 300 devices (218 MOS, 82 MIM) and 32 ports; the 48 ring and 20 inner dummies are dropped |
| Extraction | capacitance only, 1961 fF of wiring in all |
| Area | 32325 um2 |
| Wiring per unit capacitor, whole node | 11.4 fF (c1, c2) to 12.8 fF (u4); c4 13.6 fF |
| Wiring per unit capacitor, held nodes less pads plus the junction excess | 11.19 fF on u3 to c3 within 0.01 fF, u2 11.13 fF |
| Coupling of a unit to S | 0.66 fF per unit capacitor on u5, u6 and c0, up to 1.28 fF on u4 |
| Largest coupling between two groups | 0.20 fF between neighbouring chain units (c3 and c4), through their halving switch; 0.12 fF among the others (u4 and u5) |
| midscale_weight at tt / ss_cold / ff_hot, S held at 0 V | -0.35 / -0.40 / +0.40 LSB (limit +-0.5 LSB) |
| c3 against u2 / 256 at tt / ss_cold / ff_hot | 1.05 / 1.03 / 1.77 LSB |

The bench runs two copies of the block side by side, one charged and one dumped, and takes the
difference of what each unit gives to S, so the switches' own charge drops out. It takes about
20 s of CPU a corner, and the whole run 60 to 100 s of CPU.

## Simulation time

The kit's PSP model costs about 10 to 16 us per device per Newton iteration, and the whole
converter has 629 MOS as schematics (sampler 16, signal DAC 218, reference DAC 126, comparator 67,
drivers 202; `python3 circuits/mos_count.py`), and the extracted comparator has 88 because its
fingers are separate devices. The benches start from a supply ramp rather than an
operating point (which took 40 s of gmin stepping), with gear integration, reltol = 1e-4,
xtrtol = 50 and a 4 ns maximum step. ngspice would otherwise lower trtol to 1 because of the
XSPICE devices; 50 takes 40% fewer Newton iterations than 7 and moved S - R by at most 0.044 mV
at the last six decisions of one conversion at each corner (design notes, Simulation cost). The
drivers bench keeps 7, because its gaps are read on slow edges. A looser reltol of 1e-3 stopped
with "timestep too small" at ss_cold in the middle of a decision, so it is not used. Every deck that holds the comparator uses KLU, because
the extracted comparator's 1235 wiring capacitors made the default solver's factoring the larger
part of each operating point; the comparator's noise run keeps the default solver, since KLU
breaks .noise.

`make benchmark` runs one conversion from reset at tt (the `one_conversion` deck) and prints its
CPU time and the MOS count. The ramp converts each level from reset in its own single-thread
run, two at a time, so its wall time is about half its CPU time.
