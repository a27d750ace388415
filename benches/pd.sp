reckon-rail power-down input current, enable low, no load
.param vin_level={vdd} vin_final={vin_level} en_level={vin_level} en_final={en_level} t_line=1 t_enable=1
.include lib/rail_tb.inc
.include ../cells/ldo_core.spice
.include ../cells/reckon_rail.spice
xdut vin gnd_pin vout vref en en_lv arm sink_en code0 code1 code2 code3 code4 code5 code6 ok_lo ok_hi reckon_rail

.control
set num_threads=1
save v(vout) i(vin)
tran 100n 200u uic
let supply_early = 1e30
let supply = 1e30
let level = 1e30
meas tran supply_early avg i(vin) from=150u to=175u
meas tran supply avg i(vin) from=175u to=200u
meas tran level avg v(vout) from=175u to=200u
if (supply < 1e29) & (supply_early < 1e29) & (abs(supply - supply_early) < 1n)
  let iin_na = -supply * 1e9
  let vout_off_v = level
  print iin_na vout_off_v
else
  echo pd: the input current did not settle
end
.endc
.end
