reckon-rail model: ldo_core gate current against FB with the gate held, and its input-referred noise
.include model_env.inc
.param vin_level={vdd} gate_level={vdd - 1} fb_level=0.6 fb_low=0.58 fb_high=0.62 fb_step=0.5m run_noise=0
.include model_params.inc
.csparam run_noise={run_noise}
.csparam fb_low={fb_low}
.csparam fb_high={fb_high}
.csparam fb_step={fb_step}

vin vin 0 {vin_level}
vvout vout 0 1.2

* error_amp's reference input at exactly 0.6 V; ref_buffer's own offset is a term of its own
vrefbuf vref_buf 0 0.6

* bias legs as in the offset bench
iea ib_ea 0 100n
ida ib_da 0 100n

* the inductor holds the gate at dc and leaves it to the core above 1 hz, so that one netlist, and
* therefore one mismatch draw, serves both the dc sweep and the noise run
vfb fb 0 dc {fb_level} ac 0
vgate gate_hold 0 {gate_level}
lhold gate_hold gate 1e9
xcore vin 0 vref_buf fb gate vout vout ib_ea ib_da vin 0 ldo_core

* the pass device's gate as the core's load
xpass vin gate vout pass_device

* plain newton from zero cycles to the iteration limit in some draws, about 12 s for each operating
* point, while gmin stepping converges in under a second
.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let gate_op_a = i(vgate)
print gate_op_a
print all > model_core_op.txt
dc vfb $&fb_low $&fb_high $&fb_step
let gate_a = i(vgate)
wrdata model_core_dc.txt v(fb) gate_a
if run_noise > 0
  noise v(gate) vfb dec 40 100 100k
  setplot previous
  wrdata model_core_noise.txt inoise_spectrum
end
.endc
.end
