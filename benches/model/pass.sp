reckon-rail model: pass device current against its gate voltage, and its small-signal admittances at one gate voltage, drain held at 1.2 V
.include model_env.inc
.include model_draws.inc
.param vin_level={vdd} gate_level={vdd - 1} run_ac=0
.include model_params.inc
.csparam run_ac={run_ac}

vin vin 0 {vin_level}
vgate gate 0 dc {gate_level} ac 0
vdrain drain 0 dc 1.2 ac 0

* model blocks in their common order, the unused ones as stand-ins that draw their numbers
xbias bias_draws
xref ref_buffer_draws
xcore ldo_core_draws
xpass vin gate drain pass_device
xdiv divider_draws
xcap out_cap_draws

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
if run_ac > 0
  op
  let pass_op_a = i(vdrain)
  print pass_op_a
  alter vgate acmag = 1
  ac dec 10 1k 1meg
  let gate_a = -i(vgate)
  let drain_a = i(vdrain)
  wrdata model_pass_gate.txt real(gate_a) imag(gate_a) real(drain_a) imag(drain_a)
  alter vgate acmag = 0
  alter vdrain acmag = 1
  ac dec 10 1k 1meg
  let gate_a = -i(vgate)
  let drain_a = -i(vdrain)
  wrdata model_pass_drain.txt real(gate_a) imag(gate_a) real(drain_a) imag(drain_a)
else
  save v(gate) i(vdrain)
  let top = @vin[dc]
  dc vgate 0 $&top 5m
  let pass_a = i(vdrain)
  wrdata model_pass.txt v(gate) pass_a
  let pass_draw = @n.xpass.xm1.nsg13_hv_pmos[delvto]
  print pass_draw
end
.endc
.end
