Design review
=============

The plan was reviewed against the specification before design work started, by working concrete
cases through it at the worst corner. Each finding below was fixed in the plan. The table keeps
the failing case, its severity, the fix, and the test or run that now covers it. A finding whose
covering run does not exist yet says so, and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - At ff_hot a unit waiting at VDD leaks through its share and dump switches. Left floating
       for 281 ns before sampling, u2 is about 3.8 LSB short; modelled DNL about 4 LSB with
       missing codes.
     - Precharge held until the sampling instant. Share switches at L = 0.35 um (lower
       leakage times on-resistance than a stack) and stacked dump and clear switches. Short
       dump pulse. Leakage per unit in the model.
     - ``leakage`` bench at every corner (ff_hot is the one that matters): currents of a waiting
       kept and dumped unit, what each puts on S, and S and R against VIN, in nA. The model
       integrates them over each node's floating time; linearity rows at ff_hot.
   * - DR2
     - high
     - R's own load is charged to VDD with C_R0 and has no discharged partner, so the tie lands
       about 0.25 LSB high per fF of imbalance.
     - A replica of R's load on the discharged half. Slope trim never changes the capacitance of
       S or R.
     - ``tie`` bench on sar_refdac with its real loads, at every corner (row ``tie_error``,
       within 1 LSB).
   * - DR3
     - high
     - S floated only at the sampling edge while R floated from cycle 15, so the sampler's dummy
       TG pulled R toward VIN before S floated. Codes 1 to 3 missing at ff_hot.
     - Every precharge, clear and the sampling switch open at one edge; R is tied after it.
     - ``convert`` bench with inputs within 3% of 0 and of VDD at every corner.
   * - DR4
     - high
     - Twins are never dumped, so the charge a dump switch leaves on its unit reaches S only on
       codes whose bit is 1 (about 1 LSB at 511/512 with a minimum device).
     - Stacked dump devices with a slow gate fall into a load equal for every unit, and a PMOS
       whose overlap cancels what is left (see DR14 for why not an NMOS dummy).
     - ``injection`` bench at every corner (row ``dump_injection``, within 0.02 fC per unit
       weight); its figure goes into the model on both branches.
   * - DR5
     - high
     - Switch pairs on a common node changed at one edge; 20 ps of overlap moves about 2 fC.
     - Non-overlapping gates for every such pair. Track and hold form a non-overlap pair, the tie
       waits for hold, and each share waits for its own dump gate to fall.
     - ``drivers`` bench at every corner, printing the smallest gap (row ``driver_gap``,
       at least 0.1 ns).
   * - DR6
     - medium
     - Chain units carried two halving terminals that u2 to u6 lacked, so chain weights were about
       3% heavy.
     - Every unit and twin carries the same switch terminals, dummies where a function is absent,
       scaled with its capacitance.
     - The DAC netlists give every unit and twin the same parasitic fraction (7.27% at tt, from
       an AC run of the arrays). The linearity rows are still to come.
   * - DR7
     - medium
     - A capacitive offset trim follows the input pair's I/gm: its gain changes about fourfold
       over corners and 20% over temperature.
     - Offset trim by a ratioed auxiliary input pair, which refers a voltage step through a
       ratio of like devices.
     - ``trim`` bench at every corner (rows ``trim_step`` and ``trim_range``). Both are unmet and
       listed in ``signoff/pending``.
   * - DR8
     - medium
     - The sampler's injection lands on S uncancelled: about 1.2 LSB at VDD/16 at ff_hot.
     - Half-size anti-phase dummies on S; the injection against VIN from a block bench in the
       model.
     - ``sampler`` bench prints the injection at VDD/16 and 15 VDD/16 at every corner. It is not
       yet fed to the model.
   * - DR9
     - medium
     - The plan divided comparator noise and offset by the growth of S; they are multiplied by
       C_S(k)/Cs when referred to the input.
     - Text corrected; noise referred with the factor of each decision.
     - pytest of the model: a comparator offset of 1 LSB moves the mid-scale transition by 1 LSB
       and the transition to code 1 by 67/32 LSB. The ``noise`` bench refers the comparator noise
       with the factor of the last decision.
   * - DR10
     - medium
     - The slope trim could only add sampling capacitance, so it corrected gain errors of one
       sign only.
     - Unselected trim capacitors join S after sampling at VDD/2 instead of sampling VIN; nominal
       code mid-range.
     - ``convert`` rows at the nominal code. A slope-trim run showing both signs is still to come.
   * - DR11
     - low
     - The first conversion after reset had no precharge or tie and still raised DVALID.
     - Reset enters cycle 14, DVALID low for the first conversion.
     - ``convert`` bench from reset (row ``reset_dvalid``). The logic bench and Icarus reset test
       are still to come.
   * - DR12
     - medium
     - A whole-converter run of 8 conversions may take about 15 minutes, which puts CI's
       30 minutes at risk.
     - The longest run is timed and recorded; offset by bisection; faults aimed at short benches.
     - The time of the ramp at ss_cold is recorded in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2.1
     - medium
     - A current or capacitive imbalance trim refers through I/gm, which rises about 19% from 27
       to 85 C, so a 5 mV offset trimmed at 27 C leaves about 1 mV at 85 C.
     - Trim by a ratioed auxiliary input pair driven by a small step from a divider on VDDA.
     - ``trim`` bench: the residual at 0 C and 85 C of a code that trims a planted 15 mV at 27 C
       (row ``trim_residual``, 0.2 LSB). Unmet and listed in ``signoff/pending``.
   * - R2.2
     - medium
     - R kept the VDDA of the rising edge of cycle 3 and the signal units that of the falling
       edge, so a supply step between the two edges moves R against half the units and removes
       code 511.
     - The sampling switch, every precharge and every clear open together at the rising edge of
       cycle 3; R is tied afterwards while S holds.
     - ``drivers`` bench: the spread of the sampling switch, precharge and clear openings at the
       sampling edge (row ``sampling_edge_skew``, at most 0.5 ns). The ``supply`` bench converts on
       the converter's 8 Ohm share of the supply grid against a stiff supply (row
       ``supply_code_shift`` at ff_hot, open: one marginal last decision moves). Two converters on
       one resistor crash ngspice's d_cosim with two Verilator instances, so one converter stands
       for all of them.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR13
     - high
     - C(S)/Cs grows from 1.00 at the MSB decision to 2.09 at the last, so a comparator offset
       moves the last bit's transitions 2.09 times as far as the mid-scale one. The ideal model
       at 1.08 V gives 0.52 LSB of DNL for 0.5 mV and a missing code for 1 mV. The linearity and
       sndr benches set the offset to zero.
     - The offset trim holds the residual to 0.21 mV over temperature. The linearity and sndr
       benches run the ``trim`` bench on the same netlist and take the worse residual at 0 C and
       85 C with both signs. The tie error enters every decision as an offset does, so the model
       trims it at 27 C with the comparator's own and keeps its drift to the corner's
       temperature.
     - pytest of the factor (1 mV gives 1.037 LSB of DNL and one missing code, 0.5 mV half of
       it) and of the tie acting as an offset; ``linearity`` and ``sndr`` benches (they print
       ``offset_residual_mv``). The ``noise`` bench does not use the offset, which does not
       change noise.
   * - DR14
     - high
     - The dump dummy on each unit (an NMOS with its gate high at rest) inverted only when a kept
       unit was shared from VDD to about VDD/2, while its twin's dummy had been inverted since
       the tie.
     - No MOS dummy on a unit or twin changes its state at a share. Absent TG terminals are
       cparasitic, the twins' dump dummies are gone, and the dump is compensated by a PMOS that
       is off whenever the unit floats.
     - ``injection`` bench at every corner (row ``dump_injection``), its figure in the model.
   * - DR15
     - high
     - The sampler's TG resistance varied over the swing; THD -38.7 dBc at ss_cold for a
       -0.5 dBFS sine near fs/2.
     - The SNDR sine is 497.8 kHz at 1 MS/s. The TG's NMOS (2 um) has its gate bootstrapped to
       VIN + VDDA from a 150 fF capacitor charged while the converter holds, beside the 4 um PMOS
       at L = 0.35 um. The ``sampler_thd`` bench gives -84.7 / -79.5 / -86.6 dBc at tt /
       ss_cold / ff_hot (``signoff sim`` at each corner). A wider plain TG had bent the
       converter's low end by 11 LSB through its held-on dummies.
     - ``sampler_thd`` bench at every corner; its harmonics go into the ``sndr`` bench.
   * - DR16
     - medium
     - The tie bench loaded R with a grounded NMOS instead of the comparator in reset.
     - The tie bench carries ``sar_comparator`` in reset; the replica was retuned against it.
     - ``tie`` bench (row ``tie_error``).
   * - DR17
     - medium
     - The sampler's off copy on R leaked about 15 nA toward VIN at ff_hot from the tie onward.
     - PMOS at L = 0.35 um (0.43 nA/um), 4 um; the bootstrapped NMOS at 0.13 um (1.2 nA/um),
       2 um, and its copy on R.
     - ``leakage`` bench: S and R against VIN, in the model.
   * - DR18
     - medium
     - The offset and trim benches stopped each bisection step 6 ns after the clock edge, so an
       undecided comparator read as S < R.
     - Every step runs until one latch output is below 5% of the supply, at most 30 ns. A step
       whose outputs have not split to 90% by then fails a measure that the figures use, which
       voids the run.
     - ``offset`` and ``trim`` benches. An undecided step was seen to void the run when the
       integration step was lengthened to 1 ns.
   * - DR19
     - high
     - One conversion of sar10 from reset cost 256 s of CPU and the whole ``.ci/run`` about 450
       CPU-minutes.
     - xtrtol = 50 in every whole-converter deck, fewer devices (comparator 111 to 67 MOS, DACs
       451 to 345, drivers 260 to 202), the ramp's conversions as parallel runs from reset, a
       cheaper capacitance, tie and sampler run, offset and trim steps that stop at the decision,
       KLU, and the top-level fault on a one-conversion row.
     - ``make benchmark`` (one conversion at tt, CPU and MOS count) and the CPU total that
       ``.ci/run`` prints, both in the README: 36.7 s against 60 s on ca839c7 and 86.4
       CPU-minutes against 150 on 64cc88d; 64.8 s and 169.7 CPU-minutes on 874597f with the
       same circuits and benches, on a slower machine. Both budgets are met on the faster runs
       only.
   * - DR20
     - medium
     - Capacitor mismatch alone leaves little room under the DNL row; the first cut's model was
       already at 0.998 LSB at tt with about 0.2 to 0.5 LSB of systematic DNL.
     - The ``linearity`` bench prints the model's draw-free DNL at its corner
       (``dnl_draw_free_lsb``). The tie error, the largest systematic term at first, is now
       trimmed with the offset. The next term is the share error of about -0.01 fC per unit
       weight (``injection`` bench), which gives 0.29 LSB at code 511 at tt; the unit is not
       resized until that is removed.
     - ``linearity`` bench at every corner.


Review of the drawn blocks' landing
-----------------------------------

These findings came after the comparator and the signal DAC were drawn; the figures in the
failing cases are the review's own runs and arithmetic. None is fixed yet; each stands in
``signoff/pending`` under its ID.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR21
     - high
     - The ``sampler`` bench makes SAMPLE_B from SAMPLE, so its NMOS opens first, while
       sar_drivers opens SAMPLE_B one stage ahead; S and R carry plain MIM, and the model joins
       two injection levels by a line. With the drivers' order the injection at tt runs from
       -0.71 fC at VDD/16 to +1.53 fC at 15 VDD/16, against the bench's +0.10 to +1.18 fC.
     - The sampler driven by the drivers' own track stages, S and R loaded as in sar10, its
       injection printed at eight or more levels, which the model interpolates.
     - Not yet: the ``sampler`` bench is unchanged. ``ramp_model_agreement`` (pending) shows the
       gap it leaves.
   * - DR22
     - high
     - The ``injection`` bench prints one figure per unit weight for a kept and a dumped unit
       together, and the model puts it on both branches, so their difference (DR4) is zero by
       construction.
     - Kept and dumped branches measured apart, each against its twin, both in the model and in
       the ``dump_injection`` row.
     - Not yet: the ``injection`` bench prints one figure.
   * - DR23
     - medium
     - The drawn signal DAC's row holds S at 0 V, where the waiting units leak into S with VDD
       across their share switch; the converter simulates the schematic signal DAC, whose wire
       pads are about a ninth of the drawn wiring.
     - S held at VDD/2 in the weight bench; one signal DAC netlist, the drawn one, in every
       converter bench, with the reference DAC's twins, C_R0 and replica on the drawn wiring.
     - Not yet: ``midscale_weight`` holds S at 0 V, and ``layout_sigdac`` stands in
       ``signoff/pending`` (the drawn DAC fails in the converter).
   * - DR24
     - medium
     - The ``trim`` bench drives INP and INN through 2 kOhm with no capacitance, so the clock's
       kick leaves the inputs in 0.14 ns there and stays on S in the converter; the trim figures
       and the model's offset come from a bias the converter never has.
     - INP and INN carry C(S) and C(R), as the ``offset`` bench's 1 pF does.
     - Not yet: the ``trim`` bench's inputs carry no capacitance.
   * - DR25
     - low
     - The ``linearity`` bench trims only the nominal tie error at 27 C, so a draw keeps its own
       tie shift, which a 27 C trim of that part would remove: up to 0.28 LSB on one draw's DNL,
       0.01 on the worst of 20. Pessimistic.
     - The draw's own tie shift trimmed with the nominal one.
     - Not yet: ``linearity`` trims the nominal tie only.
   * - DR26
     - high
     - The ``supply`` bench converts one sar10 on 8 Ohm to stand for about 32 on 0.25 Ohm; copies
       with other inputs and previous codes draw other currents at the same edge.
     - Two or more sar10 with different inputs and previous codes on one kit resistor, their
       logic as one co-simulated instance, against the same copies on a stiff supply.
     - Not yet: the ``supply`` bench converts one copy (``supply_code_shift`` judges it).
   * - DR27
     - high
     - The unit is not sized from the cap_cmim mismatch for the DNL row: mismatch alone gives a
       worst DNL of 0.78 LSB over 20 draws at 32 fF units (charge model, 1.32 V), leaving about
       0.2 LSB for every systematic term.
     - Once the model agrees with the transistors, the unit sized so that mismatch alone leaves
       about 0.55 LSB (about 64 fF), with the switches rescaled and the power rechecked.
     - ``linearity`` rows at every corner; ``dnl`` and ``missing_codes`` stand in
       ``signoff/pending``.
