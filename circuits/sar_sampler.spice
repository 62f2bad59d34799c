* Input sampler with injection dummies and its off twin on R
.subckt sar_sampler VIN S R SAMPLE SAMPLE_B VDDA VSS

* sampling TG
* TG 80.7 kOhm um worst (0.55 V, ss_cold, ron_ss_cold.csv): 20 kOhm, tau 24 ns with 2 kOhm and 1.1 pF
XTN VIN SAMPLE S VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* equal to XTN, as in the TG column of ron_ss_cold.csv
XTP VIN SAMPLE_B S VDDA sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* injection dummies on S
* half of XTN, takes back the half channel that XTN leaves on S
XDN S SAMPLE_B S VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* half of XTP
XDP S SAMPLE S VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* off TG on R
* copies of XTN and XTP, so R leaks toward VIN as S does (ioff_ff_hot.csv, 1.9 and 4.3 nA/um)
XRTN VIN VSS R VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRTP VIN VDDA R VDDA sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* off dummies on R
* copies of XDN and XDP for the same junction and overlap load as S
XRDN R VSS R VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRDP R VDDA R VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends
