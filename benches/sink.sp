load_sink: codes 1 and 100 at three vout levels, edges and off current

.param vout_level=1.2

* supplies
vvin vin 0 {vdd}
vvout vout 0 {vout_level}

* buffered reference through its source impedance
vref reference_source 0 0.6
rref reference_source vref_buf 10k

* bias leg standing for the bias block
ibias 0 bias_diode 100n
xmb1 bias_diode bias_diode 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb2 ib bias_diode 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vout logic through 1 kOhm with 10 ns edges
* enabled 3 us to 26 us, code 1 from 3 us, code 100 from 12 us to 21 us
ven enable_source 0 pwl(0 0 3u 0 3.01u 1.2 26u 1.2 26.01u 0)
vc0 code0_source 0 pwl(0 0 3u 0 3.01u 1.2 12u 1.2 12.01u 0 21u 0 21.01u 1.2 26u 1.2 26.01u 0)
vc100 code100_source 0 pwl(0 0 12u 0 12.01u 1.2 21u 1.2 21.01u 0)
ren enable_source sink_en 1k
rc0 code0_source code0 1k
rc1 0 code1 1k
rc2 code100_source code2 1k
rc3 0 code3 1k
rc4 0 code4 1k
rc5 code100_source code5 1k
rc6 code100_source code6 1k

* EN_N held low through 1 kOhm, so the power-down clamps are off
ven_n en_n_source 0 0
ren_n en_n_source en_n 1k
xdut vin 0 vout vref_buf ib en_n sink_en code0 code1 code2 code3 code4 code5 code6 sink_gate load_sink

.control
set num_threads=1
save i(vvout) i(vvin)

* vout 1.08 V
alterparam vout_level = 1.08
reset
tran 1n 21u 0 5n
let sink = -i(vvout)
let i1 = -1
let i100 = -1
meas tran i1 avg sink from=11u to=12u
meas tran i100 avg sink from=20u to=21u
if i1 < 0 | i100 < 0
  set failed
end
set code1_108 = $&i1
set code100_108 = $&i100

* vout 1.32 V
alterparam vout_level = 1.32
reset
tran 1n 21u 0 5n
let sink = -i(vvout)
let i1 = -1
let i100 = -1
meas tran i1 avg sink from=11u to=12u
meas tran i100 avg sink from=20u to=21u
if i1 < 0 | i100 < 0
  set failed
end
set code1_132 = $&i1
set code100_132 = $&i100

* vout 1.2 V, with edges, on current and off current
alterparam vout_level = 1.2
reset
tran 1n 36u 0 5n
let sink = -i(vvout)
let supply = -i(vvin)
let total = sink + supply
let i1 = -1
let i100 = -1
let iq = -1
let off_before = -1
let off_after = -1
meas tran i1 avg sink from=11u to=12u
meas tran i100 avg sink from=20u to=21u
meas tran iq avg supply from=20u to=21u
meas tran off_before avg total from=2u to=3u
meas tran off_after avg total from=35u to=36u
if i1 < 0 | i100 < 0 | iq < 0 | off_before < 0 | off_after < 0
  set failed
end
let i1_ua_120 = i1 * 1e6
let i100_ma_120 = i100 * 1e3
let iq_vin_ua = iq * 1e6
let ioff_na = off_before * 1e9
if off_after > off_before
  let ioff_na = off_after * 1e9
end

* edges between the settled code 1 and code 100 currents
if i100 < 10 * i1
  set failed
end
let low_level = i1 + 0.1 * (i100 - i1)
let high_level = i1 + 0.9 * (i100 - i1)
let rise_start = -1
let rise_end = -1
let fall_start = -1
let fall_end = -1
meas tran rise_start when sink=$&low_level rise=1 from=12u to=20u
meas tran rise_end when sink=$&high_level rise=1 from=12u to=20u
meas tran fall_start when sink=$&high_level fall=1 from=21u to=26u
meas tran fall_end when sink=$&low_level fall=1 from=21u to=26u
if rise_start < 0 | rise_end < 0 | fall_start < 0 | fall_end < 0
  set failed
end
let t_rise_ns = (rise_end - rise_start) * 1e9
let t_fall_ns = (fall_end - fall_start) * 1e9

if $?failed
  echo "error: a measurement of the sink bench failed"
  quit 1
end

let i1_ua_108 = $code1_108 * 1e6
let i100_ma_108 = $code100_108 * 1e3
let i1_ua_132 = $code1_132 * 1e6
let i100_ma_132 = $code100_132 * 1e3
let error_1 = abs(i1_ua_108 / 100 - 1)
let error_2 = abs(i1_ua_120 / 100 - 1)
let error_3 = abs(i1_ua_132 / 100 - 1)
let error_4 = abs(i100_ma_108 / 10 - 1)
let error_5 = abs(i100_ma_120 / 10 - 1)
let error_6 = abs(i100_ma_132 / 10 - 1)
let err_max_pct = error_1
if error_2 > err_max_pct
  let err_max_pct = error_2
end
if error_3 > err_max_pct
  let err_max_pct = error_3
end
if error_4 > err_max_pct
  let err_max_pct = error_4
end
if error_5 > err_max_pct
  let err_max_pct = error_5
end
if error_6 > err_max_pct
  let err_max_pct = error_6
end
let err_max_pct = err_max_pct * 100

print i1_ua_108 i1_ua_120 i1_ua_132
print i100_ma_108 i100_ma_120 i100_ma_132
print err_max_pct t_rise_ns t_fall_ns ioff_na iq_vin_ua
quit
.endc

.end
