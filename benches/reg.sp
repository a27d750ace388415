reckon-rail output voltage at one load, settled by transient
.param iload=10m vin_level={vdd} vin_mid={vin_level} vin_final={vin_level} t_line=1 t_line2=2 t_enable=5u
.include lib/rail_tb.inc
.include ../cells/ldo_core.spice
.include ../cells/reckon_rail.spice
xdut vin gnd_pin vout vref en en_lv arm sink_en code0 code1 code2 code3 code4 code5 code6 ok_lo ok_hi load_flag reckon_rail

* load applied once the output has started, 100 ns edge
iload vout 0 pwl(0 0 30u 0 30.1u {iload})

* with no load the pass device carries only the divider's current, its output pole falls to tens of
* kHz and VOUT rings for hundreds of microseconds (design notes, 'No-load ringing'), so that run is
* longer and its peak after start-up is the figure of the unloaded output
.csparam t_stop={iload > 0 ? 80u : 300u}

.control
set num_threads=1
save v(vout) v(xdut.gate)

* the EN_LV delay latch in bias trips about 30 us after EN; in some mismatch samples the newton
* iteration did not converge there at any time step with the default current tolerance of 1 pA,
* so the tolerance is 10 pA, small against the latch's own currents of 2 nA and more
option abstol=1e-11
tran 20n $&t_stop uic

* the whole output, for its drift over the last 50 us
set wr_singlescale
set wr_vecnames
wrdata vout.txt v(vout)

* the last 20 us in two halves, which must agree within 0.5 mV
let t_mid = t_stop - 10u
let t_early = t_stop - 20u
let early = 1e30
let late = 1e30
let gate = 1e30
let peak = 1e30
meas tran early avg v(vout) from=$&t_early to=$&t_mid
meas tran late avg v(vout) from=$&t_mid to=$&t_stop
meas tran gate avg v(xdut.gate) from=$&t_mid to=$&t_stop
* the highest output from 30 us after the load is applied to the end
meas tran peak max v(vout) from=60u to=$&t_stop
if (peak > 0.5) & (peak < 1e29)
  let vout_peak_v = peak
  print vout_peak_v
else
  echo reg: no peak of the output after 60 us
end
if (early < 1e29) & (late > 0.5) & (late < 1e29) & (gate < 1e29) & (abs(late - early) < 0.5m)
  let vout_v = late
  let gate_v = gate
  print vout_v gate_v
else
  echo reg: the output did not settle over the last 20 us
end
.endc
.end
