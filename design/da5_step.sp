reckon-rail core load step with the flipped-follower derivative amplifier candidate
.param vin_level={vdd} cf=3p rz=1
.include ../cells/error_amp.spice
.include da5.spice

vin vin 0 {vin_level}
vref vref_buf 0 0.6
ibea ib_ea 0 100n
ibda ib_da 0 100n
xea vin 0 vref_buf fb gate vout ib_ea vin error_amp
xda vin 0 dn up gate ib_da vin 0 deriv_amp5
ccf vout dnr {cf}
rz dnr dn {rz}
ccf2 vout upr {cf}
rz2 upr up {rz}
xpass vin gate vout pass_device
xdiv vout 0 uv fb ov divider
xcap vout 0 out_cap
vam vout voutl 0
iload voutl 0 pwl(0 100u 10u 100u 10.1u 10m 20u 10m 20.1u 100u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(gate) v(dn) v(up) v(xda.y) v(xda.yc) v(xda.y2) v(xda.yc2) @n.xda.xmod.nsg13_hv_nmos[ids] @n.xda.xmou.nsg13_hv_pmos[ids] i(vin)
tran 1n 30u 0 2n
meas tran vpre avg v(vout) from=9u to=10u
meas tran vmin min v(vout) from=10u to=15u
meas tran vmid avg v(vout) from=19u to=20u
meas tran vmax max v(vout) from=20u to=25u
meas tran dn0 avg v(dn) from=9u to=10u
meas tran dnmin min v(dn) from=10u to=15u
meas tran up0 avg v(up) from=19u to=20u
meas tran upmax max v(up) from=20u to=25u
meas tran isink0 avg @n.xda.xmod.nsg13_hv_nmos[ids] from=9u to=10u
meas tran isrc0 avg @n.xda.xmou.nsg13_hv_pmos[ids] from=9u to=10u
meas tran iin avg i(vin) from=9u to=10u
let undershoot_mv = (vpre - vmin) * 1e3
let overshoot_mv = (vmax - vmid) * 1e3
let swing_dn_mv = (dn0 - dnmin) * 1e3
let swing_up_mv = (upmax - up0) * 1e3
print undershoot_mv overshoot_mv swing_dn_mv swing_up_mv isink0 isrc0 iin vpre vmid
wrdata da5_step.txt v(vout) v(gate) v(dn) v(up) v(xda.y) v(xda.yc) v(xda.y2) v(xda.yc2) @n.xda.xmod.nsg13_hv_nmos[ids] @n.xda.xmou.nsg13_hv_pmos[ids]
.endc
.end
