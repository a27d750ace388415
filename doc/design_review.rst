Design review
=============

The plan was reviewed twice before design work, by reviewers who saw only the requirement and the
plan and worked concrete failing cases through it by hand. The first review gave R1 to R12, which were
fixed in the plan. The second gave S1 to S3. The table gives, for each finding, its failing case, its
severity, the fix and the bench or test that covers it now. Where nothing covers a finding yet, the
table says so and names the part that will. Figures come from the runs named in the results table of
the README.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The gate needs about 5 pC during a 100 ns edge at slow and error_amp gives under 0.5 pC, so a small
       derivative gain leaves undershoot near 190 mV.
     - blocks undershoot and overshoot
     - budget the edge as charge, with an expansive derivative gain; record the gate charge per corner
     - load_step prints da_sink_charge_rise_pc, da_source_charge_fall_pc and the gate swing beside
       undershoot_mv and overshoot_mv at every corner. The row is not met yet (see signoff/pending).
   * - R2
     - At 100 uA the derivative path turns proportional near 0.5 MHz, and its own loop crosses near
       2.2 MHz with little margin.
     - blocks phase_margin
     - deriv_amp idles in a dead zone with no small-signal gain; error_amp's own compensation sets the loop
     - loop at 100 uA, 1 mA and 10 mA through load_sink at every corner; loop_cf breaks at the Cf plate and
       prints the derivative loop's gain; load_step prints ringing_rise, ringing_fall and ringing_flag.
   * - R3
     - An hv NMOS diode on VOUT fed from VREF_BUF over an rppd carries only microamps at code 100, so the
       self-test passes without a step.
     - blocks the self-test
     - V-to-I on VIN mirrored into the binary-weighted sink on VOUT
     - sink holds codes 1 and 100 within 15% for VOUT from 1.08 to 1.32 V and prints err_max_pct at every
       corner. The sink current during the self-test is not printed yet (the selftest bench is not built).
   * - R4
     - With GATE held at VIN the VOUT-powered outputs read "no flag", and a dead comparator reads the
       same, so PASS is 1.
     - blocks the self-test
     - active-high OK_LO and OK_HI, required high in every window and low before arming
     - window prints both outputs disarmed and at both thresholds. The selftest cases with GATE tied to
       VIN and an open tail, and the Icarus stuck-at cases, wait for the sequencer.
   * - R5
     - The gate tracks only half of the VIN ripple and ref_buffer gives 52 dB, so PSR is 34 to 36 dB.
     - blocks psr_1khz
     - 66 dB in ref_buffer and error_amp, gate tracking within 10%, 60 dB of loop gain at 1 kHz
     - psr prints psr_1k_db, psr_ref_1k_db (ref_buffer's supply alone) and gate_track_1k; loop prints
       gain_1k_db; refbuf prints psrr_dc_db and psrr_1k_db.
   * - R6
     - At slow the gate moves about 2 V between 3.3 V and 1.6 V, and an uncascoded sink at a 0.15 V gate
       gives about 45 dB, so the line error reaches 1.8%.
     - blocks line_min_input
     - pass device sized for a gate of at least 0.45 V at slow; cascoded sink
     - line prints gate_33_v, gate_16_v and driver_vds_16_v; gate_transfer prints the dc gain from FB to
       the gate at VIN 1.6 V.
   * - R7
     - deriv_amp's idle outputs mismatch by up to 250 nA at 3 sigma, which the model leaves out.
     - endangers dc_error
     - class-B idle; the model adds the gate current over error_amp's transconductance
     - none yet: the model is not built. deriv_amp's outputs idle in their dead zone, so the imbalance is
       leakage only at the typical corner; a mismatch run comes with the model.
   * - R8
     - Samples 6 us after each edge and a 42-unit divider at -4.55% reject good parts.
     - false rejects
     - 40-cycle windows sampled in the last 4 cycles; taps within 0.2%
     - the divider test checks the taps (tests/test_netlists.py); window prints the threshold errors. The
       sampling windows wait for the sequencer.
   * - R9
     - A beta multiplier on rhigh moves every current 0.53x to 2.2x and starts in 9.4 us at slow.
     - degrades bias start-up and the corners
     - rppd core resistor; every dynamic budget holds at half bias
     - bias_start prints t_start_us and i_core_na at every corner.
   * - R10
     - TEST was the sequencer's only reset, so an EN pulse during the test can leave DONE and PASS high.
     - test escape
     - reset on TEST low or EN_LV low; EN_LV delayed about 30 us
     - bias_start prints t_enlv_us and t_enlv_fall_us. The Icarus reset cases and the EN pulse in ngspice
       wait for the sequencer.
   * - R11
     - Comparator stages swing to VIN into inverters on VOUT; the EN buffer NMOS sees 3.3 V.
     - reliability
     - sg13_hv wherever a VIN-domain node drives a gate, with L of 0.5 um (PMOS) and 0.6 um (NMOS) at 3.3 V
     - none yet: the device-rating check over startup, load_step and selftest comes with the self-test.
   * - R12
     - Pass leakage at ff and 125 C exceeds the divider's current, so an unloaded output rises.
     - stretch row unmet; no-load range
     - regulation specified from 100 uA; no-load output recorded
     - pd at 125 C at every corner prints iin_na and vout_off_v. reg at iload 0 at fast (signoff sim, schematic, 2026-12-24) gave VOUT = 1.2213 V, 23 mV above its loaded value.
   * - S1
     - Take ff, 125 C, VIN 3.3 V, EN low and no load: pass leakage of 0.6 uA or more lifts VOUT to 1.8 V
       or more through the 3 MOhm divider and overstresses the thin-oxide cells on VOUT; with EN high and
       no load the error amplifier cannot pull the gate above VIN.
     - reliability
     - a pull-down on VOUT while EN is low and a shunt above about 1.27 V with EN high; rating check in both
       unloaded states
     - the bias block pulls VOUT to ground while EN is low, and pd prints vout_off_v (under 0.3 mV at
       every corner). The shunt with EN high and the rating check are not built, and reg at iload 0 at
       fast gave 1.2213 V (see R12 and signoff/pending).
   * - S2
     - A part whose load_sink is dead or stays at code 1 holds 1.2 V at almost no load, so both OK outputs
       are high in every window and PASS is latched at 1.
     - test escape
     - an hv replica of the pass device compared with a bias current while armed, as a load flag at about
       5 mA; PASS requires it low, high and low in the three windows
     - none yet: part of the self-test, listed in signoff/pending.
   * - S3
     - load_step tied undershoot to the rising edge and overshoot to the falling edge, so a rebound above
       120 mV after either edge went unjudged.
     - test escape
     - report the deepest dip and the highest peak over both edges, and fail the bench if VOUT has not
       settled before each edge and at the end
     - benches/post/load_step.py does both; tests/test_load_step.py covers dips and peaks on either edge in
       both orders and an unsettled output.
