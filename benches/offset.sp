* sar_comparator input offset at trim code 128, by bisection

.options method=gear reltol=1e-3 noopiter klu
.csparam supply={vdd}

* supplies and static trim at code 128
VDDA vdda 0 {vdd}
VSS vss 0 0
VHI ofs_hi 0 {vdd}
ROF7 ofs7 ofs_hi 1k
ROF0 ofs0 vss 1k
ROF1 ofs1 vss 1k
ROF2 ofs2 vss 1k
ROF3 ofs3 vss 1k
ROF4 ofs4 vss 1k
ROF5 ofs5 vss 1k
ROF6 ofs6 vss 1k

* inputs around VDD/2
VCM cm 0 {vdd/2}
VDP inp_src cm dc 0
VDN inn_src cm dc 0
RINP inp_src inp 2k
RINN inn_src inn 2k
* the summing nodes' own 1 pF, which takes the latch's kickback as the DAC does
XCP inp vss cap_cmim w=25.8u l=25.8u
XCN inn vss cap_cmim w=25.8u l=25.8u

* clock driver, one evaluation from reset, still high when each step ends
VCLK clk_src 0 pulse(0 {vdd} 1n 200p 200p 40n 80n)
RCLK clk_src clk_in 1k
XDP1 clk_b clk_in vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDN1 clk_b clk_in vss vss sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XDP2 clk clk_b vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDN2 clk clk_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

XDUT inp inn clk ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 ofs7 dec dump_n vdda vss sar_comparator

* loads
XGP1 g1 dump_n vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGN1 g1 dump_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGP2 g2 dump_n vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGN2 g2 dump_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGP3 g3 dump_n vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGN3 g3 dump_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XWDUMP dump_n vss cparasitic c=5f
XLP1 dec_b dec vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN1 dec_b dec vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWDEC dec vss cparasitic c=5f

.control
save xdut.outm xdut.outp

* A step counts only once the latch outputs have split to 90% of the supply. In an undecided
* step the measure fails, and because its value is used below, the whole run is void instead
* of counting the step as S < R.
* Each step stops as soon as one latch output is below 5% of the supply, which takes 4 to 6 ns,
* and otherwise runs to 30 ns. The decision is read from the latch outputs at that point, since
* DEC follows them a few hundred ps later.
let settled = 0.9 * supply
let floor = 0.05 * supply
stop when v(xdut.outm) < $&floor
stop when v(xdut.outp) < $&floor
let slowest = 0
* The window sits 30 uV off centre, so that no step lands exactly on the balance point of a
* mismatch-free run, where the latch would never split.
let low = -60m
let high = 60.03m
let step = 0
while step < 11
  let middle = (low + high) / 2
  let plus = middle / 2
  let minus = -middle / 2
  alter vdp dc = plus
  alter vdn dc = minus
  tran 100p 30n
  let last = length(time) - 1
  let spread = abs(v(xdut.outm) - v(xdut.outp))
  meas tran decided when spread = $&settled rise=1
  if decided > slowest
    let slowest = decided
  end
  if v(xdut.outp)[last] > v(xdut.outm)[last]
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let offset = (low + high) / 2 * 1000
let slowest_ns = (slowest - 1n) * 1e9
echo "offset_mv = $&offset"
echo "offset_settle_ns = $&slowest_ns"
.endc

.end
