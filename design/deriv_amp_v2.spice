.subckt deriv_amp VIN VSS IN_DN IN_UP GATE IB EN_VIN EN_N
* bias in, 100 nA at tt; 1u/1u units so every mirror below copies finger for finger
XMB IB IB VIN VIN sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBQ NB IB VIN VIN sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBN NB NB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBV PB NB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBU PB PB VIN VIN sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dn input: cf's current enters through rzd, whose 10 kohm damps the follower loop above 5 MHz
XRZD IN_DN XD VSS rppd w=0.5u l=19u b=0 m=1
* flipped follower: m2d supplies the current so that yd moves and xd stays
XM2D XD YD VIN VIN sg13_hv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XM1D YD VBPD XD VIN sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 500 nA pulls yd down: its slew sets the follower's start during an edge
XMSD YD NB VSS VSS sg13_hv_nmos w=4u l=1u ng=4 as=1.36p ad=1.36p ps=10.7u pd=10.7u
* xd one wide-diode vsg below vin, leaving m2d about 0.5 V of drain headroom
XMAD AD AD VIN VIN sg13_hv_pmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=18.04u pd=18.04u
XMCD VBPD VBPD AD VIN sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKB VBPD NB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* copy of m2d, cascoded so its drain sits near xd and the copied idle matches
XM3D C3D YD VIN VIN sg13_hv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XM4D ND VBPD C3D VIN sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 700 nA against the copied 500 nA idle: the output stays off until cf draws about 200 nA
XMKD ND NB VSS VSS sg13_hv_nmos w=7u l=1u ng=7 as=2.38p ad=2.38p ps=18.8u pd=18.8u
* x20 sink into the gate, 1 um fingers as the diode
XMDD ND ND VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOD GATE ND VSS VSS sg13_hv_nmos w=20u l=0.45u ng=20 as=6.8p ad=6.8p ps=53.6u pd=53.6u

* up input, the complement
XRZU IN_UP XU VSS rppd w=0.5u l=19u b=0 m=1
XM2U XU YU VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1U YU VBNU XU VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSU YU PB VIN VIN sg13_hv_pmos w=4u l=1u ng=4 as=1.36p ad=1.36p ps=10.7u pd=10.7u
XMAU AU AU VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCU VBNU VBNU AU VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKC VBNU PB VIN VIN sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3U C3U YU VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4U PU VBNU C3U VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKU PU PB VIN VIN sg13_hv_pmos w=7u l=1u ng=7 as=2.38p ad=2.38p ps=18.8u pd=18.8u
* x20 source into the gate
XMDU PU PU VIN VIN sg13_hv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMOU GATE PU VIN VIN sg13_hv_pmos w=40u l=0.5u ng=40 as=13.6p ad=13.6p ps=107u pd=107u

* power-down: bias to vin, both output gates off; l 0.5 and 0.6 um since vgs reaches vin
XMP1 IB EN_VIN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 PU EN_VIN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 ND EN_N VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
