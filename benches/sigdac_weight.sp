* sar_sigdac weights: u2 against 256 times c3, and u2 against the lower units at mid-scale

* Each weight is the charge a unit gives to S (held at 0 V) when it is shared. The deck runs twice,
* once with the units precharged and once with them dumped, and takes the difference, so the
* switches' own charge drops out.
.param charged=1 tedge=100p
.options method=gear reltol=1e-4 chgtol=1e-17

VDDA vdda 0 {vdd}
VSS vss 0 0
VS s 0 0

* precharge (charged run) or dump (dumped run) from 2 to 150 ns, c1 to c4 cleared alongside
VPRE pre_b 0 pwl(0 {vdd} 2n {vdd} {2n+tedge} {vdd*(1-charged)} 150n {vdd*(1-charged)} {150n+tedge} {vdd})
VDMP dump 0 pwl(0 0 2n 0 {2n+tedge} {vdd*(1-charged)} 150n {vdd*(1-charged)} {150n+tedge} 0)
VCLR clr 0 pwl(0 0 2n 0 {2n+tedge} {vdd} 150n {vdd} {150n+tedge} 0)

* chain halvings, 12 ns each with 3 ns gaps
VHV1 halve1 0 pulse(0 {vdd} 160n {tedge} {tedge} 12n 1)
VHV2 halve2 0 pulse(0 {vdd} 175n {tedge} {tedge} 12n 1)
VHV3 halve3 0 pulse(0 {vdd} 190n {tedge} {tedge} 12n 1)
VHV4 halve4 0 pulse(0 {vdd} 205n {tedge} {tedge} 12n 1)

* shares: u2, then c3 alone, then u3 to c2 together
VSH2 share2 0 pulse(0 {vdd} 225n {tedge} {tedge} 1 2)
VSH10 share10 0 pulse(0 {vdd} 255n {tedge} {tedge} 1 2)
VSHR share_rest 0 pulse(0 {vdd} 285n {tedge} {tedge} 1 2)

XDUT s pre_b dump dump dump dump dump dump vss vss vss
+ share2 share_rest share_rest share_rest share_rest share_rest share_rest share_rest share10
+ halve1 halve2 halve3 halve4 clr vss vss vss vss vss vdda vss sar_sigdac

.save i(vs)
.control
tran 1n 315n
meas tran qa2 integ i(vs) from=220n to=250n
meas tran qa10 integ i(vs) from=250n to=280n
meas tran qar integ i(vs) from=280n to=315n
set a2 = $&qa2
set a10 = $&qa10
set ar = $&qar
alterparam charged=0
reset
tran 1n 315n
meas tran qb2 integ i(vs) from=220n to=250n
meas tran qb10 integ i(vs) from=250n to=280n
meas tran qbr integ i(vs) from=280n to=315n

let w2 = $a2 - qb2
let w10 = $a10 - qb10
let wrest = $ar - qbr
let lsb = w10
let u2_error_lsb = w2 / lsb - 256
let midscale_error_lsb = (w2 - wrest - w10) / lsb
let lsb_fc = lsb * 1e15
echo "u2_error_lsb = $&u2_error_lsb"
echo "midscale_error_lsb = $&midscale_error_lsb"
echo "lsb_fc = $&lsb_fc"
.endc

.end
