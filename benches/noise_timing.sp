* sar_comparator integration time at the start of evaluation, for the noise estimate

* KLU is about three times faster on the extracted netlist, and this deck runs no .noise
.options method=gear reltol=1e-4 klu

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

* inputs at VDD/2 through 2 kOhm onto the summing nodes' 1 pF, as in the noise deck
VCM cm 0 {vdd/2}
RINP cm inp 2k
RINN cm inn 2k
XCP inp vss cap_cmim w=25.8u l=25.8u
XCN inn vss cap_cmim w=25.8u l=25.8u

* one evaluation from the precharge state
VCLK clk_src 0 pulse(0 {vdd} 1n 200p 200p 40n 100n)
RCLK clk_src clk 1k

XDUT inp inn clk ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 ofs7 dec dump_n vdda vss sar_comparator

* loads
XWDEC dec vss cparasitic c=5f
XWDUMP dump_n vss cparasitic c=5f

.control
* integration time: clock at half supply to the latch outputs leaving VDDA by 5%
save vdda clk xdut.outm xdut.outp
tran 20p 10n
let vsupply = v(vdda)[0]
let common = (v(xdut.outm) + v(xdut.outp)) / 2
let n = length(time)
let t_clock = 0
let t_latch = 0
let k = 1
while k < n
  let j = k - 1
  if (t_clock = 0) & (v(clk)[k] >= vsupply / 2)
    let t_clock = time[j] + (time[k] - time[j]) * (vsupply / 2 - v(clk)[j]) / (v(clk)[k] - v(clk)[j])
  end
  if (t_clock > 0) & (t_latch = 0) & (common[k] < 0.95 * vsupply)
    let t_latch = time[j] + (time[k] - time[j]) * (0.95 * vsupply - common[j]) / (common[k] - common[j])
  end
  let k = k + 1
end

* no figure when the latch never left VDDA, so the run fails
if t_latch > t_clock
  let integration_ns = (t_latch - t_clock) * 1e9
  echo "integration_ns = $&integration_ns"
end
.endc

.end
