reckon-rail model: ldo_core gate current against FB with the gate held, its gain from FB and from VOUT to the gate, and its input-referred noise
.include model_env.inc
.include model_draws.inc
.param vin_level={vdd} gate_level={vdd - 1} fb_level=0.6 fb_low=0.58 fb_high=0.62 fb_step=0.5m run_noise=0
.param ib_ea=100n ib_da=100n
.include model_params.inc
.csparam run_noise={run_noise}
.csparam fb_low={fb_low}
.csparam fb_high={fb_high}
.csparam fb_step={fb_step}

vin vin 0 {vin_level}
vvout vout 0 dc 1.2 ac 0

* error_amp's reference input at exactly 0.6 V; ref_buffer's own offset is a term of its own
vrefbuf vref_buf 0 0.6

* the inductor holds the gate at dc and leaves it to the core above 0.01 hz, so that one netlist, and
* therefore one mismatch draw, serves the dc sweep, the gains and the noise run
vfb fb 0 dc {fb_level} ac 0
vgate gate_hold 0 {gate_level}
lhold gate_hold gate 1e12

* model blocks in their common order, the unused ones as stand-ins that draw their numbers; the pass
* device's gate is the core's load
xbias bias_draws
xref ref_buffer_draws
xcore vin 0 vref_buf fb gate vout vout ib_ea ib_da vin 0 ldo_core
xpass vin gate vout pass_device
xdiv divider_draws
xcap out_cap_draws

* bias legs from the bias block's run
iea ib_ea 0 {ib_ea}
ida ib_da 0 {ib_da}

* wire estimates of the top
cgate gate 0 50f
cfb fb 0 10f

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
let pass_draw = @n.xpass.xm1.nsg13_hv_pmos[delvto]
print pass_draw
print all > model_core_op.txt
dc vfb $&fb_low $&fb_high $&fb_step
let gate_a = i(vgate)
wrdata model_core_dc.txt v(fb) gate_a
if run_noise > 0
  noise v(gate) vfb dec 40 100 100k
  setplot previous
  wrdata model_core_noise.txt inoise_spectrum
  alter vfb acmag = 1
  ac dec 10 1 100meg
  let fb_a = -i(vfb)
  wrdata model_core_fb.txt real(v(gate)) imag(v(gate)) real(fb_a) imag(fb_a)
  alter vfb acmag = 0
  alter vvout acmag = 1
  ac dec 10 1 100meg
  wrdata model_core_vout.txt real(v(gate)) imag(v(gate))
end
.endc
.end
