reckon-rail start-up from enable with VIN present and a 10 mA load
.param vin_level={vdd} vin_mid={vin_level} vin_final={vin_level} t_line=1 t_line2=2 t_enable=5u
.include lib/rail_tb.inc
.include ../cells/ldo_core.spice
.include ../cells/reckon_rail.spice
xdut vin gnd_pin vout vref en en_lv arm sink_en code0 code1 code2 code3 code4 code5 code6 ok_lo ok_hi reckon_rail

* 10 mA at 1.2 V as a resistor, so that the load follows the output up from 0 V
rload vout 0 120

.control
set num_threads=1
save v(vout) v(en)
tran 10n 60u uic
let enable_at = 1e30
let final = 1e30
let final_early = 1e30
let peak = 1e30
let half_enable = vecmax(v(en)) / 2
meas tran enable_at when v(en)=$&half_enable rise=1
meas tran final_early avg v(vout) from=45u to=50u
meas tran final avg v(vout) from=55u to=60u
meas tran peak max v(vout) from=0 to=60u
if (enable_at < 1e29) & (final < 1e29) & (final_early < 1e29) & (abs(final - final_early) < 1m) & (abs(final - 1.2) < 0.06)
  let target = 0.9 * final
  let ninety_at = 1e30
  meas tran ninety_at when v(vout)=$&target rise=1
  if ninety_at < 1e29
    let t90_us = (ninety_at - enable_at) * 1e6
    let vpeak_v = peak
    print t90_us vpeak_v
  else
    echo startup: the output never reached 90 percent
  end
else
  echo startup: no enable edge, or the output did not settle at 1.2 V
end
.endc
.end
