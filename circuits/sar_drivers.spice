* Switch drivers of the charge-sharing SAR

* inverter, minimum by default: 78/80 ps FO4 at tt, 127/130 ps at ss_cold (gate_delay_*.csv)
.subckt sar_drv_inv A Y VDDA VSS wp=0.6u wn=0.3u l=0.13u
XMP Y A VDDA VDDA sg13_lv_pmos w={wp} l={l} as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMN Y A VSS VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends sar_drv_inv

* two-input nand
.subckt sar_drv_nand2 A B Y VDDA VSS
XMPA Y A VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPB Y B VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* stacked NMOS doubled so the fall matches a minimum inverter's
XMNA Y A N1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNB N1 B VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends sar_drv_nand2

* three-input nand
.subckt sar_drv_nand3 A B C Y VDDA VSS
XMPA Y A VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPB Y B VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPC Y C VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* three NMOS in series at three times the width
XMNA Y A N1 VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMNB N1 B N2 VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMNC N2 C VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
.ends sar_drv_nand3

* two-input nor
.subckt sar_drv_nor2 A B Y VDDA VSS
* two PMOS in series at twice the inverter's PMOS
XMPA N1 A VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPB Y B N1 VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends sar_drv_nor2

* dump gate of one unit: high while the pulse is on, the previous unit is shared and this one is not
.subckt sar_drv_dump PULSEB PREVB SHARE_EN DUMP VDDA VSS
* three PMOS in series at 2 um, about one 0.7 um PMOS; the pulse's device sits at the output
XMPA N1 SHARE_EN VDDA VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB N2 PREVB N1 VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPC DUMP PULSEB N2 VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* minimum pull-downs keep the slow fall, to limit the charge the dump device leaves on its unit
XMNA DUMP SHARE_EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNB DUMP PREVB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNC DUMP PULSEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends sar_drv_dump

* share gate of one unit, driving its line directly
.subckt sar_drv_share SEB DUMP SHARE VDDA VSS
* two PMOS in series at 1.5 um; DUMP sits at the output so the share follows the dump gate's own
* fall. With 3 um PMOS and a 0.8 um DUMP pull-down the NOR tripped as DUMP passed half supply,
* and the gap was 0.090 ns at ss_hot. The weaker pull-up and the 1.6 um pull-down wait for DUMP
* to fall further (0.125 ns at ss_hot).
XMPA N1 SEB VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPB SHARE DUMP N1 VDDA sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNA SHARE SEB VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNB SHARE DUMP VSS VSS sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
.ends sar_drv_share

* one-shot delay: a weak long-channel pull-down ramps a 31 fF cap_cmim
.subckt sar_drv_ramp A Y VDDA VSS
XMP Y A VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* minimum width at 2 um gives a dump pulse of 2.4 ns at tt, 3.7 ns at ss_cold, 2.0 ns at ff_hot
* (drivers bench), longer than u2 takes to empty at each corner
XMN Y A VSS VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC Y VSS cap_cmim w=4.5u l=4.5u
.ends sar_drv_ramp

* output stage: 2 um / 1 um inverter after a minimum one, fan-out about 3.3 each,
* so 20 to 60 fF of switch gates switch in about 100 ps at tt
.subckt sar_drv_buf A Y VDDA VSS
XI1 A N1 VDDA VSS sar_drv_inv wp=0.6u wn=0.3u
XI2 N1 Y VDDA VSS sar_drv_inv wp=2u wn=1u
.ends sar_drv_buf

* dump and share of one unit
* The unit is armed while the previous unit is shared and this one is not. Its share waits for
* the dump gate itself to fall, so the two never overlap even when a late decision is cut short
* by the end of the high phase. SEB also arms the next unit.
.subckt sar_drv_unit PULSEB PREVB SHARE_EN SEB DUMP SHARE VDDA VSS
XIS SHARE_EN SEB VDDA VSS sar_drv_inv wp=1.2u wn=0.6u
XD PULSEB PREVB SHARE_EN DUMP VDDA VSS sar_drv_dump
XWD DUMP VSS cparasitic c=3f
XS SEB DUMP SHARE VDDA VSS sar_drv_share
XWS SHARE VSS cparasitic c=5f
.ends sar_drv_unit

* drivers
.subckt sar_drivers CLK TRACK TIE_EN HALVE_EN1 HALVE_EN2 HALVE_EN3 HALVE_EN4
+ SHARE_EN2 SHARE_EN3 SHARE_EN4 SHARE_EN5 SHARE_EN6 SHARE_EN7 SHARE_EN8 SHARE_EN9 SHARE_EN10
+ CMP_EN DUMP_N
+ SAMPLE SAMPLE_B PRE_B CLR RPRE_B HOLD TIE HALVE1 HALVE2 HALVE3 HALVE4
+ SHARE2 SHARE3 SHARE4 SHARE5 SHARE6 SHARE7 SHARE8 SHARE9 SHARE10
+ DUMP2 DUMP3 DUMP4 DUMP5 DUMP6 DUMP7 DUMP8 DUMP9 DUMP10 CMPCLK VDDA VSS

* clock phases
* double-width clock buffers: each phase fans out to five gates
XC1 CLK CLKB VDDA VSS sar_drv_inv wp=1.2u wn=0.6u
XC2 CLKB CLKI VDDA VSS sar_drv_inv wp=1.2u wn=0.6u

* track window and its complement, hold, from a non-overlap pair: each side waits for the other's
* driven gate line, so the sampling switch, precharges and clears all open at the sampling edge
* before hold and tie can close, and hold opens before any of them close again
XTN TRACK HOLDN TONB VDDA VSS sar_drv_nand2
* SB1 and SBX are the two polarities of the track window: each line takes one inverter from
* the polarity it needs, so all four open within one stage of each other
XTS1 TONB SB1 VDDA VSS sar_drv_inv wp=2.4u wn=1.2u
XTS2 SB1 SAMPLE_B VDDA VSS sar_drv_inv wp=2u wn=1u
XTS3 SB1 SBX VDDA VSS sar_drv_inv wp=1.2u wn=0.6u
XTS4 SBX SAMPLE VDDA VSS sar_drv_inv wp=2u wn=1u
XTP SB1 PRE_B VDDA VSS sar_drv_inv wp=2u wn=1u
XTR SB1 RPRE_B VDDA VSS sar_drv_inv wp=2u wn=1u
XTC SBX CLR VDDA VSS sar_drv_inv wp=2u wn=1u
XH1 TRACK CLR HOLDB VDDA VSS sar_drv_nor2
XH3 HOLDB HOLD VDDA VSS sar_drv_buf
XH4 HOLD HOLDN VDDA VSS sar_drv_inv

* tie in the high phase of cycle 3, once hold is up
XTI1 TIE_EN CLKI HOLD TIEB VDDA VSS sar_drv_nand3
XTI2 TIEB TIE VDDA VSS sar_drv_inv wp=2u wn=1u

* halvings in the low phase
XHA1 HALVE_EN1 CLKB HB1 VDDA VSS sar_drv_nand2
XHB1 HB1 HALVE1 VDDA VSS sar_drv_inv wp=2u wn=1u
XHA2 HALVE_EN2 CLKB HB2 VDDA VSS sar_drv_nand2
XHB2 HB2 HALVE2 VDDA VSS sar_drv_inv wp=2u wn=1u
XHA3 HALVE_EN3 CLKB HB3 VDDA VSS sar_drv_nand2
XHB3 HB3 HALVE3 VDDA VSS sar_drv_inv wp=2u wn=1u
XHA4 HALVE_EN4 CLKB HB4 VDDA VSS sar_drv_nand2
XHB4 HB4 HALVE4 VDDA VSS sar_drv_inv wp=2u wn=1u

* comparator clock, high phases of cycles 4 to 13
XK1 CMP_EN CLKI KB VDDA VSS sar_drv_nand2
XK2 KB K1 VDDA VSS sar_drv_inv wp=1.2u wn=0.6u
XK3 K1 K2 VDDA VSS sar_drv_inv wp=1.2u wn=0.6u
XK4 K2 CMPCLK VDDA VSS sar_drv_inv wp=2u wn=1u
XWK CMPCLK VSS cparasitic c=5f

* dump one-shot from the comparator's decision, only in the high phase
XP0 DUMP_N DECI VDDA VSS sar_drv_inv
XP1 DECI PR VDDA VSS sar_drv_ramp
XP2 PR PD2 VDDA VSS sar_drv_inv
XP3 PD2 PDB VDDA VSS sar_drv_inv
XPN DECI PDB K1 PULSEB1 VDDA VSS sar_drv_nand3
XPI PULSEB1 PULSE VDDA VSS sar_drv_inv wp=1.2u wn=0.6u
* PULSEB fans out to the nine dump gates, about 20 um of gate
XPB PULSE PULSEB VDDA VSS sar_drv_inv wp=4u wn=2u

* dump and share of each unit
XCE CMP_EN CMP_ENB VDDA VSS sar_drv_inv
XU2 PULSEB CMP_ENB SHARE_EN2 SEB2 DUMP2 SHARE2 VDDA VSS sar_drv_unit
XU3 PULSEB SEB2 SHARE_EN3 SEB3 DUMP3 SHARE3 VDDA VSS sar_drv_unit
XU4 PULSEB SEB3 SHARE_EN4 SEB4 DUMP4 SHARE4 VDDA VSS sar_drv_unit
XU5 PULSEB SEB4 SHARE_EN5 SEB5 DUMP5 SHARE5 VDDA VSS sar_drv_unit
XU6 PULSEB SEB5 SHARE_EN6 SEB6 DUMP6 SHARE6 VDDA VSS sar_drv_unit
XU7 PULSEB SEB6 SHARE_EN7 SEB7 DUMP7 SHARE7 VDDA VSS sar_drv_unit
XU8 PULSEB SEB7 SHARE_EN8 SEB8 DUMP8 SHARE8 VDDA VSS sar_drv_unit
XU9 PULSEB SEB8 SHARE_EN9 SEB9 DUMP9 SHARE9 VDDA VSS sar_drv_unit
XU10 PULSEB SEB9 SHARE_EN10 SEB10 DUMP10 SHARE10 VDDA VSS sar_drv_unit

.ends sar_drivers
