reckon-rail output voltage at one load, settled by transient
.param iload=10m vin_level={vdd} vin_mid={vin_level} vin_final={vin_level} t_line=1 t_line2=2 t_enable=5u
.include lib/rail_tb.inc
.include ../cells/ldo_core.spice
.include ../cells/reckon_rail.spice
xdut vin gnd_pin vout vref en en_lv arm sink_en code0 code1 code2 code3 code4 code5 code6 ok_lo ok_hi reckon_rail

* load applied once the output has started, 100 ns edge
iload vout 0 pwl(0 0 30u 0 30.1u {iload})

.control
set num_threads=1
save v(vout) v(xdut.gate)
tran 20n 80u uic
let early = 1e30
let late = 1e30
let gate = 1e30
meas tran early avg v(vout) from=60u to=70u
meas tran late avg v(vout) from=70u to=80u
meas tran gate avg v(xdut.gate) from=70u to=80u
if (early < 1e29) & (late > 0.5) & (late < 1e29) & (gate < 1e29) & (abs(late - early) < 0.5m)
  let vout_v = late
  let gate_v = gate
  print vout_v gate_v
else
  echo reg: the output did not settle between 60 and 80 us
end
.endc
.end
