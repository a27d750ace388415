reckon-rail ground current at 10 mA, from the ground pin in a settled transient
.param vin_level={vdd} vin_mid={vin_level} vin_final={vin_level} t_line=1 t_line2=2 t_enable=5u
.include lib/rail_tb.inc
.include ../cells/ldo_core.spice
.include ../cells/reckon_rail.spice
xdut vin gnd_pin vout vref en en_lv arm sink_en code0 code1 code2 code3 code4 code5 code6 ok_lo ok_hi load_flag reckon_rail

* 10 mA load, 100 ns edge after start-up
iload vout 0 pwl(0 0 30u 0 30.1u 10m)

.control
set num_threads=1
save v(vout) i(vgnd) i(vin)
tran 20n 90u uic
let ground_early = 1e30
let ground = 1e30
let supply = 1e30
let level = 1e30
meas tran ground_early avg i(vgnd) from=70u to=80u
meas tran ground avg i(vgnd) from=80u to=90u
meas tran supply avg i(vin) from=80u to=90u
meas tran level avg v(vout) from=80u to=90u
if (ground < 1e29) & (ground_early < 1e29) & (supply < 1e29) & (level < 1e29) & (abs(ground - ground_early) < 20n) & (abs(level - 1.2) < 0.06)
  let ignd_ua = ground * 1e6
  let iin_ua = -supply * 1e6
  let iin_minus_load_ua = iin_ua - 1e4
  print ignd_ua iin_ua iin_minus_load_ua
else
  echo iq: ground current not settled, or the output is not regulating
end
.endc
.end
