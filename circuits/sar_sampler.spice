* Input sampler with injection dummies and its off twin on R
.subckt sar_sampler VIN S R SAMPLE SAMPLE_B VDDA VSS

* sampling TG
* 16u/0.35u in 1u fingers. L 0.35u lowers the mid-rail resistance at ss_cold about six times
* against 0.13u; wider or shorter devices gain no distortion, because the channel charge that a
* device gives up as it turns off near a rail flows through the other one (sampler_thd bench).
XTN VIN SAMPLE S VSS sg13_lv_nmos w=16u l=0.35u as=5.44p ad=5.44p ps=42.88u pd=42.88u
XTP VIN SAMPLE_B S VDDA sg13_lv_pmos w=16u l=0.35u as=5.44p ad=5.44p ps=42.88u pd=42.88u

* injection dummies on S
* 13.5u against 16u: with the drivers' edges most of XTN's channel stays on S, and this size
* leaves the injection flat against VIN (sampler bench at tt, 12u and 14u tried)
XDN S SAMPLE_B S VSS sg13_lv_nmos w=13.5u l=0.35u as=4.59p ad=4.59p ps=33.12u pd=33.12u
* same ratio to XTP
XDP S SAMPLE S VDDA sg13_lv_pmos w=13.5u l=0.35u as=4.59p ad=4.59p ps=33.12u pd=33.12u

* off TG on R
* copies of XTN and XTP, so R leaks toward VIN as S does and carries the same junctions
XRTN VIN VSS R VSS sg13_lv_nmos w=16u l=0.35u as=5.44p ad=5.44p ps=42.88u pd=42.88u
XRTP VIN VDDA R VDDA sg13_lv_pmos w=16u l=0.35u as=5.44p ad=5.44p ps=42.88u pd=42.88u

* dummies on R
* copies of XDN and XDP, held on, so R carries the same channels as S after sampling
XRDN R VDDA R VSS sg13_lv_nmos w=13.5u l=0.35u as=4.59p ad=4.59p ps=33.12u pd=33.12u
XRDP R VSS R VDDA sg13_lv_pmos w=13.5u l=0.35u as=4.59p ad=4.59p ps=33.12u pd=33.12u

.ends
