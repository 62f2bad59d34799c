* sar_comparator offset trim: step, range and residual over temperature

.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=0 code6=0 code7=1
.options method=gear reltol=1e-3 noopiter
.csparam supply={vdd}

* supplies and trim code
VDDA vdda 0 {vdd}
VSS vss 0 0
VOFS0 ofs0_src 0 {code0*vdd}
VOFS1 ofs1_src 0 {code1*vdd}
VOFS2 ofs2_src 0 {code2*vdd}
VOFS3 ofs3_src 0 {code3*vdd}
VOFS4 ofs4_src 0 {code4*vdd}
VOFS5 ofs5_src 0 {code5*vdd}
VOFS6 ofs6_src 0 {code6*vdd}
VOFS7 ofs7_src 0 {code7*vdd}
ROF0 ofs0 ofs0_src 1k
ROF1 ofs1 ofs1_src 1k
ROF2 ofs2 ofs2_src 1k
ROF3 ofs3 ofs3_src 1k
ROF4 ofs4 ofs4_src 1k
ROF5 ofs5 ofs5_src 1k
ROF6 ofs6 ofs6_src 1k
ROF7 ofs7 ofs7_src 1k

* inputs around VDD/2, with a planted offset in series with INP
VCM cm 0 {vdd/2}
VDP inp_src cm dc 0
VDN inn_src cm dc 0
VPLANT inp_plant inp_src dc 0
RINP inp_plant inp 2k
RINN inn_src inn 2k

* clock driver, one evaluation from reset
VCLK clk_src 0 pulse(0 {vdd} 1n 200p 200p 20n 40n)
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
save dec

* offset at each code, by bisection
let codes = vector(5)
let codes[0] = 128
let codes[1] = 127
let codes[2] = 129
let codes[3] = 0
let codes[4] = 255
let offsets = vector(5)
let index = 0
while index < 5
  let code = codes[index]
  let bit = 0
  while bit < 8
    let weight = 2^bit
    let level = (floor(code / weight) - 2 * floor(code / (2 * weight))) * supply
    alter vofs$&bit dc = level
    let bit = bit + 1
  end
  let low = -40m
  let high = 40m
  let step = 0
  while step < 13
    let middle = (low + high) / 2
    let plus = middle / 2
    let minus = -middle / 2
    alter vdp dc = plus
    alter vdn dc = minus
    tran 100p 6n
    let last = length(time) - 1
    if v(dec)[last] > supply / 2
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  let offsets[index] = (low + high) / 2
  let index = index + 1
end

let down = abs(offsets[1] - offsets[0])
let up = abs(offsets[2] - offsets[0])
let trim_step = down
if up > down
  let trim_step = up
end
let range_neg = abs(offsets[3] - offsets[0])
let range_pos = abs(offsets[4] - offsets[0])
if offsets[3] < offsets[4]
  let range_neg = abs(offsets[4] - offsets[0])
  let range_pos = abs(offsets[3] - offsets[0])
end

* planted 15 mV, code found at 27 C by a search over the code
alter vplant dc = 15m
alter vdp dc = 0
alter vdn dc = 0
option temp = 27
let code = 0
let bit = 7
while bit >= 0
  let trial = code + 2^bit
  let index = 0
  while index < 8
    let weight = 2^index
    let level = (floor(trial / weight) - 2 * floor(trial / (2 * weight))) * supply
    alter vofs$&index dc = level
    let index = index + 1
  end
  tran 100p 6n
  let last = length(time) - 1
  if v(dec)[last] < supply / 2
    let code = trial
  end
  destroy all
  let bit = bit - 1
end
let index = 0
while index < 8
  let weight = 2^index
  let level = (floor(code / weight) - 2 * floor(code / (2 * weight))) * supply
  alter vofs$&index dc = level
  let index = index + 1
end

* residual offset at that code, at 0 C and 85 C, and 27 C for reference
let residuals = vector(3)
let temps = vector(3)
let temps[0] = 0
let temps[1] = 85
let temps[2] = 27
let index = 0
while index < 3
  let celsius = temps[index]
  option temp = $&celsius
  let low = -40m
  let high = 40m
  let step = 0
  while step < 13
    let middle = (low + high) / 2
    let plus = middle / 2
    let minus = -middle / 2
    alter vdp dc = plus
    alter vdn dc = minus
    tran 100p 6n
    let last = length(time) - 1
    if v(dec)[last] > supply / 2
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  let residuals[index] = abs((low + high) / 2)
  let index = index + 1
end
let residual = residuals[0]
if residuals[1] > residual
  let residual = residuals[1]
end

let step_mv = trim_step * 1000
let neg_mv = range_neg * 1000
let pos_mv = range_pos * 1000
let min_mv = pos_mv
if neg_mv < min_mv
  let min_mv = neg_mv
end
let residual_mv = residual * 1000
let res0_mv = residuals[0] * 1000
let res85_mv = residuals[1] * 1000
let res27_mv = residuals[2] * 1000
let nominal_mv = offsets[0] * 1000
echo "trim_step_mv = $&step_mv"
echo "trim_range_neg_mv = $&neg_mv"
echo "trim_range_pos_mv = $&pos_mv"
echo "trim_range_min_mv = $&min_mv"
echo "trim_residual_mv = $&residual_mv"
echo "trim_residual_0c_mv = $&res0_mv"
echo "trim_residual_85c_mv = $&res85_mv"
echo "trim_residual_27c_mv = $&res27_mv"
echo "trim_code_planted = $&code"
echo "offset_nominal_mv = $&nominal_mv"
.endc

.end
