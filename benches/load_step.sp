reckon-rail load step 100 uA to 10 mA and back, 100 ns edges
.param vin_level={vdd} vin_mid={vin_level} vin_final={vin_level} t_line=1 t_line2=2 t_enable=5u
.param t_up=60u t_down=90u step_halved=0
.include lib/rail_tb.inc
.include ../cells/ldo_core.spice
.include ../cells/reckon_rail.spice
xdut vin gnd_pin vout vref en en_lv arm sink_en code0 code1 code2 code3 code4 code5 code6 ok_lo ok_hi load_flag reckon_rail

* load through an ammeter: 100 uA after start-up, 10 mA from t_up to t_down, after EN_LV has risen
* (EN_LV's latch moves VOUT by about 2 mV, up to 45 us after start at slow)
vload vout load 0
iload load 0 pwl(0 0 10u 0 10.1u 100u {t_up} 100u {t_up+100n} 10m {t_down} 10m {t_down+100n} 100u)

* time step
* ngspice has no time-varying maximum step, so these unconnected trapezoids put breakpoints every
* 2.5 ns from 0.5 us before to 3 us after each load edge. after each breakpoint ngspice cuts the
* step to a tenth of the spacing and lets it grow, which holds it at about 1.3 ns or less there,
* while the tran line's 50 ns holds elsewhere. step_halved = 1 halves both and sets reltol 1e-5.
* coinciding corners (a pulse width of zero) stop the run with a time step too small.
.param tick={2.5n / (1 + step_halved)} ticks={floor(3.5u / (4 * tick))}
vtick_up tick_up 0 pulse(0 1 {t_up-0.5u} {tick} {tick} {tick} {4*tick} {ticks})
rtick_up tick_up 0 1k
vtick_down tick_down 0 pulse(0 1 {t_down-0.5u} {tick} {tick} {tick} {4*tick} {ticks})
rtick_down tick_down 0 1k
vhalved halved 0 {step_halved}
rhalved halved 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* deriv_amp's output pair and dn input diode, found by their nets in the ldo_core that is simulated,
* because an extracted core has its devices renumbered and split per finger
shell python3 $ROOT/benches/core_probes.py cells.spice --cell ldo_core --instance xdut.xcore --out core_probes.ctl
+ --want isource=sg13_hv_pmos:gate:xda.p3:vin --want isink=sg13_hv_nmos:gate:xda.n3:vss
+ --want bias_dn=sg13_hv_pmos:dn:dn:vin
* source reads the script as a circuit of its own, which is removed again once its variables are set
source core_probes.ctl
remcirc
save v(vout) v(xdut.gate) i(vload) v(xdut.xcore.dn) v(xdut.xcore.up) $core_saves

let halved = @vhalved[dc]
let coarse_step = 50n / (1 + halved)
if halved > 0
  option reltol=1e-5
end
tran $&coarse_step 120u 50u $&coarse_step uic
let vout = v(vout)
let gate = v(xdut.gate)
let iload = i(vload)
let isource = $isource_probe
let isink = $isink_probe
* derivative inputs, and the dn input's bias current
let in_dn = v(xdut.xcore.dn)
let in_up = v(xdut.xcore.up)
let bias_dn = $bias_dn_probe
wrdata load_step.txt vout gate iload isource isink in_dn in_up bias_dn
.endc
.end
