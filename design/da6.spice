.subckt deriv_amp6 VIN VSS IN_DN IN_UP GATE IB EN_VIN EN_N
.param rz=1k cy=0 ibw=2u isw=4u wm2p=2u wm2n=1u wkn=4u wkp=8u won=20u wop=40u lc=1u
* bias in, 100 nA; 1u/1u units
XMB IB IB VIN VIN sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBQ NB IB VIN VIN sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBN NB NB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBV PB NB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBU PB PB VIN VIN sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dn input, referenced to vss: nmos common gate m1d, pmos shunt m2d from vin
XRZD IN_DN XD VSS rppd w=1u l={rz/260*1e-6} b=0 m=1
XM1D YD VBN XD VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSD YD PB VIN VIN sg13_hv_pmos w={ibw} l=1u ng={max(1,floor(ibw/1u+0.5))} as={0.34p*ibw/1u} ad={0.34p*ibw/1u} ps={2.68u*ibw/1u} pd={2.68u*ibw/1u}
XMID XD NB VSS VSS sg13_hv_nmos w={isw} l=1u ng={max(1,floor(isw/1u+0.5))} as={0.34p*isw/1u} ad={0.34p*isw/1u} ps={2.68u*isw/1u} pd={2.68u*isw/1u}
XM2D XD YD VIN VIN sg13_hv_pmos w={wm2p} l={lc} ng={max(1,floor(wm2p/1u+0.5))} as={0.34p*wm2p/1u} ad={0.34p*wm2p/1u} ps={2.68u*wm2p/1u} pd={2.68u*wm2p/1u}
CYD YD VIN {cy+1e-18}
* vbn: two nmos diodes, so xd sits one vgs above vss
XMA1 VBN VBN A1 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA2 A1 A1 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAS VBN PB VIN VIN sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* dn copy less a dead zone, x20 sink
XM3D ND YD VIN VIN sg13_hv_pmos w={wm2p} l={lc} ng={max(1,floor(wm2p/1u+0.5))} as={0.34p*wm2p/1u} ad={0.34p*wm2p/1u} ps={2.68u*wm2p/1u} pd={2.68u*wm2p/1u}
XMKD ND NB VSS VSS sg13_hv_nmos w={wkn} l=1u ng={max(1,floor(wkn/1u+0.5))} as={0.34p*wkn/1u} ad={0.34p*wkn/1u} ps={2.68u*wkn/1u} pd={2.68u*wkn/1u}
XMDD ND ND VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOD GATE ND VSS VSS sg13_hv_nmos w={won} l=0.45u ng={max(1,floor(won/1u+0.5))} as={0.34p*won/1u} ad={0.34p*won/1u} ps={2.68u*won/1u} pd={2.68u*won/1u}

* up input, also referenced to vss: pmos common gate m1u in its own well, nmos shunt m2u
XRZU IN_UP XU VSS rppd w=1u l={rz/260*1e-6} b=0 m=1
XM1U YU VBP XU XU sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSU YU NB VSS VSS sg13_hv_nmos w={ibw} l=1u ng={max(1,floor(ibw/1u+0.5))} as={0.34p*ibw/1u} ad={0.34p*ibw/1u} ps={2.68u*ibw/1u} pd={2.68u*ibw/1u}
XMIU XU PB VIN VIN sg13_hv_pmos w={isw} l=1u ng={max(1,floor(isw/1u+0.5))} as={0.34p*isw/1u} ad={0.34p*isw/1u} ps={2.68u*isw/1u} pd={2.68u*isw/1u}
XM2U XU YU VSS VSS sg13_hv_nmos w={wm2n} l={lc} ng={max(1,floor(wm2n/1u+0.5))} as={0.34p*wm2n/1u} ad={0.34p*wm2n/1u} ps={2.68u*wm2n/1u} pd={2.68u*wm2n/1u}
CYU YU VSS {cy+1e-18}
* vbp: xu one vsg above vbp, vbp one nmos vgs above vss
XMC1 VBP VBP VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCS VBP PB VIN VIN sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* up copy through a cascode that holds its drain near xu, less a dead zone, x20 source
XM3U C3U YU VSS VSS sg13_hv_nmos w={wm2n} l={lc} ng={max(1,floor(wm2n/1u+0.5))} as={0.34p*wm2n/1u} ad={0.34p*wm2n/1u} ps={2.68u*wm2n/1u} pd={2.68u*wm2n/1u}
XM4U PU VBN C3U VSS sg13_hv_nmos w=4u l=0.45u ng=4 as=1.36p ad=1.36p ps=10.7u pd=10.7u
XMKU PU PB VIN VIN sg13_hv_pmos w={wkp} l=1u ng={max(1,floor(wkp/1u+0.5))} as={0.34p*wkp/1u} ad={0.34p*wkp/1u} ps={2.68u*wkp/1u} pd={2.68u*wkp/1u}
XMDU PU PU VIN VIN sg13_hv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMOU GATE PU VIN VIN sg13_hv_pmos w={wop} l=0.5u ng={max(1,floor(wop/1u+0.5))} as={0.34p*wop/1u} ad={0.34p*wop/1u} ps={2.68u*wop/1u} pd={2.68u*wop/1u}

* power-down
XMP1 IB EN_VIN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 PU EN_VIN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 ND EN_N VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
