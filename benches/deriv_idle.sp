reckon-rail deriv_amp idle: signed net gate current at the middle of the gate's range
.param vin_level={vdd} gate_mid={(0.45 + vdd - 0.4) / 2}

* deriv_amp from its schematic, because the drawn core is extracted only as a whole
.include ../cells/deriv_amp.spice

vin vin 0 {vin_level}
ibda ib 0 100n

* cf from a quiet output, 6 pF on each input as in ldo_core
vout vout 0 1.2
ccfd vout in_dn 6p
ccfu vout in_up 6p

* gate held halfway between 0.45 V and VIN - 0.4 V; current out of deriv_amp into GATE is positive
vgate gate 0 {gate_mid}
xdut vin 0 in_dn in_up gate ib vin 0 deriv_amp

.control
set num_threads=1
save i(vgate)
tran 100n 100u
let early = 1e30
let late = 1e30
meas tran early avg i(vgate) from=80u to=90u
meas tran late avg i(vgate) from=90u to=100u
if (early < 1e29) & (late < 1e29) & (abs(late - early) < 0.5n)
  let idle_net_na = late * 1e9
  print idle_net_na
else
  echo deriv_idle: the idle gate current did not settle between 80 and 100 us
end
.endc
.end
