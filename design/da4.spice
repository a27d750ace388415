.subckt deriv_amp4 VIN VSS IN GATE IB EN_VIN EN_N
.param wsp=4u wkn=2u wkp=9u won=20u wop=40u wm3=2u wm2=1u wm1=1u cb=200f wrep=2u lq=20u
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

* up: copy of m2 less a dead zone, into the source on the gate
XM2C C2 Y VSS VSS sg13_hv_nmos w={wm2} l=0.45u ng={max(1,floor(wm2/1u+0.5))} as={0.34p*wm2/1u} ad={0.34p*wm2/1u} ps={2.68u*wm2/1u} pd={2.68u*wm2/1u}
XM4N PU VBN C2 VSS sg13_hv_nmos w={wm1} l=0.45u ng={max(1,floor(wm1/1u+0.5))} as={0.34p*wm1/1u} ad={0.34p*wm1/1u} ps={2.68u*wm1/1u} pd={2.68u*wm1/1u}
XMKU PU PB VIN VIN sg13_hv_pmos w={wkp} l=1u ng={max(1,floor(wkp/1u+0.5))} as={0.34p*wkp/1u} ad={0.34p*wkp/1u} ps={2.68u*wkp/1u} pd={2.68u*wkp/1u}
XMDU PU PU VIN VIN sg13_hv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMOU GATE PU VIN VIN sg13_hv_pmos w={wop} l=0.5u ng={max(1,floor(wop/1u+0.5))} as={0.34p*wop/1u} ad={0.34p*wop/1u} ps={2.68u*wop/1u} pd={2.68u*wop/1u}

* power-down
XMP1 IB EN_VIN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 PU EN_VIN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 ND EN_N VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
