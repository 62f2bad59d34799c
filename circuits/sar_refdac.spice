* Reference DAC: tied half-supply array, twins of the signal units and R-load replica

.subckt sar_refdac R RPRE_B TIE SHARE2 SHARE3 SHARE4 SHARE5 SHARE6 SHARE7 SHARE8 SHARE9 SHARE10 HALVE1 HALVE2 HALVE3 HALVE4 CLR VDDA VSS

* C_R0, precharged to VDDA
XCR0 R VSS cap_cmim w=4.6u l=4.6u
XCR1 R VSS cap_cmim w=4.6u l=4.6u
XCR2 R VSS cap_cmim w=4.6u l=4.6u
XCR3 R VSS cap_cmim w=4.6u l=4.6u
XCR4 R VSS cap_cmim w=4.6u l=4.6u
XCR5 R VSS cap_cmim w=4.6u l=4.6u
XCR6 R VSS cap_cmim w=4.6u l=4.6u
XCR7 R VSS cap_cmim w=4.6u l=4.6u
XCR8 R VSS cap_cmim w=4.6u l=4.6u
XCR9 R VSS cap_cmim w=4.6u l=4.6u
XCR10 R VSS cap_cmim w=4.6u l=4.6u
XCR11 R VSS cap_cmim w=4.6u l=4.6u
XCR12 R VSS cap_cmim w=4.6u l=4.6u
XCR13 R VSS cap_cmim w=4.6u l=4.6u
XCR14 R VSS cap_cmim w=4.6u l=4.6u
XCR15 R VSS cap_cmim w=4.6u l=4.6u
XCR16 R VSS cap_cmim w=4.6u l=4.6u
XCR17 R VSS cap_cmim w=4.6u l=4.6u
XCR18 R VSS cap_cmim w=4.6u l=4.6u
XCR19 R VSS cap_cmim w=4.6u l=4.6u
XCR20 R VSS cap_cmim w=4.6u l=4.6u
XCR21 R VSS cap_cmim w=4.6u l=4.6u
XCR22 R VSS cap_cmim w=4.6u l=4.6u
XCR23 R VSS cap_cmim w=4.6u l=4.6u
XCR24 R VSS cap_cmim w=4.6u l=4.6u
XCR25 R VSS cap_cmim w=4.6u l=4.6u
XCR26 R VSS cap_cmim w=4.6u l=4.6u
XCR27 R VSS cap_cmim w=4.6u l=4.6u
XCR28 R VSS cap_cmim w=4.6u l=4.6u
XCR29 R VSS cap_cmim w=4.6u l=4.6u
XWCR R VSS cparasitic c=10f
XPRE_R R RPRE_B VDDA VDDA sg13_lv_pmos w=1u l=0.35u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* twin of the slope trim, held on R so both summing nodes carry the same devices
XCslope0a slope0a VSS cap_cmim w=1.149u l=1.149u
XPRE_slope0a1 slope0a_pre VDDA VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPRE_slope0a2 slope0a VDDA slope0a_pre VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope0an slope0a VDDA R VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope0ap slope0a VSS R VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCslope0b slope0b VSS cap_cmim w=1.149u l=1.149u
XCLR_slope0b1 slope0b VSS slope0b_clr VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_slope0b2 slope0b_clr VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope0bn slope0b VDDA R VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope0bp slope0b VSS R VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCslope1a slope1a VSS cap_cmim w=1.647u l=1.647u
XPRE_slope1a1 slope1a_pre VDDA VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPRE_slope1a2 slope1a VDDA slope1a_pre VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope1an slope1a VDDA R VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope1ap slope1a VSS R VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCslope1b slope1b VSS cap_cmim w=1.647u l=1.647u
XCLR_slope1b1 slope1b VSS slope1b_clr VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_slope1b2 slope1b_clr VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope1bn slope1b VDDA R VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope1bp slope1b VSS R VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCslope2a slope2a VSS cap_cmim w=2.35u l=2.35u
XPRE_slope2a1 slope2a_pre VDDA VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPRE_slope2a2 slope2a VDDA slope2a_pre VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope2an slope2a VDDA R VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope2ap slope2a VSS R VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCslope2b slope2b VSS cap_cmim w=2.35u l=2.35u
XCLR_slope2b1 slope2b VSS slope2b_clr VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_slope2b2 slope2b_clr VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope2bn slope2b VDDA R VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope2bp slope2b VSS R VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCslope3a slope3a VSS cap_cmim w=3.345u l=3.345u
XPRE_slope3a1 slope3a_pre VDDA VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPRE_slope3a2 slope3a VDDA slope3a_pre VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope3an slope3a VDDA R VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope3ap slope3a VSS R VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCslope3b slope3b VSS cap_cmim w=3.345u l=3.345u
XCLR_slope3b1 slope3b VSS slope3b_clr VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_slope3b2 slope3b_clr VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope3bn slope3b VDDA R VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN_slope3bp slope3b VSS R VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* R-load replica, cleared with the twins and joined to R during the tie
XLD_CLRa load CLR load_clr VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLD_CLRb load_clr CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLD_TIEn load TIE R VSS sg13_lv_nmos w=1u l=0.35u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLD_TIEp load tie_b R VDDA sg13_lv_pmos w=1u l=0.35u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLD_CMP VSS load VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLD_SMPn load VSS load_vin VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLD_SMPp load VDDA load_vin VDDA sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLD_SMPDn load VSS load VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLD_SMPDp load VDDA load VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWLD load VSS cparasitic c=4f

* sizes per unit weight, from our own switch sweep until the sizing tables exist:
* TG 0.15u/0.35u, mid-rail 12.7 kOhm um at ss_cold, PMOS off 0.43 nA/um at ff_hot
* (L 0.35u beats a stack at L 0.13u, which gives 156 kOhm um and 1.0 nA/um)
* dump 0.3u/0.13u stacked, 1.8 kOhm um at ss_cold, off 0.39 nA/um at ff_hot against 1.87 single
* precharge PMOS 0.15u/0.35u, clear NMOS 0.15u/0.13u stacked, low leakage only
* twin ru2
XCru2_0 ru2 VSS cap_cmim w=4.6u l=4.6u
XCru2_1 ru2 VSS cap_cmim w=4.6u l=4.6u
XCru2_2 ru2 VSS cap_cmim w=4.6u l=4.6u
XCru2_3 ru2 VSS cap_cmim w=4.6u l=4.6u
XCru2_4 ru2 VSS cap_cmim w=4.6u l=4.6u
XCru2_5 ru2 VSS cap_cmim w=4.6u l=4.6u
XCru2_6 ru2 VSS cap_cmim w=4.6u l=4.6u
XCru2_7 ru2 VSS cap_cmim w=4.6u l=4.6u
XCru2_8 ru2 VSS cap_cmim w=4.6u l=4.6u
XCru2_9 ru2 VSS cap_cmim w=4.6u l=4.6u
XCru2_10 ru2 VSS cap_cmim w=4.6u l=4.6u
XCru2_11 ru2 VSS cap_cmim w=4.6u l=4.6u
XCru2_12 ru2 VSS cap_cmim w=4.6u l=4.6u
XCru2_13 ru2 VSS cap_cmim w=4.6u l=4.6u
XCru2_14 ru2 VSS cap_cmim w=4.6u l=4.6u
XCru2_15 ru2 VSS cap_cmim w=4.6u l=4.6u
XWru2 ru2 VSS cparasitic c=4.8f
XPRE_ru2 ru2 VDDA VDDA VDDA sg13_lv_pmos w=2.4u l=0.35u as=0.816p ad=0.816p ps=15.68u pd=15.68u
XCLR_ru2a ru2 CLR ru2_clr VSS sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=15.68u pd=15.68u
XCLR_ru2b ru2_clr CLR VSS VSS sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=15.68u pd=15.68u
XDMP_ru2a ru2 VSS ru2_dmp VSS sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=20.48u pd=20.48u
XDMP_ru2b ru2_dmp VSS VSS VSS sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=20.48u pd=20.48u
XDMPD_ru2 ru2 VDDA ru2 VSS sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=15.68u pd=15.68u
XSH_ru2n ru2 SHARE2 R VSS sg13_lv_nmos w=2.4u l=0.35u as=0.816p ad=0.816p ps=15.68u pd=15.68u
XSH_ru2p ru2 share_b2 R VDDA sg13_lv_pmos w=2.4u l=0.35u as=0.816p ad=0.816p ps=15.68u pd=15.68u
XTIE_ru2n ru2 TIE R VSS sg13_lv_nmos w=2.4u l=0.35u as=0.816p ad=0.816p ps=15.68u pd=15.68u
XTIE_ru2p ru2 tie_b R VDDA sg13_lv_pmos w=2.4u l=0.35u as=0.816p ad=0.816p ps=15.68u pd=15.68u
XDMY_ru2n ru2 VSS ru2_dummy VSS sg13_lv_nmos w=4.8u l=0.35u as=1.632p ad=1.632p ps=31.36u pd=31.36u
XDMY_ru2p ru2 VDDA ru2_dummy VDDA sg13_lv_pmos w=4.8u l=0.35u as=1.632p ad=1.632p ps=31.36u pd=31.36u

* twin ru3
XCru3_0 ru3 VSS cap_cmim w=4.6u l=4.6u
XCru3_1 ru3 VSS cap_cmim w=4.6u l=4.6u
XCru3_2 ru3 VSS cap_cmim w=4.6u l=4.6u
XCru3_3 ru3 VSS cap_cmim w=4.6u l=4.6u
XCru3_4 ru3 VSS cap_cmim w=4.6u l=4.6u
XCru3_5 ru3 VSS cap_cmim w=4.6u l=4.6u
XCru3_6 ru3 VSS cap_cmim w=4.6u l=4.6u
XCru3_7 ru3 VSS cap_cmim w=4.6u l=4.6u
XWru3 ru3 VSS cparasitic c=2.4f
XPRE_ru3 ru3 VDDA VDDA VDDA sg13_lv_pmos w=1.2u l=0.35u as=0.408p ad=0.408p ps=7.84u pd=7.84u
XCLR_ru3a ru3 CLR ru3_clr VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=7.84u pd=7.84u
XCLR_ru3b ru3_clr CLR VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=7.84u pd=7.84u
XDMP_ru3a ru3 VSS ru3_dmp VSS sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=10.24u pd=10.24u
XDMP_ru3b ru3_dmp VSS VSS VSS sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=10.24u pd=10.24u
XDMPD_ru3 ru3 VDDA ru3 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=7.84u pd=7.84u
XSH_ru3n ru3 SHARE3 R VSS sg13_lv_nmos w=1.2u l=0.35u as=0.408p ad=0.408p ps=7.84u pd=7.84u
XSH_ru3p ru3 share_b3 R VDDA sg13_lv_pmos w=1.2u l=0.35u as=0.408p ad=0.408p ps=7.84u pd=7.84u
XTIE_ru3n ru3 TIE R VSS sg13_lv_nmos w=1.2u l=0.35u as=0.408p ad=0.408p ps=7.84u pd=7.84u
XTIE_ru3p ru3 tie_b R VDDA sg13_lv_pmos w=1.2u l=0.35u as=0.408p ad=0.408p ps=7.84u pd=7.84u
XDMY_ru3n ru3 VSS ru3_dummy VSS sg13_lv_nmos w=2.4u l=0.35u as=0.816p ad=0.816p ps=15.68u pd=15.68u
XDMY_ru3p ru3 VDDA ru3_dummy VDDA sg13_lv_pmos w=2.4u l=0.35u as=0.816p ad=0.816p ps=15.68u pd=15.68u

* twin ru4
XCru4_0 ru4 VSS cap_cmim w=4.6u l=4.6u
XCru4_1 ru4 VSS cap_cmim w=4.6u l=4.6u
XCru4_2 ru4 VSS cap_cmim w=4.6u l=4.6u
XCru4_3 ru4 VSS cap_cmim w=4.6u l=4.6u
XWru4 ru4 VSS cparasitic c=1.2f
XPRE_ru4 ru4 VDDA VDDA VDDA sg13_lv_pmos w=0.6u l=0.35u as=0.204p ad=0.204p ps=3.92u pd=3.92u
XCLR_ru4a ru4 CLR ru4_clr VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=3.92u pd=3.92u
XCLR_ru4b ru4_clr CLR VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=3.92u pd=3.92u
XDMP_ru4a ru4 VSS ru4_dmp VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=5.12u pd=5.12u
XDMP_ru4b ru4_dmp VSS VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=5.12u pd=5.12u
XDMPD_ru4 ru4 VDDA ru4 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=3.92u pd=3.92u
XSH_ru4n ru4 SHARE4 R VSS sg13_lv_nmos w=0.6u l=0.35u as=0.204p ad=0.204p ps=3.92u pd=3.92u
XSH_ru4p ru4 share_b4 R VDDA sg13_lv_pmos w=0.6u l=0.35u as=0.204p ad=0.204p ps=3.92u pd=3.92u
XTIE_ru4n ru4 TIE R VSS sg13_lv_nmos w=0.6u l=0.35u as=0.204p ad=0.204p ps=3.92u pd=3.92u
XTIE_ru4p ru4 tie_b R VDDA sg13_lv_pmos w=0.6u l=0.35u as=0.204p ad=0.204p ps=3.92u pd=3.92u
XDMY_ru4n ru4 VSS ru4_dummy VSS sg13_lv_nmos w=1.2u l=0.35u as=0.408p ad=0.408p ps=7.84u pd=7.84u
XDMY_ru4p ru4 VDDA ru4_dummy VDDA sg13_lv_pmos w=1.2u l=0.35u as=0.408p ad=0.408p ps=7.84u pd=7.84u

* twin ru5
XCru5_0 ru5 VSS cap_cmim w=4.6u l=4.6u
XCru5_1 ru5 VSS cap_cmim w=4.6u l=4.6u
XWru5 ru5 VSS cparasitic c=0.6f
XPRE_ru5 ru5 VDDA VDDA VDDA sg13_lv_pmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.96u pd=1.96u
XCLR_ru5a ru5 CLR ru5_clr VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.96u pd=1.96u
XCLR_ru5b ru5_clr CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.96u pd=1.96u
XDMP_ru5a ru5 VSS ru5_dmp VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=2.56u pd=2.56u
XDMP_ru5b ru5_dmp VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=2.56u pd=2.56u
XDMPD_ru5 ru5 VDDA ru5 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.96u pd=1.96u
XSH_ru5n ru5 SHARE5 R VSS sg13_lv_nmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.96u pd=1.96u
XSH_ru5p ru5 share_b5 R VDDA sg13_lv_pmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.96u pd=1.96u
XTIE_ru5n ru5 TIE R VSS sg13_lv_nmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.96u pd=1.96u
XTIE_ru5p ru5 tie_b R VDDA sg13_lv_pmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.96u pd=1.96u
XDMY_ru5n ru5 VSS ru5_dummy VSS sg13_lv_nmos w=0.6u l=0.35u as=0.204p ad=0.204p ps=3.92u pd=3.92u
XDMY_ru5p ru5 VDDA ru5_dummy VDDA sg13_lv_pmos w=0.6u l=0.35u as=0.204p ad=0.204p ps=3.92u pd=3.92u

* twin ru6
XCru6_0 ru6 VSS cap_cmim w=4.6u l=4.6u
XWru6 ru6 VSS cparasitic c=0.3f
XPRE_ru6 ru6 VDDA VDDA VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_ru6a ru6 CLR ru6_clr VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_ru6b ru6_clr CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMP_ru6a ru6 VSS ru6_dmp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMP_ru6b ru6_dmp VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMPD_ru6 ru6 VDDA ru6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSH_ru6n ru6 SHARE6 R VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSH_ru6p ru6 share_b6 R VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTIE_ru6n ru6 TIE R VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTIE_ru6p ru6 tie_b R VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMY_ru6n ru6 VSS ru6_dummy VSS sg13_lv_nmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.96u pd=1.96u
XDMY_ru6p ru6 VDDA ru6_dummy VDDA sg13_lv_pmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.96u pd=1.96u

* twin rc0
XCrc0_0 rc0 VSS cap_cmim w=4.6u l=4.6u
XWrc0 rc0 VSS cparasitic c=0.3f
XPRE_rc0 rc0 VDDA VDDA VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_rc0a rc0 CLR rc0_clr VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_rc0b rc0_clr CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMP_rc0a rc0 VSS rc0_dmp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMP_rc0b rc0_dmp VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMPD_rc0 rc0 VDDA rc0 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSH_rc0n rc0 SHARE7 R VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSH_rc0p rc0 share_b7 R VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTIE_rc0n rc0 TIE R VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTIE_rc0p rc0 tie_b R VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMY_rc0n rc0 VSS rc0_dummy VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMY_rc0p rc0 VDDA rc0_dummy VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* twin rc1
XCrc1_0 rc1 VSS cap_cmim w=4.6u l=4.6u
XWrc1 rc1 VSS cparasitic c=0.3f
XPRE_rc1 rc1 VDDA VDDA VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_rc1a rc1 CLR rc1_clr VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_rc1b rc1_clr CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMP_rc1a rc1 VSS rc1_dmp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMP_rc1b rc1_dmp VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMPD_rc1 rc1 VDDA rc1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSH_rc1n rc1 SHARE8 R VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSH_rc1p rc1 share_b8 R VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHV_rc1n rc1 HALVE1 rc0 VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHV_rc1p rc1 halve_b1 rc0 VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMY_rc1n rc1 VSS rc1_dummy VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMY_rc1p rc1 VDDA rc1_dummy VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* twin rc2
XCrc2_0 rc2 VSS cap_cmim w=4.6u l=4.6u
XWrc2 rc2 VSS cparasitic c=0.3f
XPRE_rc2 rc2 VDDA VDDA VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_rc2a rc2 CLR rc2_clr VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_rc2b rc2_clr CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMP_rc2a rc2 VSS rc2_dmp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMP_rc2b rc2_dmp VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMPD_rc2 rc2 VDDA rc2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSH_rc2n rc2 SHARE9 R VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSH_rc2p rc2 share_b9 R VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHV_rc2n rc2 HALVE2 rc1 VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHV_rc2p rc2 halve_b2 rc1 VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMY_rc2n rc2 VSS rc2_dummy VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMY_rc2p rc2 VDDA rc2_dummy VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* twin rc3
XCrc3_0 rc3 VSS cap_cmim w=4.6u l=4.6u
XWrc3 rc3 VSS cparasitic c=0.3f
XPRE_rc3 rc3 VDDA VDDA VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_rc3a rc3 CLR rc3_clr VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_rc3b rc3_clr CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMP_rc3a rc3 VSS rc3_dmp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMP_rc3b rc3_dmp VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMPD_rc3 rc3 VDDA rc3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSH_rc3n rc3 SHARE10 R VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSH_rc3p rc3 share_b10 R VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHV_rc3n rc3 HALVE3 rc2 VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHV_rc3p rc3 halve_b3 rc2 VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMY_rc3n rc3 VSS rc3_dummy VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMY_rc3p rc3 VDDA rc3_dummy VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* twin rc4
XCrc4_0 rc4 VSS cap_cmim w=4.6u l=4.6u
XWrc4 rc4 VSS cparasitic c=0.3f
XPRE_rc4 rc4 VDDA VDDA VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_rc4a rc4 CLR rc4_clr VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCLR_rc4b rc4_clr CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMP_rc4a rc4 VSS rc4_dmp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMP_rc4b rc4_dmp VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDMPD_rc4 rc4 VDDA rc4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHV_rc4n rc4 HALVE4 rc3 VSS sg13_lv_nmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHV_rc4p rc4 halve_b4 rc3 VDDA sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDMY_rc4n rc4 VSS rc4_dummy VSS sg13_lv_nmos w=0.45u l=0.35u as=0.153p ad=0.153p ps=2.94u pd=2.94u
XDMY_rc4p rc4 VDDA rc4_dummy VDDA sg13_lv_pmos w=0.45u l=0.35u as=0.153p ad=0.153p ps=2.94u pd=2.94u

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
XTIEBn tie_b TIE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTIEBp tie_b TIE VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends sar_refdac
