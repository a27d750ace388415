reckon-rail production self-test, whole circuit with the sequencer in Icarus
* runs in its signoff folder, which holds the corner's header, the cells, the generated .save cards of
* every device's terminals and the case's parameters (dead_sink, open_tail), written by the bench's command
.include header.spice
.include cells.spice
.include ratings_probes.inc
.param vin_level={vdd} t_enable=3u t_test=47u
.include selftest_case.inc
.include ../cells/reckon_rail.spice
xdut vin gnd_pin vout vref en en_lv arm sink_en code0 code1 code2 code3 code4 code5 code6 ok_lo ok_hi load_flag reckon_rail

* supply, reference and enable
vin vin 0 pwl(0 0 2u {vin_level})
vgnd gnd_pin 0 0
vrefsrc vref_src 0 0.6
rref vref_src vref 10k
ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable+100n} {vin_level})
ren en_src en 10k

* tester pins
* TEST rises 44 us after EN, past EN_LV at every corner (39.6 us after EN at slow)
vtest test_pin 0 pwl(0 0 {t_test} 0 {t_test+20n} 1.2)
vclock_control clock_control 0 0
aclock clock_control clock clock_source
.model clock_source d_osc cntl_array=[-1 1] freq_array=[1meg 1meg] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n

* sequencer inputs, each loaded by its flip-flop
cen_lv en_lv 0 5f
cok_lo ok_lo 0 5f
cok_hi ok_hi 0 5f
cload_flag load_flag 0 5f
ainputs [test_pin en_lv ok_lo ok_hi load_flag] [test en_lv_bit ok_lo_bit ok_hi_bit load_flag_bit] input_bridge
* one threshold at half of VOUT, so that no unknown state reaches the flip-flops
.model input_bridge adc_bridge in_low=0.6 in_high=0.6

* sequencer, compiled into the run folder by the control block
asequencer [clock test en_lv_bit ok_lo_bit ok_hi_bit load_flag_bit]
+ [arm_bit sink_en_bit code6_bit code5_bit code4_bit code3_bit code2_bit code1_bit code0_bit pass_bit done_bit]
+ null sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["selftest_seq.vvp"]

* sequencer outputs
* the bridges give unit levels, and each driver scales its level by VOUT, the logic's own supply
aoutputs [arm_bit sink_en_bit code6_bit code5_bit code4_bit code3_bit code2_bit code1_bit code0_bit pass_bit done_bit]
+ [arm_level sink_en_level code6_level code5_level code4_level code3_level code2_level code1_level code0_level pass_pin done_pin]
+ output_bridge
.model output_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20n t_fall=20n
barm arm_drive 0 v = v(vout) * v(arm_level)
rarm arm_drive arm 1k
* dead_sink holds SINK_EN low through the same resistor, whatever the sequencer drives
bsink_en sink_en_drive 0 v = (1 - {dead_sink}) * v(vout) * v(sink_en_level)
rsink_en sink_en_drive sink_en 1k
bcode0 code0_drive 0 v = v(vout) * v(code0_level)
rcode0 code0_drive code0 1k
bcode1 code1_drive 0 v = v(vout) * v(code1_level)
rcode1 code1_drive code1 1k
bcode2 code2_drive 0 v = v(vout) * v(code2_level)
rcode2 code2_drive code2 1k
bcode3 code3_drive 0 v = v(vout) * v(code3_level)
rcode3 code3_drive code3 1k
bcode4 code4_drive 0 v = v(vout) * v(code4_level)
rcode4 code4_drive code4 1k
bcode5 code5_drive 0 v = v(vout) * v(code5_level)
rcode5 code5_drive code5 1k
bcode6 code6_drive 0 v = v(vout) * v(code6_level)
rcode6 code6_drive code6 1k

* the sequence takes 131 cycles from TEST to DONE
.csparam t_stop={t_test + 134u}
.csparam open_tail={open_tail}
.save v(en) v(en_lv) v(pass_pin) v(done_pin)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

shell iverilog -g2012 -o selftest_seq.vvp $ROOT/benches/selftest/selftest_cosim.sv $ROOT/rtl/selftest_seq.sv
if $shellstatus <> 0
  echo selftest: iverilog could not compile the sequencer
  quit 1
end

* open_tail scales the low comparator's tail by a multiplier of 1e-6, 50 fA in place of 50 nA,
* because a multiplier of 0 leaves the device's inner gate node singular
if open_tail > 0.5
  alter n.xdut.xwin.xmtaill.nsg13_hv_pmos mult=1e-6
end

* as in reg, 10 pA for the EN_LV delay latch
option abstol=1e-11
* the maximum step stays well under the sequencer's 100 ns time precision, because the Icarus shim stops the
* run when ngspice retreats by more than that after a rejected step
tran 50n $&t_stop 0 50n uic
* every device's terminals, for the rating check that the bench's command runs after this deck
wrdata ratings_selftest.txt all

let enable_at = 1e30
let enlv_at = 1e30
let done_at = 1e30
let half_enable = vecmax(v(en)) / 2
meas tran enable_at when v(en)=$&half_enable rise=1
meas tran enlv_at when v(en_lv)=0.6 rise=1
meas tran done_at when v(done_pin)=0.5 rise=1

if (enable_at < 1e29) & (enlv_at < 1e29)
  let enlv_us = (enlv_at - enable_at) * 1e6
  print enlv_us
end

* PASS is read half a clock cycle after DONE rises, and never without DONE
if done_at < 1e29
  let read_at = done_at + 0.5u
  let pass_level = 1e30
  meas tran pass_level find v(pass_pin) at=$&read_at
  let done_us = done_at * 1e6
  let done = 1
  let pass = 0
  if pass_level > 0.5
    let pass = 1
  end
  print done done_us pass
else
  echo selftest: DONE never rose
  let done = 0
  print done
  quit 1
end
.endc
.end
