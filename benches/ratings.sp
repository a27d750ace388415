reckon-rail device ratings: terminal voltages over start-up, enable low, no load and a load step
* runs in its signoff folder, which holds the corner's header, the cells and the generated .save cards
.include header.spice
.include cells.spice
.include ratings_probes.inc
.param vin_level={vdd} vin_mid={vin_level} vin_final={vin_level} t_line=1 t_line2=2 t_enable=5u
.param start_load=0 step_low=0 step_high=0 t_up=0.5 t_down=0.6
.include lib/rail_tb.inc
.include ../cells/reckon_rail.spice
xdut vin gnd_pin vout vref en en_lv arm sink_en code0 code1 code2 code3 code4 code5 code6 ok_lo ok_hi load_flag reckon_rail

* loads
* 10 mA that follows VOUT up from 0 V, as in the startup testbench
bload vout 0 i = {start_load} * tanh(v(vout) / 0.1)
* 100 uA once VOUT has started, then 10 mA from t_up to t_down, 100 ns edges; the edges lie
* beyond the end of every run but the load step's
istep vout 0 pwl(0 0 10u 0 10.1u {step_low} {t_up} {step_low} {t_up+100n} {step_high} {t_down} {step_high} {t_down+100n} {step_low})

* time step
* unconnected trapezoids put breakpoints every 5 ns from 0.1 us before to 0.6 us after each
* load edge, which holds the step near 1 ns there while the tran line's 50 ns holds elsewhere
vtick_up tick_up 0 pulse(0 1 {t_up-0.1u} 1.25n 1.25n 1.25n 5n 140)
rtick_up tick_up 0 1k
vtick_down tick_down 0 pulse(0 1 {t_down-0.1u} 1.25n 1.25n 1.25n 5n 140)
rtick_down tick_down 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* start-up from EN with 10 mA, through EN_LV's rise
alterparam start_load = 10m
reset
* current tolerance 10 pA as in reg, small against the currents of 2 nA and more in the bias latch;
* set after every reset, which restores the default 1 pA
option abstol=1e-11
tran 50n 60u 0 50n uic
wrdata ratings_startup.txt all

* EN held low, VIN present, no load
alterparam start_load = 0
alterparam t_enable = 0.5
reset
option abstol=1e-11
tran 50n 30u 0 50n uic
wrdata ratings_enable_low.txt all

* EN high, no load
alterparam t_enable = 5u
reset
option abstol=1e-11
tran 50n 60u 0 50n uic
wrdata ratings_no_load.txt all

* 100 uA to 10 mA and back
alterparam step_low = 100u
alterparam step_high = 10m
alterparam t_up = 30u
alterparam t_down = 38u
reset
option abstol=1e-11
tran 50n 42u 0 50n uic
wrdata ratings_load_step.txt all
.endc
.end
