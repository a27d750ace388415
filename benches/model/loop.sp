reckon-rail model: closed-loop gain from each amplifier input to VOUT, and the loop's transistor noise, at 10 mA
.include model_env.inc
.param vin_level={vdd} iload=10m gate_level={vdd - 1}
.include model_params.inc

vin vin 0 {vin_level}

* reference source through 10 kohm, and bias legs as in the block benches
vrefsrc vref_src 0 dc 0.6 ac 0
rref vref_src vref 10k
iref ib_ref 0 100n
iea ib_ea 0 100n
ida ib_da 0 100n

* series sources on the amplifier's two inputs
vinjref ref_out vref_buf dc 0 ac 0
vinjfb fb_tap fb dc 0 ac 0

* ldo_core and the pass device come first and in the core deck's order, so that the kit's mismatch
* draws the same values for them in both decks
xcore vin 0 vref_buf fb gate vout vout ib_ea ib_da vin 0 ldo_core
xpass vin gate vout pass_device
xref vin 0 vref ref_out ref_out ib_ref vin ref_buffer
xdiv vout 0 uv fb_tap ov divider
xcap vout 0 out_cap

* a noiseless load, so that the figure is the regulator's own noise and not a test sink's
iload vout 0 {iload}

* wire estimates of the top
cgate gate 0 50f
cref vref_buf 0 30f
cfb fb 0 10f

* the operating point starts from the blocks' own operating points and the pass device's gate level,
* because gmin and source stepping alone fail in some draws and take seconds in the others
.nodeset v(vout)=1.2 v(fb)=0.6 v(fb_tap)=0.6 v(vref_buf)=0.6 v(gate)={gate_level}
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

alter vinjfb acmag = 1
ac dec 40 100 100k
let gain_fb = v(vout)
wrdata model_gain_fb.txt real(gain_fb) imag(gain_fb)
alter vinjfb acmag = 0
alter vinjref acmag = 1
ac dec 40 100 100k
let gain_ref = v(vout)
wrdata model_gain_ref.txt real(gain_ref) imag(gain_ref)
alter vinjref acmag = 0

noise v(vout) vrefsrc dec 40 100 100k
setplot previous
wrdata model_loop_noise.txt onoise_spectrum
.endc
.end
