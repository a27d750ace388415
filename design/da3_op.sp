reckon-rail derivative amplifier candidate operating point, gate held
.param vin_level={vdd}
.include da3.spice
vin vin 0 {vin_level}
ibda ib_da 0 100n
vgate gate 0 1.5
xda vin 0 dn up gate ib_da vin 0 deriv_amp3
ccfd vout dn 3p
ccfu vout up 3p
vout vout 0 1.2
.control
set num_threads=1
op
print v(dn) v(up) v(xda.yd) v(xda.yu) v(xda.vbpd) v(xda.vbnu) v(xda.nd) v(xda.pu) v(xda.nb) v(xda.pb) v(xda.ad) v(xda.au)
print @n.xda.xm2d.nsg13_hv_pmos[ids] @n.xda.xm1d.nsg13_hv_pmos[ids] @n.xda.xmsd.nsg13_hv_nmos[ids] @n.xda.xm3d.nsg13_hv_pmos[ids] @n.xda.xmkd.nsg13_hv_nmos[ids] @n.xda.xmod.nsg13_hv_nmos[ids]
print @n.xda.xm2u.nsg13_hv_nmos[ids] @n.xda.xm1u.nsg13_hv_nmos[ids] @n.xda.xmsu.nsg13_hv_pmos[ids] @n.xda.xm3u.nsg13_hv_nmos[ids] @n.xda.xmku.nsg13_hv_pmos[ids] @n.xda.xmou.nsg13_hv_pmos[ids]
print i(vin) i(vgate)
.endc
.end
