* Analog supply power at 1 MS/s, over two conversions after the first, logic excluded
* the top level is not a listed cell, so the drawn blocks' layouts reach it
.include $ROOT/circuits/sar10.spice
.model sar_logic_cosim d_cosim simulation="$ROOT/build/logic/sar_logic.so" delay=100p
.param v2={vdd*260.5/1024} v3={vdd*512.5/1024} v4={vdd*765.5/1024}

* supplies ramp up from zero, and the run starts from there rather than an operating point
VDDA vdda 0 pwl(0 0 5n {vdd})
VDDD vddd 0 pwl(0 0 5n {vddd})

* 16 MHz clock and reset, through 1 kOhm with 200 ps edges
VCLK clk_src 0 pulse(0 {vddd} 10n 200p 200p 31.05n 62.5n)
RCLK clk_src clk 1k
VRST rst_src 0 pwl(0 0 40n 0 40.5n {vddd})
RRST rst_src rst_n 1k

* input through 2 kOhm, a new level as each track window opens
VIN vin_src 0 pwl(0 {v2} 1069.5n {v2} 1070.5n {v4} 2069.5n {v4} 2070.5n {v3})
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
.tran 4n 3010n uic
.control
save vdda vdda#branch
run
* the window spans two whole conversions, from the first DOUT update on
meas tran iavg avg i(vdda) from=1010n to=3010n
meas tran vdd_run find v(vdda) at=10n
let power_uw = -iavg*vdd_run*1e6
echo "power_uw = $&power_uw"
.endc
.end
