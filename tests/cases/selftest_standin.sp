* ideal stand-in for reckon_rail, for the self-test deck's own tests
* comparators in the window whenever armed, LOAD_FLAG on the code's top bit
.param enlv_at=33u ok_lo_armed=1 flag_from_lsb=0
.subckt reckon_rail VIN VSS VOUT VREF EN EN_LV ARM SINK_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 OK_LO OK_HI LOAD_FLAG
vout_source VOUT VSS 1.2
ven_lv EN_LV VSS pwl(0 0 {enlv_at} 0 {enlv_at+50n} 1.2)
bok_lo OK_LO VSS v = {ok_lo_armed} * (v(ARM) > 0.6 ? 1.2 : 0)
bok_hi OK_HI VSS v = v(ARM) > 0.6 ? 1.2 : 0
bload_flag LOAD_FLAG VSS v = (v(ARM) > 0.6 && v(SINK_EN) > 0.6 && ((1 - {flag_from_lsb}) * v(CODE6) + {flag_from_lsb} * v(CODE0)) > 0.6) ? 1.2 : 0
.ends
