* Input sampler, a bootstrapped TG with its off twin on R
.subckt sar_sampler VIN S R SAMPLE SAMPLE_B VDDA VSS

* sampling TG
* The NMOS gate is bootstrapped to VIN + VDDA in track, so its resistance hardly moves over the
* swing, and 2u in 1u fingers is enough for -79 dBc at ss_cold (sampler_thd bench). It stays at
* 0.13u for its off current at ff_hot. The PMOS is the former 4u/0.35u, kept so that the switch is
* still a CMOS TG near VDD.
XTN VIN G S VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=5.36u pd=5.36u
XTP VIN SAMPLE_B S VDDA sg13_lv_pmos w=4u l=0.35u as=1.36p ad=1.36p ps=10.72u pd=10.72u

* boost capacitor, charged to VDDA in hold
* 150 fF against about 15 fF on G keeps the boosted VGS within 10% of VDDA. The bottom plate is
* discharged by a long, weak device: a fast one pulled VIN down through XBI while XTN was still on
* and left up to -7 fC on S at mid-scale.
XCB T B cap_cmim w=10u l=10u
XBD B SAMPLE_B VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* T rises to VIN + VDDA in track, so XTC and XTG sit in their own n-well tied to T
XTC T G VDDA T sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* track: bottom plate to VIN, top plate to the gate
XBI VIN G B VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=5.36u pd=5.36u
* 1u, because a 2u XTG coupled the rise of P onto T and B and from there onto VIN
XTG G P T T sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate of XTG: VDDA in hold, VIN in track
* P goes to VIN through a small TG rather than to B. It keeps XTG within VDDA of T when VIN is
* above VDDA - Vtn, and P no longer follows B below ground when G takes its charge at the start
* of track.
XPU P SAMPLE VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPD P SAMPLE VIN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPG P SAMPLE_B VIN VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hold: gate to VSS through a cascode
* X is pulled to VDDA in track, so neither device sees more than VDDA across it
XGC G VDDA X VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGD X SAMPLE_B VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XXU X SAMPLE_B VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* plate and injection dummy on S
* The plate gives back the 6.6 fF that S lost with the 4u NMOS and its dummy, so S samples 32 unit
* nodes again (capacitance run at tt). XTN's channel charge hardly moves with VIN, while an NMOS
* dummy on SAMPLE_B takes up less as VIN rises, so XTN has no dummy. XDP takes up half of XTP's
* channel.
XCS S VSS cap_cmim w=2.1u l=2.1u
XDP S SAMPLE S VDDA sg13_lv_pmos w=2u l=0.35u as=0.68p ad=0.68p ps=5.36u pd=5.36u

* off TG on R
* copies of XTN and XTP, so R leaks toward VIN as S does and carries the same junctions
XRTN VIN VSS R VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=5.36u pd=5.36u
XRTP VIN VDDA R VDDA sg13_lv_pmos w=4u l=0.35u as=1.36p ad=1.36p ps=10.72u pd=10.72u

* plate and dummy on R
* copies of XCS and XDP, the dummy held on as XDP is after sampling
XCR R VSS cap_cmim w=2.1u l=2.1u
XRDP R VSS R VDDA sg13_lv_pmos w=2u l=0.35u as=0.68p ad=0.68p ps=5.36u pd=5.36u

.ends
