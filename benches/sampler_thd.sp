Sampler tracking distortion for the SNDR sine

* SNDR sine: 2039 cycles in 4096 samples at 1 MS/s, -0.5 dBFS
.param fin=497.802734375k
.param amp={vdd/2*0.94406}
.options method=gear reltol=1e-4

VDDA VDDA 0 {vdd}
VSS VSS 0 0
Vsource source 0 sin({vdd/2} {amp} {fin})
Rsource source VIN 2k

* hold for 50 ns, which charges the boost capacitor, then track
Vtrack track_src 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
Rtrack track_src track 1k
XTI1 SAMPLE track VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTI2 SAMPLE track VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTI3 SAMPLE_B SAMPLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTI4 SAMPLE_B SAMPLE VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

XSMP VIN S R SAMPLE SAMPLE_B VDDA VSS sar_sampler
* S in track: the signal DAC as 1062 fF of cap_cmim (S samples 1107 fF with the sampler, comparator
* and route, capacitance run at tt), the comparator and the route
XCS1 S VSS cap_cmim w=13.25u l=13.25u
XCS2 S VSS cap_cmim w=13.25u l=13.25u
XCS3 S VSS cap_cmim w=13.25u l=13.25u
XCS4 S VSS cap_cmim w=13.25u l=13.25u
XCMP S R VSS VSS VSS VSS VSS VSS VSS VSS VDDA dec dump_n VDDA VSS sar_comparator
XWS S VSS cparasitic c=4f
* R held at VDDA by a precharge device as in track
XRPRE R VSS VDDA VDDA sg13_lv_pmos w=1u l=0.35u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCR R VSS cap_cmim w=25u l=25u

.save v(S) v(VIN) v(source)
.control
* one input period after 100 ns of settling, 512 points of it for the harmonics
let period = 1/497.802734375e3
let step = period/512
tran $&step 2.1088e-6 100n $&step
linearize v(S)
let t = time[0,511] - 100e-9
let vs = v(S)[0,511]
let w = 2*pi*497.802734375e3
let a1 = 2*mean(vs*sin(w*t))
let b1 = 2*mean(vs*cos(w*t))
let fund = sqrt(a1^2 + b1^2)
let sum2 = 0
let a2 = 2*mean(vs*sin(2*w*t))
let b2 = 2*mean(vs*cos(2*w*t))
let h2 = sqrt(a2^2 + b2^2)/fund
let sum2 = sum2 + h2^2
let hdb2 = 20*log10(h2)
echo "hd2_dbc = $&hdb2"
let a3 = 2*mean(vs*sin(3*w*t))
let b3 = 2*mean(vs*cos(3*w*t))
let h3 = sqrt(a3^2 + b3^2)/fund
let sum2 = sum2 + h3^2
let hdb3 = 20*log10(h3)
echo "hd3_dbc = $&hdb3"
let a4 = 2*mean(vs*sin(4*w*t))
let b4 = 2*mean(vs*cos(4*w*t))
let h4 = sqrt(a4^2 + b4^2)/fund
let sum2 = sum2 + h4^2
let hdb4 = 20*log10(h4)
echo "hd4_dbc = $&hdb4"
let a5 = 2*mean(vs*sin(5*w*t))
let b5 = 2*mean(vs*cos(5*w*t))
let h5 = sqrt(a5^2 + b5^2)/fund
let sum2 = sum2 + h5^2
let hdb5 = 20*log10(h5)
echo "hd5_dbc = $&hdb5"
let thd = 10*log10(sum2)
echo "thd_dbc = $&thd"
echo "fund_v = $&fund"
.endc
.end
