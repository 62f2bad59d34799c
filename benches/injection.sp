Charge that units bring to S at their share, kept and dumped

* S and R are held by the bench, and the charge each share brings is read from the holding
* source. Kept and dumped units of equal total weight, shared together into the same hold voltage,
* bring +C dV and -C dV, so their sum is the charge beyond the linear capacitance (switch injection,
* dump residue, dummies that change state) with no capacitance to know, and their currents cancel.
* The twins' own share injection, read on R, is taken off per unit weight, since a unit and its
* twin carry the same TG.
*   chain: c0 kept against c1 dumped, twin rc0 on R
*   binary: u2 kept against u3 to u6 and c2 dumped (16 and 16), twins ru2 to ru6 on R
* Both at a hold of VDD/2, 15 ns after the dump pulse as in a conversion, each for 33 ns (ten time
* constants of the slowest share at ss_cold). c0 is kept from VDD, as no halving runs here. The
* precharge and the tie run together for 70 ns, enough for u2's minimum precharge PMOS at ss_cold.
.param tedge=100p
.options method=gear reltol=1e-4

* supply ramp instead of an operating point
VDDA vdda 0 PWL(0 0 1n {vdd})
VSS vss 0 0

.subckt bench_buf in out vdda vss
XN out mid vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP out mid vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
RS in mid 1k
.ends

* sources are inverted by the buffers
VPRE pre_src 0 PULSE({vdd} 0 70n {tedge} {tedge} 1 2)
VTIE tie_src 0 PULSE({vdd} 0 2n {tedge} {tedge} 66n 1)
VDMC dmc_src 0 PULSE({vdd} 0 72n {tedge} {tedge} 2.5n 1)
VDMP dmp_src 0 PULSE({vdd} 0 124n {tedge} {tedge} 2.5n 1)
VSHC shc_src 0 PULSE({vdd} 0 90n {tedge} {tedge} 1 2)
VSHB shb_src 0 PULSE({vdd} 0 142n {tedge} {tedge} 1 2)
XBPRE pre_src pre_b vdda vss bench_buf
XBTIE tie_src tie vdda vss bench_buf
XBDMP dmp_src dump vdda vss bench_buf
XBDMC dmc_src dump_chain vdda vss bench_buf
XBSHB shb_src share_binary vdda vss bench_buf
XBSHC shc_src share_chain vdda vss bench_buf
RZERO zero vss 1k

* nominal slope code 8, hold high as after sampling; R precharge and clear stay off, the tie alone
* sets the twins, which start from 0 V
XSIG s pre_b zero dump dump dump dump zero dump_chain dump zero
+ share_binary share_binary share_binary share_binary share_binary share_chain share_chain share_binary zero
+ zero zero zero zero zero vdda zero zero zero vdda vdda vss sar_sigdac
XREF r vdda tie share_binary share_binary share_binary share_binary share_binary share_chain zero zero zero
+ zero zero zero zero zero vdda vss sar_refdac

* holds
VHS s 0 PWL(0 0 1n {vdd/2})
VHR r 0 PWL(0 0 1n {vdd/2})

* charge meters: each hold's current integrated on 1 pF, so 1 V is 1 pC. The simulator integrates
* them with the circuit's own steps, which integrating the saved waveform afterwards does not match.
FQS 0 qs vhs 1
CQS qs 0 1p
FQR 0 qr vhr 1
CQR qr 0 1p

.save v(qs) v(qr) v(xsig.u2) v(xsig.u3) v(xsig.c0) v(xsig.c1) v(xsig.ru2) v(vdda)
.control
tran 1n 175n 0 2n uic
meas tran vsup find v(vdda) at=89n
meas tran u2_before find v(xsig.u2) at=141n
meas tran u3_left find v(xsig.u3) at=141n
meas tran c0_before find v(xsig.c0) at=89n
meas tran c1_left find v(xsig.c1) at=89n
meas tran qs_0 find v(qs) at=89n
meas tran qs_1 find v(qs) at=122n
meas tran qs_1b find v(qs) at=141n
meas tran qs_2 find v(qs) at=175n
meas tran qr_0 find v(qr) at=89n
meas tran qr_1 find v(qr) at=122n
meas tran qr_1b find v(qr) at=141n
meas tran qr_2 find v(qr) at=175n
let qs_chain = (qs_1 - qs_0)*1e-12
let qr_chain = (qr_1 - qr_0)*1e-12
let qs_binary = (qs_2 - qs_1b)*1e-12
let qr_binary = (qr_2 - qr_1b)*1e-12

let unit = 34.3e-15
let lsb_charge = 32*unit*vsup/1024
let binary = (qs_binary/32 - qr_binary/31)*1e15
let chain = (qs_chain/2 - qr_chain)*1e15
let u2_lsb = 16*binary*1e-15/lsb_charge
let chain_lsb = chain*1e-15/lsb_charge
let u3_mv = u3_left*1e3
let c1_mv = c1_left*1e3
let u2_mv = (u2_before - vsup)*1e3
let c0_mv = (c0_before - vsup)*1e3
let twin = qr_binary/31*1e15
echo "share_error_fc_per_unit = $&binary"
echo "share_error_u2_lsb = $&u2_lsb"
echo "share_error_chain_fc = $&chain"
echo "share_error_chain_lsb = $&chain_lsb"
echo "dumped_u3_mv = $&u3_mv"
echo "dumped_c1_mv = $&c1_mv"
echo "kept_u2_over_vdd_mv = $&u2_mv"
echo "kept_c0_over_vdd_mv = $&c0_mv"
echo "twin_share_fc_per_unit = $&twin"
.endc
.end
