* Small DAC pair for the netlist reader
.subckt sar_sigdac S PRE_B DUMP2 SHARE2 HALVE1 CLR HOLD SLOPE0 SLOPE1 VDDA VSS
XCS0 S VSS cap_cmim w=4.6u l=4.6u
XCS1 S VSS cap_cmim
+ w=4.6u l=4.6u
XWS S VSS cparasitic c=10f
XPRE_S S VDDA VDDA VDDA sg13_lv_pmos w=4.8u l=0.35u as=1.632p ad=1.632p ps=31.36u pd=31.36u $ inline note
XCslope0a slope0a VSS cap_cmim w=1u l=1u
XCslope0b slope0b VSS cap_cmim w=1u l=1u
XCslope1a slope1a VSS cap_cmim w=2u l=2u
XCslope1b slope1b VSS cap_cmim w=2u l=2u
XCu2 u2 VSS cap_cmim w=8u l=4u
XWu2 u2 VSS cparasitic c=1.6f
XCu3 u3 VSS cap_cmim w=4u l=4u
XCu4 u4 VSS cap_cmim w=4u l=2u
XCu5 u5 cap_cmim w=2u l=2u
XCu6 u6 VSS cap_cmim w = 2u l = 1u
XCc0 c0 VSS cap_cmim w=1u l=1u
XCc1 c1 VSS cap_cmim w=1u l=1u
XCc2 c2 VSS cap_cmim w=1u l=1u
XCc3 c3 VSS cap_cmim w=1u l=1u
XCc4 c4 VSS cap_cmim w=1u l=1u
XWc4 c4 VSS cparasitic c=0.3f
.ends sar_sigdac

* reference half, each twin a little different so a swapped mapping shows
.subckt sar_refdac R RPRE_B TIE SHARE2 HALVE1 CLR VDDA VSS
XCR0 R VSS cap_cmim w=4.6u l=4.6u
XCR1 R VSS cap_cmim w=4.6u l=4.6u
XWR R VSS cparasitic c=10f
XCslope0a slope0a VSS cap_cmim w=1u l=1u
XCslope1b slope1b VSS cap_cmim w=2u l=2u
XWLD load VSS cparasitic c=19f
XCru2 ru2 VSS cap_cmim w=8u l=4.1u
XCru3 ru3 VSS cap_cmim w=4u l=4.1u
XCru4 ru4 VSS cap_cmim w=4u l=2.1u
XCru5 ru5 VSS cap_cmim w=2u l=2.1u
XCru6 ru6 VSS cap_cmim w=2u l=1.1u
XCrc0 rc0 VSS cap_cmim w=1u l=1.1u
XCrc1 rc1 VSS cap_cmim w=1u l=1.2u
XCrc2 rc2 VSS cap_cmim w=1u l=1.3u
XCrc3 rc3 VSS cap_cmim w=1u l=1.4u
XCrc4 rc4 VSS cap_cmim w=1u l=1.5u
.ends sar_refdac

.subckt sar10 VIN VDDA VSS
XWS S VSS cparasitic c=4f
XWR R VSS cparasitic c=4f
.ends sar10
