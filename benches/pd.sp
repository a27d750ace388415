reckon-rail power-down input current, enable low, no load
.param vin_level={vdd} vin_mid={vin_level} vin_final={vin_level} t_line=1 t_line2=2 t_enable=0.5
.include lib/rail_tb.inc
.include ../cells/ldo_core.spice
.include ../cells/reckon_rail.spice
xdut vin gnd_pin vout vref en en_lv arm sink_en code0 code1 code2 code3 code4 code5 code6 ok_lo ok_hi load_flag reckon_rail

.control
set num_threads=1
save v(vout) i(vin)
tran 1u 8m uic
let supply_early = 1e30
let supply = 1e30
let level = 1e30
meas tran supply_early avg i(vin) from=7m to=7.5m
meas tran supply avg i(vin) from=7.5m to=8m
meas tran level avg v(vout) from=7.5m to=8m
* nodes of the disarmed window comparator float in power-down and drift for some milliseconds
if (supply < 1e29) & (supply_early < 1e29) & (abs(supply - supply_early) < 0.01 * abs(supply) + 0.1n)
  let iin_na = -supply * 1e9
  let vout_off_v = level
  print iin_na vout_off_v
else
  echo pd: the input current did not settle
end
.endc
.end
