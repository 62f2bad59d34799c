* Input sampler with injection dummies and its off twin on R
.subckt sar_sampler VIN S R SAMPLE SAMPLE_B VDDA VSS

* sampling TG
* NMOS 8u/0.13u and PMOS 16u/0.35u in 1u fingers. The PMOS takes L 0.35u, which lowers its
* mid-rail resistance at ss_cold and its off current at ff_hot (0.43 nA/um). The NMOS stays at
* 0.13u, because at 0.35u it leaks 7.7 nA/um at ff_hot against 1.2 (own sweep), and the off TG
* must hold S and R within a fraction of an LSB until the last decision.
XTN VIN SAMPLE S VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=10.72u pd=10.72u
XTP VIN SAMPLE_B S VDDA sg13_lv_pmos w=4u l=0.35u as=1.36p ad=1.36p ps=10.72u pd=10.72u

* injection dummies on S
* 9u against XTN's 8u and 14u against XTP's 16u: with the drivers' edges most of the channel
* stays on S, and these sizes leave the injection flat against VIN (sampler bench at tt)
XDN S SAMPLE_B S VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=5.36u pd=5.36u
XDP S SAMPLE S VDDA sg13_lv_pmos w=2u l=0.35u as=0.68p ad=0.68p ps=5.36u pd=5.36u

* off TG on R
* copies of XTN and XTP, so R leaks toward VIN as S does and carries the same junctions
XRTN VIN VSS R VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=10.72u pd=10.72u
XRTP VIN VDDA R VDDA sg13_lv_pmos w=4u l=0.35u as=1.36p ad=1.36p ps=10.72u pd=10.72u

* dummies on R
* copies of XDN and XDP, held on, so R carries the same channels as S after sampling
XRDN R VDDA R VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=5.36u pd=5.36u
XRDP R VSS R VDDA sg13_lv_pmos w=2u l=0.35u as=0.68p ad=0.68p ps=5.36u pd=5.36u

.ends
