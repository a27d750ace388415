bias start-up, enable delay and power-down

.csparam vin_level = {vdd}

* supplies
Vvin vin 0 {vdd}
Vvout vout_source 0 1.2
Rvout vout_source vout 10

* enable, low for 5 us, high until 75 us
Ven en_source 0 pwl(0 0 5u 0 5.1u {vdd} 75u {vdd} 75.1u 0)
Ren en_source en 10k

xdut vin 0 vout en en_vin en_n en_lv ib_ref ib_ea ib_da ib_win ib_sink bias

* client inputs, each a diode-connected pmos behind an ammeter
Vamref ref_client ib_ref 0
XMCREF ref_client ref_client vin vin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vamea ea_client ib_ea 0
XMCEA ea_client ea_client vin vin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vamda da_client ib_da 0
XMCDA da_client da_client vin vin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vamwin win_client ib_win 0
XMCWIN win_client win_client vin vin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vamsink sink_client ib_sink 0
XMCSINK sink_client sink_client vin vin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-down switch gates of the clients
XMLOADEN 0 en_vin 0 0 sg13_hv_nmos w=5u l=0.6u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMLOADENN vin en_n vin vin sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* reset input of the sequencer, a thin-oxide inverter on VOUT
XMRSTP reset_n en_lv vout vout sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRSTN reset_n en_lv 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.control
set num_threads=1
save v(en) v(en_lv) i(Vvin) i(Vamref) i(Vamea) i(Vamda) i(Vamwin) i(Vamsink)
tran 10n 80u

let en_ratio = v(en)/vin_level
let leg_sum = i(Vamref)+i(Vamea)+i(Vamda)+i(Vamwin)+i(Vamsink)
let vin_current = -i(Vvin)
let own_current = vin_current-leg_sum
let failures = 0

* settled values, just before EN falls at 75 us
let ea_settled = -1
meas tran ea_settled avg i(Vamea) from=73u to=75u
let legs_settled = -1
meas tran legs_settled avg leg_sum from=73u to=75u
let own_settled = -1
meas tran own_settled avg own_current from=73u to=75u
* power-down current from the initial EN-low interval, because after the falling edge
* the client diodes recharge the leg nets for tens of microseconds
let off_current = -1
meas tran off_current avg vin_current from=3u to=4.9u

* edges
let en_rise = -1
meas tran en_rise when en_ratio=0.5 rise=1
let en_fall = -1
meas tran en_fall when en_ratio=0.5 fall=1
let enlv_rise = -1
meas tran enlv_rise when v(en_lv)=0.6 rise=1
let enlv_fall = -1
meas tran enlv_fall when v(en_lv)=0.6 fall=last
let ea_half = -1
if ea_settled > 10n
  let ea_ratio = i(Vamea)/ea_settled
  meas tran ea_half when ea_ratio=0.5 rise=1
end

* figures, each printed only when its measurements succeeded
if en_rise > 0 & ea_half > en_rise
  let t_start_us = (ea_half-en_rise)*1e6
  print t_start_us
else
  echo bias_start: leg IB_EA never reached half its settled current
  let failures = failures+1
end
* the core current is taken as the mean of the five 1:1 legs
if legs_settled > 50n
  let i_core_na = legs_settled/5*1e9
  print i_core_na
else
  echo bias_start: no settled leg current
  let failures = failures+1
end
if ea_settled > 10n
  let i_leg_na = ea_settled*1e9
  print i_leg_na
else
  let failures = failures+1
end
if en_rise > 0 & enlv_rise > en_rise
  let t_enlv_us = (enlv_rise-en_rise)*1e6
  print t_enlv_us
else
  echo bias_start: EN_LV never rose
  let failures = failures+1
end
if own_settled > 0
  let iq_bias_ua = own_settled*1e6
  print iq_bias_ua
else
  echo bias_start: own current not measured
  let failures = failures+1
end
if en_fall > 0 & enlv_fall > en_fall
  let t_enlv_fall_us = (enlv_fall-en_fall)*1e6
  print t_enlv_fall_us
else
  echo bias_start: EN_LV never fell after EN
  let failures = failures+1
end
if off_current > -1
  let ipd_na = off_current*1e9
  print ipd_na
else
  let failures = failures+1
end
if failures > 0
  echo bias_start: $&failures figures missing
end
.endc

.end
