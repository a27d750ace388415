reckon-rail line regulation at 10 mA, VIN 3.3 V, then the corner's input, then 1.6 V
.param vin_level=3.3 vin_mid={vdd} vin_final=1.6 t_line=70u t_line2=130u t_enable=5u
.include lib/rail_tb.inc
.include ../cells/ldo_core.spice
.include ../cells/reckon_rail.spice
xdut vin gnd_pin vout vref en en_lv arm sink_en code0 code1 code2 code3 code4 code5 code6 ok_lo ok_hi load_flag reckon_rail

* 10 mA load, 100 ns edge after start-up
iload vout 0 pwl(0 0 30u 0 30.1u 10m)

.control
set num_threads=1

* the driver sink's drain, xea.cs in the schematic and xea_cs in the flat extracted core
shell python3 $ROOT/benches/core_probes.py cells.spice --cell ldo_core --instance xdut.xcore --out core_probes.ctl
+ --want sink_drain=net:xea.cs
* source reads the script as a circuit of its own, which is removed again once its variables are set
source core_probes.ctl
remcirc
save v(vout) v(xdut.gate) v(xdut.fb) $core_saves

tran 20n 200u uic
let high_early = 1e30
let high = 1e30
let mid = 1e30
let low_early = 1e30
let low = 1e30
let gate_high = 1e30
let gate_low = 1e30
let sink_drain_low = 1e30
meas tran high_early avg v(vout) from=55u to=62u
meas tran high avg v(vout) from=62u to=69u
meas tran mid avg v(vout) from=120u to=129u
meas tran low_early avg v(vout) from=180u to=190u
meas tran low avg v(vout) from=190u to=200u
meas tran gate_high avg v(xdut.gate) from=62u to=69u
meas tran gate_low avg v(xdut.gate) from=190u to=200u
meas tran sink_drain_low avg $sink_drain_probe from=190u to=200u
if (mid < 1e29) & (high < 1e29) & (low < 1e29) & (high_early < 1e29) & (low_early < 1e29) & (gate_high < 1e29) & (gate_low < 1e29) & (sink_drain_low < 1e29) & (abs(high - high_early) < 0.3m) & (abs(low - low_early) < 0.3m)
  let error_pct = (low - high) / high * 100
  let error_corner_pct = (mid - high) / high * 100
  let vout_33_v = high
  let vout_16_v = low
  let gate_33_v = gate_high
  let gate_16_v = gate_low
* the driver's sink sits under its cascode, so its own drain is CS and not the gate
  let driver_vds_16_v = sink_drain_low
  print error_pct error_corner_pct vout_33_v vout_16_v gate_33_v gate_16_v driver_vds_16_v
else
  echo line: the output did not settle at one of the two input levels
end
.endc
.end
