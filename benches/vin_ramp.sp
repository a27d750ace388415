reckon-rail VIN ramped from zero with EN tied to VIN, 100 uA load
.param t_ramp=2u
.include ../cells/ldo_core.spice
.include ../cells/reckon_rail.spice
xdut vin gnd_pin vout vref en en_lv arm sink_en code0 code1 code2 code3 code4 code5 code6 ok_lo ok_hi load_flag reckon_rail

* input supply from an unpowered start
vin vin 0 pwl(0 0 {t_ramp} {vdd})
vgnd gnd_pin 0 0

* reference source through 10 kohm
vrefsrc vref_src 0 0.6
rref vref_src vref 10k

* enable tied to the input through 10 kohm
ren vin en 10k

* self-test inputs held low through 1 kohm, as with TEST low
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

* 100 uA load as a sink that draws its full current from about 0.3 V, so that it cannot pull an
* unpowered VOUT below ground
bload vout 0 i = 100u * tanh(v(vout) / 0.1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)

* the PWL corner at the end of the ramp forces the fine steps there; 50 ns holds elsewhere
tran 50n 200u 0 50n uic
let vout = v(vout)
wrdata vin_ramp.txt vout
.endc
.end
