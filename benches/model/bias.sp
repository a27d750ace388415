reckon-rail model: bias leg currents into their clients' diodes, settled by a transient from EN
.include model_env.inc
.include model_draws.inc
.param vin_level={vdd}
.include model_params.inc

* the core is self-biased and starts only from EN, so the legs are read at the end of a transient from
* an unpowered circuit: VIN and VOUT ramp in 2 us and EN rises at 5 us, as in the bias_start bench
vin vin 0 pwl(0 0 2u {vin_level})
ven en_source 0 pwl(0 0 5u 0 5.1u {vin_level})
ren en_source en 10k
vvout vout 0 pwl(0 0 2u 1.2)

* model blocks in their common order, the unused ones as stand-ins that draw their numbers; the pass
* device, grounded, shows that the stand-ins draw as the blocks do
xbias vin 0 vout en en_vin en_n en_lv ib_ref_pin ib_ea_pin ib_da_pin ib_win ib_sink bias
xref ref_buffer_draws
xcore ldo_core_draws
xpass 0 0 0 pass_device
xdiv divider_draws
xcap out_cap_draws

* each leg into a copy of its client's bias diode, behind an ammeter
vamref ref_diode ib_ref_pin 0
* ref_buffer's XMBIAS
xmref ref_diode ref_diode vin vin sg13_hv_pmos w=4u l=4u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
vamea ea_diode ib_ea_pin 0
* error_amp's XMB
xmea ea_diode ea_diode vin vin sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vamda da_diode ib_da_pin 0
* deriv_amp's XMB
xmda da_diode da_diode vin vin sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* the legs move while the enable-delay ramp runs and again when EN_LV rises, so they are read at least
* 20 us after EN_LV, in two windows whose agreement shows that they have settled
.control
set num_threads=1
save i(vamref) i(vamea) i(vamda) v(en_lv)
tran 100n 120u uic
meas tran enlv_rise_s when v(en_lv)=0.6 rise=1
meas tran ib_ref_a avg i(vamref) from=110u to=120u
meas tran ib_ea_a avg i(vamea) from=110u to=120u
meas tran ib_da_a avg i(vamda) from=110u to=120u
meas tran ib_ea_early_a avg i(vamea) from=100u to=110u
let enlv_us = enlv_rise_s * 1e6
print enlv_us ib_ref_a ib_ea_a ib_da_a ib_ea_early_a
let pass_draw = @n.xpass.xm1.nsg13_hv_pmos[delvto]
print pass_draw
.endc
.end
