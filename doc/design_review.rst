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
       corner. The selftest bench runs the sink from the sequencer at every corner; it does not print the
       sink current.
   * - R4
     - With GATE held at VIN the VOUT-powered outputs read "no flag", and a dead comparator reads the
       same, so PASS is 1.
     - blocks the self-test
     - active-high OK_LO and OK_HI, required high in every window and low before arming
     - window prints both outputs disarmed and at both thresholds; the logic bench covers OK outputs stuck
       at 0 and 1 and a comparator high while disarmed. The selftest row selftest_open_tail (a comparator
       tail open) reads PASS 1 at tt and slow, a listed miss in signoff/pending. A case with GATE tied to
       VIN is not run.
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
     - the row deriv_idle_mismatch (bench deriv_idle, 16 mismatch samples at tt, at most 50 nA at
       3 sigma) on deriv_amp's schematic. The model, which must add the term to the DC error, is not built.
   * - R8
     - Samples 6 us after each edge and a 42-unit divider at -4.55% reject good parts.
     - false rejects
     - 40-cycle windows sampled in the last 4 cycles; taps within 0.2%
     - the divider test checks the taps (tests/test_netlists.py); window prints the threshold errors; the
       logic bench checks the 40-cycle windows and the 4 sampled cycles (inputs settling 33 us into a
       window pass, 34.5 us fail).
   * - R9
     - A beta multiplier on rhigh moves every current 0.53x to 2.2x and starts in 9.4 us at slow.
     - degrades bias start-up and the corners
     - rppd core resistor; every dynamic budget holds at half bias
     - bias_start prints t_start_us and i_core_na at every corner.
   * - R10
     - TEST was the sequencer's only reset, so an EN pulse during the test can leave DONE and PASS high.
     - test escape
     - reset on TEST low or EN_LV low; EN_LV delayed about 30 us
     - bias_start prints t_enlv_us and t_enlv_fall_us; the logic bench covers EN_LV pulses and TEST low
       mid-test, and its reset test counts unknown outputs. An EN pulse during the test is not run in
       ngspice.
   * - R11
     - Comparator stages swing to VIN into inverters on VOUT; the EN buffer NMOS sees 3.3 V.
     - reliability
     - sg13_hv wherever a VIN-domain node drives a gate, with L of 0.5 um (PMOS) and 0.6 um (NMOS) at 3.3 V
     - the ratings bench (benches/ratings.sp, benches/post/ratings.py) counts devices past the kit's limits
       over start-up, both unloaded states and a load edge at every corner, as the row device_ratings. It
       finds 99 at fast with the extracted core after the leaker fix (L1), worst 78.7 mV over
       (signoff/pending). The self-test transient is not built, so it is not covered.
   * - R12
     - Pass leakage at ff and 125 C exceeds the divider's current, so an unloaded output rises.
     - stretch row unmet; no-load range
     - regulation specified from 100 uA; no-load output recorded
     - pd at 125 C at every corner prints iin_na and vout_off_v. The row vout_no_load runs reg with no
       load at every corner and takes the highest output from 60 us to 300 us, at most 1.27 V.
   * - S1
     - Take ff, 125 C, VIN 3.3 V, EN low and no load: pass leakage of 0.6 uA or more lifts VOUT to 1.8 V
       or more through the 3 MOhm divider and overstresses the thin-oxide cells on VOUT; with EN high and
       no load the error amplifier cannot pull the gate above VIN.
     - reliability
     - a pull-down on VOUT while EN is low and a shunt above about 1.27 V with EN high; rating check in both
       unloaded states
     - the bias block pulls VOUT to ground while EN is low, and pd prints vout_off_v (under 0.3 mV at
       every corner). The rating check runs over both unloaded states (device_ratings). With EN high the
       row vout_no_load covers the case. It is met at every corner on the extracted core, so the shunt
       was not built. The figures are in the README's results table.
   * - S2
     - A part whose load_sink is dead or stays at code 1 holds 1.2 V at almost no load, so both OK outputs
       are high in every window and PASS is latched at 1.
     - test escape
     - an hv replica of the pass device compared with a bias current while armed, as a load flag at about
       5 mA; PASS requires it low, high and low in the three windows
     - load_flag (design review, F1 to F4) and the row selftest_dead_sink: with SINK_EN held low by the
       testbench, PASS reads 0 at every corner.
   * - S3
     - load_step tied undershoot to the rising edge and overshoot to the falling edge, so a rebound above
       120 mV after either edge went unjudged.
     - test escape
     - report the deepest dip and the highest peak over both edges, and fail the bench if VOUT has not
       settled before each edge and at the end
     - benches/post/load_step.py does both; tests/test_load_step.py covers dips and peaks on either edge in
       both orders and an unsettled output.

Derivative path after the first circuit
---------------------------------------

The first circuit met every transistor row at tt except the load step. Its derivative path was then
revised in the plan (D1 to D6, one reviewer who saw the requirement, the plan and the first circuit's
figures). A second circuit was proposed against the revised plan and read by one more reviewer who saw
only the requirement, the plan and the proposal, and who rebuilt the proposal from its stated sizes in
ngspice (the reviewer's rebuild reproduced the proposal's figures within 15 mV). Its findings P1 to P4
were accepted. A circuit mending P1 was tried and oscillated (design notes, 'Second circuit:
low-impedance input'), so the first circuit stays in the product and the load-step rows stay pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The first circuit's inputs are diodes at 200 nA, so VOUT falls 100 to 150 mV before Cf's current
       flows and the halves fire as a relay.
     - blocks undershoot and overshoot
     - a low-impedance input whose gain expands smoothly with its current
     - the deriv_amp block bench prints the input swing while Cf carries 10 uA (row deriv_input_swing,
       84 mV) and the transfer over both signs (deriv_transfer_monotonic met, deriv_transfer_step 183 to
       325 against 50); load_step prints input_swing_mv (202 to 278 mV) and gates ringing_flag; the rows
       are in signoff/pending.
   * - D2
     - The charge budget left out Cc and the input swing.
     - endangers undershoot and overshoot
     - budget with the formula that counts both; input swing at most 10 mV
     - design/ideal_step.sp run at tt, slow and fast (83, 81 and 90 mV, design notes); load_step prints the
       input swing beside the charge and the gate swing.
   * - D3
     - During the edge the expanded path is a loop of its own crossing at 133 MHz or more at 10 mA.
     - blocks undershoot and overshoot
     - limit the incremental gain where gm_pass is large, or buffer the gate
     - design/frozen_cf.sp breaks the first circuit's Cf loop at 1, 3 and 10 uA into each input with the
       pass device at 1, 5 and 10 mA: -35 to 81 deg, negative at 3 uA (design notes). Not met; every
       follower circuit fast enough for the input row also oscillated during the edge.
   * - D4
     - A low-impedance input idling with gain puts hundreds of uS on the 100 uA loop near 2 MHz.
     - endangers phase_margin at 100 uA
     - idle transconductance at most 25 uS at every corner
     - row deriv_idle_gm (0.04 to 0.27 uS, first circuit); loop and loop_cf at 100 uA and 10 mA.
   * - D5
     - Idle output current that moves with the gate voltage shifts FB across the line range.
     - blocks line_min_input, endangers dc_error
     - net idle gate current within 10 nA over the gate's range
     - row deriv_idle_gate_current (at most 4.5 nA, first circuit); line at every corner.
   * - D6
     - A link from error_amp's class-AB current into deriv_amp's bias arrives late and stays on during
       start-up.
     - endangers undershoot if counted
     - dropped; the boost must come from Cf's current itself
     - load_step prints deriv_bias_at_min_ua (the input diode's current where VOUT is lowest: 3.8 uA at
       slow).
   * - P1
     - Proposal: the falling-edge input sits one PMOS VSG below VIN, so a VIN step of 1 V in 1 us passes
       3 uA through Cf, 15 times the dead zone; VOUT peaked at 1.99 V and latched into a 6 MHz limit
       cycle at 100 uA in the reviewer's rebuild.
     - blocks regulation during line steps
     - reference both inputs to VSS
     - tried (design/da6.spice): the input holds within 7 mV but the edge response oscillates. Tried again
       on the first circuit's input (design/da7, V1 to V4 below): it meets the VIN ramp but oscillates on
       the extracted load step. The row line_step_deviation (bench line_step) reads 1012 mV at slow with
       the first circuit, whose input is referenced to VIN, and is listed in signoff/pending.
   * - P2
     - Proposal: the 200 nA dead zone is set against a 500 nA copy from devices of 1 um2 or less; in 100
       kit mismatch samples at 3.3 V, 23 (tt) and 39 (ss, -40 C) had a half idling above 100 nA, and one
       at 1 sigma made the 100 uA loop oscillate.
     - blocks dc_error, endangers phase_margin
     - cascoded sources, copies of 4 um2 or more, a dead zone of 5 sigma from a mismatch run
     - not built; the first circuit's dead zone is covered by deriv_idle_gate_current and by the mismatch
       rows on the idle gate current.
   * - P3
     - Proposal: the 10 kOhm series resistor, not Cf, sets the undershoot; at its peak the Cf plate has
       moved 117 mV and the input node under 1 mV, and both ways out (more gain, less resistance)
       oscillate.
     - blocks undershoot
     - a buffered gate, or followers compensated at their internal node so that 1 kOhm or less is stable
     - the deriv_amp bench measures the swing at the Cf plate, not behind a series resistor.
   * - P4
     - Proposal: the slow figures were taken at 100 nA of bias, not the half bias of the slow corner
       (141 mV against 175 mV in the rebuild).
     - endangers undershoot
     - run dynamic budgets at the slow corner's own bias
     - load_step runs the whole circuit with its own bias block; the design notes say that the core
       testbench does not.

Falling-edge input referenced to VSS, and the leaker switch
-----------------------------------------------------------

Two changes were proposed against the line step, the VIN ramp and the device ratings, and each was
read by one reviewer who saw only the requirement, the plan and the proposal, and who ran the proposal's
netlists in ngspice. The first proposal referenced deriv_amp's falling-edge input to VSS through a
common-gate NMOS and added 1 pF from VIN into each input (design/da7). The second moved the leaker
chain's switch to its bottom end. The reviewers' figures are schematic runs of their own. The first
proposal was built and not kept, because its derivative loop oscillates on the extracted core (design
notes, 'Line step'). The second was built with its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - Start-up from EN at tt with 10 mA: the common-gate device's gate bias rises within 100 ns,
       before the input's sink, and charges the floating input through the falling-edge half, so the gate
       is pulled down and VOUT peaks at 1.383 V (1.200 V as built). A race, not seen at slow or fast.
     - blocks startup_peak
     - hold N3 low until the bias legs settle, or precharge the input while EN is low
     - not built, because the proposal was not kept; startup covers the product at every corner
   * - V2
     - Load step at slow: after a 254 mV dip VOUT rings up to 1.451 V and the gate falls to 0.32 V,
       below the floor of error_amp's cascoded sink; the common-gate input has more transconductance than
       the diode it replaces.
     - endangers undershoot, ringing_flag
     - lower the falling half's gain (degeneration, mirror ratio) or buffer the gate
     - tried on the extracted core (design notes, 'Line step', attempt 2): every setting that stops the
       oscillation costs 90 mV or more of undershoot at tt; load_step covers the product
   * - V3
     - Line step of 1 V in 100 ns (10 V/us) at slow: the two halves oscillate, VOUT between 0.62 V and
       2.82 V for 300 ns (the circuit as built is worse); the 1 pF VIN capacitors suit one slope only.
     - blocks line_step_deviation at that slope
     - a linear feed-forward from VIN to the gate that bypasses the expanding mirrors
     - not built; line_step runs the 1 V/us step of the line-transient test only
   * - V4
     - At slow and 1.6 V the two stacked diodes put the common-gate bias 41 mV below VIN, so its source is
       starved and the input moves 205 mV (276 mV as built).
     - minor
     - one diode with a small resistor drop, or a wider common-gate device
     - not built, because the proposal was not kept
   * - L1
     - Leaker switched at its bottom: with EN low while VIN ramps, the chain's end floats until the chain
       charges and is then pulled to -0.71 V (ff, 125 C), 4.0 V across the switch's gate.
     - blocks device_ratings
     - precharge the chain's end to VIN while EN is low (XMSLP)
     - built; ratings at every corner
   * - L2
     - Start-up from EN with 10 mA at ss, 3.3 V, -40 C (a crossing): 20.1 us with the change and 19.9 us as
       built, against 20 us.
     - blocks startup_time at a crossing
     - the L1 fix brings it to 17.6 us
     - startup at the three corners; no bench runs ss at 3.3 V and -40 C
   * - L3
     - With EN tied high while VIN ramps, the bias stays off until the chain charges (54 us at tt), GATE is
       not held at VIN, and SENSE rises with VIN, so EN_LV rises within 1 to 2 us. Present as built.
     - endangers vin_ramp_peak and EN_LV's purpose
     - hold the gate and reset SENSE until the core runs, or shorten the chain's charge delay
     - vin_ramp_peak, listed in signoff/pending; EN_LV during a VIN ramp is not checked by any bench
   * - L4
     - At an EN start the charge of the precharged chain fires the injector together with the kick, and
       EN_LV comes 0.5 to 1.3 us earlier.
     - minor
     - reset SENSE and RAMP while DET is high
     - bias_start prints t_enlv_us at every corner (row enlv_delay)
   * - L5
     - The core starts about 3 us later after a VIN ramp with EN high, and the chain's precharge adds a
       few nA for about 100 us after VIN arrives.
     - minor
     - none needed
     - bias_start and pd at every corner

Load flag
---------

The load flag of S2 was proposed as a new block, load_flag, and read by one reviewer who saw only the
requirement, the plan and the proposal and who ran its netlists in ngspice. The proposal compared a
1u/0.5u replica of the pass device with 23 copies of a new 100 nA bias leg. The reviewer found that it
catches a dead or stuck sink but passes a sink that steps only to code 68 (a dead CODE5). The block was
then built with the reference taken from load_sink's own gate line, so the trip follows the sink's
current, and with the fixes below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - A sink with a dead CODE5 steps to 6.8 mA at tt; the flag, which trips at 47%, 37% and 64% of
       code 100 at tt, slow and fast because its reference follows the bias core while the sink follows
       VREF_BUF over rppd, reads low, high and low, and PASS is latched.
     - endangers the self-test's function
     - reference from the sink's gate line through a cascode at VOUT, trip near 80% of code 100
     - load_flag prints the rising and falling trips in % of the sink's own code-100 current at every
       corner (rows flag_threshold_rise, 70% to 88%, and flag_threshold_fall)
   * - F2
     - The trip's mismatch sigma is 5.5% to 9.3% of its value (100 seeds), which the proposal's ideal
       figure left out.
     - minor
     - a 10 um replica and eight reference fingers; the trip's window leaves 3 sigma of an estimated 4%
     - not covered by a mismatch row: load_flag runs the schematic without mismatch
   * - F3
     - Near the trip the sense node sits mid-rail, the inverter draws 1.45 uA of shoot-through and the
       flag can toggle within the sampled cycles.
     - minor
     - one reference finger switched by the inverted sense node, about 10% of hysteresis
     - load_flag prints both trips; the falling trip sits 8% to 10% below the rising one
   * - F4
     - A lone 1 um replica against the pass device's 10 um fingers carries 9% more current per um, and
       layout effects on it are not modelled.
     - minor
     - the replica is one 10 um finger, 1/220 of the pass device
     - load_flag; the replica's placement beside the pass array is not drawn (pass_device has no layout)

Level shifters
--------------

The device-rating check over the self-test found, at fast, the level shifters of window_comp,
load_flag and load_sink driving a latch node about 0.5 V below ground at each ARM or SINK_EN edge
(design notes, 'Level shifter nodes below ground'). Keepers and 50 fF of MIM capacitance on each latch
node were proposed and read by one reviewer who saw only the requirement, the plan and the proposal,
and who ran the shifter alone in ngspice through its input buffers at tt, ss, ff, sf and fs, at
-40 C and 125 C, with VIN at 1.6 V and 3.3 V, and at the crossings of the passives. The reviewer found
every shifter flipping (worst 71 ns, at ss, 125 C and 1.6 V), no static current and the power-down
state held, and ran neither the whole circuit nor the real cells. The change was built with the fix of K1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - VIN ramping with EN already high and VOUT still at 0 V: load_sink's latch comes up with its
       clamp gates' node at VIN, so the mirror clamps are released until VOUT reaches 0.74 to 0.92 V
       (0.54 to 0.73 V before the change).
     - minor
     - the capacitor on each shifter's off-state node goes to VIN, not VSS, so the latch comes up off
     - built; the reviewer's ramps at ff 3.3 V and ss 1.6 V and 3.3 V came up off. vin_ramp runs the
       whole circuit, but no row reads the shifters' state during the ramp
   * - K2
     - VIN at 3.3 V, any corner, an ARM or SINK_EN edge: the latch nodes still dip 6 to 17 mV below
       ground and rise 1 to 5 mV above VIN, so a check with no tolerance above 3.3 V still counts them.
     - minor
     - none in the circuit; every full-swing node at VIN 3.3 V sits at the rating. The reviewer's
       proposal, a tolerance for short excursions in the rating check, was not taken, because the check
       is not eased
     - ratings and selftest_device_ratings at every corner, listed in signoff/pending at fast
   * - K3
     - ARM or SINK_EN still high after EN falls: the power-down clamp and the input NMOS fight the PMOS,
       and the shifter draws 19 to 59 uA until VOUT decays. The same before the change.
     - minor
     - none; the sequencer's asynchronous reset clears ARM and SINK_EN once EN_LV falls after EN
     - pd at every corner runs EN low with the sequencer's inputs low. How soon EN_LV falls after EN is
       not read by any row, and the sequence with EN_LV falling mid-test is run by the logic bench only

Window comparator at disarm
---------------------------

With the shifters mended, the worst device of the self-test at fast was window_comp's alarm load at
disarm (design notes, 'Comparator alarm nodes below ground at disarm'). Moving the disarm clamps of
first_lo and first_hi onto shift_n and adding a pull-up from each alarm line to VIN, gated by shift and
switched off by EN_N in power-down, was proposed and read by one reviewer who saw only the requirement,
the plan and the proposal, and who ran the block alone in ngspice at tt, slow and fast, the crossings,
sf and fs. The reviewer found the disarm dip gone (-7 to +16 mV against -0.41 to -0.52 V), the
thresholds within 0.07 mV of their old values and no change in static current or in the open-tail
fault's detection, and ran neither the whole circuit with the sequencer, mismatch nor the extracted
layout. The change was built with the fix of W2.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - UV 10 mV below VREF_BUF (VOUT 6.6% low) while arming: OK_LO is high for about 7 us (3.3 to
       10.2 us after ARM at tt) before the mirror settles, against a comment that claimed no false
       in-window pulse. Present before the change.
     - minor
     - the comment now gives OK_LO as valid from 12 us after ARM; the sequencer samples only the last
       4 cycles of each 40 us window
     - not read by a row: window arms with VOUT inside the window only, and selftest runs a good part
   * - W2
     - EN falling while ARM is still high: the power-down clamps pull the alarm lines to their in-window
       level while the proposal's pull-ups are switched off, so OK_LO follows VOUT down (1.14 V 1 us
       after EN falls). Present before the change.
     - minor
     - the pull-ups go straight to VIN without the EN_N switch, and the alarm lines' power-down clamps
       are removed: the disarmed shifter holds first_lo low and the alarm lines at VIN in power-down.
       OK_LO then falls within 0.5 us of EN in the reviewer's bench
     - pd and ratings (EN low) at every corner; EN falling mid-test is run by the logic bench only
   * - W3
     - A few devices still sit 6 to 21 mV over 3.3 V at fast from rail undershoot at the edges (first_lo
       -17 mV), so a check with no tolerance still counts them.
     - minor
     - none in the circuit (see K2)
     - selftest_device_ratings at every corner, listed in signoff/pending at fast

Review of the whole circuit
---------------------------

The whole circuit was run on a clean clone and read in two passes, one over the analog netlists and
benches, one over the model, the logic, the flow and the self-test. Each finding was checked against the
files, E1, E2, E4, E5 and E6 also by a run. E7 to E9 come from studies with ideal behavioural derivative
amplifiers around the project's own error_amp, pass_device, divider and out_cap; they belong to the
derivative amplifier's next revision, which is not built yet. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - noise_agreement compared the transistor loop with itself: the model took its closed-loop gains from
       an .ac of the same loop whose .noise is the reference, so it read -0.21% to +0.08% and could not
       fail.
     - a check that cannot fail
     - the model solves the loop's nodal equations with parameters from block runs at the corner
       (error_amp's transconductance, output resistance and second pole, the Miller capacitor, the pass
       device's two-port, out_cap, the divider as two RC lines with its feed-forward capacitor); the
       closed loop gives only its .noise and operating point
     - noise_agreement at every corner; tests/test_model.py: a hand-written single-pole loop, and the
       recorded tt case failing past -25% with its loop gain at 0.1x and 0.2x. A factor of 2 moves the
       noise by -10% or +4% only, so the row cannot catch it
   * - E2
     - The model decks fed ideal 100 nA bias legs; the circuit runs at 71 nA at slow and 146 nA at fast.
     - model at a bias point the product does not have
     - a bias deck runs the bias block from EN at the corner and the model decks take its leg currents
     - model prints ib_ref_na, ib_ea_na and ib_da_na at every corner and sample
   * - E3
     - Each deck of one model sample restarted the seeded stream, so the n-th devices of different decks
       drew equal numbers and the blocks' offsets within a sample were correlated.
     - biases dc_error
     - every model deck holds every model block in one order, unused blocks as stand-ins that draw as
       many numbers and load nothing. The kit does draw rhigh mismatch, against the plan's reading, so
       the model keeps the drawn divider ratio and prints the process specification's rhigh figure
       beside it
     - tests/test_model.py: the decks keep the common order, stand-ins draw as their blocks, two blocks'
       offsets in one sample differ, and two blocks in decks of their own draw equal numbers (the old
       fault); model prints divider_pct and divider_spec_sigma_pct
   * - E4
     - The rating check held only VGS of short hv gates to 3.0 V; at fast with the sink disabled,
       load_sink's XM5, XM6 and XM12 (L 0.45 um) and deriv_amp's XMNO (L 0.5 um) held 3.30 V from gate to
       drain, uncounted.
     - reliability
     - the limit on gd and gb as well as gs; XM5, XM6 and XM12 at L 0.6 um. XMNO stays until deriv_amp is
       redesigned
     - tests/test_ratings.py (a device over on gd alone and on gb alone, both orders); device_ratings and
       selftest_device_ratings at every corner, listed in signoff/pending at fast
   * - E5
     - The slow-cold crossing was ss, 1.6 V, -40 C, the locked slow corner with typical passives, so ss
       at 3.3 V and -40 C, the worst case of the level shifters and the EN start, was never run.
     - untested corner
     - slow_cold at VIN 3.3 V
     - make crossings, recorded in the Corner crossings page
   * - E6
     - loop, loop_cf, psr and gate_transfer reached their operating point only through ngspice's
       transient fallback, so no direct operating point confirmed the state under the phase margin and
       supply-rejection figures.
     - figures on an unproven point
     - each deck settles the circuit by its own 100 us transient, reloads it with the settled voltages as
       nodesets and 0.1 pS from every node to ground, and converges directly
     - loop_op_settled, loop_cf_op_settled, psr_op_settled and gate_transfer_op_settled (operating point
       against the settled transient, at most 1 mV) at every corner and load; 0.003 to 0.049 mV in the
       CI run of 72f3ba9 (extracted ldo_core)
   * - M1
     - vout_no_load had no settle check, so a mean still creeping towards 1.27 V at the end of the run
       would not show.
     - minor
     - the drift of VOUT over the last 50 us, from means over whole periods of the unloaded oscillation
     - vout_no_load_settled at every corner; tests/test_reg_drift.py
   * - M2
     - The load flag's rising trip had no mismatch run, with 4 points of margin to a dead CODE5 at the
       worst corner.
     - minor
     - a 16-sample row at tt
     - flag_rise_mismatch
   * - M3
     - flow_violations did not count max slew, capacitance and fanout violations.
     - a check that could not fail on them
     - the timing script prints the three counts at both timing corners and the flow bench adds them
     - flow_violations; tests/test_flow.py with counts of 2, 1 and 0
   * - M4
     - The logic bench compared PASS with values typed per case, not with the sequence's behaviour.
     - a check that follows its cases
     - a reference model of the sequence, driven by the sampled OK inputs, gives the expected PASS; the
       typed value only cross-checks the case
     - logic_failures (in the locked limits); the planted sequencer fault
   * - M5
     - A crossing failure stood under a pending key without a colon, the form kept for cells and faults
       not built.
     - minor
     - the failure is recorded with the crossing runs and, while it stands, listed under a key with a
       colon
     - make crossings, recorded in the Corner crossings page
   * - M6
     - The README gave a 20 min aim for CI where the specification says 30, and said that the model's
       block runs use the extracted core where one of them uses the derivative amplifier's schematic.
     - minor
     - the README states the 30 min aim, the measured time and the netlist of each model block run
     - the README's sign-off section
   * - E7
     - With an ideal current amplifier (k 20, Cf 3 pF, one 100 MHz pole) the load step is 81 to 95 mV at
       every corner, but a series input resistance of 300 ohm to 1 kOhm, a second pole at 100 MHz, or a
       diode-like input at any idle current from 200 nA to 10 uA and any Cf from 0.5 to 3 pF makes it
       ring or oscillate. Every follower and common-gate input tried so far sat in that band.
     - blocks undershoot and overshoot
     - not built yet: the derivative amplifier's next revision, to the envelope in the architecture, or
       a buffered gate
     - not covered yet; undershoot, overshoot and ringing_flag stay in signoff/pending
   * - E8
     - A 1 V line step in 1 us needs Cc dVIN/dt, about 6 uA, of gate current; the ideal amplifier with no
       line path gives about 200 mV at every corner and load, and a capacitor from VIN into the gate does
       nothing.
     - blocks line_step_deviation
     - not built yet: 0.75 pF from VIN into the sourcing half's ground-referenced input
     - not covered yet; line_step_deviation stays in signoff/pending
   * - E9
     - The ideal amplifier that meets the transient with no ringing has only 26 to 36 deg at its frozen
       points at 5 and 10 mA, so 45 deg at every frozen point would reject a working design.
     - a gate that rejects the goal
     - not built yet: frozen points kept as a diagnostic, ringing_flag and the step-halving run as the
       gates
     - not covered yet
   * - F1
     - Reviewing the supply feed-forward (1 pF from VIN into error_amp's D1): startup_time read 20.011 us
       at slow, because the VIN ramp charges D1 while EN is low.
     - blocks startup_time
     - 0.5 pF (41.6 dB, 19.94 us)
     - psr_1khz_slow_hot; startup_time
   * - F5
     - D1 reset: the source side then lags VOUT (1.359 V peak at tt in a loop without deriv_amp), and
       50 ns of margin is near solver tolerance.
     - may block startup_peak
     - whole circuit peaks at 1.216 V; EN_N beside VSS
     - startup_late; startup
   * - F6
     - IN_UP reset: zero-length EN pulses overshoot more at slow (1.48 against 1.34 V); the unchecked
       disable edge reaches 3.505 V gate to drain at fast.
     - blocks startup_peak
     - none; EN low at least 0.5 us
     - restart; no bench yet for either case
