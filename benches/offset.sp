reckon-rail input-referred offsets of ref_buffer and error_amp at the regulator's operating point
.param vin_level={vdd} gate_op={vdd - 1.0}

* error_amp from its schematic, because the drawn core is extracted only as a whole
.include ../cells/error_amp.spice

vin vin 0 {vin_level}
vout vout 0 1.2

* reference source through 10 kohm
vrefsrc vref_src 0 0.6
rref vref_src vref 10k

* bias legs
iref ib_ref 0 100n
iea ib_ea 0 100n

* ref_buffer in unity gain, loaded by error_amp's reference input and the wire estimate of the top
xref vin 0 vref vref_buf vref_buf ib_ref vin ref_buffer
cwire vref_buf 0 30f

* error_amp with the gate held near its 10 mA operating point (1.51 V at tt, 2.5 V)
* a servo moves FB until the gate current is zero; its 10 ms pole against a dc loop gain of about
* 1000 keeps the servo's crossover near 20 kHz, far below the amplifier's own poles
xea vin 0 vref_buf fb gate vout ib_ea vin 0 error_amp
vgate gate 0 {gate_op}
bservo servo 0 v = 0.6 - 1e8 * i(vgate)
rservo servo fb 1meg
cservo fb 0 10n
* the servo starts 10 mV off, so that a servo of the wrong sign runs away instead of resting
.ic v(fb)=0.59

.control
set num_threads=1
save v(vref_src) v(vref_buf) v(fb) i(vgate)
tran 100n 400u
let buffer_wave = v(vref_buf) - v(vref_src)
let amplifier_wave = v(fb) - v(vref_buf)
let buffer = 1e30
let amplifier = 1e30
let amplifier_early = 1e30
let residual = 1e30
meas tran buffer avg buffer_wave from=350u to=400u
meas tran amplifier avg amplifier_wave from=350u to=400u
meas tran amplifier_early avg amplifier_wave from=300u to=350u
meas tran residual avg i(vgate) from=350u to=400u

* the gate current left by the servo must refer to under 0.1 mV at FB
if (buffer < 1e29) & (amplifier < 1e29) & (amplifier_early < 1e29) & (abs(amplifier - amplifier_early) < 20u) & (abs(residual) < 1n)
  let vos_refbuf_mv = buffer * 1e3
  let vos_ea_mv = amplifier * 1e3
  let vos_pair_mv = (buffer + amplifier) * 1e3
  print vos_refbuf_mv vos_ea_mv vos_pair_mv
else
  echo offset: the servo did not settle between 300 and 400 us
end
.endc
.end
