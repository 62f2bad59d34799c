* sar_comparator input-referred noise at the start of evaluation, .noise estimate

* default sparse solver, because KLU breaks .noise
.options method=gear reltol=1e-4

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

* inputs at VDD/2 through noiseless 2 kOhm onto the summing nodes' 1 pF
* The summing nodes' own kT/C is counted in the model, so the source resistors stay out
* of the comparator's figure. The noise input sits right at INP, so its gain stays flat.
VCM cm 0 {vdd/2}
RINP cm sum_p 2k noisy=0
RINN cm sum_n 2k noisy=0
XCP sum_p vss cap_cmim w=25.8u l=25.8u
XCN sum_n vss cap_cmim w=25.8u l=25.8u
VINP sum_p inp dc 0 ac 1
VINN sum_n inn dc 0

* clock high at DC for the operating point of .noise, then low at DC for the transient
VCLK clk_src 0 dc {vdd} pulse(0 {vdd} 5n 200p 200p 40n 100n)
RCLK clk_src clk 1k

XDUT inp inn clk ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 ofs7 dec dump_n vdda vss sar_comparator

* loads
XWDEC dec vss cparasitic c=5f
XWDUMP dump_n vss cparasitic c=5f

* operating point frozen at the start of evaluation
* ngspice has no periodic noise analysis, so the StrongARM is linearized with its tail on and
* its drains and latch outputs still at VDDA. The 1 MH chokes hold those nodes at DC only.
* In the transient they start from the precharge state with no current and stay open.
LHDP xdut.drain_p vdda 1meg
LHDN xdut.drain_n vdda 1meg
LHOM xdut.outm vdda 1meg
LHOP xdut.outp vdda 1meg

.control
* input-referred density, INP against INN
noise v(xdut.drain_p, xdut.drain_n) vinp dec 20 1k 100g
setplot noise1
wrdata noise_density.txt inoise_spectrum
setplot noise2
let total_uv = inoise_total * 1e6
echo "inoise_total_uv = $&total_uv"

* integration time: clock at half supply to the latch outputs leaving VDDA by 5%
alter vclk dc = 0
* The timing transient runs at abstol = 1e-10. At the default 1e-12 it can stop at its first
* step (timestep too small on sum_p), and where both run they agree within 0.01 ns.
option abstol=1e-10
save vdda clk xdut.outm xdut.outp
tran 20p 15n
let vsupply = v(vdda)[0]
let n = length(time)
let t_clock = 0
let t_latch = 0
let k = 1
while k < n
  if (t_clock = 0) & (v(clk)[k] > vsupply / 2)
    let t_clock = time[k]
  end
  if (t_clock > 0) & (t_latch = 0) & ((v(xdut.outm)[k] + v(xdut.outp)[k]) / 2 < 0.95 * vsupply)
    let t_latch = time[k]
  end
  let k = k + 1
end
let integration_ns = 0
if t_latch > 0
  let integration_ns = (t_latch - t_clock) * 1e9
end
echo "integration_ns = $&integration_ns"
.endc

.end
