reckon-rail derivative loop gain, broken at the cf plate by Tian's injection, 10 mA through load_sink
.param iload=10m vin_level={vdd}
.include lib/open_tb.inc
.include lib/rail_open.inc
.include ../cells/ldo_core.spice

* break between the output node (x, which drives cf) and the cf plate (y)
xdut vin vin_ref gnd_pin vout vout cfp vref en en_lv arm sink_en code0 code1 code2 code3 code4 code5 code6 ok_lo ok_hi load_flag rail_open
vinj cfp vout dc 0 ac 0
iinj 0 vout dc 0 ac 0

.include lib/settle.inc

.control
set wr_singlescale
set wr_vecnames

alter vinj acmag = 1
ac dec 40 10 10g
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10 10g
let vx = ac1.v(vout)
let vy = ac1.v(cfp)
let iv = ac2.i(vinj)
wrdata tian.txt vx vy iv
.endc
.end
