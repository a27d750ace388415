reckon-rail start-up into a 10 mA current-type load with EN raised well after VIN
* enable_case 0: vin ramps from 0 V in 2 us and en rises 8 us later; 1: vin stands at its level
* from the operating point and en rises at 2 us; 2: as 1 with a stiff enable driver. ngspice reaches
* that operating point only through its transient ramp of the sources, so nodes that leak slowly
* (error_amp's D1, the bias leaker chain) hold the state of a recent ramp, not of vin present for long
.param enable_case=0
.param vin_level={vdd} vin_from_op={min(enable_case, 1)} stiff={max(enable_case - 1, 0)}
.param t_enable={10u - 8u * vin_from_op} en_ohm={10k - 9k * stiff} en_edge={100n - 50n * stiff}

vin vin 0 pwl(0 {vin_from_op * vin_level} 2u {vin_level})
vgnd gnd_pin 0 0

vrefsrc vref_src 0 0.6
rref vref_src vref 10k

ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable+en_edge} {vin_level})
ren en_src en {en_ohm}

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

* draws its full 10 mA from about 0.3 V
bload vout 0 i = 10m * tanh(v(vout) / 0.1)

.control
set num_threads=1
save v(vout) v(en)

* no uic: with vin at 0 V the operating point is the unpowered circuit
tran 10n 57u
let stop = time[length(time) - 1]
let enable_at = 1e30
let final = 1e30
let final_early = 1e30
let peak = 1e30
let ninety_at = 1e30
let half_enable = vecmax(v(en)) / 2
meas tran enable_at when v(en)=$&half_enable rise=1
meas tran final_early avg v(vout) from=42u to=47u
meas tran final avg v(vout) from=52u to=57u
meas tran peak max v(vout) from=0 to=57u
if (enable_at < 1e29) & (final < 1e29) & (final_early < 1e29) & (abs(final - final_early) < 1m) & (abs(final - 1.2) < 0.06)
  let target = 0.9 * final
  meas tran ninety_at when v(vout)=$&target rise=1
end
if (ninety_at < 1e29) & (peak < 1e29) & (ninety_at > enable_at)
  let t90_us = (ninety_at - enable_at) * 1e6
  let vpeak_v = peak
  print t90_us vpeak_v
else
  echo startup_late: no enable edge, no settled 1.2 V or no 90 percent crossing after enable
  quit 1
end
.endc
.end
