.subckt deriv_amp5 VIN VSS IN IN2 GATE IB EN_VIN EN_N
.param wsp=4u wkn=6u wkp=6u won=20u wop=40u wm3=8u wm2=4u wm1=1u cb=500f wrep=2u lq=20u wsn=4u wm3n=4u wm2p=8u wm1p=2u wrepn=1u
* bias in, 100 nA
XMB IB IB VIN VIN sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBQ NB IB VIN VIN sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBN NB NB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBV PB NB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBU PB PB VIN VIN sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* flipped follower on IN: m1 common gate, m2 nmos shunt, m3 pmos shunt driven from y through cb
XM1 Y VBN IN VSS sg13_hv_nmos w={wm1} l=0.45u ng={max(1,floor(wm1/1u+0.5))} as={0.34p*wm1/1u} ad={0.34p*wm1/1u} ps={2.68u*wm1/1u} pd={2.68u*wm1/1u}
XMS Y PB VIN VIN sg13_hv_pmos w={wsp} l=1u ng={max(1,floor(wsp/1u+0.5))} as={0.34p*wsp/1u} ad={0.34p*wsp/1u} ps={2.68u*wsp/1u} pd={2.68u*wsp/1u}
XM2 IN Y VSS VSS sg13_hv_nmos w={wm2} l=0.45u ng={max(1,floor(wm2/1u+0.5))} as={0.34p*wm2/1u} ad={0.34p*wm2/1u} ps={2.68u*wm2/1u} pd={2.68u*wm2/1u}
XM3 IN YC VIN VIN sg13_hv_pmos w={wm3} l=0.5u ng={max(1,floor(wm3/1u+0.5))} as={0.34p*wm3/1u} ad={0.34p*wm3/1u} ps={2.68u*wm3/1u} pd={2.68u*wm3/1u}
CB Y YC {cb}
* yc held at the replica's level through a long pmos in triode, a few megohms, so cb's charge holds over an edge
XMQ YC VSS VBC VIN sg13_hv_pmos w=0.5u l={lq} ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR VBC VBC VIN VIN sg13_hv_pmos w={wrep} l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRS VBC NB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* in level: a wide nmos diode below the common gate's replica
XMA A A VSS VSS sg13_hv_nmos w=4u l=0.45u ng=4 as=1.36p ad=1.36p ps=10.7u pd=10.7u
XMC VBN VBN A VSS sg13_hv_nmos w={wm1/4} l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKC VBN PB VIN VIN sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dn: copy of m3 less a dead zone, into the sink on the gate
XM3C C3 YC VIN VIN sg13_hv_pmos w={wm3} l=0.5u ng={max(1,floor(wm3/1u+0.5))} as={0.34p*wm3/1u} ad={0.34p*wm3/1u} ps={2.68u*wm3/1u} pd={2.68u*wm3/1u}
XM4C ND VCP C3 VIN sg13_hv_pmos w={wm3} l=0.45u ng={max(1,floor(wm3/1u+0.5))} as={0.34p*wm3/1u} ad={0.34p*wm3/1u} ps={2.68u*wm3/1u} pd={2.68u*wm3/1u}
XMKD ND NB VSS VSS sg13_hv_nmos w={wkn} l=1u ng={max(1,floor(wkn/1u+0.5))} as={0.34p*wkn/1u} ad={0.34p*wkn/1u} ps={2.68u*wkn/1u} pd={2.68u*wkn/1u}
XMDD ND ND VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOD GATE ND VSS VSS sg13_hv_nmos w={won} l=0.45u ng={max(1,floor(won/1u+0.5))} as={0.34p*won/1u} ad={0.34p*won/1u} ps={2.68u*won/1u} pd={2.68u*won/1u}
* cascode bias for the copy: its drain sits near IN
XMCP VCP VCP VCPS VIN sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCQ VCPS VCPS VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCR VCP NB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second input, the complement: pmos common gate, pmos shunt, nmos shunt driven from y2 through cb2
XN1 Y2 VBP2 IN2 VIN sg13_hv_pmos w={wm1p} l=0.45u ng={max(1,floor(wm1p/1u+0.5))} as={0.34p*wm1p/1u} ad={0.34p*wm1p/1u} ps={2.68u*wm1p/1u} pd={2.68u*wm1p/1u}
XNS Y2 NB VSS VSS sg13_hv_nmos w={wsn} l=1u ng={max(1,floor(wsn/1u+0.5))} as={0.34p*wsn/1u} ad={0.34p*wsn/1u} ps={2.68u*wsn/1u} pd={2.68u*wsn/1u}
XN2 IN2 Y2 VIN VIN sg13_hv_pmos w={wm2p} l=0.5u ng={max(1,floor(wm2p/1u+0.5))} as={0.34p*wm2p/1u} ad={0.34p*wm2p/1u} ps={2.68u*wm2p/1u} pd={2.68u*wm2p/1u}
XN3 IN2 YC2 VSS VSS sg13_hv_nmos w={wm3n} l=0.45u ng={max(1,floor(wm3n/1u+0.5))} as={0.34p*wm3n/1u} ad={0.34p*wm3n/1u} ps={2.68u*wm3n/1u} pd={2.68u*wm3n/1u}
CB2 Y2 YC2 {cb}
XNQ YC2 VIN VBC2 VSS sg13_hv_nmos w=0.5u l={lq} ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNR VBC2 VBC2 VSS VSS sg13_hv_nmos w={wrepn} l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNRS VBC2 PB VIN VIN sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* in2 level: a wide pmos diode above the common gate's replica
XNA A2 A2 VIN VIN sg13_hv_pmos w=8u l=0.45u ng=8 as=2.72p ad=2.72p ps=21.4u pd=21.4u
XNC VBP2 VBP2 A2 VIN sg13_hv_pmos w={wm1p/2} l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNKC VBP2 NB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* up: copy of the nmos shunt less a dead zone, into the source on the gate
XN3C C2 YC2 VSS VSS sg13_hv_nmos w={wm3n} l=0.45u ng={max(1,floor(wm3n/1u+0.5))} as={0.34p*wm3n/1u} ad={0.34p*wm3n/1u} ps={2.68u*wm3n/1u} pd={2.68u*wm3n/1u}
XN4C PU VCN C2 VSS sg13_hv_nmos w={wm3n} l=0.45u ng={max(1,floor(wm3n/1u+0.5))} as={0.34p*wm3n/1u} ad={0.34p*wm3n/1u} ps={2.68u*wm3n/1u} pd={2.68u*wm3n/1u}
XNCP VCN VCN VCNS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNCQ VCNS VCNS VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNCR VCN PB VIN VIN sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKU PU PB VIN VIN sg13_hv_pmos w={wkp} l=1u ng={max(1,floor(wkp/1u+0.5))} as={0.34p*wkp/1u} ad={0.34p*wkp/1u} ps={2.68u*wkp/1u} pd={2.68u*wkp/1u}
XMDU PU PU VIN VIN sg13_hv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMOU GATE PU VIN VIN sg13_hv_pmos w={wop} l=0.5u ng={max(1,floor(wop/1u+0.5))} as={0.34p*wop/1u} ad={0.34p*wop/1u} ps={2.68u*wop/1u} pd={2.68u*wop/1u}

* power-down
XMP1 IB EN_VIN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 PU EN_VIN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 ND EN_N VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
