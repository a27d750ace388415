reckon-rail model: deriv_amp's net idle gate current at the gate's 10 mA level
.include model_env.inc
.include model_draws.inc
.param vin_level={vdd} gate_level={vdd - 1} ib_da=100n
.include model_params.inc

* deriv_amp from its schematic, because the drawn core is extracted only as a whole
.include ../../cells/deriv_amp.spice

vin vin 0 {vin_level}

* model blocks in their common order as stand-ins that draw their numbers; the schematic deriv_amp
* follows them, so its draw is its own and not that of any block in the other decks
xbias bias_draws
xref ref_buffer_draws
xcore ldo_core_draws
xpass pass_device_draws
xdiv divider_draws
xcap out_cap_draws

* bias leg from the bias block's run
ibda ib 0 {ib_da}

* cf from a quiet output, 6 pF on each input as in ldo_core
vout vout 0 1.2
ccfd vout in_dn 6p
ccfu vout in_up 6p

* current out of deriv_amp into GATE is positive
vgate gate 0 {gate_level}
xdut vin 0 in_dn in_up gate ib vin 0 deriv_amp

.control
set num_threads=1
op
let deriv_idle_a = i(vgate)
print deriv_idle_a
.endc
.end
