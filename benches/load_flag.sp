load_flag: pass current at which LOAD_FLAG rises and falls against the sink's code 100, and the flag disarmed

.param vin_level={vdd}

* supplies ramped up in 2 us from an unpowered start; VOUT held at its regulated level so the pass
* device sees its working drain voltage
vvin vin 0 pwl(0 0 2u {vin_level})
vvout vout 0 pwl(0 0 2u 1.2)

* bias block, enabled at 5 us, for the sink's leg
ven en_source 0 pwl(0 0 5u 0 5.1u {vin_level})
ren en_source en 10k
xbias vin 0 vout en en_vin en_n en_lv ib_ref ib_ea ib_da ib_win ib_sink bias
* the other legs into diodes, as their clients present them
xmcref ib_ref ib_ref vin vin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcea ib_ea ib_ea vin vin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcda ib_da ib_da vin vin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcwin ib_win ib_win vin vin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* load_sink at code 100 (CODE2, CODE5 and CODE6 high) from 10 us, through an ammeter on VOUT;
* its gate line is the flag's reference
vref reference_source 0 0.6
rref reference_source vref_buf 10k
vhigh logic_high 0 pwl(0 0 2u 1.2)
vlow logic_low 0 0
vsinken sink_en_source 0 pwl(0 0 10u 0 10.01u 1.2)
rsinken sink_en_source sink_en 1k
rcode0 logic_low code0 1k
rcode1 logic_low code1 1k
rcode2 logic_high code2 1k
rcode3 logic_low code3 1k
rcode4 logic_low code4 1k
rcode5 logic_high code5 1k
rcode6 logic_high code6 1k
vsink vout sink_out 0
xsink vin 0 sink_out vref_buf ib_sink en_n sink_en code0 code1 code2 code3 code4 code5 code6 sink_gate load_sink

* pass device with its gate ramped from VIN down 1.4 V and back, through an ammeter on its drain
* the slow ramp keeps the flag's own delay under 1% of the current it reads
vgate gate_source 0 pwl(0 0 2u {vin_level} 30u {vin_level} 230u {vin_level - 1.4} 430u {vin_level})
rgate gate_source gate 10k
vpass vout_pass vout 0
xpass vin gate vout_pass pass_device

* arm from vout logic through 1 kOhm with 10 ns edges: high from 20 us, low from 200 us to 260 us
* around the largest pass current, then high again
varm arm_source 0 pwl(0 0 20u 0 20.01u 1.2 200u 1.2 200.01u 0 260u 0 260.01u 1.2)
rarm arm_source arm 1k
xdut vin 0 vout gate arm sink_gate en_n flag load_flag

* sequencer flip-flop input
xmlp flag_d flag vout vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmln flag_d flag 0 0 sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cflag flag 0 5f

.control
set num_threads=1
save v(flag) i(vpass) i(vsink)

* as in reg, 10 pA of current tolerance for the EN_LV delay latch, where one mismatch sample's time
* step fell to nothing at 37 us with the default 1 pA
option abstol=1e-11
tran 100n 440u 0 100n uic
meas tran t_rise when v(flag)=0.6 rise=1
meas tran t_fall when v(flag)=0.6 fall=1 td=265u
meas tran i_rise find i(vpass) at=t_rise
meas tran i_fall find i(vpass) at=t_fall
* disarmed at the largest pass current, and armed with the pass device off
meas tran flag_disarmed_v max v(flag) from=205u to=255u
meas tran flag_unloaded_v max v(flag) from=25u to=30u
meas tran i_code100 avg i(vsink) from=25u to=30u
let threshold_rise_ma = 1e3 * i_rise
let threshold_fall_ma = 1e3 * i_fall
let threshold_rise_pct = 100 * i_rise / i_code100
let threshold_fall_pct = 100 * i_fall / i_code100
print threshold_rise_ma threshold_fall_ma threshold_rise_pct threshold_fall_pct flag_disarmed_v flag_unloaded_v
.endc
.end
