window_comp: disarmed outputs, thresholds on a slow ramp, decision time and power-up

.param vin_level={vdd} ib_scale=1 vout_start=1.2 follow_output=0 follow_ramp=1 arm_rise=20u

* supplies, the load inverters on their own source so that the block current is seen alone
vvin vin 0 {vin_level}
vvout vout 0 pwl(0 {vout_start} 20u 1.2)
vvload load_supply 0 pwl(0 {vout_start} 20u 1.2)

* buffered reference through its source impedance
vref reference_source 0 0.6
rref reference_source vref_buf 10k

* output level vs, inside the window while disarmed and below it while arming, then a step from
* 1.2 V to 1.1 V and a ramp from 1.0 to 1.4 V and back
* the ramp slows to 0.25 mV/us within 15 mV of each switching point that it crosses (1.151 V and
* 1.267 V rising, 1.248 V and 1.132 V falling), because at nanoamperes the delay near a threshold adds
* over 10 mV of apparent hysteresis on a 9 mV/us ramp
* the slow segments still add about 3 mV at tt
vvs vs 0 pwl(0 1.2 14u 1.2 14.1u 1.0 30u 1.0 30.1u 1.2 50u 1.2 50.1u 1.1 60u 1.1 60.1u 1.0 70u 1.0
+ 80u 1.136 200u 1.166 210u 1.252 330u 1.282 340u 1.4
+ 350u 1.4 360u 1.263 480u 1.233 490u 1.147 610u 1.117 620u 1.0 621u 1.2 650u 1.2)
* divider taps at 10/19 and 10/21, from vvout instead when the power-up run follows the output
buv uv_source 0 v = 10/19 * (({follow_output}) * v(vout) + ({follow_ramp}) * v(vs))
bov ov_source 0 v = 10/21 * (({follow_output}) * v(vout) + ({follow_ramp}) * v(vs))
ruv uv_source uv 10k
rov ov_source ov 10k

* arm from vout logic through 1 kOhm with 10 ns edges, never above the supply of its driver
varm arm_drive 0 pwl(0 0 {arm_rise} 0 {arm_rise + 10n} 1.2 630u 1.2 630.01u 0)
barm arm_source 0 v = min(v(arm_drive), v(load_supply))
rarm arm_source arm 1k

* bias leg standing for the bias block
ibias 0 bias_diode {100n * ib_scale}
xmb1 bias_diode bias_diode 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb2 leg bias_diode 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vleg ib leg 0

* EN_N held low through 1 kOhm, so the power-down clamps are off
ven_n en_n_source 0 0
ren_n en_n_source en_n 1k
xdut vin 0 vout vref_buf uv ov arm ib en_n ok_lo ok_hi window_comp

* sequencer flip-flop inputs
xmlp1 d_lo ok_lo load_supply load_supply sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmln1 d_lo ok_lo 0 0 sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cl1 ok_lo 0 5f
xmlp2 d_hi ok_hi load_supply load_supply sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmln2 d_hi ok_hi 0 0 sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cl2 ok_hi 0 5f

.control
set num_threads=1
save v(vin) v(vs) v(vout) v(ok_lo) v(ok_hi) i(vvin) i(vvout) i(vleg) v(xdut.supply_lo) v(xdut.supply_hi)

* main run
tran 20n 650u 0 50n
let block_current = -i(vvin) - i(vvout)
let drop_lo_wave = v(vin) - v(xdut.supply_lo)
let drop_hi_wave = v(vin) - v(xdut.supply_hi)

* disarmed before and after the test
let lo_before = -1
let hi_before = -1
let lo_after = -1
let hi_after = -1
meas tran lo_before max v(ok_lo) from=0 to=20u > /dev/null
meas tran hi_before max v(ok_hi) from=0 to=20u > /dev/null
meas tran lo_after max v(ok_lo) from=631u to=650u > /dev/null
meas tran hi_after max v(ok_hi) from=631u to=650u > /dev/null
if lo_before < -0.5 | hi_before < -0.5 | lo_after < -0.5 | hi_after < -0.5
  echo "error: disarmed output levels not measured"
  set failed
end
set ok_lo_disarmed = "$&lo_before"
if lo_after > lo_before
  set ok_lo_disarmed = "$&lo_after"
end
set ok_hi_disarmed = "$&hi_before"
if hi_after > hi_before
  set ok_hi_disarmed = "$&hi_after"
end

* arming below the window, then inside it
let lo_arming = -1
let hi_arming = -1
let lo_armed = -1
let hi_armed = -1
meas tran lo_arming max v(ok_lo) from=20u to=30u > /dev/null
meas tran hi_arming min v(ok_hi) from=25u to=30u > /dev/null
meas tran lo_armed min v(ok_lo) from=40u to=50u > /dev/null
meas tran hi_armed min v(ok_hi) from=40u to=50u > /dev/null
if lo_arming < -0.5 | hi_arming < 1.0 | lo_armed < 1.0 | hi_armed < 1.0
  echo "error: outputs wrong after arming"
  set failed
end
set lo_arming = "$&lo_arming"

* supply currents
let current_armed = -1
let current_before = -1
let current_after = -1
let leg_current = -1
let leg_before = -1
let leg_after = -1
let drop_lo = -1
let drop_hi = -1
meas tran current_armed avg block_current from=40u to=50u > /dev/null
meas tran current_before avg block_current from=10u to=14u > /dev/null
meas tran current_after avg block_current from=640u to=650u > /dev/null
meas tran leg_current avg i(vleg) from=40u to=50u > /dev/null
meas tran leg_before avg i(vleg) from=10u to=14u > /dev/null
meas tran leg_after avg i(vleg) from=640u to=650u > /dev/null
meas tran drop_lo max drop_lo_wave from=40u to=50u > /dev/null
meas tran drop_hi max drop_hi_wave from=40u to=50u > /dev/null
if current_armed < 0 | current_before < 0 | current_after < 0 | leg_current < 0 | leg_before < 0 | leg_after < 0 | drop_lo < -0.5 | drop_hi < -0.5
  echo "error: supply currents not measured"
  set failed
end
set iq_armed = "$&current_armed"
set iq_disarmed = "$&current_before"
if current_after > current_before
  set iq_disarmed = "$&current_after"
end
set ib_leg = "$&leg_current"
let own_before = current_before - leg_before
let own_after = current_after - leg_after
set own_disarmed = "$&own_before"
if own_after > own_before
  set own_disarmed = "$&own_after"
end
set switch_drop = "$&drop_lo"
if drop_hi > drop_lo
  set switch_drop = "$&drop_hi"
end

* switching points on the ramp
let lo_rise = -1
let hi_fall = -1
let hi_rise = -1
let lo_fall = -1
meas tran lo_rise find v(vs) when v(ok_lo)=0.6 rise=1 from=70u to=340u > /dev/null
meas tran hi_fall find v(vs) when v(ok_hi)=0.6 fall=1 from=70u to=340u > /dev/null
meas tran hi_rise find v(vs) when v(ok_hi)=0.6 rise=1 from=350u to=620u > /dev/null
meas tran lo_fall find v(vs) when v(ok_lo)=0.6 fall=1 from=350u to=620u > /dev/null
if lo_rise < 0 | hi_fall < 0 | hi_rise < 0 | lo_fall < 0
  echo "error: a switching point is missing on the ramp"
  set failed
end
set lo_rise = "$&lo_rise"
set lo_fall = "$&lo_fall"
set hi_fall = "$&hi_fall"
set hi_rise = "$&hi_rise"

* decision time with the bias leg at the low end of its spread
alterparam ib_scale = 0.7
reset
tran 20n 70u 0 50n
let step_time = -1
let decide_time = -1
meas tran step_time when v(vs)=1.15 fall=1 from=49u to=52u > /dev/null
meas tran decide_time when v(ok_lo)=0.6 fall=1 from=49u to=60u > /dev/null
if step_time < 0 | decide_time < step_time
  echo "error: OK_LO did not fall after the step"
  set failed
end
let decide_delay = decide_time - step_time
set decide_delay = "$&decide_delay"

* power-up with vin present, taps and arm following the output
alterparam ib_scale = 1
alterparam vout_start = 0
alterparam follow_output = 1
alterparam follow_ramp = 0
alterparam arm_rise = 10n
reset
tran 20n 30u 0 50n
let low_output_time = -1
let lo_powerup = -1
let lo_powered = -1
meas tran low_output_time when v(vout)=1.1 rise=1 > /dev/null
meas tran lo_powerup max v(ok_lo) from=0 to=$&low_output_time > /dev/null
meas tran lo_powered min v(ok_lo) from=28u to=30u > /dev/null
if low_output_time < 0 | lo_powerup < -0.5 | lo_powered < 1.0
  echo "error: OK_LO wrong during or after power-up"
  set failed
end
set lo_powerup = "$&lo_powerup"

* arming at the highest input, where the level shifter pmos are strongest
alterparam vin_level = 3.3
alterparam vout_start = 1.2
alterparam follow_output = 0
alterparam follow_ramp = 1
alterparam arm_rise = 20u
reset
tran 20n 50u 0 50n
let drop_lo_wave = v(vin) - v(xdut.supply_lo)
let drop_hi_wave = v(vin) - v(xdut.supply_hi)
let lo_armed = -1
let hi_armed = -1
let drop_lo = -1
let drop_hi = -1
meas tran lo_armed min v(ok_lo) from=40u to=50u > /dev/null
meas tran hi_armed min v(ok_hi) from=40u to=50u > /dev/null
meas tran drop_lo max drop_lo_wave from=40u to=50u > /dev/null
meas tran drop_hi max drop_hi_wave from=40u to=50u > /dev/null
if lo_armed < 1.0 | hi_armed < 1.0 | drop_lo < -0.5 | drop_hi < -0.5
  echo "error: arming failed at vin 3.3 V"
  set failed
end
if drop_lo > $switch_drop
  set switch_drop = "$&drop_lo"
end
if drop_hi > $switch_drop
  set switch_drop = "$&drop_hi"
end

if $?failed
  echo "error: a measurement of the window bench failed"
  quit 1
end

* figures
let th_lo_rise_v = $lo_rise
let th_lo_fall_v = $lo_fall
let th_hi_fall_v = $hi_fall
let th_hi_rise_v = $hi_rise
let hys_lo_mv = (th_lo_rise_v - th_lo_fall_v) * 1e3
let hys_hi_mv = (th_hi_fall_v - th_hi_rise_v) * 1e3
let err_lo_pct = ((th_lo_rise_v + th_lo_fall_v) / 2 - 1.14) / 1.2 * 100
let err_hi_pct = ((th_hi_fall_v + th_hi_rise_v) / 2 - 1.26) / 1.2 * 100
let ok_lo_disarmed_v = $ok_lo_disarmed
let ok_hi_disarmed_v = $ok_hi_disarmed
let ok_lo_arming_v = $lo_arming
let ok_lo_powerup_v = $lo_powerup
let t_decide_us = $decide_delay * 1e6
let iq_armed_na = $iq_armed * 1e9
let iq_disarmed_na = $iq_disarmed * 1e9
let ib_leg_na = $ib_leg * 1e9
let iq_disarmed_own_na = $own_disarmed * 1e9
let arm_switch_drop_mv = $switch_drop * 1e3
print th_lo_rise_v th_lo_fall_v th_hi_fall_v th_hi_rise_v
print hys_lo_mv hys_hi_mv err_lo_pct err_hi_pct
print ok_lo_disarmed_v ok_hi_disarmed_v ok_lo_arming_v ok_lo_powerup_v
print t_decide_us iq_armed_na iq_disarmed_na iq_disarmed_own_na ib_leg_na arm_switch_drop_mv
quit
.endc

.end
