reckon-rail supply rejection at 10 mA through load_sink, whole input and the reference buffer's supply alone
.param iload=10m vin_level={vdd}
.include lib/open_tb.inc
.include lib/rail_open.inc
.include ../cells/ldo_core.spice

xdut vin vin_ref gnd_pin vout vout vout vref en en_lv arm sink_en code0 code1 code2 code3 code4 code5 code6 ok_lo ok_hi load_flag rail_open

.include lib/settle.inc

.control
alter vin acmag = 1
alter vinref acmag = 1
ac dec 20 10 100meg
let ripple = 1e30
let track = 1e30
meas ac ripple find vm(vout) at=1k
meas ac track find vm(xdut.gate) at=1k
* the supply rejection over frequency, for the datasheet
set wr_singlescale
set wr_vecnames
let psr_db = -20 * log10(vm(vout))
wrdata psr.txt psr_db
if (ripple < 1e29) & (ripple > 0) & (track < 1e29)
  let psr_1k_db = -20 * log10(ripple)
  let gate_track_1k = track
  print psr_1k_db gate_track_1k
else
  echo psr: the ripple through the whole input was not measured
end
alter vin acmag = 0
alter vinref acmag = 1
ac dec 20 10 100meg
let ripple_ref = 1e30
meas ac ripple_ref find vm(vout) at=1k
if (ripple_ref < 1e29) & (ripple_ref > 0)
  let psr_ref_1k_db = -20 * log10(ripple_ref)
  print psr_ref_1k_db
else
  echo psr: the ripple through the reference buffer's supply was not measured
end
.endc
.end
