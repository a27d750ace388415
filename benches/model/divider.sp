reckon-rail model: divider ratio at the FB tap, its transfer and noise at FB with VOUT held, and out_cap
.include model_env.inc
.include model_draws.inc
.include model_params.inc

vout vout 0 dc 1.2 ac 0
vcap cap 0 dc 1.2 ac 0

* model blocks in their common order, the unused ones as stand-ins that draw their numbers
xbias bias_draws
xref ref_buffer_draws
xcore ldo_core_draws
xpass pass_device_draws
xdiv vout 0 uv fb ov divider
xcap cap 0 out_cap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let divider_ratio = v(fb) / v(vout)
let divider_a = -i(vout)
print divider_ratio divider_a
print all > model_divider_op.txt
noise v(fb) vout dec 40 100 100k
setplot previous
wrdata model_divider_noise.txt onoise_spectrum
alter vout acmag = 1
alter vcap acmag = 1
ac dec 10 1k 10meg
let cap_a = -i(vcap)
wrdata model_divider_ac.txt real(v(fb)) imag(v(fb)) real(cap_a) imag(cap_a)
.endc
.end
