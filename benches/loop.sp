reckon-rail regulation loop gain, broken at the output by Tian's injection, load_sink as the load
.param iload=10m vin_level={vdd}
.include lib/open_tb.inc
.include lib/rail_open.inc
.include ../cells/ldo_core.spice

* break between the pass drain (x) and the output node with out_cap, divider, cf and load (y)
xdut vin vin_ref gnd_pin vout vpass vout vref en en_lv arm sink_en code0 code1 code2 code3 code4 code5 code6 ok_lo ok_hi load_flag rail_open
vinj vout vpass dc 0 ac 0
iinj 0 vpass dc 0 ac 0

.include lib/settle.inc

.control
set wr_singlescale
set wr_vecnames
let pass_ma = -i(vinj) * 1e3
print pass_ma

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
