* sar_comparator offset trim: step, range and residual over temperature

.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=0 code6=0 code7=1
.options method=gear reltol=1e-3 noopiter klu
.csparam supply={vdd}
* the model benches set this to 0, because they read neither range
.csparam ranges=1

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

* Each search below is a bisection of the input, one evaluation a step. The windows sit
* slightly off centre, so that no step lands exactly on the balance point of a mismatch-free
* run, where the latch would never split. A figure beyond its window reads as the window's
* edge: 0.32 mV for a step, 2 mV for a residual, 8 and 40 mV for the range. The residual's
* window is wide enough for the drift of a part with mismatch, where the model benches run it.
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

* searches: codes 128, 127, 129, 0 and 255 at the corner's temperature, the planted
* offset's code at 27 C, then the offset left at that code at 0 C and 85 C
let codes = vector(8)
let codes[0] = 128
let codes[1] = 127
let codes[2] = 129
let codes[3] = 0
let codes[4] = 255
let steps = vector(8)
let steps[0] = 12
let steps[1] = 6
let steps[2] = 6
let steps[3] = 6 * ranges
let steps[4] = 6 * ranges
let steps[5] = 8
let steps[6] = 9
let steps[7] = 9
let results = vector(8)
let search = 0
while search < 8
  let code = codes[search]
  let low = -32m
  let high = 32.03m
  if (search = 1) | (search = 2)
    let low = results[0] - 0.32m
    let high = results[0] + 0.33m
  end
  if search = 3
    let low = results[0] + 8m
    let high = results[0] + 40m
  end
  if search = 4
    let low = results[0] - 40m
    let high = results[0] - 8m
  end
  if search = 5
    * Half a step of input against the planted offset makes the search round to the
    * nearest code instead of the next one above.
    let nearest = -(results[1] - results[2]) / 4
    alter vplant dc = 15m
    option temp = 27
  end
  if search = 6
    option temp = 0
  end
  if search = 7
    option temp = 85
  end
  if search >= 6
    let low = -2m
    let high = 2.01m
  end

  * trim code onto the pins
  if search < 6
    let bit = 0
    while bit < 8
      let weight = 2^bit
      let level = (floor(code / weight) - 2 * floor(code / (2 * weight))) * supply
      alter vofs$&bit dc = level
      let bit = bit + 1
    end
  end

  let step = 0
  while step < steps[search]
    if search = 5
      * code search, MSB first: a bit stays while the planted offset still wins
      let trial = code + 2^(7 - step)
      let bit = 0
      while bit < 8
        let weight = 2^bit
        let level = (floor(trial / weight) - 2 * floor(trial / (2 * weight))) * supply
        alter vofs$&bit dc = level
        let bit = bit + 1
      end
      alter vdp dc = nearest / 2
      alter vdn dc = -nearest / 2
    else
      let middle = (low + high) / 2
      let plus = middle / 2
      let minus = -middle / 2
      alter vdp dc = plus
      alter vdn dc = minus
    end
    tran 100p 30n
    let last = length(time) - 1
    let spread = abs(v(xdut.outm) - v(xdut.outp))
    meas tran decided when spread = $&settled rise=1
    if decided > slowest
      let slowest = decided
    end
    if search = 5
      if v(xdut.outp)[last] < v(xdut.outm)[last]
        let code = trial
      end
    else
      if v(xdut.outp)[last] > v(xdut.outm)[last]
        let high = middle
      else
        let low = middle
      end
    end
    destroy all
    let step = step + 1
  end

  if search = 5
    let results[5] = code
    let bit = 0
    while bit < 8
      let weight = 2^bit
      let level = (floor(code / weight) - 2 * floor(code / (2 * weight))) * supply
      alter vofs$&bit dc = level
      let bit = bit + 1
    end
  else
    let results[search] = (low + high) / 2
  end
  let search = search + 1
end

* figures
let nominal_mv = results[0] * 1000
let down_mv = abs(results[1] - results[0]) * 1000
let up_mv = abs(results[2] - results[0]) * 1000
let step_mv = down_mv
if up_mv > down_mv
  let step_mv = up_mv
end
let pos_mv = abs(results[3] - results[0]) * 1000
let neg_mv = abs(results[4] - results[0]) * 1000
let min_mv = pos_mv
if neg_mv < pos_mv
  let min_mv = neg_mv
end
let signed0_mv = results[6] * 1000
let signed85_mv = results[7] * 1000
let res0_mv = abs(signed0_mv)
let res85_mv = abs(signed85_mv)
let residual_mv = res0_mv
if res85_mv > res0_mv
  let residual_mv = res85_mv
end
let code = results[5]
let slowest_ns = (slowest - 1n) * 1e9
echo "trim_step_mv = $&step_mv"
if ranges = 1
  echo "trim_range_neg_mv = $&neg_mv"
  echo "trim_range_pos_mv = $&pos_mv"
  echo "trim_range_min_mv = $&min_mv"
end
echo "trim_residual_mv = $&residual_mv"
echo "trim_residual_0c_mv = $&res0_mv"
echo "trim_residual_85c_mv = $&res85_mv"
echo "trim_residual_signed_0c_mv = $&signed0_mv"
echo "trim_residual_signed_85c_mv = $&signed85_mv"
echo "trim_code_planted = $&code"
echo "offset_nominal_mv = $&nominal_mv"
echo "trim_settle_ns = $&slowest_ns"
.endc

.end
