* sar_comparator input-referred noise density at the start of evaluation

* default sparse solver, because KLU breaks .noise
.options method=gear reltol=1e-4

* supplies and static trim at code 128
VDDA vdda 0 {vdd}
VSS vss 0 0
VHI ofs_hi 0 {vdd}
ROF7 ofs7 ofs_hi 1k
ROF0 ofs0 vss 1k
ROF1 ofs1 vss 1k
ROF2 ofs2 vss 1k
ROF3 ofs3 vss 1k
ROF4 ofs4 vss 1k
ROF5 ofs5 vss 1k
ROF6 ofs6 vss 1k

* inputs at VDD/2 through noiseless 2 kOhm onto the summing nodes' 1 pF
* The summing nodes' own kT/C is counted in the model, so the source resistors stay out
* of the comparator's figure. The noise input sits right at INP, so its gain stays flat.
VCM cm 0 {vdd/2}
RINP cm sum_p 2k noisy=0
RINN cm sum_n 2k noisy=0
XCP sum_p vss cap_cmim w=25.8u l=25.8u
XCN sum_n vss cap_cmim w=25.8u l=25.8u
VINP sum_p inp dc 0 ac 1
VINN sum_n inn dc 0

* clock high, tail on
VCLK clk_src 0 {vdd}
RCLK clk_src clk 1k

XDUT inp inn clk ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 ofs7 dec dump_n vdda vss sar_comparator

* loads
XWDEC dec vss cparasitic c=5f
XWDUMP dump_n vss cparasitic c=5f

* operating point frozen at the start of evaluation
* ngspice has no periodic noise analysis, so the StrongARM is linearized with its tail on and
* its drains and latch outputs still at VDDA. The 1 MH chokes hold those nodes at DC only.
* They stay out of the timing transient (noise_timing deck), where they stopped the extracted
* comparator with 'timestep too small' at ss_cold and ff_hot.
LHDP xdut.drain_p vdda 1meg
LHDN xdut.drain_n vdda 1meg
LHOM xdut.outm vdda 1meg
LHOP xdut.outp vdda 1meg

.control
* input-referred density, INP against INN
noise v(xdut.drain_p, xdut.drain_n) vinp dec 20 1k 100g
setplot noise1
let points = length(frequency)
wrdata noise_density.txt inoise_spectrum
echo "noise_points = $&points"
.endc

.end
