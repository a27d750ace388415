reckon-rail start-up from enable with VIN present and a 10 mA load, resistive and current-type
.param vin_level={vdd} vin_mid={vin_level} vin_final={vin_level} t_line=1 t_line2=2 t_enable=5u
.param load_ohm=120 load_current=0
.include lib/rail_tb.inc
.include ../cells/ldo_core.spice
.include ../cells/reckon_rail.spice
xdut vin gnd_pin vout vref en en_lv arm sink_en code0 code1 code2 code3 code4 code5 code6 ok_lo ok_hi load_flag reckon_rail

* 10 mA at 1.2 V as a resistor, which follows the output up from 0 V, or as a sink that draws
* its full current from about 0.3 V; only one of them is connected in each run
rload vout 0 {load_ohm}
bload vout 0 i = {load_current} * tanh(v(vout) / 0.1)

.control
set num_threads=1
save v(vout) v(en)

* resistive load
tran 10n 60u uic
let enable_at = 1e30
let final = 1e30
let final_early = 1e30
let peak = 1e30
let ninety_at = 1e30
let half_enable = vecmax(v(en)) / 2
meas tran enable_at when v(en)=$&half_enable rise=1
meas tran final_early avg v(vout) from=45u to=50u
meas tran final avg v(vout) from=55u to=60u
meas tran peak max v(vout) from=0 to=60u
if (enable_at < 1e29) & (final < 1e29) & (final_early < 1e29) & (abs(final - final_early) < 1m) & (abs(final - 1.2) < 0.06)
  let target = 0.9 * final
  meas tran ninety_at when v(vout)=$&target rise=1
end
if (ninety_at < 1e29) & (peak < 1e29)
  set t90_resistor = $&ninety_at
  set t90_resistor_enable = $&enable_at
  set vpeak_resistor = $&peak
else
  echo startup: resistive load, no enable edge, no settled 1.2 V or no 90 percent crossing
  set failed
end

set wr_singlescale
set wr_vecnames
wrdata startup_resistor.txt v(vout) v(en)

* current-type load
alterparam load_ohm = 1e12
alterparam load_current = 10m
reset
tran 10n 60u uic
let enable_at = 1e30
let final = 1e30
let final_early = 1e30
let peak = 1e30
let ninety_at = 1e30
let half_enable = vecmax(v(en)) / 2
meas tran enable_at when v(en)=$&half_enable rise=1
meas tran final_early avg v(vout) from=45u to=50u
meas tran final avg v(vout) from=55u to=60u
meas tran peak max v(vout) from=0 to=60u
if (enable_at < 1e29) & (final < 1e29) & (final_early < 1e29) & (abs(final - final_early) < 1m) & (abs(final - 1.2) < 0.06)
  let target = 0.9 * final
  meas tran ninety_at when v(vout)=$&target rise=1
end
if (ninety_at < 1e29) & (peak < 1e29)
  set t90_current = $&ninety_at
  set t90_current_enable = $&enable_at
  set vpeak_current = $&peak
else
  echo startup: current-type load, no enable edge, no settled 1.2 V or no 90 percent crossing
  set failed
end

if $?failed
  quit 1
end

* the worse of the two cases
let t90_resistor_us = ($t90_resistor - $t90_resistor_enable) * 1e6
let t90_current_us = ($t90_current - $t90_current_enable) * 1e6
let vpeak_resistor_v = $vpeak_resistor
let vpeak_current_v = $vpeak_current
let t90_us = t90_resistor_us
if t90_current_us > t90_us
  let t90_us = t90_current_us
end
let vpeak_v = vpeak_resistor_v
if vpeak_current_v > vpeak_v
  let vpeak_v = vpeak_current_v
end
print t90_resistor_us t90_current_us vpeak_resistor_v vpeak_current_v
print t90_us vpeak_v
.endc
.end
