.subckt deriv_amp2 VIN VSS IN_DN IN_UP GATE IB EN_VIN EN_N
.param wm2=2u wm3=0.5u wo=2u rl=100u ib2=2u wm1=2u
* bias in, 100 nA
XMB IB IB VIN VIN sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS3 NB IB VIN VIN sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB NB NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dn input: flipped follower holds IN_DN, m2d shunts cf's current from vin
XM2D IN_DN YD VIN VIN sg13_hv_pmos w={wm2} l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1D YD VBPD IN_DN VIN sg13_hv_pmos w={wm1} l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSD YD NB VSS VSS sg13_hv_nmos w={ib2} l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* dn level: in_dn sits one wide-diode vsg below vin
XMAD AD AD VIN VIN sg13_hv_pmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=18.04u pd=18.04u
XMCD VBPD VBPD AD VIN sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBD VBPD NB VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* dn copy, expanding diode, sink into the gate
XM3D ND YD VIN VIN sg13_hv_pmos w={wm3} l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDD ND ND SD VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRD SD VSS VSS rhigh w=0.5u l={rl} b=0 m=1
XMOD GATE ND VSS VSS sg13_hv_nmos w={wo} l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* up input, the complement
XM2U IN_UP YU VSS VSS sg13_hv_nmos w={wm2} l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1U YU VBNU IN_UP VSS sg13_hv_nmos w={wm1} l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSU YU IB VIN VIN sg13_hv_pmos w={ib2} l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMAU AU AU VSS VSS sg13_hv_nmos w=8u l=0.6u ng=2 as=2.72p ad=2.72p ps=18.04u pd=18.04u
XMCU VBNU VBNU AU VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBU VBNU IB VIN VIN sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3U PU YU VSS VSS sg13_hv_nmos w={wm3} l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDU PU PU SU VIN sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU VIN SU VSS rhigh w=0.5u l={rl} b=0 m=1
XMOU GATE PU VIN VIN sg13_hv_pmos w={2*wo} l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-down
XMP1 IB EN_VIN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 PU EN_VIN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 ND EN_N VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
