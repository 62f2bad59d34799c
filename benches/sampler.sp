Sampler tracking error and injection

.options method=gear reltol=1e-4

* supply and input source
Vsupply VDDA 0 {vdd}
Vsource source 0 pwl(0 0 100n 0 100.1n {vdd} 400n {vdd} 400.1n 0
+ 700n 0 700.1n {vdd/16} 1000n {vdd/16} 1000.1n {15*vdd/16})
Rsource source VIN 2k

* sampling clock, SAMPLE high from 5 ns to 950 ns and from 1000 ns to 1250 ns
Vclock clock_b 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 950n 0 950.1n {vdd}
+ 1000n {vdd} 1000.1n 0 1250n 0 1250.1n {vdd})
Rclock clock_b clock_in 1k
XIN1 SAMPLE clock_in VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP1 SAMPLE clock_in VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN2 SAMPLE_B SAMPLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP2 SAMPLE_B SAMPLE VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VSS VSS 0 0

XDUT VIN S R SAMPLE SAMPLE_B VDDA VSS sar_sampler

* 1 pF on S and on R
XCS1 S VSS cap_cmim w=12.9u l=12.9u
XCS2 S VSS cap_cmim w=12.9u l=12.9u
XCS3 S VSS cap_cmim w=12.9u l=12.9u
XCS4 S VSS cap_cmim w=12.9u l=12.9u
XCR1 R VSS cap_cmim w=12.9u l=12.9u
XCR2 R VSS cap_cmim w=12.9u l=12.9u
XCR3 R VSS cap_cmim w=12.9u l=12.9u
XCR4 R VSS cap_cmim w=12.9u l=12.9u

* S and R float while the switch is open, which is where the AC hold run takes its operating point;
* at ss_cold with mismatch every DC method failed there and ngspice fell back to a transient op.
* 10 MOhm to VDD/2 gives that point, and opens 1 ns into the transient, long before any measure.
* At 1 MHz it changes |Z| of S by 0.01%
Vmid mid 0 {vdd/2}
Vprobe probe 0 pwl(0 1 1n 1 1.1n 0)
SPS S mid probe 0 probe_switch
SPR R mid probe 0 probe_switch
.model probe_switch sw vt=0.5 vh=0.1 ron=10meg roff=1e16

* AC probe for the hold capacitance of S, no current in the transient
Iprobe 0 S dc 0 ac 1

.control
save v(S) v(VIN) v(VDDA) v(SAMPLE) v(SAMPLE_B)
op
ac lin 1 1meg 1meg
let hold_ac = 1/(2*pi*1e6*abs(v(S)))
set hold_value = "$&hold_ac"

* a 1 ns maximum step: the injection figures scatter by about 0.02 fC (0.02 LSB) whatever the step
* from 0.02 to 1 ns (0.159 to 0.173 and 1.269 to 1.294 fC at tt), and 1 ns runs in 1.3 s against 6
tran 1n 1280n
meas tran supply find v(VDDA) at=10n
meas tran rise_end find v(S) at=350n
meas tran fall_end find v(S) at=650n
meas tran low_before find v(S) at=949.5n
meas tran low_after find v(S) at=970n
meas tran high_before find v(S) at=1249.5n
meas tran high_after find v(S) at=1270n

let hold_c = $hold_value
let lsb = supply/1024
let rise_error = abs(rise_end - supply)/lsb
let fall_error = abs(fall_end)/lsb
let track_error = rise_error
if fall_error > rise_error
  let track_error = fall_error
end

let low_charge = (low_after - low_before)*hold_c*1e15
let high_charge = (high_after - high_before)*hold_c*1e15
let injection = low_charge
if abs(high_charge) > abs(low_charge)
  let injection = high_charge
end
let hold_pf = hold_c*1e12
let rise_lsb = (rise_end - supply)/lsb
let fall_lsb = fall_end/lsb

echo "track_error_lsb = $&track_error"
echo "injection_fc = $&injection"
echo "hold_c_pf = $&hold_pf"
echo "track_rise_lsb = $&rise_lsb"
echo "track_fall_lsb = $&fall_lsb"
echo "injection_low_fc = $&low_charge"
echo "injection_high_fc = $&high_charge"
.endc

.end
