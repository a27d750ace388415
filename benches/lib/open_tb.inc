* input supplies, the reference's own for the supply-rejection split; the operating point takes the dc
* values, the settling transient ramps them up in 2 us from an unpowered start
vin vin 0 dc {vin_level} ac 0 pwl(0 0 2u {vin_level})
vinref vin_ref 0 dc {vin_level} ac 0 pwl(0 0 2u {vin_level})
vgnd gnd_pin 0 0

* reference source through 10 kohm
vrefsrc vref_src 0 0.6
rref vref_src vref 10k

* enable held high through 10 kohm, raised at 5 us with a 100 ns edge in the settling transient
ven en_src 0 dc {vin_level} pwl(0 0 5u 0 5.1u {vin_level})
ren en_src en 10k

* load_sink enabled at the code for iload, driven at VOUT levels through 1 kohm
.param code={floor(iload/100u+0.5)}
vsinken sink_en_src 0 {code > 0 ? 1.2 : 0}
rsinken sink_en_src sink_en 1k
vcode0 code0_src 0 {1.2*(code-2*floor(code/2))}
vcode1 code1_src 0 {1.2*(floor(code/2)-2*floor(code/4))}
vcode2 code2_src 0 {1.2*(floor(code/4)-2*floor(code/8))}
vcode3 code3_src 0 {1.2*(floor(code/8)-2*floor(code/16))}
vcode4 code4_src 0 {1.2*(floor(code/16)-2*floor(code/32))}
vcode5 code5_src 0 {1.2*(floor(code/32)-2*floor(code/64))}
vcode6 code6_src 0 {1.2*(floor(code/64)-2*floor(code/128))}
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
rcode3 code3_src code3 1k
rcode4 code4_src code4 1k
rcode5 code5_src code5 1k
rcode6 code6_src code6 1k
varm arm_src 0 0
rarm arm_src arm 1k

* sequencer input pins standing for its flip-flops
cenlv en_lv 0 5f
cok_lo ok_lo 0 5f
cok_hi ok_hi 0 5f
cload_flag load_flag 0 5f


