* Input sampler with injection dummies and its off twin on R
.subckt sar_sampler VIN S R SAMPLE SAMPLE_B VDDA VSS

* sampling TG
* NMOS 8u/0.13u and PMOS 16u/0.35u in 1u fingers. The PMOS takes L 0.35u, which lowers its
* mid-rail resistance at ss_cold and its off current at ff_hot (0.43 nA/um). The NMOS stays at
* 0.13u, because at 0.35u it leaks 7.7 nA/um at ff_hot against 1.2 (own sweep), and the off TG
* must hold S and R within a fraction of an LSB until the last decision.
XTN VIN SAMPLE S VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=21.44u pd=21.44u
XTP VIN SAMPLE_B S VDDA sg13_lv_pmos w=16u l=0.35u as=5.44p ad=5.44p ps=42.88u pd=42.88u

* injection dummies on S
* 9u against XTN's 8u and 14u against XTP's 16u: with the drivers' edges most of the channel
* stays on S, and these sizes leave the injection flat against VIN (sampler bench at tt)
XDN S SAMPLE_B S VSS sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=24.12u pd=24.12u
XDP S SAMPLE S VDDA sg13_lv_pmos w=14u l=0.35u as=4.76p ad=4.76p ps=37.52u pd=37.52u

* off TG on R
* copies of XTN and XTP, so R leaks toward VIN as S does and carries the same junctions
XRTN VIN VSS R VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=21.44u pd=21.44u
XRTP VIN VDDA R VDDA sg13_lv_pmos w=16u l=0.35u as=5.44p ad=5.44p ps=42.88u pd=42.88u

* dummies on R
* copies of XDN and XDP, held on, so R carries the same channels as S after sampling
XRDN R VDDA R VSS sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=24.12u pd=24.12u
XRDP R VSS R VDDA sg13_lv_pmos w=14u l=0.35u as=4.76p ad=4.76p ps=37.52u pd=37.52u

.ends
