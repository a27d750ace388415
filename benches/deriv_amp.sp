reckon-rail deriv_amp block: input swing, transfer, idle transconductance and idle gate current
* deriv_amp from its schematic, because the drawn core is extracted only as a whole
.include ../cells/deriv_amp.spice
.param vin_level={vdd} gate_mid={0.5*vdd+0.2} cf=6p edge_current=10u ramp=50n
.param edge_drop={edge_current*ramp/cf}

* cf as in ldo_core, one capacitor on each input
vin vin 0 {vin_level}
ibda ib 0 100n
vout vout 0 dc 1.2 ac 0 pwl(0 1.2 2u 1.2 {2u+ramp} {1.2-edge_drop} 4u {1.2-edge_drop} {4u+ramp} 1.2)
ccfd vout in_dn {cf}
ccfu vout in_up {cf}
vgate gate 0 {gate_mid}
xdut vin 0 in_dn in_up gate ib vin 0 deriv_amp

* dc input currents, positive as drawn by cf while vout falls: the dn input takes that sign, the up input the other
vctl ctl 0 0
bdn in_dn 0 i = max(v(ctl), 0) * 1e-6
bup 0 in_up i = max(-v(ctl), 0) * 1e-6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* top of the gate sweep, 0.4 V below this corner's vin
op
let gate_top = v(vin) - 0.4
set gate_top = "$&gate_top"

* edge: vout falls edge_drop in the ramp time, so cf carries edge_current, then rises back
save v(in_dn) v(in_up)
tran 0.5n 5u 0 0.5n
wrdata deriv_step.txt v(in_dn) v(in_up)
destroy all

* transfer, 0.5 uA steps over both signs
save i(vgate) v(ctl)
dc vctl -50 50 0.5
let iin = v(ctl) * 1e-6
let isink = -i(vgate)
wrdata deriv_transfer.txt iin isink
destroy all

* idle transconductance from vout to the gate current
alter vout acmag = 1
save i(vgate)
ac dec 20 100k 100meg
let gm_2meg = 1e30
meas ac gm_2meg find vm(vgate#branch) at=2meg
if gm_2meg < 1e29
  let idle_gm_us = gm_2meg * 1e6
  print idle_gm_us
else
  echo deriv_amp: the idle transconductance was not measured
end
alter vout acmag = 0
destroy all

* idle gate current over the gate's range at this supply
save i(vgate)
dc vgate 0.45 $gate_top 0.01
let igate = i(vgate)
wrdata deriv_gate.txt igate
.endc
.end
