* 10-bit charge-sharing SAR ADC, top level
.subckt sar10 VIN CLK RST_N TRIM_OFS0 TRIM_OFS1 TRIM_OFS2 TRIM_OFS3 TRIM_OFS4 TRIM_OFS5 TRIM_OFS6 TRIM_OFS7
+ TRIM_SLOPE0 TRIM_SLOPE1 TRIM_SLOPE2 TRIM_SLOPE3
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DVALID VDDA VDDD VSS

* summing-node routes, equal on S and R
XWS S VSS cparasitic c=4f
XWR R VSS cparasitic c=4f

XSMP VIN S R SAMPLE SAMPLE_B VDDA VSS sar_sampler

XSIG S PRE_B DUMP2 DUMP3 DUMP4 DUMP5 DUMP6 DUMP7 DUMP8 DUMP9 DUMP10
+ SHARE2 SHARE3 SHARE4 SHARE5 SHARE6 SHARE7 SHARE8 SHARE9 SHARE10
+ HALVE1 HALVE2 HALVE3 HALVE4 CLR HOLD TRIM_SLOPE0 TRIM_SLOPE1 TRIM_SLOPE2 TRIM_SLOPE3
+ VDDA VSS sar_sigdac

XREF R RPRE_B TIE SHARE2 SHARE3 SHARE4 SHARE5 SHARE6 SHARE7 SHARE8 SHARE9 SHARE10
+ HALVE1 HALVE2 HALVE3 HALVE4 CLR VDDA VSS sar_refdac

XCMP S R CMPCLK TRIM_OFS0 TRIM_OFS1 TRIM_OFS2 TRIM_OFS3 TRIM_OFS4 TRIM_OFS5 TRIM_OFS6 TRIM_OFS7
+ DEC DUMP_N VDDA VSS sar_comparator

XDRV CLK TRACK TIE_EN HALVE_EN1 HALVE_EN2 HALVE_EN3 HALVE_EN4
+ SHARE_EN2 SHARE_EN3 SHARE_EN4 SHARE_EN5 SHARE_EN6 SHARE_EN7 SHARE_EN8 SHARE_EN9 SHARE_EN10
+ CMP_EN DUMP_N SAMPLE SAMPLE_B PRE_B CLR RPRE_B HOLD TIE HALVE1 HALVE2 HALVE3 HALVE4
+ SHARE2 SHARE3 SHARE4 SHARE5 SHARE6 SHARE7 SHARE8 SHARE9 SHARE10
+ DUMP2 DUMP3 DUMP4 DUMP5 DUMP6 DUMP7 DUMP8 DUMP9 DUMP10 CMPCLK VDDA VSS sar_drivers

XLOG CLK RST_N DEC TRACK TIE_EN HALVE_EN1 HALVE_EN2 HALVE_EN3 HALVE_EN4
+ SHARE_EN2 SHARE_EN3 SHARE_EN4 SHARE_EN5 SHARE_EN6 SHARE_EN7 SHARE_EN8 SHARE_EN9 SHARE_EN10
+ CMP_EN DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DVALID VDDD VSS sar_logic

.ends sar10
