* Driver non-overlap: smallest gap between switches that share a node
.model sar_logic_cosim d_cosim simulation="$ROOT/build/logic/sar_logic.so" delay=100p
.param tdec=5n

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VCLK clk_src 0 pulse(0 {vdd} 10n 200p 200p 31.05n 62.5n)
RCLK clk_src clk 1k
VRST rst_src 0 pwl(0 0 40n 0 40.5n {vddd})
RRST rst_src rst_n 1k
* comparator stand-in: decides 1 at tdec into every high phase, through 2 kOhm
VDN dn_src 0 pulse({vdd} 0 {10n+tdec} 200p 200p 8n 62.5n)
RDN dn_src dump_n 2k
VDEC dec_src 0 {vddd}
RDEC dec_src dec 1k

XL clk rst_n dec track tie_en he1 he2 he3 he4 se2 se3 se4 se5 se6 se7 se8 se9 se10 cmp_en
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dvalid vddd 0 sar_logic
XD clk track tie_en he1 he2 he3 he4 se2 se3 se4 se5 se6 se7 se8 se9 se10 cmp_en dump_n
+ sample sample_b pre_b clr rpre_b hold tie halve1 halve2 halve3 halve4
+ share2 share3 share4 share5 share6 share7 share8 share9 share10
+ dump2 dump3 dump4 dump5 dump6 dump7 dump8 dump9 dump10 cmpclk vdda 0 sar_drivers

* switch gate loads
XLS sample 0 cparasitic c=20f
XLSB sample_b 0 cparasitic c=20f
XLP pre_b 0 cparasitic c=60f
XLC clr 0 cparasitic c=60f
XLR rpre_b 0 cparasitic c=30f
XLH hold 0 cparasitic c=10f
XLT tie 0 cparasitic c=60f
XLH1 halve1 0 cparasitic c=10f
XLH2 halve2 0 cparasitic c=10f
XLH3 halve3 0 cparasitic c=10f
XLH4 halve4 0 cparasitic c=10f
XLK cmpclk 0 cparasitic c=15f

* xtrtol=7 keeps the truncation tolerance that the XSPICE devices would otherwise lower to 1
.options method=gear reltol=1e-4 xtrtol=7 klu
.tran 1n 1150n
.control
save vdda clk sample_b sample pre_b clr rpre_b hold tie halve1 halve2 halve3 halve4 share2 share3 share4 share5 share6 share7 share8 share9 share10 dump2 dump3 dump4 dump5 dump6 dump7 dump8 dump9 dump10 cmpclk
foreach td 5n 27n
  alterparam tdec = $td
  reset
  run
  meas tran vdd_run find v(vdda) at=1n
  let h = vdd_run/2
  meas tran g_rpre_tie trig v(rpre_b) val=h rise=1 targ v(tie) val=h rise=1
  meas tran g_clr_tie trig v(clr) val=h fall=1 targ v(tie) val=h rise=1
  meas tran g_tie_h1 trig v(tie) val=h fall=1 targ v(halve1) val=h rise=1
  meas tran g_h1_h2 trig v(halve1) val=h fall=1 targ v(halve2) val=h rise=1
  meas tran g_h2_h3 trig v(halve2) val=h fall=1 targ v(halve3) val=h rise=1
  meas tran g_h3_h4 trig v(halve3) val=h fall=1 targ v(halve4) val=h rise=1
  meas tran g_hold_smp trig v(hold) val=h fall=1 targ v(sample) val=h rise=1
  meas tran g_smp_hold trig v(sample) val=h fall=1 targ v(hold) val=h rise=1
  meas tran g_sh_smp trig v(share2) val=h fall=1 targ v(sample) val=h rise=2
  meas tran g_sh_pre trig v(share2) val=h fall=1 targ v(pre_b) val=h fall=2
  meas tran g_d2 trig v(dump2) val=h fall=1 targ v(share2) val=h rise=1
  meas tran g_d3 trig v(dump3) val=h fall=1 targ v(share3) val=h rise=1
  meas tran g_d4 trig v(dump4) val=h fall=1 targ v(share4) val=h rise=1
  meas tran g_d5 trig v(dump5) val=h fall=1 targ v(share5) val=h rise=1
  meas tran g_d6 trig v(dump6) val=h fall=1 targ v(share6) val=h rise=1
  meas tran g_d7 trig v(dump7) val=h fall=1 targ v(share7) val=h rise=1
  meas tran g_d8 trig v(dump8) val=h fall=1 targ v(share8) val=h rise=1
  meas tran g_d9 trig v(dump9) val=h fall=1 targ v(share9) val=h rise=1
  meas tran g_d10 trig v(dump10) val=h fall=1 targ v(share10) val=h rise=1
  meas tran t_rpre when v(rpre_b)=h rise=1
  meas tran t_pre when v(pre_b)=h rise=1
  meas tran t_clr when v(clr)=h fall=1
  meas tran t_smp when v(sample)=h fall=1
  meas tran w_dump2 trig v(dump2) val=h rise=1 targ v(dump2) val=h fall=1
  let gd = min(g_d2, min(g_d3, min(g_d4, min(g_d5, min(g_d6, min(g_d7, min(g_d8, min(g_d9, g_d10))))))))
  let gall = min(gd, min(g_rpre_tie, min(g_clr_tie, min(g_tie_h1, min(g_h1_h2, min(g_h2_h3, min(g_h3_h4, min(g_hold_smp, min(g_smp_hold, min(g_sh_smp, g_sh_pre))))))))))
  let skew_ns = (max(t_rpre, max(t_pre, max(t_clr, t_smp))) - min(t_rpre, min(t_pre, min(t_clr, t_smp))))*1e9
  let tie_ns = min(g_rpre_tie, g_clr_tie)*1e9
  let halve_ns = min(g_tie_h1, min(g_h1_h2, min(g_h2_h3, g_h3_h4)))*1e9
  let track_ns = min(g_hold_smp, min(g_smp_hold, min(g_sh_smp, g_sh_pre)))*1e9
  let gns = gall*1e9
  let gdns = gd*1e9
  let wns = w_dump2*1e9
  echo "gap_tie_ns = $&tie_ns"
  echo "gap_halve_ns = $&halve_ns"
  echo "gap_track_ns = $&track_ns"
  echo "gap_min_ns = $&gns"
  echo "sampling_skew_ns = $&skew_ns"
  echo "gap_dump_share_ns = $&gdns"
  echo "dump_width_ns = $&wns"
end
.endc
.end
