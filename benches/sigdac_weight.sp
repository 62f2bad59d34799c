* sar_sigdac weights: u2 against the units below it at mid-scale, and c3 against u2 / 256

* Each weight is the charge a unit gives to S, held at 0 V, when it is shared. Two copies run side
* by side, one starting with the units charged and one with them empty, and the difference of
* their charges leaves out what the switches themselves move.
.param tedge=100p
.options method=gear reltol=1e-3

VDDA vdda 0 {vdd}
VSS vss 0 0
VSA sa 0 0
VSB sb 0 0

* The charged copy starts precharged and the empty one dumped, and both open at 4 ns, so the weights
* keep what the precharge and the dump leave on the units as they open; c1 to c4 are cleared in both.
VPREA pre_a 0 pwl(0 0 4n 0 {4n+tedge} {vdd})
VPREB pre_b 0 {vdd}
VDMPB dump_b 0 pwl(0 {vdd} 4n {vdd} {4n+tedge} 0)
VCLR clr 0 pwl(0 {vdd} 4n {vdd} {4n+tedge} 0)
VOFF off 0 0

* chain halvings, 12 ns each with 3 ns gaps
VHV1 halve1 0 pulse(0 {vdd} 20n {tedge} {tedge} 12n 1)
VHV2 halve2 0 pulse(0 {vdd} 35n {tedge} {tedge} 12n 1)
VHV3 halve3 0 pulse(0 {vdd} 50n {tedge} {tedge} 12n 1)
VHV4 halve4 0 pulse(0 {vdd} 65n {tedge} {tedge} 12n 1)

* shares: u2, then c3 alone, then u3 to c2 together
VSH2 share2 0 pulse(0 {vdd} 85n {tedge} {tedge} 1 2)
VSH10 share10 0 pulse(0 {vdd} 115n {tedge} {tedge} 1 2)
VSHR share_rest 0 pulse(0 {vdd} 145n {tedge} {tedge} 1 2)

XA sa pre_a off off off off off off off off off
+ share2 share_rest share_rest share_rest share_rest share_rest share_rest share_rest share10
+ halve1 halve2 halve3 halve4 clr off off off off off vdda vss sar_sigdac
XB sb pre_b dump_b dump_b dump_b dump_b dump_b dump_b dump_b dump_b dump_b
+ share2 share_rest share_rest share_rest share_rest share_rest share_rest share_rest share10
+ halve1 halve2 halve3 halve4 clr off off off off off vdda vss sar_sigdac

* u2 to u6 and c0 precharged, c1 to c4 cleared; the other copy all empty
.ic v(xa.u2)={vdd} v(xa.u3)={vdd} v(xa.u4)={vdd} v(xa.u5)={vdd} v(xa.u6)={vdd} v(xa.c0)={vdd}
+ v(xa.c1)=0 v(xa.c2)=0 v(xa.c3)=0 v(xa.c4)=0
+ v(xb.u2)=0 v(xb.u3)=0 v(xb.u4)=0 v(xb.u5)=0 v(xb.u6)=0 v(xb.c0)=0
+ v(xb.c1)=0 v(xb.c2)=0 v(xb.c3)=0 v(xb.c4)=0

* The charge into each S is counted on 1 pF (1 mV a fC) by the simulator's own integration; a
* measure that integrates the saved current was 5% off on c3 at reltol 1e-4. The counters are held
* at zero until the shares begin, because the start from .ic sends them about 1 nC.
FA 0 qa VSA 1
CA qa 0 1p
SA qa 0 hold 0 counter_reset
FB 0 qb VSB 1
CB qb 0 1p
SB qb 0 hold 0 counter_reset
VHOLD hold 0 pwl(0 1 78n 1 79n 0)
.model counter_reset sw vt=0.5 vh=0 ron=1 roff=1e16

.save v(qa) v(qb)
.control
tran 4n 175n
meas tran qa1 find v(qa) at=80n
meas tran qa2 find v(qa) at=110n
meas tran qa3 find v(qa) at=140n
meas tran qa4 find v(qa) at=175n
meas tran qb1 find v(qb) at=80n
meas tran qb2 find v(qb) at=110n
meas tran qb3 find v(qb) at=140n
meas tran qb4 find v(qb) at=175n

* charges in pC
let w2 = (qa2 - qa1) - (qb2 - qb1)
let w10 = (qa3 - qa2) - (qb3 - qb2)
let wrest = (qa4 - qa3) - (qb4 - qb3)
let lsb = w2 / 256
let c3_weight_lsb = w10 / lsb
* u2 against all the units below it and one LSB more, which c3 stands for
let midscale_error_lsb = (w2 - wrest - 2 * w10) / lsb
let lsb_fc = lsb * 1e3
echo "midscale_error_lsb = $&midscale_error_lsb"
echo "c3_weight_lsb = $&c3_weight_lsb"
echo "lsb_fc = $&lsb_fc"
.endc

.end
