.subckt deriv_amp VIN VSS IN_DN IN_UP GATE IB EN_VIN EN_N
* bias leg in, 100 nA at tt; l 4 um for matching in the mirrors below
XMB IB IB VIN VIN sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 200 nA idle into each input diode
XMS1 IN_UP IB VIN VIN sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS3 NB IB VIN VIN sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB NB NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNS1 IN_DN NB VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* dead-zone sources, 1 uA against the 400 nA mirrored idle: each output stays off until its input diode carries 2.5 times its idle
XMS2 P3 IB VIN VIN sg13_hv_pmos w=20u l=4u ng=5 as=6.8p ad=6.8p ps=43.4u pd=43.4u
XMNS2 N3 NB VSS VSS sg13_hv_nmos w=20u l=4u ng=5 as=6.8p ad=6.8p ps=43.4u pd=43.4u

* falling output: input diode on cf, x2 mirror, degenerated diode, x3 sink into the gate
* input mirror, gm/id 22 at the 200 nA idle, tt
XMPD1 IN_DN IN_DN VIN VIN sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPM1 N3 IN_DN VIN VIN sg13_hv_pmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=18.04u pd=18.04u
* output mirror at l 0.5 um for speed
XMND3 N3 N3 SN VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* about 95 kohm: expands the mirror gain once the diode carries a few uA
XRN SN VSS VSS rhigh w=1u l=70u b=0 m=1
XMNO GATE N3 VSS VSS sg13_hv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* rising output, the complement
* input mirror at l 1 um: at 0.5 um the copy, its drain near VIN - 0.6 V, carried up to six times its
* diode's current at 3.3 V in mismatch samples and ate the dead zone
XMND2 IN_UP IN_UP VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNM2 P3 IN_UP VSS VSS sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=18.04u pd=18.04u
XMPD3 P3 P3 SP VIN sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRP VIN SP VSS rhigh w=1u l=70u b=0 m=1
XMPO GATE P3 VIN VIN sg13_hv_pmos w=12u l=0.5u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* power-down: bias to vin, both output gates off
XMP1 IB EN_VIN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 P3 EN_VIN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 N3 EN_N VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* IN_UP to ground while disabled: VOUT falling at the disable edge drags IN_UP below ground through
* cf, and a restart soon after would find the rising half blind until cf recharged it, so VOUT ran up
* unchecked. w 2 um returns IN_UP within about 0.1 us after VOUT has fallen; l 0.6 um for vgs up to vin
XMRUP IN_UP EN_N VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
