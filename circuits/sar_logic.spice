* SAR logic as seen by the transistor netlist: the SystemVerilog in rtl/, built by `make logic`
* The deck binds the model: .model sar_logic_cosim d_cosim simulation="$ROOT/build/logic/sar_logic.so" delay=100p
.subckt sar_logic CLK RST_N DEC TRACK TIE_EN HALVE_EN1 HALVE_EN2 HALVE_EN3 HALVE_EN4
+ SHARE_EN2 SHARE_EN3 SHARE_EN4 SHARE_EN5 SHARE_EN6 SHARE_EN7 SHARE_EN8 SHARE_EN9 SHARE_EN10
+ CMP_EN DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DVALID VDDD VSS

* input pins, each loaded like a standard-cell input
XWC CLK VSS cparasitic c=2f
XWR RST_N VSS cparasitic c=2f
XWD DEC VSS cparasitic c=2f
AIN [DEC RST_N CLK] [d_dec d_rst_n d_clk] sar_logic_in
.model sar_logic_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=20p fall_delay=20p)

* vector order is MSB first: {dvalid, dout[9:0], cmp_en, share[10:2], halve[4:1], tie, track}
ALOG [d_dec d_rst_n d_clk]
+ [d_dvalid d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+  d_cmp_en d_share10 d_share9 d_share8 d_share7 d_share6 d_share5 d_share4 d_share3 d_share2
+  d_halve4 d_halve3 d_halve2 d_halve1 d_tie d_track] null sar_logic_cosim

AOUT [d_dvalid d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+  d_cmp_en d_share10 d_share9 d_share8 d_share7 d_share6 d_share5 d_share4 d_share3 d_share2
+  d_halve4 d_halve3 d_halve2 d_halve1 d_tie d_track]
+ [DVALID DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+  CMP_EN SHARE_EN10 SHARE_EN9 SHARE_EN8 SHARE_EN7 SHARE_EN6 SHARE_EN5 SHARE_EN4 SHARE_EN3 SHARE_EN2
+  HALVE_EN4 HALVE_EN3 HALVE_EN2 HALVE_EN1 TIE_EN TRACK] sar_logic_out
.model sar_logic_out dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)
.ends sar_logic
