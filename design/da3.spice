.subckt deriv_amp3 VIN VSS IN_DN IN_UP GATE IB EN_VIN EN_N
* candidate sizes
.param wm2p=2u wm2n=1u wm1p=1u wm1n=1u wsn=4u wsp=4u wm3n=1u wm3p=2u wkn=7u wkp=7u won=20u wop=40u lsn=1u lsp=1u
* bias in, 100 nA; short-l copies for small drain capacitance on the follower nodes
XMB IB IB VIN VIN sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBQ NB IB VIN VIN sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBN NB NB VSS VSS sg13_hv_nmos w=1u l={lsn} ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBV PB NB VSS VSS sg13_hv_nmos w=1u l={lsn} ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBU PB PB VIN VIN sg13_hv_pmos w=1u l={lsp} ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dn input, flipped follower: m2d supplies cf's current, y_d moves instead of in_dn
XM2D IN_DN YD VIN VIN sg13_hv_pmos w={wm2p} l=0.5u ng={max(1,floor(wm2p/1u+0.5))} as={0.34p*wm2p/1u} ad={0.34p*wm2p/1u} ps={2.68u*wm2p/1u} pd={2.68u*wm2p/1u}
XM1D YD VBPD IN_DN VIN sg13_hv_pmos w={wm1p} l=0.45u ng={max(1,floor(wm1p/1u+0.5))} as={0.34p*wm1p/1u} ad={0.34p*wm1p/1u} ps={2.68u*wm1p/1u} pd={2.68u*wm1p/1u}
XMSD YD NB VSS VSS sg13_hv_nmos w={wsn} l={lsn} ng={max(1,floor(wsn/1u+0.5))} as={0.34p*wsn/1u} ad={0.34p*wsn/1u} ps={2.68u*wsn/1u} pd={2.68u*wsn/1u}
XMAD AD AD VIN VIN sg13_hv_pmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=18.04u pd=18.04u
XMCD VBPD VBPD AD VIN sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKB VBPD NB VSS VSS sg13_hv_nmos w=1u l={lsn} ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* dn copy less a dead zone, x20 into the gate
XM3D C3D YD VIN VIN sg13_hv_pmos w={wm3p} l=0.5u ng={max(1,floor(wm3p/1u+0.5))} as={0.34p*wm3p/1u} ad={0.34p*wm3p/1u} ps={2.68u*wm3p/1u} pd={2.68u*wm3p/1u}
XM4D ND VBPD C3D VIN sg13_hv_pmos w={wm1p} l=0.45u ng={max(1,floor(wm1p/1u+0.5))} as={0.34p*wm1p/1u} ad={0.34p*wm1p/1u} ps={2.68u*wm1p/1u} pd={2.68u*wm1p/1u}
XMKD ND NB VSS VSS sg13_hv_nmos w={wkn} l={lsn} ng={max(1,floor(wkn/1u+0.5))} as={0.34p*wkn/1u} ad={0.34p*wkn/1u} ps={2.68u*wkn/1u} pd={2.68u*wkn/1u}
XMDD ND ND VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOD GATE ND VSS VSS sg13_hv_nmos w={won} l=0.45u ng={max(1,floor(won/1u+0.5))} as={0.34p*won/1u} ad={0.34p*won/1u} ps={2.68u*won/1u} pd={2.68u*won/1u}

* up input, the complement
XM2U IN_UP YU VSS VSS sg13_hv_nmos w={wm2n} l=0.45u ng={max(1,floor(wm2n/1u+0.5))} as={0.34p*wm2n/1u} ad={0.34p*wm2n/1u} ps={2.68u*wm2n/1u} pd={2.68u*wm2n/1u}
XM1U YU VBNU IN_UP VSS sg13_hv_nmos w={wm1n} l=0.45u ng={max(1,floor(wm1n/1u+0.5))} as={0.34p*wm1n/1u} ad={0.34p*wm1n/1u} ps={2.68u*wm1n/1u} pd={2.68u*wm1n/1u}
XMSU YU PB VIN VIN sg13_hv_pmos w={wsp} l={lsp} ng={max(1,floor(wsp/1u+0.5))} as={0.34p*wsp/1u} ad={0.34p*wsp/1u} ps={2.68u*wsp/1u} pd={2.68u*wsp/1u}
XMAU AU AU VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCU VBNU VBNU AU VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKC VBNU PB VIN VIN sg13_hv_pmos w=1u l={lsp} ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3U C3U YU VSS VSS sg13_hv_nmos w={wm3n} l=0.45u ng={max(1,floor(wm3n/1u+0.5))} as={0.34p*wm3n/1u} ad={0.34p*wm3n/1u} ps={2.68u*wm3n/1u} pd={2.68u*wm3n/1u}
XM4U PU VBNU C3U VSS sg13_hv_nmos w={wm1n} l=0.45u ng={max(1,floor(wm1n/1u+0.5))} as={0.34p*wm1n/1u} ad={0.34p*wm1n/1u} ps={2.68u*wm1n/1u} pd={2.68u*wm1n/1u}
XMKU PU PB VIN VIN sg13_hv_pmos w={wkp} l={lsp} ng={max(1,floor(wkp/1u+0.5))} as={0.34p*wkp/1u} ad={0.34p*wkp/1u} ps={2.68u*wkp/1u} pd={2.68u*wkp/1u}
XMDU PU PU VIN VIN sg13_hv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMOU GATE PU VIN VIN sg13_hv_pmos w={wop} l=0.5u ng={max(1,floor(wop/1u+0.5))} as={0.34p*wop/1u} ad={0.34p*wop/1u} ps={2.68u*wop/1u} pd={2.68u*wop/1u}

* power-down
XMP1 IB EN_VIN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 PU EN_VIN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 ND EN_N VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
