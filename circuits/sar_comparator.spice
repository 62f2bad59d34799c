* StrongARM comparator with dump output, decision latch and ratioed offset trim

* logic gates
.subckt sar_comparator_inv in out VDDA VSS wn=0.3u wp=0.6u
XP out in VDDA VDDA sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XN out in VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends

.subckt sar_comparator_slowinv in out VDDA VSS
XP out in VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN out in VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends

.subckt sar_comparator_nand2 a b out VDDA VSS wn=0.6u wp=0.6u
XPA out a VDDA VDDA sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XPB out b VDDA VDDA sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XNA out a mid VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XNB mid b VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends

.subckt sar_comparator INP INN CLK OFS0 OFS1 OFS2 OFS3 OFS4 OFS5 OFS6 OFS7 DEC DUMP_N VDDA VSS

* input pair and tail
* Pair fixed at 4u/0.13u (the reference array replicates INN's gate load). Tail 2u gives 1.1 ns at 0.5 mV, tt (own sweep).
XTAIL tail CLK VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XINP pair_p INP tail VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XINN pair_n INN tail VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cascodes
* Same size as the pair, so the main and auxiliary devices see the same drain voltage and
* their current ratio stays a width ratio over temperature.
XCSP drain_p VDDA pair_p VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCSN drain_n VDDA pair_n VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* regenerative latch, 1u (own sweep)
XLNM outm outp drain_p VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLNP outp outm drain_n VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLPM outm outp VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLPP outp outm VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset
XRSM outm CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRSP outp CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRDP drain_p CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRDN drain_n CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* integration capacitance
* About 38 fF a side slows the integration phase to lower input-referred noise.
XCDP drain_p VSS cap_cmim w=5u l=5u
XCDN drain_n VSS cap_cmim w=5u l=5u

* wire loads
XWDP drain_p VSS cparasitic c=1f
XWDN drain_n VSS cparasitic c=1f
XWOM outm VSS cparasitic c=1f
XWOP outp VSS cparasitic c=1f
XWCK CLK VSS cparasitic c=2f

* output stage
XIUP outm up VDDA VSS sar_comparator_inv wn=0.3u wp=0.6u
XIDN outp down VDDA VSS sar_comparator_inv wn=0.3u wp=0.6u
XIDB down down_n VDDA VSS sar_comparator_inv wn=0.3u wp=0.6u
XDMP up down_n DUMP_N VDDA VSS sar_comparator_nand2 wn=1u wp=1u
XWDM DUMP_N VSS cparasitic c=2f

* clear pulse at the start of evaluation
XCD1 CLK clk_d1 VDDA VSS sar_comparator_slowinv
XCD2 clk_d1 clk_d2 VDDA VSS sar_comparator_slowinv
XCD3 clk_d2 clk_late_n VDDA VSS sar_comparator_slowinv
XCLR CLK clk_late_n clear_n VDDA VSS sar_comparator_nand2 wn=0.3u wp=0.3u

* decision latch
XHLD DUMP_N held_n held VDDA VSS sar_comparator_nand2 wn=0.3u wp=0.3u
XHLN clear_n held held_n VDDA VSS sar_comparator_nand2 wn=0.3u wp=0.3u
XDEC held_n DEC VDDA VSS sar_comparator_inv wn=0.5u wp=1u
XWDC DEC VSS cparasitic c=2f

* trim reference divider
* About 0.9 uA from VDDA. Taps sit 17 mV apart (upper bits) and 2.2 mV apart (lower bits)
* around VDD/2, small enough for the auxiliary pair to stay linear.
XRTOP VDDA trim_hi_a VSS rhigh w=0.5u l=200u
XRA1 trim_hi_a trim_ra1 VSS rhigh w=1u l=0.7u
XRA2 trim_ra1 trim_ra2 VSS rhigh w=1u l=0.7u
XRA3 trim_ra2 trim_ra3 VSS rhigh w=1u l=0.7u
XRA4 trim_ra3 trim_ra4 VSS rhigh w=1u l=0.7u
XRA5 trim_ra4 trim_ra5 VSS rhigh w=1u l=0.7u
XRA6 trim_ra5 trim_ra6 VSS rhigh w=1u l=0.7u
XRA7 trim_ra6 trim_lo_a VSS rhigh w=1u l=0.7u
XRM1 trim_lo_a trim_mid VSS rhigh w=1u l=0.7u
XRM2 trim_mid trim_lo_b VSS rhigh w=1u l=0.7u
XRB1 trim_lo_b trim_rb1 VSS rhigh w=1u l=0.7u
XRB2 trim_rb1 trim_rb2 VSS rhigh w=1u l=0.7u
XRB3 trim_rb2 trim_rb3 VSS rhigh w=1u l=0.7u
XRB4 trim_rb3 trim_rb4 VSS rhigh w=1u l=0.7u
XRB5 trim_rb4 trim_rb5 VSS rhigh w=1u l=0.7u
XRB6 trim_rb5 trim_rb6 VSS rhigh w=1u l=0.7u
XRB7 trim_rb6 trim_hi_b VSS rhigh w=1u l=0.7u
XRBOT trim_hi_b VSS VSS rhigh w=0.5u l=200u

* tap decoupling
* Holds the taps against the tail's swing, which reaches every tap equally.
XCHA trim_hi_a VSS cap_cmim w=8u l=8u
XCLA trim_lo_a VSS cap_cmim w=8u l=8u
XCLB trim_lo_b VSS cap_cmim w=8u l=8u
XCHB trim_hi_b VSS cap_cmim w=8u l=8u

* trim code complements
XIO0 OFS0 ofs_n0 VDDA VSS sar_comparator_inv wn=0.15u wp=0.15u
XIO1 OFS1 ofs_n1 VDDA VSS sar_comparator_inv wn=0.15u wp=0.15u
XIO2 OFS2 ofs_n2 VDDA VSS sar_comparator_inv wn=0.15u wp=0.15u
XIO3 OFS3 ofs_n3 VDDA VSS sar_comparator_inv wn=0.15u wp=0.15u
XIO4 OFS4 ofs_n4 VDDA VSS sar_comparator_inv wn=0.15u wp=0.15u
XIO5 OFS5 ofs_n5 VDDA VSS sar_comparator_inv wn=0.15u wp=0.15u
XIO6 OFS6 ofs_n6 VDDA VSS sar_comparator_inv wn=0.15u wp=0.15u
XIO7 OFS7 ofs_n7 VDDA VSS sar_comparator_inv wn=0.15u wp=0.15u

* auxiliary pair
* Every segment is built from 0.15u/0.13u fingers, so the narrow-width shift is the same
* in each bit. Gates stay on the taps and the code steers each drain, because switched
* gates float during evaluation and pick up the tail's kick.

* fixed unit toward INN, so that code 128 gives zero trim
XAZA aux_za trim_lo_a tail VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XAZB aux_zb trim_lo_b tail VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSZA drain_n VDDA aux_za VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSZB drain_p VDDA aux_zb VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* trim bit 0
XAA0 aux_a0 trim_lo_a tail VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XAB0 aux_b0 trim_lo_b tail VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSAP0 drain_p OFS0 aux_a0 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSAN0 drain_n ofs_n0 aux_a0 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSBN0 drain_n OFS0 aux_b0 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSBP0 drain_p ofs_n0 aux_b0 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* trim bit 1
XAA1 aux_a1 trim_lo_a tail VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XAB1 aux_b1 trim_lo_b tail VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XSAP1 drain_p OFS1 aux_a1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XSAN1 drain_n ofs_n1 aux_a1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XSBN1 drain_n OFS1 aux_b1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XSBP1 drain_p ofs_n1 aux_b1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u

* trim bit 2
XAA2 aux_a2 trim_lo_a tail VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XAB2 aux_b2 trim_lo_b tail VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XSAP2 drain_p OFS2 aux_a2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XSAN2 drain_n ofs_n2 aux_a2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XSBN2 drain_n OFS2 aux_b2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XSBP2 drain_p ofs_n2 aux_b2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u

* trim bit 3
XAA3 aux_a3 trim_hi_a tail VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XAB3 aux_b3 trim_hi_b tail VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSAP3 drain_p OFS3 aux_a3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSAN3 drain_n ofs_n3 aux_a3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSBN3 drain_n OFS3 aux_b3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSBP3 drain_p ofs_n3 aux_b3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* trim bit 4
XAA4 aux_a4 trim_hi_a tail VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XAB4 aux_b4 trim_hi_b tail VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XSAP4 drain_p OFS4 aux_a4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XSAN4 drain_n ofs_n4 aux_a4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XSBN4 drain_n OFS4 aux_b4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XSBP4 drain_p ofs_n4 aux_b4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u

* trim bit 5
XAA5 aux_a5 trim_hi_a tail VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XAB5 aux_b5 trim_hi_b tail VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XSAP5 drain_p OFS5 aux_a5 VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XSAN5 drain_n ofs_n5 aux_a5 VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XSBN5 drain_n OFS5 aux_b5 VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XSBP5 drain_p ofs_n5 aux_b5 VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u

* trim bit 6
XAA6 aux_a6 trim_hi_a tail VSS sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
XAB6 aux_b6 trim_hi_b tail VSS sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
XSAP6 drain_p OFS6 aux_a6 VSS sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
XSAN6 drain_n ofs_n6 aux_a6 VSS sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
XSBN6 drain_n OFS6 aux_b6 VSS sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
XSBP6 drain_p ofs_n6 aux_b6 VSS sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u

* trim bit 7
XAA7 aux_a7 trim_hi_a tail VSS sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u
XAB7 aux_b7 trim_hi_b tail VSS sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u
XSAP7 drain_p OFS7 aux_a7 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u
XSAN7 drain_n ofs_n7 aux_a7 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u
XSBN7 drain_n OFS7 aux_b7 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u
XSBP7 drain_p ofs_n7 aux_b7 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u

.ends
