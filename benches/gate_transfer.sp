reckon-rail dc transfer from fb to the gate at VIN 1.6 V, output held at 1.2 V
vin vin 0 1.6
vout vout 0 1.2
vrefsrc vref_src 0 0.6
rref vref_src vref 10k
ven en_src 0 pwl(0 0 1u 0 1.1u 1.6)
ren en_src en 10k
* fb ramps slowly through the balance point, so the gate follows its dc transfer
vfb fb_src 0 pwl(0 0.594 20u 0.594 220u 0.606)
rfb fb_src fb 750k

xbias vin 0 vout en en_vin en_n en_lv ib_ref ib_ea ib_da ib_win ib_sink bias
xref vin 0 vref vref_buf vref_buf ib_ref en_vin ref_buffer
xcore vin 0 vref_buf fb gate vout vout ib_ea ib_da en_vin en_n ldo_core
xpass vin gate vout pass_device
* unused legs into client-like diodes
XMWIN ib_win ib_win vin vin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSINK ib_sink ib_sink vin vin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cenlv en_lv 0 5f
.include ../cells/ldo_core.spice

.control
set num_threads=1
save v(gate) v(fb)
tran 50n 220u uic
let fb_low = 1e30
let fb_high = 1e30
meas tran fb_low find v(fb) when v(gate)=0.45 rise=1
meas tran fb_high find v(fb) when v(gate)=0.65 rise=1
if (fb_low < 1e29) & (fb_high < 1e29) & (fb_high > fb_low)
  let fb_gate_gain_db = 20 * log10(0.2 / (fb_high - fb_low))
  let fb_offset_mv = ((fb_low + fb_high) / 2 - 0.6) * 1e3
  print fb_gate_gain_db fb_offset_mv
else
  echo gate_transfer: the gate did not pass 0.65 V and 0.45 V on the fb ramp
end
.endc
.end
