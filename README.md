# reckon-rail

reckon-rail is a capacitorless low-dropout regulator for the always-on domain of a power-management chip in
IHP SG13G2. It delivers 1.2 V at up to 10 mA from a 1.6 to 3.3 V input into 100 pF of on-chip capacitance,
with a ground current of about 5 uA. A PMOS-input class-AB error amplifier with a push-pull gate driver
sets the regulation loop. Beside it, a dynamically biased derivative current amplifier senses the output
slope through MIM capacitors and drives the pass gate only while VOUT moves fast. A production self-test
(a load sink, a window comparator, a load flag and a small SystemVerilog sequencer in `rtl/`) steps the
load from 100 uA to 10 mA and back and latches a single pass bit. The datasheet is `doc/datasheet.rst`.

```
 VREF --10k(bench)--> ref_buffer --VREF_BUF--+--> error_amp(-) --+   VIN
                                             |         FB(+)     |GATE---||-- pass_device
                                             |   deriv_amp <-Cf--+--------------|
 EN (VIN level) -> bias --> IB to all blocks |                   |            VOUT --- out_cap 100 pF
                 \-> EN_LV (VOUT level)      +--> window_comp    divider taps UV FB OV
 TEST CLK EN_LV -> selftest_seq (on VOUT)  <--OK_LO OK_HI--+     |
             PASS DONE     --ARM, SINK_EN, CODE[6:0]--> load_sink (V-to-I on VIN, sink on VOUT)
                           <--LOAD_FLAG-- load_flag (replica of the pass device on GATE)
```

Every analog block is a hand-written SPICE subcircuit in `cells/` on the kit's sg13_hv devices, rppd and
rhigh resistors and cap_cmim capacitors, sized from gm/ID tables (`make gmid`). The analog top is
`reckon_rail` in `cells/reckon_rail.spice`; `ldo_core` holds the error amplifier, the derivative amplifier
and Cf. The divider netlist is typed out by `cells/gen_divider.py`.

## Results

From the CI run of commit 4d0f5a6 on a clean clone with an empty HOME (2026-12-26, started 10:09 UTC,
no other job of this session running); the commit that carries this README differs from it only in the
README, the datasheet, the layout page, the design notes, the design review, the corner crossings page,
the plots, the reasons in `signoff/pending` and a comment in `benches/lib/settle.inc`. `.ci/run` took 1468 s of wall time, against the
specification's aim of 30 minutes.
`signoff run signoff/reckon_rail.toml` gave SIGNOFF OPEN, with every failed row listed in
`signoff/pending`, `signoff/reckon_rail_core.toml` gave SIGNOFF PASS (zero DRC errors, LVS match, the
layout fault caught), and `signoff/reckon_rail_slow_hot.toml` and `signoff/reckon_rail_late_enable.toml`
gave SIGNOFF PASS. The three planted faults of reckon_rail were caught: the feedback taken from the UV
tap (vout_typ), an error-amplifier input finger at another width (the model's dc_error_nominal) and PASS
written from the last window only (logic_failures).

In that run the spec check of reckon_rail took 973 s of wall time (signoff runs eight simulations at
once) and its three planted faults 41 s; the spec check of reckon_rail_late_enable, whose 27 start-up
and restart runs each last 82 us or less of simulated time, took 274 s.

The whole-circuit benches simulate ldo_core (error_amp, deriv_amp and both Cf) extracted from its drawn
layout with wire capacitance, and every other block from its schematic. The block benches refbuf, window,
sink, sink_loop, bias_start, load_flag, deriv_amp, deriv_idle and offset simulate their blocks'
schematics. Corners: tt (VIN 2.5 V, 27 C), slow (ss, VIN 1.6 V, -40 C, resistors and capacitors wcs),
fast (ff, VIN 3.3 V, 125 C, bcs). Each figure is the worst over the corners listed.

The model (`model/`, run by `benches/model.py` at each corner and mismatch sample) takes its parameters
from these block runs:

| block run | netlist | what the model takes |
|---|---|---|
| `benches/model/bias.sp` | bias, schematic | the three bias legs, 100 to 120 us after EN_LV rises |
| `benches/model/ref.sp` | ref_buffer, schematic | offset, output noise |
| `benches/model/core.sp` | ldo_core extracted, pass_device schematic | error_amp's offset at each load and input, transconductance, gain and poles, Miller and FB capacitance, noise |
| `benches/model/deriv.sp` | deriv_amp, schematic | idle gate current |
| `benches/model/pass.sp` | pass_device, schematic | gate voltage for each load and input, gate-drain two-port |
| `benches/model/divider.sp` | divider and out_cap, schematic | tap ratio, feed-forward and body capacitance, noise, output capacitance |
| `benches/model/loop.sp` | ref_buffer, pass_device, divider and out_cap schematics around the extracted ldo_core | the closed loop's .noise and operating point, the reference that the model is judged against |

Rows of the specification:

| row | limit | result | corners | netlist | status |
|---|---|---|---|---|---|
| vout_typ | 1.164 to 1.236 V | 1.1978 to 1.1980 V | tt | extracted core | met |
| vout (100 uA, 10 mA) | 1.164 to 1.236 V | 1.1969 to 1.1989 V | tt, slow, fast | extracted core | met |
| ground_current at 10 mA | at most 6 uA | 4.66 uA | tt | extracted core | met |
| undershoot | at most 120 mV | 328 mV (277 at tt) | tt, slow, fast | extracted core | unmet, pending |
| overshoot | at most 120 mV | 207 mV (162 at tt) | tt, slow, fast | extracted core | unmet, pending |
| line_min_input | within 1% | 0.143% | tt, slow, fast | extracted core | met |
| phase_margin (100 uA, 1 mA, 10 mA) | at least 45 deg | 72.7 deg | tt, slow, fast | extracted core | met |
| core_phase_margin (100 uA, 10 mA) | at least 45 deg | 72.7 deg | tt, slow, fast | extracted core | met |
| psr_1khz at 10 mA | at least 40 dB | 43.1 dB (46.1 at tt) | tt, slow, fast | extracted core | met |
| psr_1khz_slow_hot at 10 mA (`signoff/reckon_rail_slow_hot.toml`) | at least 40 dB | 41.6 dB | ss, VIN 1.6 V, 125 C, wcs passives | extracted core | met |
| startup_time | at most 20 us | 19.49 us (9.3 at tt) | tt, slow, fast | extracted core | met |
| startup_peak | at most 1.32 V | 1.2163 V | tt, slow, fast | extracted core | met |
| dc_error, 3 sigma of 30 | within 3% | -1.58% to +1.19% | tt, slow, fast | model on the extracted core | met |
| noise_agreement | within 25% | +1.24% (+0.97 at tt, +0.08 at fast) | tt, slow, fast | model's own loop against the closed loop's .noise | met |
| refbuf_phase_margin | at least 45 deg | 60.6 deg | tt, slow, fast | schematic | met |
| bias_startup | at most 10 us | 1.02 us | tt, slow, fast | schematic | met |
| selftest_pass | 1 | 1 | tt, slow, fast | extracted core, sequencer in Icarus | met |
| logic_failures, logic_unknown_outputs | 0 | 0, 0 | none (Icarus) | RTL | met |
| flow_violations | 0 | 0 | none (stock flow) | routed sequencer | met |
| flow slack, slow and fast, 5% derate | at least 0 ns | setup 798.5 and 799.3, hold 0.70 and 0.18 | slow, fast | routed sequencer | met |
| pd_current at 125 C (stretch) | at most 100 nA | 205 nA (70 at tt) | tt, slow, fast | extracted core | stretch, unmet |

The project's own rows:

| row | limit | result | corners | netlist | status |
|---|---|---|---|---|---|
| sink_accuracy | at most 15% | 9.36% | tt, slow, fast | schematic | met |
| window_lo_threshold, window_hi_threshold | within 0.2% | -0.115%, 0.128% | tt, slow, fast | schematic | met |
| window_disarmed_lo, window_disarmed_hi | at most 0.1 V | 0.33 uV | tt, slow, fast | schematic | met |
| sink_loop_phase_margin | at least 45 deg | 79.1 deg | tt, slow, fast | schematic | met |
| deriv_loop_idle (100 uA, 10 mA) | at most -20 dB | -43.2 dB | tt, slow, fast | extracted core | met |
| loop_op_settled, loop_cf_op_settled, psr_op_settled, gate_transfer_op_settled | at most 1 mV | 0.048 mV | tt, slow, fast | extracted core | met |
| fb_gate_gain at VIN 1.6 V | at least 60 dB | 72.3 dB | tt, slow, fast | extracted core | met |
| gate_window at VIN 1.6 V | at least 0.45 V | 0.522 V | tt, slow, fast | extracted core | met |
| enlv_delay | at least 22 us | 23.0 us | tt, slow, fast | schematic | met |
| ringing_flag | at most 0 | 1 | tt, slow, fast | extracted core | unmet, pending |
| deriv_input_swing | at most 10 mV | 84.6 mV | tt, slow, fast | schematic | unmet, pending |
| deriv_transfer_monotonic | at most 0 | 0 | tt, slow, fast | schematic | met |
| deriv_transfer_step | at most 50 | 325 | tt, slow, fast | schematic | unmet, pending |
| deriv_idle_gm | at most 25 uS | 0.059 uS | tt, slow, fast | schematic | met |
| deriv_idle_gate_current | within 10 nA | 1.77 nA | tt, slow, fast | schematic | met |
| device_ratings | at most 0 | 102 at fast, over whenever VIN is 3.3 V (0 at tt, VIN 2.5 V, and slow, VIN 1.6 V) | tt, slow, fast | extracted core | unmet, pending |
| vout_mismatch at 10 mA, 3 sigma of 16 | 1.164 to 1.236 V | 1.1850 to 1.2124 V | tt | extracted core | met |
| deriv_idle_mismatch, 3 sigma of 16 | within 50 nA | 0.0013 nA | tt | schematic | met |
| window_lo_mismatch, window_hi_mismatch, 3 sigma of 16 | within 1.2% | -0.60%, -0.65% | tt | schematic | met |
| offset_pair_mismatch, 3 sigma of 16 | within 13 mV | -9.46 mV | tt | schematic | met |
| vout_no_load | at most 1.27 V | 1.2326 V | tt, slow, fast | extracted core | met |
| vout_no_load_settled | within 1 mV | 0.197 mV | tt, slow, fast | extracted core | met |
| vin_ramp_peak | at most 1.32 V | 1.888 V (1.654 at tt) | tt, slow, fast | extracted core | unmet, pending |
| line_step_deviation (100 uA, 10 mA) | at most 120 mV | 1005 mV (990 at tt) | tt, slow, fast | extracted core | unmet, pending |
| flag_threshold_rise | 70% to 88% of code 100 | 72.1% to 83.6% | tt, slow, fast | schematic | met |
| flag_threshold_fall | 20% to 85% of code 100 | 63.7% to 74.1% | tt, slow, fast | schematic | met |
| flag_disarmed, flag_unloaded | at most 0.1 V | 122 nV | tt, slow, fast | schematic | met |
| flag_rise_mismatch, 3 sigma of 16 | 70% to 88% of code 100 | 72.5% to 85.7% | tt | schematic | met |
| selftest_device_ratings | at most 0 | 126 at fast (0 at tt, VIN 2.5 V, and slow, VIN 1.6 V) | tt, slow, fast | extracted core | unmet, pending |
| selftest_dead_sink | PASS 0 | 0 | tt, slow, fast | extracted core | met |
| selftest_open_tail | PASS 0 | 1 at tt and slow (0 at fast) | tt, slow, fast | extracted core | unmet, a listed miss in pending |
| dc_error_nominal | within 1% | -0.263% | tt, slow, fast | model on the extracted core | met |
| startup_time_late_enable, current-type load (`signoff/reckon_rail_late_enable.toml`) | at most 20 us | 19.81 us (9.9 at tt) with EN 8 us after the VIN ramp or VIN present from the operating point | tt, slow, fast | extracted core | met |
| startup_peak_late_enable | at most 1.32 V | 1.2164 V | tt, slow, fast | extracted core | met |
| startup_time_restart, EN low for 0.5, 1 and 2 us at 10 mA, 120 Ohm and current-type load | at most 20 us | 16.44 us (8.2 at tt) | tt, slow, fast | extracted core | met |
| startup_peak_restart | at most 1.32 V | 1.2275 V | tt, slow, fast | extracted core | met |

The corner crossings (slow and cold at VIN 3.3 V, fast and hot at 1.6 V, passives against transistors) are
run outside CI by `make crossings`, and their results, failures too, are in the Corner crossings page of the docs. The datasheet's plots are made
by `make plots` from the CI run that its figures cite. Rows not met and parts not built are listed in `signoff/pending`, which CI prints.

## Commands

    make build           # gm/ID tables, the divider netlist and the ldo_core layout (build/)
    make layout-png      # doc/ldo_core_layout.png from the drawn core
    make rules           # the wide-metal and LU.b rule script on the drawn core
    make sim             # the reg and load_step benches at the typical corner
    make test            # the measurement tests (pytest); .ci/run calls this
    make signoff         # the whole sign-off, every bench at every corner
    make corners         # every bench at each corner, one at a time
    make crossings       # each block's shortest bench at the crossing corners, into doc/crossings.rst
    make load-step-fine  # load_step at tt against its run with halved steps, within 5 mV
    make plots           # the datasheet's plots from the last sign-off run

## Tools

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of the
specification against `signoff/reckon_rail.limits.toml`. Its last line is the verdict, and only a last line
of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. It also needs ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT` and its
XSPICE d_cosim library for Icarus (ivlng), Icarus Verilog 12 or later, Yosys with read_slang, the
OpenROAD flow scripts under `$FLOW_HOME` for the sequencer's stock flow, GNU make, and Python 3 with
numpy, scipy, pytest, matplotlib and gdstk (`requirements.txt`). `.ci/run` installs the Python packages
(and make and Icarus from Debian where they are missing), builds the generated files, runs the tests and
the whole sign-off.
