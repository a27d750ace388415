* reckon_rail with a known start-up: from the enable edge VOUT ramps to standin_level in
* standin_rise, rises by standin_bump and returns over the next standin_rise, then stays
.subckt reckon_rail vin gnd_pin vout vref en en_lv arm sink_en code0 code1 code2 code3 code4 code5 code6 ok_lo ok_hi load_flag
cphase phase 0 1n
rphase phase 0 1e15
bphase 0 phase i = ((v(en) > 0.5 * v(vin)) && (v(phase) < 2)) ? 1n / standin_rise : 0
bout vout 0 v = v(phase) < 1 ? standin_level * v(phase) : (v(phase) < 2 ? standin_level + standin_bump * sin(pi * (v(phase) - 1)) : standin_level)
.ends
