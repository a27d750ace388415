reckon-rail model: divider ratio at the FB tap and its noise at FB with VOUT held
.include model_env.inc
.include model_params.inc

vout vout 0 dc 1.2 ac 0
xdiv vout 0 uv fb ov divider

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
.endc
.end
