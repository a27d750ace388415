reckon-rail model: the closed loop's transistor noise at 10 mA, the reference that the model's own loop is compared with
.include model_env.inc
.include model_draws.inc
.param vin_level={vdd} iload=10m gate_level={vdd - 1} ib_ref=100n ib_ea=100n ib_da=100n
.include model_params.inc

vin vin 0 {vin_level}

* reference source through 10 kohm
vrefsrc vref_src 0 dc 0.6 ac 0
rref vref_src vref 10k

* model blocks in their common order, bias as its stand-in; its legs are noiseless sources at the
* currents of the bias block's run
xbias bias_draws
xref vin 0 vref vref_buf vref_buf ib_ref vin ref_buffer
xcore vin 0 vref_buf fb gate vout vout ib_ea ib_da vin 0 ldo_core
xpass vin gate vout pass_device
xdiv vout 0 uv fb ov divider
xcap vout 0 out_cap
iref ib_ref 0 {ib_ref}
iea ib_ea 0 {ib_ea}
ida ib_da 0 {ib_da}

* a noiseless load, so that the figure is the regulator's own noise and not a test sink's
iload vout 0 {iload}

* wire estimates of the top
cgate gate 0 50f
cref vref_buf 0 30f
cfb fb 0 10f

* the operating point starts from the blocks' own operating points and the pass device's gate level,
* because gmin and source stepping alone fail in some draws and take seconds in the others
.nodeset v(vout)=1.2 v(fb)=0.6 v(vref_buf)=0.6 v(gate)={gate_level}
.include model_nodeset.inc

* plain newton from that start cycles to the iteration limit in some draws, over a minute for each
* of the four operating points, while gmin stepping from the same start converges in about a second
.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let loop_vout_v = v(vout)
let loop_gate_v = v(gate)
print loop_vout_v loop_gate_v
let pass_draw = @n.xpass.xm1.nsg13_hv_pmos[delvto]
print pass_draw
noise v(vout) vrefsrc dec 40 100 100k
setplot previous
wrdata model_loop_noise.txt onoise_spectrum
.endc
.end
