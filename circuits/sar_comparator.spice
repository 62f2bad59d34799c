* StrongARM comparator with dump output, decision latch and ratioed offset trim

* logic gates
.subckt sar_comparator_inv in out VDDA VSS wn=0.3u wp=0.6u
XP out in VDDA VDDA sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XN out in VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends

.subckt sar_comparator_slowinv in out VDDA VSS
XP out in VDDA VDDA sg13_lv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN out in VSS VSS sg13_lv_nmos w=0.15u l=1.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends

.subckt sar_comparator_nand2 a b out VDDA VSS wn=0.6u wp=0.6u
XPA out a VDDA VDDA sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XPB out b VDDA VDDA sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XNA out a mid VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XNB mid b VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends

* R-2R ladder, 8 bits, output at the MSB end
* R is 500 kOhm (rhigh 0.5u x 170u) to keep the two ladders near 1 uA from VDDA.
.subckt sar_comparator_ladder b0 b1 b2 b3 b4 b5 b6 b7 term out VSS
XT term n0 VSS rhigh w=0.5u l=340u
XL0 b0 n0 VSS rhigh w=0.5u l=340u
XS0 n0 n1 VSS rhigh w=0.5u l=170u
XL1 b1 n1 VSS rhigh w=0.5u l=340u
XS1 n1 n2 VSS rhigh w=0.5u l=170u
XL2 b2 n2 VSS rhigh w=0.5u l=340u
XS2 n2 n3 VSS rhigh w=0.5u l=170u
XL3 b3 n3 VSS rhigh w=0.5u l=340u
XS3 n3 n4 VSS rhigh w=0.5u l=170u
XL4 b4 n4 VSS rhigh w=0.5u l=340u
XS4 n4 n5 VSS rhigh w=0.5u l=170u
XL5 b5 n5 VSS rhigh w=0.5u l=340u
XS5 n5 n6 VSS rhigh w=0.5u l=170u
XL6 b6 n6 VSS rhigh w=0.5u l=340u
XS6 n6 out VSS rhigh w=0.5u l=170u
XL7 b7 out VSS rhigh w=0.5u l=340u
.ends

.subckt sar_comparator INP INN CLK OFS0 OFS1 OFS2 OFS3 OFS4 OFS5 OFS6 OFS7 DEC DUMP_N VDDA VSS

* tail
* 1.4u / 0.5u limits the current so the drains take about 1.7 ns at tt and 2.9 ns at ss_cold
* to fall to VDD/2, the integration that the noise budget needs.
XTAIL tail CLK VSS VSS sg13_lv_nmos w=1.4u l=0.5u as=0.476p ad=0.476p ps=3.48u pd=3.48u

* input pair
* 8 fingers of 2u / 0.4u: 6.4 um2 a device for about 2.2 mV of pair offset, and the long
* channel keeps the pair in weak to moderate inversion for a high gm/I.
XINP drain_p INP tail VSS sg13_lv_nmos w=16u l=0.4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XINN drain_n INN tail VSS sg13_lv_nmos w=16u l=0.4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* trim pair
* Two fingers of the input pair's own 2u / 0.4u on the same tail, so each carries the pair's
* current density and the trim is a quarter of its gate difference at every corner. A quarter
* keeps its share of offset and noise small, and its gates stay within 60 mV of VDD/2.
XAUP drain_p trim_p tail VSS sg13_lv_nmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XAUN drain_n trim_n tail VSS sg13_lv_nmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* latch
* 2u / 0.13u: the short channel has the highest threshold of this kit's lv devices, so the
* drains fall furthest before regeneration starts.
XLNM outm outp drain_p VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLNP outp outm drain_n VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLPM outm outp VDDA VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLPP outp outm VDDA VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset
* 0.5u restores every node to VDDA well within the 31 ns low phase.
XRSM outm CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRSP outp CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRDP drain_p CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRDN drain_n CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* integration capacitance
* About 180 fF a side sets the integration time and with it the noise (noise bench).
XCDP drain_p VSS cap_cmim w=11u l=11u
XCDN drain_n VSS cap_cmim w=11u l=11u

* output stage
* outp drives the nand itself, and the inverter on outm matches that gate load
XIUP outm up VDDA VSS sar_comparator_inv wn=1u wp=1u
XDMP up outp DUMP_N VDDA VSS sar_comparator_nand2 wn=1u wp=1u

* clear pulse at the start of evaluation
* One long-channel inverter delays CLK by a few hundred ps, enough to reset the decision latch.
XCD1 CLK clk_late_n VDDA VSS sar_comparator_slowinv
XCLR CLK clk_late_n clear_n VDDA VSS sar_comparator_nand2 wn=0.3u wp=0.3u

* decision latch
XHLD DUMP_N held_n held VDDA VSS sar_comparator_nand2 wn=0.3u wp=0.3u
XHLN clear_n held held_n VDDA VSS sar_comparator_nand2 wn=0.3u wp=0.3u
XDEC held_n DEC VDDA VSS sar_comparator_inv wn=0.5u wp=1u

* trim code, both polarities at VDDA
* Minimum inverters: each drives a 1 MOhm ladder leg, so its on-resistance is under 1% of it.
XIC0 OFS0 ofs_n0 VDDA VSS sar_comparator_inv wn=0.3u wp=0.6u
XIC1 OFS1 ofs_n1 VDDA VSS sar_comparator_inv wn=0.3u wp=0.6u
XIC2 OFS2 ofs_n2 VDDA VSS sar_comparator_inv wn=0.3u wp=0.6u
XIC3 OFS3 ofs_n3 VDDA VSS sar_comparator_inv wn=0.3u wp=0.6u
XIC4 OFS4 ofs_n4 VDDA VSS sar_comparator_inv wn=0.3u wp=0.6u
XIC5 OFS5 ofs_n5 VDDA VSS sar_comparator_inv wn=0.3u wp=0.6u
XIC6 OFS6 ofs_n6 VDDA VSS sar_comparator_inv wn=0.3u wp=0.6u
XIC7 OFS7 ofs_n7 VDDA VSS sar_comparator_inv wn=0.3u wp=0.6u
XIT0 ofs_n0 ofs_t0 VDDA VSS sar_comparator_inv wn=0.3u wp=0.6u
XIT1 ofs_n1 ofs_t1 VDDA VSS sar_comparator_inv wn=0.3u wp=0.6u
XIT2 ofs_n2 ofs_t2 VDDA VSS sar_comparator_inv wn=0.3u wp=0.6u
XIT3 ofs_n3 ofs_t3 VDDA VSS sar_comparator_inv wn=0.3u wp=0.6u
XIT4 ofs_n4 ofs_t4 VDDA VSS sar_comparator_inv wn=0.3u wp=0.6u
XIT5 ofs_n5 ofs_t5 VDDA VSS sar_comparator_inv wn=0.3u wp=0.6u
XIT6 ofs_n6 ofs_t6 VDDA VSS sar_comparator_inv wn=0.3u wp=0.6u
XIT7 ofs_n7 ofs_t7 VDDA VSS sar_comparator_inv wn=0.3u wp=0.6u

* trim ladders
* The true code drives trim_p's ladder and the complement trim_n's, so the two move in
* opposite directions around VDD/2. The complement ladder ends at VDDA and the true one at
* VSS, which makes code 128 give equal voltages.
XLDP ofs_t0 ofs_t1 ofs_t2 ofs_t3 ofs_t4 ofs_t5 ofs_t6 ofs_t7 VSS ladder_p VSS sar_comparator_ladder
XLDN ofs_n0 ofs_n1 ofs_n2 ofs_n3 ofs_n4 ofs_n5 ofs_n6 ofs_n7 VDDA ladder_n VSS sar_comparator_ladder

* trim attenuator
* The bridge against the ladders' 500 kOhm output sets the gate difference to about 0.1 of
* the ladders' difference, 0.22 mV a code at the input at tt (trim bench). The 1u pieces join
* each ladder to its trim gate and add about 3 kOhm to the ladder's output.
XRAP ladder_p trim_p VSS rhigh w=0.5u l=1u
XRAN ladder_n trim_n VSS rhigh w=0.5u l=1u
XRBR trim_p trim_n VSS rhigh w=0.5u l=33u

* trim decoupling
* About 300 fF, near a quarter of the summing node's capacitance, so the trim gates take the
* tail's kick at the clock edge much as the inputs do.
XCTP trim_p VSS cap_cmim w=14u l=14u
XCTN trim_n VSS cap_cmim w=14u l=14u

* kick cancellation
* CLK rises as the tail falls. About 13 fF onto each input and 2 fF onto each trim gate return
* most of the charge that the pair's channels draw at the clock edge, so the input and trim
* gates start evaluation near their reset levels and the trim ratio holds over temperature.
* The trim gates' caps are 1.15u, the smallest MIM the kit draws (1.3 um2), for 1.1u.
XKCP CLK INP cap_cmim w=2.9u l=2.9u
XKCN CLK INN cap_cmim w=2.9u l=2.9u
XKTP CLK trim_p cap_cmim w=1.15u l=1.15u
XKTN CLK trim_n cap_cmim w=1.15u l=1.15u

.ends
