reckon-rail core load step with an ideal current amplifier of gain k on cf, bench only
.param vin_level={vdd} k=20 cf=3p fpole=100meg iknee=1u
.include ../cells/error_amp.spice

vin vin 0 {vin_level}
vref vref_buf 0 0.6
ibea ib_ea 0 100n
xea vin 0 vref_buf fb gate vout ib_ea vin error_amp
xpass vin gate vout pass_device
xdiv vout 0 uv fb ov divider
xcap vout 0 out_cap

* ideal current amplifier: cf into a held node, k times its current into the gate
ccf vout cfb {cf}
vcf cfb 0 1
* gain k above iknee, falling in proportion to the input current below it, and one pole
bda 0 pole i = {k} * i(vcf) * abs(i(vcf)) / (abs(i(vcf)) + {iknee})
rpole pole 0 1
cpole pole 0 {1/(6.2832*fpole)}
gda 0 gate pole 0 1

iload vout 0 pwl(0 100u 10u 100u 10.1u 10m 20u 10m 20.1u 100u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(gate) i(vcf)
tran 0.5n 30u 0 1n
meas tran vpre avg v(vout) from=9u to=10u
meas tran vmin min v(vout) from=10u to=15u
meas tran vmid avg v(vout) from=19u to=20u
meas tran vmax max v(vout) from=20u to=25u
meas tran gpre avg v(gate) from=9u to=10u
meas tran gmid avg v(gate) from=19u to=20u
meas tran icfmax max i(vcf) from=10u to=15u
meas tran icfmin min i(vcf) from=10u to=15u
let undershoot_mv = (vpre - vmin) * 1e3
let overshoot_mv = (vmax - vmid) * 1e3
let gate_step_v = gpre - gmid
print undershoot_mv overshoot_mv gate_step_v gpre gmid icfmax icfmin
wrdata ideal_step.txt v(vout) v(gate) i(vcf)
.endc
.end
