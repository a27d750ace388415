reckon-rail model: ref_buffer output at one input voltage and its output noise
.include model_env.inc
.include model_draws.inc
.param vin_level={vdd} ib_ref=100n
.include model_params.inc

vin vin 0 {vin_level}

* reference source through 10 kohm
vrefsrc vref_src 0 dc 0.6 ac 0
rref vref_src vref 10k

* model blocks in their common order, the unused ones as stand-ins that draw their numbers
xbias bias_draws
xref vin 0 vref vref_buf vref_buf ib_ref vin ref_buffer
xcore ldo_core_draws
xpass pass_device_draws
xdiv divider_draws
xcap out_cap_draws

* bias leg from the bias block's run
iref ib_ref 0 {ib_ref}

* wire estimate of the top
cwire vref_buf 0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let refbuf_v = v(vref_buf)
print refbuf_v
print all > model_ref_op.txt
noise v(vref_buf) vrefsrc dec 40 100 100k
setplot previous
wrdata model_ref_noise.txt onoise_spectrum
.endc
.end
