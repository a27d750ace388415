ref_buffer testbench: offset, quiescent current, start-up, supply rejection and loop margin

.param bias_current=100n

* supplies and reference
vin vin 0 dc {vdd} ac 0
vrail rail 0 dc {vdd}
vramp ramp 0 pwl(0 0 20u {vdd})
vreference reference 0 dc 0.6
vstep step 0 dc 0.6 pwl(0 0.6 300u 0.6 300.1u 0.61)

* closed-loop buffer with its loads, reference step at 300 us
vsupply vin dut_vin dc 0
rdutref step dut_ref 10k
xdut dut_vin 0 dut_ref out out dut_ib dut_vin ref_buffer
idutbias rail dut_nref dc {bias_current}
XMDUTREF dut_nref dut_nref 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDUTLEG dut_ib dut_nref 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDUTLOAD1 vin out vin vin sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDUTLOAD2 vin out vin vin sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDUTLOAD3 vin out vin vin sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDUTLOAD4 vin out vin vin sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
cdutwire out 0 50f

* start-up on a 20 us supply ramp
rstartref reference start_ref 10k
xstart ramp 0 start_ref start_out start_out start_ib ramp ref_buffer
istartbias rail start_nref dc {bias_current}
XMSTARTREF start_nref start_nref 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSTARTLEG start_ib start_nref 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSTARTLOAD1 ramp start_out ramp ramp sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSTARTLOAD2 ramp start_out ramp ramp sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSTARTLOAD3 ramp start_out ramp ramp sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSTARTLOAD4 ramp start_out ramp ramp sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
cstartwire start_out 0 50f

* loop broken at the inverting gate, x driver side, loop_fbk load side
rloopref reference loop_ref 10k
xloop vin 0 loop_ref x loop_fbk loop_ib vin ref_buffer
vinj loop_fbk x dc 0 ac 0
iinj 0 x dc 0 ac 0
iloopbias rail loop_nref dc {bias_current}
XMLOOPREF loop_nref loop_nref 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLOOPLEG loop_ib loop_nref 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLOOPLOAD1 vin loop_fbk vin vin sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLOOPLOAD2 vin loop_fbk vin vin sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLOOPLOAD3 vin loop_fbk vin vin sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLOOPLOAD4 vin loop_fbk vin vin sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
cloopwire loop_fbk 0 50f

* disabled buffer, its bias leg off
vsupplyoff vin off_vin dc 0
roffref reference off_ref 10k
xoff off_vin 0 off_ref off_out off_out off_ib 0 ref_buffer
XMOFFLEG off_ib 0 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOFFLOAD1 vin off_out vin vin sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMOFFLOAD2 vin off_out vin vin sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMOFFLOAD3 vin off_out vin vin sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMOFFLOAD4 vin off_out vin vin sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
coffwire off_out 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(dut_ref) v(start_out) v(x) v(loop_fbk) i(vsupply) i(vsupplyoff) i(vinj)

* settled values, start-up and reference step
tran 0.1u 400u
let early_out = 1e30
let late_out = 1e30
let ref_level = 1e30
let supply_current = 1e30
let off_current = 1e30
let start_time = 1e30
let step_peak = 1e30
let step_final = 1e30
meas tran early_out avg v(out) from=100u to=200u
meas tran late_out avg v(out) from=200u to=300u
meas tran ref_level avg v(dut_ref) from=200u to=300u
meas tran supply_current avg i(vsupply) from=200u to=300u
meas tran off_current avg i(vsupplyoff) from=200u to=300u
meas tran start_time when v(start_out)=0.54 rise=1
meas tran step_peak max v(out) from=300u to=400u
meas tran step_final avg v(out) from=380u to=400u

if (late_out < 1e29) & (early_out < 1e29) & (ref_level < 1e29) & (abs(late_out - early_out) < 20e-6)
  let offset_mv = (late_out - ref_level) * 1e3
  print offset_mv
else
  echo refbuf: VREF_BUF did not settle
end
if supply_current < 1e29
  let iq_ua = supply_current * 1e6
  print iq_ua
else
  echo refbuf: supply current not measured
end
if off_current < 1e29
  let ioff_na = off_current * 1e9
  print ioff_na
else
  echo refbuf: off-state current not measured
end
if start_time < 1e29
  let start_us = start_time * 1e6
  print start_us
else
  echo refbuf: VREF_BUF never reached 90 percent after the supply ramp
end
if (step_peak < 1e29) & (step_final < 1e29) & (abs(step_final - 0.61) < 1e-3)
  let step_overshoot_mv = (step_peak - step_final) * 1e3
  print step_overshoot_mv
else
  echo refbuf: reference step did not settle
end

* tian injection runs
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 1 1g
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1 1g
let vx = ac1.v(x)
let vy = ac1.v(loop_fbk)
let iv = ac2.i(vinj)
wrdata tian.txt vx vy iv

* supply rejection
alter iinj acmag = 0
alter vin acmag = 1
ac dec 10 1m 1meg
let ripple_dc = 1e30
let ripple_1k = 1e30
meas ac ripple_dc find vm(out) at=1m
meas ac ripple_1k find vm(out) at=1k
if (ripple_dc < 1e29) & (ripple_dc > 0)
  let psrr_dc_db = -20 * log10(ripple_dc)
  print psrr_dc_db
else
  echo refbuf: dc supply ripple not measured
end
if (ripple_1k < 1e29) & (ripple_1k > 0)
  let psrr_1k_db = -20 * log10(ripple_1k)
  print psrr_1k_db
else
  echo refbuf: 1 kHz supply ripple not measured
end
.endc

.end
