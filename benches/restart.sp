reckon-rail restart: EN lowered briefly while the part runs at 10 mA, then raised again
* vin ramps from 0 V in 2 us and en rises at 5 us; the part settles at 10 mA, en falls at 40 us
* for low_us and rises again. en is driven through 1 kohm with 50 ns edges. load_case 0 is a
* 120 ohm resistor, 1 a sink that draws its full 10 mA from about 0.3 V
.param low_us=1 load_case=0
.param vin_level={vdd} t_off=40u t_on={t_off+50n+low_us*1u}
.param load_ohm={120+1e12*load_case} load_current={10m*load_case}

vin vin 0 pwl(0 0 2u {vin_level})
vgnd gnd_pin 0 0

vrefsrc vref_src 0 0.6
rref vref_src vref 10k

ven en_src 0 pwl(0 0 5u 0 5.05u {vin_level} {t_off} {vin_level} {t_off+50n} 0 {t_on} 0 {t_on+50n} {vin_level})
ren en_src en 1k

vtest test_src 0 0
rarm test_src arm 1k
rsinken test_src sink_en 1k
rcode0 test_src code0 1k
rcode1 test_src code1 1k
rcode2 test_src code2 1k
rcode3 test_src code3 1k
rcode4 test_src code4 1k
rcode5 test_src code5 1k
rcode6 test_src code6 1k

cenlv en_lv 0 5f
cok_lo ok_lo 0 5f
cok_hi ok_hi 0 5f
cload_flag load_flag 0 5f

.include ../cells/ldo_core.spice
.include ../cells/reckon_rail.spice
xdut vin gnd_pin vout vref en en_lv arm sink_en code0 code1 code2 code3 code4 code5 code6 ok_lo ok_hi load_flag reckon_rail

rload vout 0 {load_ohm}
bload vout 0 i = {load_current} * tanh(v(vout) / 0.1)

.control
set num_threads=1
save v(vout) v(en)

tran 10n 82u uic
let running = 1e30
let restart_at = 1e30
let lowest = 1e30
let final = 1e30
let final_early = 1e30
let peak = 1e30
let ninety_at = 1e30
let half_enable = vecmax(v(en)) / 2
* the part runs before en falls; the restart is the second rising edge of en
meas tran running avg v(vout) from=35u to=40u
meas tran restart_at when v(en)=$&half_enable rise=2
meas tran final_early avg v(vout) from=67u to=72u
meas tran final avg v(vout) from=77u to=82u
if (restart_at < 1e29) & (final < 1e29) & (final_early < 1e29)
  meas tran lowest min v(vout) from=40u to=$&restart_at
  meas tran peak max v(vout) from=$&restart_at to=82u
end
if (lowest < 1e29) & (running < 1e29) & (abs(running - 1.2) < 0.06) & (abs(final - final_early) < 1m) & (abs(final - 1.2) < 0.06)
  let target = 0.9 * final
  if lowest < target
    meas tran ninety_at when v(vout)=$&target rise=1 td=$&restart_at
  end
end
if (ninety_at < 1e29) & (peak < 1e29) & (ninety_at > restart_at)
  let t90_us = (ninety_at - restart_at) * 1e6
  let vpeak_v = peak
  let vlow_v = lowest
  print t90_us vpeak_v vlow_v
else
  echo restart: no settled 1.2 V before or after the restart, or vout did not fall below 90 percent while en was low
  quit 1
end
.endc
.end
