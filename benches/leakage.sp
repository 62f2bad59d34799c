Leakage of waiting units, S and R during a conversion

* Operating points of the arrays after sampling, every switch open. The comparator's inputs are
* gates that draw no DC current, so it is left out; its latch in reset slows each operating point
* about fourfold.
* S, R and the units are held by sources, so each source's current is the leakage that node
* would integrate while it floats (positive charges it). A unit at VDD is a kept unit waiting
* for its share, a unit at 0 a dumped one; what it puts on S is the change of the S current
* against the unit at VDD/2. u2 and u6 give the two ends of the weight range; their twins wait
* at VDD/2.
.options reltol=1e-4 gmin=1e-15 rshunt=1e12

VDDA vdda 0 {vdd}
VSS vss 0 0

* input through the source impedance, sampler open
VIN vin_src 0 {vdd/2}
RIN vin_src vin 2k
XSMP vin s r vss vdda vdda vss sar_sampler

* conversion state: precharge, clear, tie and every share, halving and dump open, hold high,
* nominal slope code 8
XSIG s vdda vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vdda vss vss vss vdda vdda vss sar_sigdac
XREF r vdda vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdda vss sar_refdac

* holds
VS s 0 {vdd/2}
VR r 0 {vdd/2}
VU2 xsig.u2 0 {vdd/2}
VU6 xsig.u6 0 {vdd/2}
VU3 xsig.u3 0 {vdd/2}
VU4 xsig.u4 0 {vdd/2}
VU5 xsig.u5 0 {vdd/2}
VC0 xsig.c0 0 {vdd/2}
VC1 xsig.c1 0 {vdd/2}
VC2 xsig.c2 0 {vdd/2}
VC3 xsig.c3 0 {vdd/2}
VC4 xsig.c4 0 {vdd/2}
VRU2 xref.ru2 0 {vdd/2}
VRU3 xref.ru3 0 {vdd/2}
VRU4 xref.ru4 0 {vdd/2}
VRU5 xref.ru5 0 {vdd/2}
VRU6 xref.ru6 0 {vdd/2}
VRC0 xref.rc0 0 {vdd/2}
VRC1 xref.rc1 0 {vdd/2}
VRC2 xref.rc2 0 {vdd/2}
VRC3 xref.rc3 0 {vdd/2}
VRC4 xref.rc4 0 {vdd/2}

.control
* a source's current flows from its node into the source, so it is the current that would charge
* the node if it floated; figures are kept as strings because each op opens a new plot
op
let x = v(vdda)
set vsup = "$&x"
let x = v(vdda)/2
set vmid = "$&x"
let x = i(vs)*1e9
set s_mid = "$&x"
let x = i(vr)*1e9
set r_mid = "$&x"
let x = i(vru2)*1e9
set ru2 = "$&x"
let x = i(vru6)*1e9
set ru6 = "$&x"
alter vu2 dc = $vsup
alter vu6 dc = $vsup
op
let x = i(vu2)*1e9
set u2_kept = "$&x"
let x = i(vu6)*1e9
set u6_kept = "$&x"
* the share TG is the only path from a unit to S and scales with the weight, so u2 takes 16/17
let x = (i(vs)*1e9 - $s_mid)*16/17
set u2_kept_s = "$&x"
let x = (i(vs)*1e9 - $s_mid)/17
set u6_kept_s = "$&x"
alter vu2 dc = 0
alter vu6 dc = 0
op
let x = i(vu2)*1e9
set u2_dumped = "$&x"
let x = i(vu6)*1e9
set u6_dumped = "$&x"
* the share TG is the only path from a unit to S and scales with the weight, so u2 takes 16/17
let x = (i(vs)*1e9 - $s_mid)*16/17
set u2_dumped_s = "$&x"
let x = (i(vs)*1e9 - $s_mid)/17
set u6_dumped_s = "$&x"
alter vu2 dc = $vmid
alter vu6 dc = $vmid
alter vin dc = 0
op
let x = i(vs)*1e9
set s_vin0 = "$&x"
let x = i(vr)*1e9
set r_vin0 = "$&x"
alter vin dc = $vsup
op
let x = i(vs)*1e9
set s_vin1 = "$&x"
let x = i(vr)*1e9
set r_vin1 = "$&x"

echo "u2_kept_na = $u2_kept"
echo "u2_kept_onto_s_na = $u2_kept_s"
echo "u2_dumped_na = $u2_dumped"
echo "u2_dumped_onto_s_na = $u2_dumped_s"
echo "u6_kept_na = $u6_kept"
echo "u6_kept_onto_s_na = $u6_kept_s"
echo "u6_dumped_na = $u6_dumped"
echo "u6_dumped_onto_s_na = $u6_dumped_s"
echo "ru2_na = $ru2"
echo "ru6_na = $ru6"
echo "s_vin0_na = $s_vin0"
echo "s_mid_na = $s_mid"
echo "s_vin1_na = $s_vin1"
echo "r_vin0_na = $r_vin0"
echo "r_mid_na = $r_mid"
echo "r_vin1_na = $r_vin1"
.endc
.end
