reckon-rail regulation loop gain, broken at the output by Tian's injection, load_sink as the load
.param iload=10m vin_level={vdd}
.include lib/open_tb.inc
.include lib/rail_open.inc
.include ../cells/ldo_core.spice

* break between the pass drain (x) and the output node with out_cap, divider, cf and load (y)
xdut vin vin_ref gnd_pin vout vpass vout vref en en_lv arm sink_en code0 code1 code2 code3 code4 code5 code6 ok_lo ok_hi load_flag rail_open
vinj vout vpass dc 0 ac 0
iinj 0 vpass dc 0 ac 0

.control
set num_threads=1
* the operating point is found by a 500 us transient that ramps the sources up in 2 us, as on a board;
* the self-biased core and the latches then settle in their running states
optran 0 0 0 100n 500u 2u
set wr_singlescale
set wr_vecnames
op
let pass_ma = -i(vinj) * 1e3
let vout_op_v = v(vout)
print pass_ma vout_op_v
if abs(v(vout) - 1.2) > 0.06
  echo loop: the operating point is not regulating
  quit 1
end
alter vinj acmag = 1
ac dec 40 10 10g
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10 10g
let vx = ac1.v(vpass)
let vy = ac1.v(vout)
let iv = ac2.i(vinj)
wrdata tian.txt vx vy iv
.endc
.end
