reckon-rail line step, VIN 2.3 V to 3.3 V and back in 1 us, EN following VIN
.param iload=10m vin_low=2.3 vin_high=3.3 t_edge=1u t_up=80u t_hold=40u t_enable=5u
.param t_down={t_up + t_edge + t_hold}
.include ../cells/ldo_core.spice
.include ../cells/reckon_rail.spice
xdut vin gnd_pin vout vref en en_lv arm sink_en code0 code1 code2 code3 code4 code5 code6 ok_lo ok_hi load_flag reckon_rail

* input supply: ramps up in 2 us from an unpowered start, then steps up at t_up and down at t_down
vin vin 0 pwl(0 0 2u {vin_low} {t_up} {vin_low} {t_up+t_edge} {vin_high} {t_down} {vin_high} {t_down+t_edge} {vin_low})
vgnd gnd_pin 0 0

* reference source through 10 kohm
vrefsrc vref_src 0 0.6
rref vref_src vref 10k

* enable through 10 kohm, 100 ns edge, at the input's level
ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable+100n} {vin_low} {t_up} {vin_low} {t_up+t_edge} {vin_high} {t_down} {vin_high} {t_down+t_edge} {vin_low})
ren en_src en 10k

* self-test inputs held low through 1 kohm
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

* sequencer input pins standing for its flip-flops
cenlv en_lv 0 5f
cok_lo ok_lo 0 5f
cok_hi ok_hi 0 5f
cload_flag load_flag 0 5f

* load applied once the output has started, 100 ns edge
iload vout 0 pwl(0 0 30u 0 30.1u {iload})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vin)
tran 50n 160u 0 50n uic
let vout = v(vout)
let vin = v(vin)
wrdata line_step.txt vout vin
.endc
.end
