reckon-rail load step 100 uA to 10 mA and back, 100 ns edges
.param vin_level={vdd} vin_mid={vin_level} vin_final={vin_level} t_line=1 t_line2=2 t_enable=5u
.include lib/rail_tb.inc
.include ../cells/ldo_core.spice
.include ../cells/reckon_rail.spice
xdut vin gnd_pin vout vref en en_lv arm sink_en code0 code1 code2 code3 code4 code5 code6 ok_lo ok_hi reckon_rail

* load through an ammeter: 100 uA after start-up, 10 mA from 60 to 90 us, after EN_LV has risen
* (EN_LV's latch moves VOUT by about 2 mV, up to 45 us after start at slow)
vload vout load 0
iload load 0 pwl(0 0 10u 0 10.1u 100u 60u 100u 60.1u 10m 90u 10m 90.1u 100u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.gate) i(vload) @n.xdut.xcore.xda.xmpo.nsg13_hv_pmos[ids] @n.xdut.xcore.xda.xmno.nsg13_hv_nmos[ids]
tran 1n 120u 50u uic
let vout = v(vout)
let gate = v(xdut.gate)
let iload = i(vload)
let isource = @n.xdut.xcore.xda.xmpo.nsg13_hv_pmos[ids]
let isink = @n.xdut.xcore.xda.xmno.nsg13_hv_nmos[ids]
wrdata load_step.txt vout gate iload isource isink
.endc
.end
