# Sizing tables

These scripts sweep single sg13_lv devices and small gates in ngspice and write the CSV
tables that the blocks cite for their device sizes. `make tables` writes them to
build/tables/ for the corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C) and ff_hot
(ff, 1.32 V, 85 C). Each table is one ngspice run, and the decks, logs and raw data are
kept in build/tables/work/. A script can also be run alone, for example
`python3 tables/ron.py ss_cold`, with PDK_ROOT set.

Every device is one finger with the kit's junction geometry, and per-width figures are
taken from W = 1 um. The first line of each CSV names the script that wrote it.

| Table | Script | Columns |
|---|---|---|
| gmid_nmos_CORNER.csv, gmid_pmos_CORNER.csv | gmid.py | l_um, vgs_v, gm_id_per_v, id_w_ua_per_um, ft_ghz, vth_v, gm_gds |
| ron_CORNER.csv | ron.py | v_pass_v, nmos_kohm_um, pmos_kohm_um, tg_kohm_um |
| ioff_CORNER.csv | ioff.py | device, l_um, stack, vds_v, ioff_na_per_um |
| gate_delay_CORNER.csv | gate_delay.py | cell, load, tp_rise_ps, tp_fall_ps, t_rise_ps, t_fall_ps |

## gm/ID

L is 0.13, 0.26, 0.5 and 1 um, VDS is VDD/2 and VGS runs from 0 to VDD in VDD/120 steps.
For the PMOS, vgs_v and vth_v are magnitudes (VSG and |Vth|). The ft_ghz column is
gm/(2 pi Cgg) with Cgg from the model's operating point, which leaves out most of the
overlap and fringe capacitance, so read it as an upper bound. The gm_gds column is the
intrinsic gain.

## On-resistance

The switch passes a voltage v_pass_v from 0 to VDD with its gates at the rails
(L = 0.13 um), and the small-signal resistance is taken from a 1 mV drop across it. The
figures are resistance times width. For the TG, the width is that of each of its two
equal devices, so a TG of W = 2 um each side at 76 kOhm um has 38 kOhm. A single device
above 1 GOhm um is written as inf.

## Off-current

The gate is tied to the source (VGS = 0) and the drain sits VDS away from the source
rail, at VDD or VDD/2. A stack of two has two equal devices in series with a floating
middle node. The figure is the drain current per um of width, which is what a floating
node on the drain loses. Note that at L = 0.26 um the NMOS leaks four to five times more
than at 0.13 um, because its threshold is lower (reverse short-channel effect), while
the PMOS leaks less.

## Gate delay

The minimum inverter has NMOS 0.3 um and PMOS 0.6 um at L = 0.13 um, and the delay
inverter has the same widths at L = 1 um. Each stage is driven by a minimum inverter
with the same load as itself, from a 100 ps input edge. The rows are the minimum
inverter at a fan-out of 4, the delay inverter at a fan-out of 4 of itself, and the
delay inverter driving one minimum inverter, its usual place in a delay line. Rise and
fall name the output edge. Propagation delays are taken at VDD/2, transition times from
20% to 80%.
