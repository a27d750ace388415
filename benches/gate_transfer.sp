reckon-rail gain from fb to the gate at VIN 1.6 V and 10 mA, from the loop's voltage-injection run
.param iload=10m vin_level=1.6
.include lib/open_tb.inc
.include lib/rail_open.inc
.include ../cells/ldo_core.spice

* break between the pass drain (x) and the output node (y), as in the loop bench
xdut vin vin_ref gnd_pin vout vpass vout vref en en_lv arm sink_en code0 code1 code2 code3 code4 code5 code6 ok_lo ok_hi load_flag rail_open
vinj vout vpass dc 0 ac 0

.include lib/settle.inc

.control
alter vinj acmag = 1
ac dec 10 1 100
let ratio = v(xdut.gate) / v(xdut.fb)
let transfer = 1e30
meas ac transfer find vm(ratio) at=1
if transfer < 1e29
  let fb_gate_gain_db = 20 * log10(transfer)
  print fb_gate_gain_db
else
  echo gate_transfer: the transfer was not measured
end
.endc
.end
