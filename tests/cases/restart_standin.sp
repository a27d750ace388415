* reckon_rail with a known start-up that begins again at each rising EN: while EN is high VOUT ramps
* to standin_level in standin_rise, rises by standin_bump and returns over the next standin_rise, then
* stays; the start before 40 us rises by standin_first_bump more; while EN is low VOUT returns to 0 V
* within about 0.1 us unless standin_hold is 1
.subckt reckon_rail vin gnd_pin vout vref en en_lv arm sink_en code0 code1 code2 code3 code4 code5 code6 ok_lo ok_hi load_flag
cphase phase 0 1n
rphase phase 0 1e15
bphase 0 phase i = (v(en) > 0.5 * v(vin)) ? ((v(phase) < 2) ? 1n / standin_rise : 0) : -v(phase) * 0.05 * (1 - standin_hold)
bout vout 0 v = v(phase) < 1 ? standin_level * v(phase) : (v(phase) < 2 ? standin_level + (standin_bump + standin_first_bump * (time < 40u)) * sin(pi * (v(phase) - 1)) : standin_level)
.ends
