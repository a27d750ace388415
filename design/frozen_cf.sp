reckon-rail derivative loop broken at the cf plate at frozen points: bench current into one input, pass current set by the load
.param vin_level={vdd} iload=10m idn=0 iup=0

vin vin 0 {vin_level}
vref vref_buf 0 0.6
ibea ib_ea 0 100n
ibda ib_da 0 100n
* ldo_core opened at its inputs: error_amp, deriv_amp and cf as in cells/ldo_core.spice
xea vin 0 vref_buf fb gate vout ib_ea vin error_amp
xda vin 0 dn up gate ib_da vin 0 deriv_amp
xcf1 cfp dn cap_cmim w=63.2u l=63.2u
xcf2 cfp up cap_cmim w=63.2u l=63.2u
xpass vin gate vout pass_device
xdiv vout 0 uv fb ov divider
xcap vout 0 out_cap
iload vout 0 {iload}

* slow servo that holds vout regulated whatever the bench currents, and is negligible above 1 Hz
gint 0 si fb vref_buf 1
csi si 0 1
rsi si 0 1e12
gsrv 0 gate si 0 1m

* bench current drawn out of the dn input (as while vout falls) or pushed into the up input (vout rising)
idn dn 0 {idn}
iup 0 up {iup}

* break between the output node (x) and the cf plate (y)
vinj cfp vout dc 0 ac 0
iinj 0 vout dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vout_op_v = v(vout)
let gate_op_v = v(gate)
let pass_ma = -@n.xpass.xm1.nsg13_hv_pmos[ids] * 1e3
let isink_ua = @n.xda.xmno.nsg13_hv_nmos[ids] * 1e6
let isource_ua = -@n.xda.xmpo.nsg13_hv_pmos[ids] * 1e6
print vout_op_v gate_op_v isink_ua isource_ua
alter vinj acmag = 1
ac dec 40 10k 10g
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10k 10g
let vx = ac1.v(vout)
let vy = ac1.v(cfp)
let iv = ac2.i(vinj)
wrdata tian.txt vx vy iv
.endc
.end
