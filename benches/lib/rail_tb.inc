* input supply: ramps up in 2 us from an unpowered start; the line test steps it twice, at t_line and t_line2
vin vin 0 pwl(0 0 2u {vin_level} {t_line} {vin_level} {t_line+20u} {vin_mid} {t_line2} {vin_mid} {t_line2+20u} {vin_final})
vgnd gnd_pin 0 0

* reference source through 10 kohm
vrefsrc vref_src 0 0.6
rref vref_src vref 10k

* enable through 10 kohm, 100 ns edge, at the input's level
ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable+100n} {vin_level} {t_line} {vin_level} {t_line+20u} {vin_mid} {t_line2} {vin_mid} {t_line2+20u} {vin_final})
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
