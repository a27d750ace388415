reckon-rail model: ref_buffer output at one input voltage and its output noise
.include model_env.inc
.param vin_level={vdd}
.include model_params.inc

vin vin 0 {vin_level}

* reference source through 10 kohm
vrefsrc vref_src 0 dc 0.6 ac 0
rref vref_src vref 10k

* bias leg as in the offset bench
iref ib_ref 0 100n

* ref_buffer in unity gain, loaded by error_amp's reference input and the wire estimate of the top
xref vin 0 vref vref_buf vref_buf ib_ref vin ref_buffer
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
