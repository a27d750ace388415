reckon-rail derivative amplifier class-ab candidate operating point, gate held
.param vin_level={vdd}
.include da4.spice
vin vin 0 {vin_level}
ibda ib_da 0 100n
vgate gate 0 1.5
xda vin 0 in gate ib_da vin 0 deriv_amp4
ccf vout in 3p
vout vout 0 1.2
.control
set num_threads=1
op
print v(in) v(xda.y) v(xda.yc) v(xda.vbc) v(xda.vbn) v(xda.nd) v(xda.pu) v(xda.c3) v(xda.vcp) v(xda.c2)
print @n.xda.xm1.nsg13_hv_nmos[ids] @n.xda.xm2.nsg13_hv_nmos[ids] @n.xda.xm3.nsg13_hv_pmos[ids] @n.xda.xm3c.nsg13_hv_pmos[ids] @n.xda.xmkd.nsg13_hv_nmos[ids] @n.xda.xmod.nsg13_hv_nmos[ids]
print @n.xda.xm2c.nsg13_hv_nmos[ids] @n.xda.xmku.nsg13_hv_pmos[ids] @n.xda.xmou.nsg13_hv_pmos[ids]
print i(vin) i(vgate)
.endc
.end
