.subckt error_amp VIN VSS INN INP GATE VOUT IB EN_VIN EN_N
* bias leg in, 100 nA at tt
XMB IB IB VIN VIN sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 300 nA standing tail, long l for supply rejection
XMT TAIL IB VIN VIN sg13_hv_pmos w=6u l=4u ng=3 as=2.04p ad=2.04p ps=14.04u pd=14.04u

* input pair, 150 nA each at balance, gm/id 24 at tt; vsg 0.71 V at slow leaves the tail 0.2 V at 1.6 V
XM1 D1 INN TAIL VIN sg13_hv_pmos w=15u l=1u ng=3 as=5.1p ad=5.1p ps=32.04u pd=32.04u
XM2 D2 INP TAIL VIN sg13_hv_pmos w=15u l=1u ng=3 as=5.1p ad=5.1p ps=32.04u pd=32.04u

* diode loads, 1.5e-8 A/um, vgs 0.54 V at tt; l 8 um to match the long-l sink below
XM3 D1 D1 VSS VSS sg13_hv_nmos w=10u l=8u ng=2 as=3.4p ad=3.4p ps=22.04u pd=22.04u
XM4 D2 D2 VSS VSS sg13_hv_nmos w=10u l=8u ng=2 as=3.4p ad=3.4p ps=22.04u pd=22.04u

* push-pull driver, b = 3 for the transconductance that the supply rejection at 1 kHz needs:
* the sink copies the fb side, the source copies the reference side through a pmos pair
* sink at l 8 um under a cascode; CS stays near 0.15 V, so the gate may go down to 0.35 V
XM6 CS D2 VSS VSS sg13_hv_nmos w=30u l=8u ng=6 as=10.2p ad=10.2p ps=66.12u pd=66.12u
XM6C GATE VBC CS VSS sg13_hv_nmos w=30u l=1u ng=6 as=10.2p ad=10.2p ps=66.12u pd=66.12u
* cascode bias: 100 nA in a 0.5u/20u diode sits about 130 mV above the cascode's vgs at tt
XMBC VBC IB VIN VIN sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBD VBC VBC VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM5 D5 D1 VSS VSS sg13_hv_nmos w=30u l=8u ng=6 as=10.2p ad=10.2p ps=66.12u pd=66.12u
* pmos mirror at 450 nA, l 4 um for output resistance
XM7 D5 D5 VIN VIN sg13_hv_pmos w=12u l=4u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
XM8 GATE D5 VIN VIN sg13_hv_pmos w=12u l=4u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u

* class-ab tail: the difference of the two input currents, either sign, is fed back into the tail
* with a loop gain of 0.8, so a full imbalance raises the tail about fivefold
* copies of the reference-side current (pmos, a third of the driver mirror) and of the fb-side current (nmos)
XM9 DA D5 VIN VIN sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM10 DA D2 VSS VSS sg13_hv_nmos w=10u l=8u ng=2 as=3.4p ad=3.4p ps=22.04u pd=22.04u
XM11 DB D1 VSS VSS sg13_hv_nmos w=10u l=8u ng=2 as=3.4p ad=3.4p ps=22.04u pd=22.04u
XM12 DP D2 VSS VSS sg13_hv_nmos w=10u l=8u ng=2 as=3.4p ad=3.4p ps=22.04u pd=22.04u
XM13 DP DP VIN VIN sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM14 DB DP VIN VIN sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* rectifying diodes: each conducts only the excess of its pmos copy over its nmos copy
XM15 DA DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM16 DB DB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* boost into the tail, 0.8 of the difference
XM17 DT DA VSS VSS sg13_hv_nmos w=1.6u l=4u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u
XM18 DT DB VSS VSS sg13_hv_nmos w=1.6u l=4u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u
XM19 DT DT VIN VIN sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM20 TAIL DT VIN VIN sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* miller compensation to the output, 6 pF; it also damps the derivative loop, which broke into a 25 MHz
* limit cycle at 10 mA when the capacitor was moved to the cascode source
XCC GATE CZ cap_cmim w=63.2u l=63.2u
XRZ CZ VOUT VSS rppd w=1u l=4u b=0 m=1

* supply feed-forward, 0.5 pF into the reference-side diode: mirrored 3:1 into the gate, it carries
* about a fifth of the miller current that lets the gate follow vin at 1 khz, so the loop needs less
* ripple at fb. a larger capacitor makes d1 lag as vout arrives at the end of the start-up
XCFF D1 VIN cap_cmim w=18.3u l=18.3u

* power-down: gate to vin, bias and driver off; l 0.5 um since vgs reaches vin
XMP1 GATE EN_VIN VIN VIN sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 IB EN_VIN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3 D5 EN_VIN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4 DP EN_VIN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP5 DT EN_VIN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* d1 to ground while disabled: charge that the vin ramp couples through XCFF would otherwise turn the
* source side on against the sink at the enable edge. minimum size, l 0.6 um for vgs up to vin
XMRD1 D1 EN_N VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
