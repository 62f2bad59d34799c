* Signal DAC: sampling capacitor with slope trim, binary units and halving chain

.subckt sar_sigdac S PRE_B DUMP2 DUMP3 DUMP4 DUMP5 DUMP6 DUMP7 DUMP8 DUMP9 DUMP10 SHARE2 SHARE3 SHARE4 SHARE5 SHARE6 SHARE7 SHARE8 SHARE9 SHARE10 HALVE1 HALVE2 HALVE3 HALVE4 CLR HOLD SLOPE0 SLOPE1 SLOPE2 SLOPE3 VDDA VSS

* sampling capacitor
XCS0 S VSS cap_cmim w=4.6u l=4.6u
XCS1 S VSS cap_cmim w=4.6u l=4.6u
XCS2 S VSS cap_cmim w=4.6u l=4.6u
XCS3 S VSS cap_cmim w=4.6u l=4.6u
XCS4 S VSS cap_cmim w=4.6u l=4.6u
XCS5 S VSS cap_cmim w=4.6u l=4.6u
XCS6 S VSS cap_cmim w=4.6u l=4.6u
XCS7 S VSS cap_cmim w=4.6u l=4.6u
XCS8 S VSS cap_cmim w=4.6u l=4.6u
XCS9 S VSS cap_cmim w=4.6u l=4.6u
XCS10 S VSS cap_cmim w=4.6u l=4.6u
XCS11 S VSS cap_cmim w=4.6u l=4.6u
XCS12 S VSS cap_cmim w=4.6u l=4.6u
XCS13 S VSS cap_cmim w=4.6u l=4.6u
XCS14 S VSS cap_cmim w=4.6u l=4.6u
XCS15 S VSS cap_cmim w=4.6u l=4.6u
XCS16 S VSS cap_cmim w=4.6u l=4.6u
XCS17 S VSS cap_cmim w=4.6u l=4.6u
XCS18 S VSS cap_cmim w=4.6u l=4.6u
XCS19 S VSS cap_cmim w=4.6u l=4.6u
XCS20 S VSS cap_cmim w=4.6u l=4.6u
XCS21 S VSS cap_cmim w=4.6u l=4.6u
XCS22 S VSS cap_cmim w=4.6u l=4.6u
XCS23 S VSS cap_cmim w=4.6u l=4.6u
XCS24 S VSS cap_cmim w=4.6u l=4.6u
XCS25 S VSS cap_cmim w=4.6u l=4.6u
XCS26 S VSS cap_cmim w=4.6u l=4.6u
XCS27 S VSS cap_cmim w=4.6u l=4.6u
XCS28 S VSS cap_cmim w=4.6u l=4.6u
XCS29 S VSS cap_cmim w=4.6u l=4.6u
XWCS S VSS cparasitic c=10f

* slope trim, selected bits sample VIN, the others add half of VDDA after HOLD
XCslope0a slope0a VSS cap_cmim w=1.149u l=1.149u
XPRE_slope0a1 slope0a_pre PRE_B VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPRE_slope0a2 slope0a SLOPE0 slope0a_pre VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope0an slope0a join0 S VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope0ap slope0a join_b0 S VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCslope0b slope0b VSS cap_cmim w=1.149u l=1.149u
XCLR_slope0b1 slope0b CLR slope0b_clr VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_slope0b2 slope0b_clr select_b0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope0bn slope0b join0 S VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope0bp slope0b join_b0 S VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCslope1a slope1a VSS cap_cmim w=1.647u l=1.647u
XPRE_slope1a1 slope1a_pre PRE_B VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPRE_slope1a2 slope1a SLOPE1 slope1a_pre VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope1an slope1a join1 S VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope1ap slope1a join_b1 S VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCslope1b slope1b VSS cap_cmim w=1.647u l=1.647u
XCLR_slope1b1 slope1b CLR slope1b_clr VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_slope1b2 slope1b_clr select_b1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope1bn slope1b join1 S VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope1bp slope1b join_b1 S VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCslope2a slope2a VSS cap_cmim w=2.35u l=2.35u
XPRE_slope2a1 slope2a_pre PRE_B VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPRE_slope2a2 slope2a SLOPE2 slope2a_pre VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope2an slope2a join2 S VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope2ap slope2a join_b2 S VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCslope2b slope2b VSS cap_cmim w=2.35u l=2.35u
XCLR_slope2b1 slope2b CLR slope2b_clr VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_slope2b2 slope2b_clr select_b2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope2bn slope2b join2 S VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope2bp slope2b join_b2 S VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCslope3a slope3a VSS cap_cmim w=3.345u l=3.345u
XPRE_slope3a1 slope3a_pre PRE_B VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPRE_slope3a2 slope3a SLOPE3 slope3a_pre VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope3an slope3a join3 S VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope3ap slope3a join_b3 S VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCslope3b slope3b VSS cap_cmim w=3.345u l=3.345u
XCLR_slope3b1 slope3b CLR slope3b_clr VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_slope3b2 slope3b_clr select_b3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope3bn slope3b join3 S VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope3bp slope3b join_b3 S VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* slope trim gates
XSELB0n select_b0 SLOPE0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSELB0p select_b0 SLOPE0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XJNOR0p1 join_b0_m SLOPE0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XJNOR0p2 join_b0 HOLD join_b0_m VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XJNOR0n1 join_b0 SLOPE0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XJNOR0n2 join_b0 HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XJOIN0n join0 join_b0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XJOIN0p join0 join_b0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSELB1n select_b1 SLOPE1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSELB1p select_b1 SLOPE1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XJNOR1p1 join_b1_m SLOPE1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XJNOR1p2 join_b1 HOLD join_b1_m VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XJNOR1n1 join_b1 SLOPE1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XJNOR1n2 join_b1 HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XJOIN1n join1 join_b1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XJOIN1p join1 join_b1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSELB2n select_b2 SLOPE2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSELB2p select_b2 SLOPE2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XJNOR2p1 join_b2_m SLOPE2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XJNOR2p2 join_b2 HOLD join_b2_m VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XJNOR2n1 join_b2 SLOPE2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XJNOR2n2 join_b2 HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XJOIN2n join2 join_b2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XJOIN2p join2 join_b2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSELB3n select_b3 SLOPE3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSELB3p select_b3 SLOPE3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XJNOR3p1 join_b3_m SLOPE3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XJNOR3p2 join_b3 HOLD join_b3_m VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XJNOR3n1 join_b3 SLOPE3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XJNOR3n2 join_b3 HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XJOIN3n join3 join_b3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XJOIN3p join3 join_b3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* mirrors of the precharge and tie devices on R
XPRE_S S VDDA VDDA VDDA sg13_lv_pmos w=1u l=0.35u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTIE_Sn S VSS tie_mirror VSS sg13_lv_nmos w=5.8u l=0.35u as=1.972p ad=1.972p ps=34.04u pd=34.04u
XTIE_Sp S VDDA tie_mirror VDDA sg13_lv_pmos w=5.8u l=0.35u as=1.972p ad=1.972p ps=34.04u pd=34.04u

* sizes per unit weight, from our own switch sweep until the sizing tables exist:
* TG 0.15u/0.35u, mid-rail 12.7 kOhm um at ss_cold, PMOS off 0.43 nA/um at ff_hot
* (L 0.35u beats a stack at L 0.13u, which gives 156 kOhm um and 1.0 nA/um)
* dump 0.3u/0.13u stacked, 1.8 kOhm um at ss_cold, off 0.39 nA/um at ff_hot against 1.87 single
* precharge PMOS 0.15u/0.35u, clear NMOS 0.15u/0.13u stacked, low leakage only
* unit u2
XCu2_0 u2 VSS cap_cmim w=4.6u l=4.6u
XCu2_1 u2 VSS cap_cmim w=4.6u l=4.6u
XCu2_2 u2 VSS cap_cmim w=4.6u l=4.6u
XCu2_3 u2 VSS cap_cmim w=4.6u l=4.6u
XCu2_4 u2 VSS cap_cmim w=4.6u l=4.6u
XCu2_5 u2 VSS cap_cmim w=4.6u l=4.6u
XCu2_6 u2 VSS cap_cmim w=4.6u l=4.6u
XCu2_7 u2 VSS cap_cmim w=4.6u l=4.6u
XCu2_8 u2 VSS cap_cmim w=4.6u l=4.6u
XCu2_9 u2 VSS cap_cmim w=4.6u l=4.6u
XCu2_10 u2 VSS cap_cmim w=4.6u l=4.6u
XCu2_11 u2 VSS cap_cmim w=4.6u l=4.6u
XCu2_12 u2 VSS cap_cmim w=4.6u l=4.6u
XCu2_13 u2 VSS cap_cmim w=4.6u l=4.6u
XCu2_14 u2 VSS cap_cmim w=4.6u l=4.6u
XCu2_15 u2 VSS cap_cmim w=4.6u l=4.6u
XWu2 u2 VSS cparasitic c=4.8f
XPRE_u2 u2 PRE_B VDDA VDDA sg13_lv_pmos w=2.4u l=0.35u as=0.816p ad=0.816p ps=15.68u pd=15.68u
XCLR_u2a u2 VSS u2_clr VSS sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=15.68u pd=15.68u
XCLR_u2b u2_clr VSS VSS VSS sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=15.68u pd=15.68u
XDMP_u2a u2 dump_gate2 u2_dmp VSS sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=20.48u pd=20.48u
XDMP_u2b u2_dmp dump_gate2 VSS VSS sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=20.48u pd=20.48u
XDMPD_u2 u2 dump_comp2 u2 VSS sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=15.68u pd=15.68u
XSH_u2n u2 SHARE2 S VSS sg13_lv_nmos w=2.4u l=0.35u as=0.816p ad=0.816p ps=15.68u pd=15.68u
XSH_u2p u2 share_b2 S VDDA sg13_lv_pmos w=2.4u l=0.35u as=0.816p ad=0.816p ps=15.68u pd=15.68u
XDMY_u2n u2 VSS u2_dummy VSS sg13_lv_nmos w=7.2u l=0.35u as=2.448p ad=2.448p ps=47.04u pd=47.04u
XDMY_u2p u2 VDDA u2_dummy VDDA sg13_lv_pmos w=7.2u l=0.35u as=2.448p ad=2.448p ps=47.04u pd=47.04u

* unit u3
XCu3_0 u3 VSS cap_cmim w=4.6u l=4.6u
XCu3_1 u3 VSS cap_cmim w=4.6u l=4.6u
XCu3_2 u3 VSS cap_cmim w=4.6u l=4.6u
XCu3_3 u3 VSS cap_cmim w=4.6u l=4.6u
XCu3_4 u3 VSS cap_cmim w=4.6u l=4.6u
XCu3_5 u3 VSS cap_cmim w=4.6u l=4.6u
XCu3_6 u3 VSS cap_cmim w=4.6u l=4.6u
XCu3_7 u3 VSS cap_cmim w=4.6u l=4.6u
XWu3 u3 VSS cparasitic c=2.4f
XPRE_u3 u3 PRE_B VDDA VDDA sg13_lv_pmos w=1.2u l=0.35u as=0.408p ad=0.408p ps=7.84u pd=7.84u
XCLR_u3a u3 VSS u3_clr VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=7.84u pd=7.84u
XCLR_u3b u3_clr VSS VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=7.84u pd=7.84u
XDMP_u3a u3 dump_gate3 u3_dmp VSS sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=10.24u pd=10.24u
XDMP_u3b u3_dmp dump_gate3 VSS VSS sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=10.24u pd=10.24u
XDMPD_u3 u3 dump_comp3 u3 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=7.84u pd=7.84u
XSH_u3n u3 SHARE3 S VSS sg13_lv_nmos w=1.2u l=0.35u as=0.408p ad=0.408p ps=7.84u pd=7.84u
XSH_u3p u3 share_b3 S VDDA sg13_lv_pmos w=1.2u l=0.35u as=0.408p ad=0.408p ps=7.84u pd=7.84u
XDMY_u3n u3 VSS u3_dummy VSS sg13_lv_nmos w=3.6u l=0.35u as=1.224p ad=1.224p ps=23.52u pd=23.52u
XDMY_u3p u3 VDDA u3_dummy VDDA sg13_lv_pmos w=3.6u l=0.35u as=1.224p ad=1.224p ps=23.52u pd=23.52u

* unit u4
XCu4_0 u4 VSS cap_cmim w=4.6u l=4.6u
XCu4_1 u4 VSS cap_cmim w=4.6u l=4.6u
XCu4_2 u4 VSS cap_cmim w=4.6u l=4.6u
XCu4_3 u4 VSS cap_cmim w=4.6u l=4.6u
XWu4 u4 VSS cparasitic c=1.2f
XPRE_u4 u4 PRE_B VDDA VDDA sg13_lv_pmos w=0.6u l=0.35u as=0.204p ad=0.204p ps=3.92u pd=3.92u
XCLR_u4a u4 VSS u4_clr VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=3.92u pd=3.92u
XCLR_u4b u4_clr VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=3.92u pd=3.92u
XDMP_u4a u4 dump_gate4 u4_dmp VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=5.12u pd=5.12u
XDMP_u4b u4_dmp dump_gate4 VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=5.12u pd=5.12u
XDMPD_u4 u4 dump_comp4 u4 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=3.92u pd=3.92u
XSH_u4n u4 SHARE4 S VSS sg13_lv_nmos w=0.6u l=0.35u as=0.204p ad=0.204p ps=3.92u pd=3.92u
XSH_u4p u4 share_b4 S VDDA sg13_lv_pmos w=0.6u l=0.35u as=0.204p ad=0.204p ps=3.92u pd=3.92u
XDMY_u4n u4 VSS u4_dummy VSS sg13_lv_nmos w=1.8u l=0.35u as=0.612p ad=0.612p ps=11.76u pd=11.76u
XDMY_u4p u4 VDDA u4_dummy VDDA sg13_lv_pmos w=1.8u l=0.35u as=0.612p ad=0.612p ps=11.76u pd=11.76u

* unit u5
XCu5_0 u5 VSS cap_cmim w=4.6u l=4.6u
XCu5_1 u5 VSS cap_cmim w=4.6u l=4.6u
XWu5 u5 VSS cparasitic c=0.6f
XPRE_u5 u5 PRE_B VDDA VDDA sg13_lv_pmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.96u pd=1.96u
XCLR_u5a u5 VSS u5_clr VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.96u pd=1.96u
XCLR_u5b u5_clr VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.96u pd=1.96u
XDMP_u5a u5 dump_gate5 u5_dmp VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=2.56u pd=2.56u
XDMP_u5b u5_dmp dump_gate5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=2.56u pd=2.56u
XDMPD_u5 u5 dump_comp5 u5 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.96u pd=1.96u
XSH_u5n u5 SHARE5 S VSS sg13_lv_nmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.96u pd=1.96u
XSH_u5p u5 share_b5 S VDDA sg13_lv_pmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.96u pd=1.96u
XDMY_u5n u5 VSS u5_dummy VSS sg13_lv_nmos w=0.9u l=0.35u as=0.306p ad=0.306p ps=5.88u pd=5.88u
XDMY_u5p u5 VDDA u5_dummy VDDA sg13_lv_pmos w=0.9u l=0.35u as=0.306p ad=0.306p ps=5.88u pd=5.88u

* unit u6
XCu6_0 u6 VSS cap_cmim w=4.6u l=4.6u
XWu6 u6 VSS cparasitic c=0.3f
XPRE_u6 u6 PRE_B VDDA VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_u6a u6 VSS u6_clr VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_u6b u6_clr VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMP_u6a u6 dump_gate6 u6_dmp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMP_u6b u6_dmp dump_gate6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMPD_u6 u6 dump_comp6 u6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSH_u6n u6 SHARE6 S VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSH_u6p u6 share_b6 S VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMY_u6n u6 VSS u6_dummy VSS sg13_lv_nmos w=0.45u l=0.35u as=0.153p ad=0.153p ps=2.94u pd=2.94u
XDMY_u6p u6 VDDA u6_dummy VDDA sg13_lv_pmos w=0.45u l=0.35u as=0.153p ad=0.153p ps=2.94u pd=2.94u

* unit c0
XCc0_0 c0 VSS cap_cmim w=4.6u l=4.6u
XWc0 c0 VSS cparasitic c=0.3f
XPRE_c0 c0 PRE_B VDDA VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_c0a c0 VSS c0_clr VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_c0b c0_clr VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMP_c0a c0 dump_gate7 c0_dmp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMP_c0b c0_dmp dump_gate7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMPD_c0 c0 dump_comp7 c0 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSH_c0n c0 SHARE7 S VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSH_c0p c0 share_b7 S VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMY_c0n c0 VSS c0_dummy VSS sg13_lv_nmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.96u pd=1.96u
XDMY_c0p c0 VDDA c0_dummy VDDA sg13_lv_pmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.96u pd=1.96u

* unit c1
XCc1_0 c1 VSS cap_cmim w=4.6u l=4.6u
XWc1 c1 VSS cparasitic c=0.3f
XPRE_c1 c1 VDDA VDDA VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_c1a c1 CLR c1_clr VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_c1b c1_clr CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMP_c1a c1 dump_gate8 c1_dmp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMP_c1b c1_dmp dump_gate8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMPD_c1 c1 dump_comp8 c1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSH_c1n c1 SHARE8 S VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSH_c1p c1 share_b8 S VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHV_c1n c1 HALVE1 c0 VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHV_c1p c1 halve_b1 c0 VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMY_c1n c1 VSS c1_dummy VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMY_c1p c1 VDDA c1_dummy VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* unit c2
XCc2_0 c2 VSS cap_cmim w=4.6u l=4.6u
XWc2 c2 VSS cparasitic c=0.3f
XPRE_c2 c2 VDDA VDDA VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_c2a c2 CLR c2_clr VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_c2b c2_clr CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMP_c2a c2 dump_gate9 c2_dmp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMP_c2b c2_dmp dump_gate9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMPD_c2 c2 dump_comp9 c2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSH_c2n c2 SHARE9 S VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSH_c2p c2 share_b9 S VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHV_c2n c2 HALVE2 c1 VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHV_c2p c2 halve_b2 c1 VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMY_c2n c2 VSS c2_dummy VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMY_c2p c2 VDDA c2_dummy VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* unit c3
XCc3_0 c3 VSS cap_cmim w=4.6u l=4.6u
XWc3 c3 VSS cparasitic c=0.3f
XPRE_c3 c3 VDDA VDDA VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_c3a c3 CLR c3_clr VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_c3b c3_clr CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMP_c3a c3 dump_gate10 c3_dmp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMP_c3b c3_dmp dump_gate10 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMPD_c3 c3 dump_comp10 c3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSH_c3n c3 SHARE10 S VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSH_c3p c3 share_b10 S VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHV_c3n c3 HALVE3 c2 VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHV_c3p c3 halve_b3 c2 VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMY_c3n c3 VSS c3_dummy VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMY_c3p c3 VDDA c3_dummy VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* unit c4
XCc4_0 c4 VSS cap_cmim w=4.6u l=4.6u
XWc4 c4 VSS cparasitic c=0.3f
XPRE_c4 c4 VDDA VDDA VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_c4a c4 CLR c4_clr VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_c4b c4_clr CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMP_c4a c4 VSS c4_dmp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMP_c4b c4_dmp VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMPD_c4 c4 VDDA c4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHV_c4n c4 HALVE4 c3 VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHV_c4p c4 halve_b4 c3 VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMY_c4n c4 VSS c4_dummy VSS sg13_lv_nmos w=0.45u l=0.35u as=0.153p ad=0.153p ps=2.94u pd=2.94u
XDMY_c4p c4 VDDA c4_dummy VDDA sg13_lv_pmos w=0.45u l=0.35u as=0.153p ad=0.153p ps=2.94u pd=2.94u

* switch complements
XSHB2n share_b2 SHARE2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSHB2p share_b2 SHARE2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSHB3n share_b3 SHARE3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSHB3p share_b3 SHARE3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSHB4n share_b4 SHARE4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSHB4p share_b4 SHARE4 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSHB5n share_b5 SHARE5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSHB5p share_b5 SHARE5 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSHB6n share_b6 SHARE6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSHB6p share_b6 SHARE6 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSHB7n share_b7 SHARE7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSHB7p share_b7 SHARE7 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSHB8n share_b8 SHARE8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSHB8p share_b8 SHARE8 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSHB9n share_b9 SHARE9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSHB9p share_b9 SHARE9 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSHB10n share_b10 SHARE10 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSHB10p share_b10 SHARE10 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHVB1n halve_b1 HALVE1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHVB1p halve_b1 HALVE1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHVB2n halve_b2 HALVE2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHVB2p halve_b2 HALVE2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHVB3n halve_b3 HALVE3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHVB3p halve_b3 HALVE3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHVB4n halve_b4 HALVE4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHVB4p halve_b4 HALVE4 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* dump gates fall slowly so the channel charge drains to VSS, the dummy gate rises after them
XDMN2n dump_n2 DUMP2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMN2p dump_n2 DUMP2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDMG2p dump_gate2 dump_n2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDMG2n dump_gate2 dump_n2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMC2n dump_comp2 dump_gate2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDMC2p dump_comp2 dump_gate2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMN3n dump_n3 DUMP3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMN3p dump_n3 DUMP3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDMG3p dump_gate3 dump_n3 VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDMG3n dump_gate3 dump_n3 VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMC3n dump_comp3 dump_gate3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDMC3p dump_comp3 dump_gate3 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMN4n dump_n4 DUMP4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMN4p dump_n4 DUMP4 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDMG4p dump_gate4 dump_n4 VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDMG4n dump_gate4 dump_n4 VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMC4n dump_comp4 dump_gate4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDMC4p dump_comp4 dump_gate4 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMN5n dump_n5 DUMP5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMN5p dump_n5 DUMP5 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDMG5p dump_gate5 dump_n5 VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDMG5n dump_gate5 dump_n5 VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMC5n dump_comp5 dump_gate5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDMC5p dump_comp5 dump_gate5 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMN6n dump_n6 DUMP6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMN6p dump_n6 DUMP6 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDMG6p dump_gate6 dump_n6 VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDMG6n dump_gate6 dump_n6 VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMC6n dump_comp6 dump_gate6 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDMC6p dump_comp6 dump_gate6 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMN7n dump_n7 DUMP7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMN7p dump_n7 DUMP7 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDMG7p dump_gate7 dump_n7 VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDMG7n dump_gate7 dump_n7 VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMC7n dump_comp7 dump_gate7 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDMC7p dump_comp7 dump_gate7 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMN8n dump_n8 DUMP8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMN8p dump_n8 DUMP8 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDMG8p dump_gate8 dump_n8 VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDMG8n dump_gate8 dump_n8 VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMC8n dump_comp8 dump_gate8 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDMC8p dump_comp8 dump_gate8 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMN9n dump_n9 DUMP9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMN9p dump_n9 DUMP9 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDMG9p dump_gate9 dump_n9 VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDMG9n dump_gate9 dump_n9 VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMC9n dump_comp9 dump_gate9 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDMC9p dump_comp9 dump_gate9 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMN10n dump_n10 DUMP10 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMN10p dump_n10 DUMP10 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDMG10p dump_gate10 dump_n10 VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDMG10n dump_gate10 dump_n10 VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMC10n dump_comp10 dump_gate10 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDMC10p dump_comp10 dump_gate10 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends sar_sigdac
