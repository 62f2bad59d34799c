* Whole converter from reset: codes of five DC inputs at code centres
* the top level is not a listed cell, so the drawn blocks' layouts reach it
.include $ROOT/circuits/sar10.spice
.model sar_logic_cosim d_cosim simulation="$ROOT/build/logic/sar_logic.so" delay=100p
* inputs at the centres of codes 15, 260, 512, 765 and 1008, the same list as in .control
.param v1={vdd*15.5/1024} v2={vdd*260.5/1024} v3={vdd*512.5/1024}
.param v4={vdd*765.5/1024} v5={vdd*1008.5/1024}

* supplies ramp up from zero, and the run starts from there rather than an operating point
VDDA vdda 0 pwl(0 0 5n {vdd})
VDDD vddd 0 pwl(0 0 5n {vddd})

* 16 MHz clock and reset, through 1 kOhm with 200 ps edges
VCLK clk_src 0 pulse(0 {vddd} 10n 200p 200p 31.05n 62.5n)
RCLK clk_src clk 1k
VRST rst_src 0 pwl(0 0 40n 0 40.5n {vddd})
RRST rst_src rst_n 1k

* input through 2 kOhm, stepped with 1 ns edges in cycle 14, before each track window opens
* (the first conversion after reset converts v1 and is output with DVALID low)
VIN vin_src 0 pwl(0 {v1} 2069.5n {v1} 2070.5n {v2} 3069.5n {v2} 3070.5n {v3}
+ 4069.5n {v3} 4070.5n {v4} 5069.5n {v4} 5070.5n {v5})
RIN vin_src vin 2k
* the multiplexer's output capacitance, about 0.5 pF; without it vin is a stiff node at ss_cold
XCIN vin 0 cap_cmim w=18u l=18u

* trims at their nominal codes (offset 128, slope 8)
RT0 ofs0 0 1k
RT1 ofs1 0 1k
RT2 ofs2 0 1k
RT3 ofs3 0 1k
RT4 ofs4 0 1k
RT5 ofs5 0 1k
RT6 ofs6 0 1k
RT7 ofs7 vdda 1k
RS0 slp0 0 1k
RS1 slp1 0 1k
RS2 slp2 0 1k
RS3 slp3 vdda 1k

XADC vin clk rst_n ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 ofs7 slp0 slp1 slp2 slp3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dvalid vdda vddd 0 sar10

* ngspice lowers the truncation tolerance to 1 when XSPICE devices are present; xtrtol=50 takes
* 40% fewer Newton iterations than 7 and moves S - R at the decisions by at most 0.12 mV
* (doc/design_notes.md, Simulation cost)
.options method=gear reltol=1e-4 xtrtol=50 klu
.tran 4n 6040n uic
.control
save vdda vin d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dvalid
run
meas tran vdd_run find v(vdda) at=10n
let h = vdd_run/2
let worst = 0
let dvalid_errors = 0
let n = 0
foreach k 15 15 260 512 765 1008
  let t = 1040e-9 + n*1000e-9
  meas tran b0 find v(d0) at=t
  meas tran b1 find v(d1) at=t
  meas tran b2 find v(d2) at=t
  meas tran b3 find v(d3) at=t
  meas tran b4 find v(d4) at=t
  meas tran b5 find v(d5) at=t
  meas tran b6 find v(d6) at=t
  meas tran b7 find v(d7) at=t
  meas tran b8 find v(d8) at=t
  meas tran b9 find v(d9) at=t
  meas tran bv find v(dvalid) at=t
  let code = (b0 gt h) + 2*(b1 gt h) + 4*(b2 gt h) + 8*(b3 gt h) + 16*(b4 gt h) + 32*(b5 gt h) + 64*(b6 gt h) + 128*(b7 gt h) + 256*(b8 gt h) + 512*(b9 gt h)
  let valid = bv gt h
  let err = abs(code - $k)
  if n = 0
    let dvalid_errors = dvalid_errors + valid
  else
    let dvalid_errors = dvalid_errors + 1 - valid
    if err > worst
      let worst = err
    end
  end
  echo "conversion $&n: input code $k, output $&code, dvalid $&valid"
  let n = n + 1
end
echo "code_error_lsb = $&worst"
echo "dvalid_errors = $&dvalid_errors"
.endc
.end
