reckon-rail core load step: ldo_core, pass device, divider and out_cap with ideal bias and reference
.param vin_level={vdd}
.include ../cells/ldo_core.spice

vin vin 0 {vin_level}
vref vref_buf 0 0.6
ibea ib_ea 0 100n
ibda ib_da 0 100n
xcore vin 0 vref_buf fb gate vout vout ib_ea ib_da vin 0 ldo_core
xpass vin gate vout pass_device
xdiv vout 0 uv fb ov divider
xcap vout 0 out_cap
iload vout 0 pwl(0 100u 10u 100u 10.1u 10m 20u 10m 20.1u 100u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(gate)
tran 1n 30u 0 2n
meas tran vpre avg v(vout) from=9u to=10u
meas tran vmin min v(vout) from=10u to=15u
meas tran vmid avg v(vout) from=19u to=20u
meas tran vmax max v(vout) from=20u to=25u
let undershoot_mv = (vpre - vmin) * 1e3
let overshoot_mv = (vmax - vmid) * 1e3
print undershoot_mv overshoot_mv
wrdata core_step.txt v(vout) v(gate)
.endc
.end
