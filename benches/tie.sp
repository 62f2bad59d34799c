tie of the reference DAC to half supply

* tie as in cycle 3, half a clock period after the precharge opens
.param ttie=6n thigh=31.25n tedge=100p
.options method=gear reltol=1e-4 klu

VDDA vdda 0 {vdd}
VSS vss 0 0

* gate drivers: pulse source, 1 kOhm, sg13_lv inverter
.subckt bench_buf in out vdda vss
XN out mid vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP out mid vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
RS in mid 1k
.ends

* precharge and clear open at 4 ns, the tie closes 2 ns later for the rest of the high phase
VCLR clr_src 0 PULSE(0 {vdd} 4n {tedge} {tedge} 1 2)
VPRE pre_src 0 PULSE({vdd} 0 4n {tedge} {tedge} 1 2)
VTIE tie_src 0 PULSE({vdd} 0 {ttie} {tedge} {tedge} {thigh-2n} 1)
XBCLR clr_src clr vdda vss bench_buf
XBPRE pre_src rpre_b vdda vss bench_buf
XBTIE tie_src tie vdda vss bench_buf

* shares and halvings idle
RSH2 share2 vss 1k
RSH3 share3 vss 1k
RSH4 share4 vss 1k
RSH5 share5 vss 1k
RSH6 share6 vss 1k
RSH7 share7 vss 1k
RSH8 share8 vss 1k
RSH9 share9 vss 1k
RSH10 share10 vss 1k
RHV1 halve1 vss 1k
RHV2 halve2 vss 1k
RHV3 halve3 vss 1k
RHV4 halve4 vss 1k

XDUT r rpre_b tie share2 share3 share4 share5 share6 share7 share8 share9 share10
+ halve1 halve2 halve3 halve4 clr vdda vss sar_refdac

* next stages on R: the comparator in reset (clock low, trim code 128), the off sampler, the route
XCMP s r vss vss vss vss vss vss vss vss vdda dec dump_n vdda vss sar_comparator
XSMP vin s r vss vdda vdda vss sar_sampler
XWR r vss cparasitic c=4f
* S holds a mid-scale sample
VIN vin_src 0 {vdd/2}
RIN vin_src vin 2k
VS s_src 0 {vdd/2}
RS s_src s 2k

.save v(r) v(vdda)
.control
tran 0.5n 40n 0 2n
meas tran vtie find v(r) at=39n
meas tran vend find v(r) at=37n
meas tran vsup find v(vdda) at=39n
let lsb = vsup/1024
let err = (vtie - vsup/2)/lsb
let settle = (vend - vtie)/lsb
echo "tie_error_lsb = $&err"
echo "tie_open_step_lsb = $&settle"

* again at 27 C, where the static trim is set
option temp = 27
tran 0.5n 40n 0 2n
meas tran vtie27 find v(r) at=39n
meas tran vsup27 find v(vdda) at=39n
let err27 = (vtie27 - vsup27/2)/(vsup27/1024)
echo "tie_error_27c_lsb = $&err27"
.endc
.end
