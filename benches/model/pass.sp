reckon-rail model: pass device current against its gate voltage, drain held at 1.2 V
.include model_env.inc
.param vin_level={vdd}
.include model_params.inc

vin vin 0 {vin_level}
vgate gate 0 {vin_level - 1}
vdrain drain 0 1.2
xpass vin gate drain pass_device

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(gate) i(vdrain)
let top = @vin[dc]
dc vgate 0 $&top 5m
let pass_a = i(vdrain)
wrdata model_pass.txt v(gate) pass_a
.endc
.end
