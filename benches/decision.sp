* sar_comparator decision time at 0.5 mV overdrive, both signs

.param overdrive=0.5m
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

* inputs around VDD/2 through 2 kOhm onto 1 pF, the summing nodes' own load,
* +overdrive in the first evaluation and -overdrive in the second
VCM cm 0 {vdd/2}
VDP inp_src cm pwl(0 {overdrive/2} 50n {overdrive/2} 55n {-overdrive/2})
VDN inn_src cm pwl(0 {-overdrive/2} 50n {-overdrive/2} 55n {overdrive/2})
RINP inp_src inp 2k
RINN inn_src inn 2k
XCP inp vss cap_cmim w=25.8u l=25.8u
XCN inn vss cap_cmim w=25.8u l=25.8u

* comparator clock through the drivers' output stage: a minimum inverter, then 2u / 1u onto the
* clock line's 5 fF, as CMPCLK is driven in the converter
VCLK clk_src 0 pulse(0 {vdd} 10n 200p 200p 31.05n 62.5n)
RCLK clk_src clk_in 1k
XDP1 clk_b clk_in vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDN1 clk_b clk_in vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDP2 clk clk_b vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDN2 clk clk_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWCK clk vss cparasitic c=5f

* DUMP_N drives the dump one-shot's minimum inverter in the drivers
XLP1 deci dump_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLN1 deci dump_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWDN dump_n vss cparasitic c=2f

XDUT inp inn clk ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 ofs7 dec dump_n vdda vss sar_comparator

* logic input on DEC
XWDEC dec vss cparasitic c=2f

.control
save vdda clk dump_n dec xdut.outp i(vdda)
tran 20p 125n

let vsupply = v(vdda)[0]
let half = vsupply / 2
let n = length(time)

* 50% crossings: CLK rising, then the output that moved
let t_clk1 = 0
let t_out1 = 0
let t_clk2 = 0
let t_out2 = 0
let k = 1
while k < n
  let tk = time[k]
  if (t_clk1 = 0) & (tk > 5n) & (v(clk)[k] > half)
    let t_clk1 = tk
  end
  if (t_clk1 > 0) & (t_out1 = 0) & (tk < 45n) & (v(dump_n)[k] < half)
    let t_out1 = tk
  end
  if (t_clk2 = 0) & (tk > 65n) & (v(clk)[k] > half)
    let t_clk2 = tk
  end
  if (t_clk2 > 0) & (t_out2 = 0) & (tk < 110n) & (v(xdut.outp)[k] < half)
    let t_out2 = tk
  end
  let k = k + 1
end

* DEC sampled late in each reset phase
let dec_pos = v(dec)[n - 1] * 0
let k = 1
while k < n
  if (time[k] < 70n)
    let dec_pos = v(dec)[k]
  end
  let k = k + 1
end
let dec_neg = v(dec)[n - 1]

let window = 31n
let delay1 = window
let delay2 = window
if t_out1 > 0
  let delay1 = t_out1 - t_clk1
end
if t_out2 > 0
  let delay2 = t_out2 - t_clk2
end
let worst = delay1
if delay2 > worst
  let worst = delay2
end
if (dec_pos < half) | (dec_neg > half)
  let worst = window
end

* energy per decision over both cycles, VDDA only
let supply = -i(vdda) * vsupply
let energy = integ(supply)
let e_total = energy[n - 1] - 0
let e_decision = (energy[n - 1] - energy[0]) / 2

let worst_ns = worst * 1e9
let pos_ns = delay1 * 1e9
let neg_ns = delay2 * 1e9
let e_fj = e_decision * 1e15
echo "decision_ns = $&worst_ns"
echo "decision_pos_ns = $&pos_ns"
echo "decision_neg_ns = $&neg_ns"
echo "dec_after_pos = $&dec_pos"
echo "dec_after_neg = $&dec_neg"
echo "energy_fj = $&e_fj"
.endc

.end
