Design notes
============

Each entry is a failure met while building the circuit, with its cause and the fix. Figures are from
the schematic at the typical corner unless an entry says otherwise. Entries marked as attempts belong to
a row that is still unmet and are kept as the record of what was tried.

Derivative amplifier
--------------------

Relay oscillation at high gain
   Symptom: with an output mirror ratio of 10 behind the dead zone, the output broke into a 25 MHz limit
   cycle of 2 V on the gate as soon as the load reached 10 mA. Cause: both halves sit in a dead zone and
   fire in turn, and the loop around the pass device crosses far above the mirrors' poles at 50 mS of
   pass transconductance. Fix: output ratio 3 and 6 pF of direct Miller capacitance, which give the gate
   an undelayed share of every output step.

Idle-biased outputs lost regulation
   Symptom: with the dead zone narrowed so that both outputs idle at about 150 nA, the undershoot fell to
   150 mV but VOUT settled at 0.85 V at 10 mA. Cause: the idle currents of the two halves differ with the
   gate voltage (short-channel output devices), and the difference exceeds what the error amplifier can
   source. Fix: the dead zone was kept, so both outputs idle at leakage.

Dead zone eaten by drain-induced barrier lowering
   Symptom: during start-up the rising half sourced 420 nA into the gate at a slope of 20 mV/us, well
   below its nominal threshold, and start-up took over 50 us. Cause: at L = 0.5 um the input mirror's
   output copy, at 1.9 V of drain voltage, carries about 1.5 times its diode's current. Fix: the
   subtraction sources were raised from four to five times the idle (1 uA against 400 nA), and the
   error amplifier was made class AB (below).

Undershoot above the limit (attempts)
   The undershoot row is unmet at about 214 mV. Its cause is the input: each half's input is a diode at
   200 nA whose impedance (about 180 kOhm) is far above that of Cf at the edge's frequencies, so the
   input follows VOUT as a voltage and the output current grows only as exp(dV/nUT). VOUT must fall by
   about 100 mV before the derivative current flows in full. A bench-only check with an ideal current
   amplifier of gain k on Cf gave 61 mV at k Cf = 60 pF and 154 mV at 20 pF, so the charge budget itself
   is sound. Attempts, each run at tt on the core with ideal bias currents:

   1. Output ratio 10 behind the dead zone: relay oscillation (above).
   2. Outputs idling at 150 nA: 150 mV, but regulation lost at 10 mA (above).
   3. Sweeps of the output ratio (1 to 20), the mirror length (0.5 to 1 um), Cf (0.75 to 6 pF), the
      Miller capacitor (1 to 9 pF), the input idle current (100 to 400 nA) and the dead-zone width: the
      best stable point was 205 mV, kept in the cell as 214 mV on the whole circuit.

   A low-impedance input stage (a flipped voltage follower or a regulated diode) that does not cost its
   bias current all the time is the next step.

Second circuit: low-impedance input (attempts)
   The undershoot, overshoot, input-swing and transfer-step rows stay unmet with the first circuit. Four
   circuits with a flipped-voltage-follower input were tried in a core testbench (error_amp, the pass
   device, the divider, out_cap, ideal 100 nA bias currents, an ideal 0.6 V reference and an ideal
   100 uA to 10 mA load in 100 ns). The decks are in design/ and run with ``signoff sim
   design/explore.toml BENCH --corner CORNER``; variants of one deck were run with design/sweep.py. The
   table gives each deck's figures as rerun at the commit "Derivative amplifier design decks: ideal
   amplifier, follower candidates and the reviewed proposal", schematic.

   ===============================  ======  ==========  =========  ============
   deck                             corner  undershoot  overshoot  input swing
   ===============================  ======  ==========  =========  ============
   core_step (first circuit)        tt      204 mV      128 mV
   core_step (first circuit)        slow    186 mV      134 mV
   core_step (first circuit)        fast    251 mV      170 mV
   ideal_step (ideal amplifier)     tt      83 mV       87 mV      (ideal)
   ideal_step (ideal amplifier)     slow    81 mV       85 mV      (ideal)
   ideal_step (ideal amplifier)     fast    90 mV       95 mV      (ideal)
   da2_step (attempt 1)             tt      278 mV      248 mV     261 mV
   da3_step (attempt 2, reviewed)   tt      146 mV      140 mV     67 mV
   da3_step (attempt 2, reviewed)   slow    149 mV      137 mV     67 mV
   da3_step (attempt 2, reviewed)   fast    225 mV      160 mV     63 mV
   da5_step (attempt 3)             tt      152 mV      416 mV     127 mV
   da6_step (attempt 4)             tt      476 mV      856 mV     300 mV
   ===============================  ======  ==========  =========  ============

   The ideal amplifier (gain 20 above 1 uA, 100 MHz pole, Cf 3 pF) meets 120 mV at every corner, so
   the charge is there to be had. The core testbench runs every corner at 100 nA of bias, while the
   whole circuit runs at about half that at slow; that is why the first circuit reads 186 mV here and
   274 mV in load_step at slow.

   1. Followers with a degenerated expanding mirror (da2): the follower's internal node slewed at
      about 11 mV/ns (200 nA into 18 fF), so the input followed VOUT for 30 ns and the halves fired
      as a relay. With cross-coupled replica shunts, to hold each input in both directions, the
      operating point latched with both inputs at 0.55 V and 210 uA through the shunts.
   2. Followers at 500 nA with x20 outputs behind a current dead zone and a 10 kOhm series resistor
      on each input (da3, proposed as design/deriv_amp_v2.spice and reviewed). Without the resistor
      each follower, whose dominant pole sits on Cf, broke into a relaxation oscillation at idle; the
      resistor moves the input pole up and made the idle stable. The equal-finger copies (1 um
      fingers) and cascoded copies were needed to hold the dead zone at the nominal point. The review
      then showed four faults (design review, P1 to P4), and the resistor itself carries most of the
      input swing.
   3. A quasi-floating-gate class-AB follower on each input (da4, da5): smooth, with no bursts on the
      rising load edge, but the two fast halves oscillate against each other on the falling edge for
      every series resistor and output gain tried.
   4. Both inputs referenced to VSS, as the review proposed against VIN coupling, with the common-gate
      device driving the follower's internal node from the input current (da6): the input holds within
      7 mV before the output fires, but the output then reaches 400 uA to 1.2 mA and the large-signal
      derivative loop oscillates by about 1 V.

   The large-signal derivative loop (design review, D3) is the open problem: every circuit fast enough
   to meet the input-swing row has so far oscillated during the edge. A buffered gate, or a
   compensated follower (its internal node as the dominant pole) with an output limit, is the next
   step. The first circuit is kept in the meantime.

Frozen points of the derivative loop
   design/frozen_cf.sp opens ldo_core at its inputs (error_amp, the first circuit's deriv_amp and both
   6 pF Cf), holds VOUT regulated with a servo that is negligible above 1 Hz, draws a bench current out
   of the falling-edge input or pushes one into the rising-edge input, and breaks the loop at the Cf
   plate (Tian). Phase margin of the derivative loop at tt, schematic, at the commit that added the deck:

   ===============  =========  =========  =========
   bench current    1 mA       5 mA       10 mA
   ===============  =========  =========  =========
   1 uA, dn input   14 deg     15 deg     16 deg
   3 uA, dn input   -19 deg    -32 deg    -35 deg
   10 uA, dn input  60 deg     68 deg     67 deg
   1 uA, up input   10 deg     17 deg     22 deg
   3 uA, up input   -11 deg    -22 deg    -26 deg
   10 uA, up input  81 deg     70 deg     54 deg
   ===============  =========  =========  =========

   At 3 uA each half delivers about 480 uA (sink) or 260 uA (source) with an incremental gain near 160,
   and its loop has a negative margin: the path is a relay through the first few microamperes of every
   edge and settles only once its mirrors saturate near 10 uA. This is the state that finding D3 of the
   design review names, and a second circuit must hold at least 45 deg at every one of these points.

Edge response sensitive to the solver path (open)
   Symptom: at slow the undershoot moved from 201 to 278 mV when the VOUT pull-down of the bias block was
   added, though that device carries about 1e-18 A during the step. Cause: not found. VOUT falls to
   0.92 V within 33 ns of the edge and rebounds by 270 mV in 10 ns, so the derivative loop is close to a
   relay limit cycle during the edge and the result depends on the time steps taken. Next: the
   low-impedance input stage named in the attempts above, which removes the dead-zone relay.

Restart after a short EN low
   Symptom: with the part running at 10 mA at slow, EN low for 0.5, 1 and 2 us and then high again
   gave peaks of 1.391, 1.356 and 1.301 V into the current-type load and 1.361, 1.338 and 1.297 V into
   120 Ohm, against 1.32 V (rows startup_time_restart and startup_peak_restart, extracted core,
   `signoff sim` of restart at 0a5f2bc). Cause, from node probes of the 0.5 us case (ngspice on copies of
   the run folder): VOUT falls from 1.2 V to 0 V within 0.2 us of the
   disable edge, and Cf drags IN_UP to -0.51 V. After EN rises only XMS1's 200 nA and Cf recharge it, so
   the rising half, which holds VOUT's slope to about 48 mV/us at slow, stays off while VOUT rises at
   about 330 mV/us. The reference buffer overshoots on every enable (0.76 V at the first start, 1.01 V
   at the restart). At the restart the overshoot arrives while VOUT is near 1.2 V, FB stays below
   VREF_BUF, D1 rightly stays near 0 V, and VOUT runs on. With error_amp's D1 reset XMRD1 taken out of
   the extracted netlist the 0.5 us restart still peaked at 1.333 V, so D1's state alone could not meet
   the row.
   Fix (da4059f): XMRUP, 2 um by 0.6 um on EN_N, holds IN_UP at ground while EN is low, as XMN2 holds
   N3. IN_UP dips to -0.10 V at the disable edge and is back at 0 V within 0.1 us. The restart then
   takes 13.3 to 16.4 us at slow (6.1 to 8.2 us at tt, 3.6 to 4.9 us at fast) and peaks at 1.2275 V
   (CI run of 4d0f5a6), and the first start-up became faster at slow (19.49 against 19.64 us, late
   enable 19.81 against 19.96 us), for a reason not isolated. In the same run the 3-sigma figures of
   dc_error and vout_mismatch moved (-1.58% to +1.19% and 1.1850 to 1.2124 V, against -1.40% to +0.97%
   and 1.1871 to 1.2099 V) while the nominal ones did not, as expected when the extraction numbers the
   core's devices afresh, which moves every mismatch draw; the unloaded output's peak at tt rose from
   1.2271 to 1.2326 V against 1.27 V. EN low for 0.1 us restarts within the limit at tt, slow and fast
   (`signoff sim` of restart with low_us = 0.1). Two cases stay open
   (signoff/pending, design review F6). An EN pulse with no time spent low (50 ns edges through 1 kOhm)
   overshoots to 1.70 V at fast, 1.63 V at tt and 1.48 V at slow, against 2.03, 1.92 and 1.34 V without
   XMRUP: VOUT has fallen only part way when EN returns, IN_DN is still dragged low and the reference
   buffer overshoots again. The disable edge, which no rating bench contains, puts XMRUP, XMNM2 and
   XMS1 at 3.505 V from gate to drain at fast for up to 0.24 us (3.97 V for up to 1.16 us before).

Error amplifier
---------------

Start-up slew-limited by the derivative amplifier
   Symptom: VOUT rose at 20 mV/us and had not settled 60 us after enable. Cause: the class-A driver could
   sink only 600 nA, against the Miller capacitor and the rising half of the derivative amplifier.
   Fix: an adaptive tail that feeds back 0.8 of the difference of the two input currents, so a full
   imbalance raises the tail about fivefold; start-up now takes about 10 us.

Supply rejection at the limit
   Symptom: psr_1k_db read 40.0 dB. Cause: the Miller capacitor ties the gate to the quiet output at 1 kHz,
   so the gate can follow VIN only through the loop, which needs a ripple at FB of
   2 pi f Cc vin / Gm. Moving the capacitor to the cascode source (indirect compensation) gave 59 dB but
   let the derivative loop break into a limit cycle at 10 mA, even with 2 or 3 pF left on the gate. Fix:
   the capacitor stays on the gate and the driver's mirror ratio was raised from 2 to 3, which gave 43 dB.

Supply rejection at slow, low input and hot
   Symptom: at ss with wcs passives, VIN 1.6 V and 125 C, a corner that none of the locked three is,
   psr_1k_db read 39.51 dB (extracted core; row psr_1khz_slow_hot of reckon_rail_slow_hot). Cause:
   the pass device has about 0.4 V across it (gm 39.0 mS, gds 3.70 mS), so the gate must move 1.075
   times the VIN ripple, and error_amp's transconductance is 9.40 uS (model block runs at that corner).
   The single-pole estimate of the Miller path, w Cc track / (beta Gm) with the gate-capacitance term,
   gives 40.0 dB. Attempts, each with `signoff sim` of the psr, reg, startup or loop deck at the corner
   named, on the extracted core; attempts 1 and 2 ran on uncommitted copies of 5366dbb with the change
   applied, attempt 3 is commit 3b76a59:

   1. Driver ratio 3 to 4 (Gm 12.5 uS): 42.1 dB there and 43.4 dB at slow, but the unloaded output's
      limit cycle grew (vout_no_load 1.238 V at tt against 1.219 V, vout_no_load_settled 3.73 mV at
      slow against 1 mV). Not kept. A ratio of 3.5 gave 40.9 dB and a drift of 0.25 mV at slow, with a
      mismatch sample of reg at tt stopping on a time step too small at VREF; with 0.5 pF of the
      feed-forward below, 0.72 mV. Not kept, because any rise of Gm over Cc raises the no-load
      crossover.
   2. 1 pF from VIN into D1, the reference side's diode, which the 3:1 mirror turns into source
      current on the gate (design review, F1): 44.3 dB, but startup_time at slow 20.011 us against
      20 us. The VIN ramp charges D1 to about 0.6 V while EN is low and only the diode bleeds it, so the
      source side fights the sink through the start-up. An ideal clamp of D1 to VSS in power-down
      restored the time (19.65 us) and raised the start-up peak to 1.264 V (an NMOS clamp on EN_N, on
      the core's schematic: 18.0 us and 1.250 V), because D1's larger capacitance then lags as VOUT
      arrives. load_step at tt on that core also stopped on a time step too small at VREF
      as the EN_LV latch tripped. Not kept.
   3. Fix: 0.5 pF from VIN into D1. psr_1khz_slow_hot 41.63 dB, psr 42.50 dB at ss, 1.6 V, 27 C and
      43.13 dB at tt, 1.6 V, 125 C (signoff sim at 3b76a59); startup_time at
      slow 19.94 us against 19.57 us before. The load-step, line-step and VIN-ramp figures moved by
      under 2%, none for the worse. device_ratings stays at 103 at fast and selftest_device_ratings
      rose from 125 to 127, and D1, charged by the VIN ramp, lets XM11 hold error_amp's DB 76.8 mV
      below ground at the enable edge with no load (41.3 mV before), the largest excursion after
      deriv_amp's (CI run of 3b76a59).

Start-up at slow with EN raised late
   Symptom: into the current-type 10 mA load at slow, start-up took 20.14 us with EN 8 us after the VIN
   ramp and 20.16 and 20.18 us from VIN's operating point with EN through 10 kOhm and 1 kOhm (row
   startup_time_late_enable, extracted core), against 20 us. The locked start-up bench, with EN 3 us
   after the ramp, read 19.94 us. Cause: Cff couples the VIN ramp into D1 while EN is low, and at
   -40 C only the diode's subthreshold current bleeds it, so D1 still sat at 0.55 V 10 us after the
   ramp. ngspice reaches the operating point only through its transient ramp of the sources, so D1 held
   0.55 V there too. At the enable edge XM5 conducted, the source side pushed current into the gate
   against the sink and XM11 held DB low, so the class-AB boost built up later and the gate reached
   the pass device's threshold later. VOUT then rose at its usual 48 mV/us, which the derivative
   amplifier's rising half sets, about 0.2 us behind. Taking Cff's four units out of the extraction gave
   19.89 us. With D1 reset, Cff in or out gave 20.005 and 20.008 us, so its load plays no part once D1
   starts from ground. Attempts, each with `signoff sim` of startup_late at slow on the extracted core
   (attempt 1 on an uncommitted copy of 6f70ba8 with the change applied, attempt 2 at commit 2caa339):

   1. An NMOS reset of D1 on EN_N (XMRD1, 0.5 um by 0.6 um), drawn at the end of the first NMOS row,
      with EN_N's gate track beside DB and its spine beside D1: 19.96 to 20.005 us. Falling EN_N coupled
      3.6 fF into DB and 7 fF into D1, and without those two capacitors the worst case read 19.958 us.
      Halving the time step moved the worst case by 10 ns.
   2. Fix: the same reset with EN_N's track and spine beside VSS. startup_late reads 19.92 to 19.96 us
      at slow (10.2 us at tt, 5.6 us at fast, 17.4 us at ss, 1.6 V, 27 C and 14.0 us at
      slow_passives_bcs), and the locked start-up bench 19.64 us at slow. The start-up peak at slow
      rose from 1.200 to 1.216 V, because D1 now starts from ground and the source side comes on later
      as VOUT arrives (1.2003 V at tt and 1.2008 V at fast). psr_1khz_slow_hot stays at 41.63 dB (CI run
      of 8647468; the figures at ss, 1.6 V, 27 C and slow_passives_bcs by `signoff sim` on the circuit
      of 2caa339).

Line step (attempts)
   Symptom: line_step_deviation reads 1012 mV at slow and 999 mV at tt (extracted core, CI run of
   68c314a). As VIN steps from 2.3 V to 3.3 V in 1 us, VOUT rises about 520 mV at tt; as VIN falls, VOUT
   drops to about 0.2 V and takes about 20 us to recover. Cause, from the waveforms at tt and 10 mA: the
   falling-edge input IN_DN is a PMOS diode on VIN, so it moves with VIN and passes Cf dVIN/dt (6 uA at
   1 V/us) into its half. With VIN rising, both halves fire and fight (N3 at 1.3 V, P3 1.3 V below VIN);
   the gate follows VIN within a few millivolts, yet VOUT rises 523 mV, because 0.6 mV of VSG error is
   already 100 uA at 10 mA. With VIN falling, IN_DN falls with VIN and its half sees no signal while VOUT
   falls 945 mV (schematic).

   The three attempts kept the first circuit's dead zone and output mirrors. Each was reviewed before it
   was built (design review, V1 to V4). The attempt's cells are in design/da7/, with the layout table and
   the load_step probe as patches; figures on the extracted core come from signoff sim with those files
   in place (commit bf69d78), and the edits to an extracted run folder from design/vary_extracted.py.

   1. Falling-edge input referenced to VSS (design/da7/deriv_amp.spice): a common-gate NMOS (4u/1u) whose
      gate is two stacked diodes at 100 nA, with the PMOS diode moved to its drain, and 1 pF from VIN
      into each input (design/da7/ldo_core.spice), so that a VIN ramp itself drives the half that moves
      the gate with VIN. Extracted, at 10 mA and 100 uA: line_step 87 and 437 mV at tt, 128 and 811 mV at
      slow, 106 and 114 mV at fast; the load step oscillates at every corner (undershoot 559,
      257 and 586 mV, overshoot 1138, 384 and 1494 mV at tt, slow and fast, ringing on both edges), where
      the same circuit's schematic at tt gave 225/169 mV, ringing on both edges. Removing its wire capacitors
      (design/strip_couplings.py) did not stop the oscillation, so it is not one coupling path, as it was
      in the first layout.
   2. The same input made less aggressive, on the extracted core at tt (design/vary_extracted.py on the
      run of attempt 1): a series resistor between the input node and the common-gate source of 3, 5,
      10, 30 and 100 kOhm gave 725, 807, 680, 816 and 538 mV of undershoot with the x2 mirror, the
      oscillation continuing below 100 kOhm; with the mirror at 1:1 the oscillation stopped from 10 kOhm
      up, at 369 mV (10 kOhm), 423 mV (30 kOhm) and 538 mV (100 kOhm) against 277 mV for the first
      circuit. A 1 um wide common-gate device gave 371 mV at 1:1 and 671 mV at x2. Every setting that
      holds still loses more undershoot than the line step gains, and the review showed a start-up race
      (V1) and 10 V/us line steps (V3) still failing.
   3. 3 pF from VIN into the rising-edge input alone, on the first circuit
      (design/da7/ldo_core_up_only.spice), so that a rising VIN pulls the gate up against the
      falling-edge half: 886 to 976 mV on the schematic of every block (signoff sim --schematic, all
      corners and both loads), because a falling VIN still reaches no half.

   The VSS-referenced input fixes the cause, but its faster input makes the large-signal derivative
   loop oscillate on the extracted core. The row stays open with the first circuit until that loop
   is compensated (see 'Frozen points of the derivative loop' and design review D3).

No-load ringing
   Symptom: with EN high and no load, reg at tt did not settle within 80 us. VOUT rings at about
   42 kHz, about 9 mV either side at first, and still about 1.5 mV either side after 590 us (extracted
   core before the deriv_amp wiring fix). Cause: with only the divider's current the pass device's
   transconductance is tiny, so the output pole falls to tens of kilohertz and meets the error
   amplifier's dominant pole. The rows are specified from 100 uA, where the phase-margin row is met.
   Fix: none in the circuit. The bench runs 300 us at no load and reports the highest output after
   60 us as the unloaded output (row vout_no_load): 1.2095 V at tt, 1.2226 V at slow and 1.2214 V at
   fast (extracted ldo_core, CI run of 2026-12-24 in the README). In a run at tt the averages of the
   last two 10 us windows were still 3.7 mV apart. With the present core the oscillation at tt is about
   34 kHz and 22.6 mV either side from 100 to 150 us, 19.7 mV from 250 to 300 us, around a mean that
   drifts by -0.0015 mV over the last 50 us (signoff sim reg at tt and no load on the tree committed as
   bc551da, extracted ldo_core). That
   drift is now printed and bounded (row vout_no_load_settled), so that a mean still creeping towards
   1.27 V at the end of the run shows. Because the two halves of a 10 us window cut the oscillation at
   different phases, the drift is taken from means over whole periods of the oscillation, the period
   being the window length whose running mean is most nearly a straight line (benches/post/reg.py).

Reference buffer
----------------

Offset of the buffer and the error amplifier
   Symptom: over 16 mismatch samples at tt (schematic of ref_buffer, bench offset), the offset of
   ref_buffer and error_amp together reached -14.4 mV at 3 sigma against 13 mV, with ref_buffer alone
   at 4.32 mV sigma. Cause: the first-stage NMOS mirror, 2u/4u at gm/id 19, brought its threshold
   mismatch to the input at 0.86 of the input pair's weight, and the pair had 16 um2 of gate. Fix: the
   mirror at 2u/16u (gm/id 12), the pair at 16u/2u, the second stage at 1u/4u to keep the mirror's
   current density without loading stage1, and Rz at 714 kOhm to keep the zero in the left half-plane.
   ref_buffer's sigma fell to 1.83 mV and the pair's to 2.7 mV (3 sigma -9.5 mV). Phase margin 74.6,
   84.7 and 60.6 deg at tt, slow and fast (CI run of 68c314a). The figures before the fix and of the
   attempts come from signoff sim of the benches offset (tt, 16 samples) and refbuf (tt, slow, fast) on
   the tree of 1c59c9c with only ref_buffer's sizes changed as stated; the attempts' netlists were not
   kept. Attempts: the second stage lengthened to 4u/16u instead of
   narrowed gave 36.9, 41.8 and 30.9 deg, because 164 fF of gate on stage1 and Rz below 1/gm put the
   zero in the right half-plane; the second stage kept at 4u/4u gave 72.6 to 61.7 deg but a systematic
   offset of -0.13 mV at fast; Rz at 586 kOhm sat just under 1/gm at fast.

Bias
----

No start with EN tied high
   Symptom: with EN tied to VIN through 10 kOhm and VIN ramped in 50 us, the core stayed at zero and
   drew 0.2 nA. Cause: the kick fires only on a rising EN, because its node is precharged only while EN is
   low. The same zero state let the operating points of the ac benches settle with the LDO off. Fix: a
   static start-up. A 2:1 copy of the core holds a detector node low against a weak leaker, and while
   the core is at zero the leaker pulls the node up and turns on an injector.

Floating leaker nodes
   Symptom: the operating point in power-down failed with "timestep too small" on the leaker's chain.
   Cause: with every device of the 20-device chain switched by EN_VIN, all 19 inner nodes floated in
   power-down. Fix: only one device switches; the others have their gates on their rail.

Leaker node carried below ground
   Symptom: the rating check at fast found the leaker's first device XMSL1 with 5.39 V from drain to
   source for 324 ns when EN rose, with LEAK1 at -2.1 V (extracted core). Cause: XMSL1 was the chain's
   switch, and in the kit's quasi-static model the 50 um channel draws its charge from both ends when
   its source jumps to VIN within nanoseconds; with a short switch added above it, LEAK1 still fell to
   -4 V. Fix: the chain's gates all on VSS, a 0.5u/0.5u switch XMSLS between its end and DET, and the
   chain held at VIN in power-down. The review (design review, L1) found the chain's end floating in
   power-down and pulled to -0.71 V during a VIN ramp with EN low, 4.0 V across the new switch's gate, so
   XMSLP precharges it to VIN while EN is low. XMSL1 is now within its rating. The review also showed
   the EN start at ss, 3.3 V, -40 C (a crossing) taking 20.1 us before and 17.6 us after the change.

Leaker of 100 um devices
   Symptom: the transient stalled at the enable edge with "timestep too small" on the start-up node.
   Cause: the chain of 0.5u/100u devices; the same chain of forty 0.5u/50u devices runs cleanly. Fix:
   50 um devices.

Leakage-held low state at fast and hot
   Symptom: with VIN at 1.6 V at the fast corner (ff, 125 C), the operating point of the whole circuit
   had VREF_BUF at 0.12 V and the gain from FB to the gate at -18 dB. Cause: subthreshold leakage of the
   core's NMOS pair held the PMOS gate line 0.33 V below VIN while the NMOS gate line sat at 0.15 V, and
   the first start-up detector, a copy of the PMOS side, read that state as running. Fix: the detector
   copies the NMOS side (NA), and its injector pulls the PMOS gate line down, as the kick does. With EN
   tied to VIN the core now takes up to about 300 us to reach full current on a 50 us ramp.

Leaker starved by its own body effect
   Symptom: at tt the operating points of loop, loop_cf, psr and gate_transfer settled at VOUT = 2.0 V
   (slow: 1.07 V), and the bias core started only 100 to 200 us after VIN on a 2 us ramp with EN high.
   Cause: the leaker's forty PMOS all had their wells on VIN, so the lower devices, with their sources
   near ground, sat 2 V into body effect and passed picoamperes; the detector node stayed at 45 mV,
   below the injector's threshold. Fix: each leaker device in its own well tied to its source, which
   makes the chain one long device at vsg = VIN (4 to 50 nA over the corners), and twenty-four 0.3u/50u
   devices instead of forty 0.5u/50u, since the chain's channel must charge before the detector rises.
   The core now starts about 50 us after a 2 us VIN ramp with EN high at tt, and the ac benches take
   their operating point from a 500 us ramped transient.

Output above 1.32 V while VIN ramps (attempts)
   Symptom: with EN tied to VIN while VIN ramps in 2 us, VOUT rose to 1.726 V at tt and 1.929 V at fast
   and stayed above 1.32 V for 58 us at tt (1.199 V at slow), until the static start-up brought the bias
   up (extracted core, CI run of 68c314a). Cause: not the missing bias alone. As VIN ramps, IN_DN follows
   it and Cf passes about 10 uA into the falling-edge half, which has no dead zone while the bias is off,
   so it pulls the gate down and VIN reaches VOUT. With the input referenced to VSS (attempt 1 under 'Line
   step') the gate stayed within 0.36 V of VIN until the bias started.

   1. Falling-edge input referenced to VSS: met, 1.198, 1.199 and 1.197 V at tt, slow and fast (extracted),
      and 1.197 to 1.199 V for a 100 us ramp (schematic); not kept, because the load step oscillates
      (see 'Line step').
   2. The same input with degeneration or a 1:1 mirror: not run on this bench, because the load step
      with it was worse than the first circuit's at every setting tried.
   3. 3 pF from VIN into the rising-edge input alone (design/da7/ldo_core_up_only.spice): 1.262 V at tt,
      1.199 V at slow and 1.636 V at fast, above 1.32 V for 40 us at fast (schematic of every block,
      signoff sim --schematic). The falling-edge half still fires and wins at fast.

   The row stays open with the first circuit, for the same reason as the line step.

Window comparator
-----------------

Threshold mismatch
   Symptom: over 16 mismatch samples at tt (schematic of window_comp), the thresholds reached -2.41%
   (under-voltage) and -3.06% (over-voltage) at mean and 3 sigma, against 1.2%. Cause: the mirror
   loads in weak inversion had the same gm as the 10u/2u input pair, so their threshold mismatch added
   in full. Samples with more than about 15 mV of offset at the divider top also crossed on the bench's
   fast ramp segments, which inflated their error and their hysteresis (21 to 41 mV instead of 11 mV).
   Fix: the mirror at 1u/40u (gm/id 10), the pair at 20u/2u, the gain device at 0.5u/20u to keep the
   mirror's current density, and the hysteresis switch at 4u/0.6u so that it still conducts at slow
   cold. The rows then read -0.35% and +0.67% (sigma 0.10% and 0.22%), the single-corner errors stay
   within 0.13% at tt, slow and fast (CI run of 68c314a), and the decision time rose from 1.9 to 3.9 us
   at tt. The figures before the fix and of the attempts come from signoff sim of the window bench (tt
   with 16 samples, slow, fast) on the tree of 1c59c9c with only window_comp's sizes changed as stated;
   the attempts' netlists were not kept. Attempts: a
   40u/2u pair left OK_HI at 0.32 V 25 us after arming, because of the pair's well capacitance on the
   tail; a 0.5u/40u mirror with the old 0.5u/1u switch left the switch off at slow (its source at the
   mirror's 0.91 V), so the always-on 1.4 nA became an offset of 0.38%; a 2u/1u switch gave only
   2.47 mV of hysteresis at slow.

Mismatch
--------

Sigmas for the model
   16 fixed-seed mismatch samples at tt, from the CI run of 68c314a (2026-12-24, the same figures in
   the run of 1780428). reg simulates the whole circuit with the extracted ldo_core; offset,
   deriv_idle and window simulate their blocks' schematics. The DC-error model takes its sigmas from
   this table.

   ==========================================  ===========  ===========
   figure (bench)                              mean         sigma
   ==========================================  ===========  ===========
   VOUT at 10 mA (reg)                         1.1981 V     4.84 mV
   ref_buffer offset (offset)                  0.09 mV      1.83 mV
   error_amp offset (offset)                   -1.44 mV     2.20 mV
   ref_buffer and error_amp together (offset)  -1.35 mV     2.70 mV
   deriv_amp net idle gate current             0.09 nA      0.362 nA
   under-voltage threshold error (window)      -0.052%      0.100%
   over-voltage threshold error (window)       0.005%       0.223%
   ==========================================  ===========  ===========

Self-test
---------

Load flag tripping far below code 100
   Symptom: the first load flag compared a 1u/0.5u replica of the pass device with 23 copies of a 100 nA
   bias leg; its trip sat at 4.6 mA with an ideal leg, but at 37% to 64% of the sink's code-100 current
   over the corners in the review's runs, so a sink with a dead CODE5 (code 68) still read PASS (design
   review, F1). Cause: the bias core's current follows its rppd and the thermal voltage, the sink's
   follows VREF_BUF over another rppd, so the two move apart over temperature. Fix: the reference comes
   from load_sink's own gate line, eight half fingers of the sink under a cascode at VOUT, with a 10 um
   replica. The first version without the cascode tripped at 88% to 104% of code 100, because the
   reference fingers sat at the sense node's voltage while the sink's sit near 0.23 V; with it the trip
   is 72% to 84% rising and 64% to 74% falling (schematic, load_flag bench, all corners).

Time reversal in the sequencer's co-simulation
   Symptom: the selftest runs at tt stopped signoff's reading with "Error: time reversal ... in Icarus
   Shim VPI!" at the sequencer's output edges (58.5 us and 98.5 us), though PASS came out right. Cause:
   ngspice rejects an analog step that ended past the output event and retreats by up to about 150 ns,
   after Icarus has advanced; the shim reports any retreat larger than one step of the design's time
   precision, which was 1 ps. Fix: the co-simulation wrapper runs at a time unit and precision of 100 ns;
   the 1 MHz clock's edges fall on that grid. The runs at every corner and with the sink disabled then
   gave no error (signoff sim at the commit that added the bench). After the level shifter change below,
   the run at tt with the sink held low stopped the same way on a retreat of 100.2 ns (98.40 to 98.30 us),
   because the deck's maximum step was 250 ns. Fix: the maximum step is 50 ns, under the 100 ns
   precision, so no retreat can exceed one step of it. Verilog's timescale allows no precision between
   100 ns and 1 us, and 1 us would take the clock's falling edges off the grid. Maximum steps of 90 ns and
   100 ns stopped the fast run with the open comparator tail on "timestep too small" at 26.5 us, during
   start-up (signoff sim selftest at fast with open_tail=1, on commit 24322cf with only the step changed).

Open comparator tail not caught
   Symptom: with the tail of window_comp's low comparator open (the device's multiplier altered to 1e-6),
   the self-test latches PASS at tt and slow (row selftest_open_tail, signoff/pending). Cause: the
   comparator's hysteresis sources (about 1.4 nA into first_lo) are fed from the supply switch, not from
   the tail, so first_lo charges and OK_LO rises about 30 us into the first 40 us window. Fix: none yet;
   the row stays as a listed miss.

Level shifter nodes below ground
   Symptom: the device-rating check over the self-test counted 118 devices at fast, the worst 517 mV
   over: at each ARM or SINK_EN edge a latch node of the level shifters in window_comp, load_flag and
   load_sink fell to -0.52 V for about 1 ns, so the opposite PMOS saw 3.82 V from gate to source and a drain
   junction was forward-biased (selftest at fast, the sequencer in Icarus). Cause: the input NMOS of the
   falling node turns off one inverter delay before the other input pulls the opposite node from VIN
   to ground in about 1 ns, and that edge couples through the PMOS gate (0.5u x 4u) into the floating
   node of about 11 fF. Fix: NMOS keepers make the pair a latch of two inverters, and 50 fF of MIM
   capacitance on each node lowers the coupling ratio; the off-state node's capacitor goes to VIN so
   that the latch comes up off (design review, K1 to K3). The shifter alone then dips 7 to 47 mV
   (from 360 to 660 mV) at fast, slow and slow at 3.3 V and flips within 43 ns (design/level_shifter_edges.py,
   which also runs the attempts; 71 ns at ss, 125 C and 1.6 V in the review's runs), and the worst
   device at the self-test's arming edge is 21 mV over its rating at fast (selftest in the CI run of
   9f750da). Keepers of 4 um and 8 um gave no further gain, and input NMOS at 1u/2u, which slow the edge,
   no longer flip the latch at slow and 3.3 V.

Comparator alarm nodes below ground at disarm
   Symptom: after the shifter fix, the worst device of the self-test at fast is window_comp's load of
   alarm_lo, 3.61 V from drain to source for about 150 ns when ARM falls at the end of the test (alarm_lo and alarm_hi
   at -0.31 V, and -0.51 V at slow with VIN 1.6 V, where it is within the rating). Cause: the disarm
   clamp pulls first_lo from 0.9 V to ground in about 1 ns, and the channel charge of the gain device
   (0.5u x 20u) falls into alarm_lo, which only its 25 nA load holds. A clamp at l 40 um cut the alarm
   dip to 55 mV but let first_lo fall to -0.38 V through the input pair as the supply switch opened,
   and the reset pull-ups alone, with the clamps still on arm_b, halved the dip (design/window_disarm.py,
   the window_comp schematic alone at fast and slow, on the tree of 9f750da; not kept). Fix: the clamps
   take their gate from shift_n, and a PMOS from each alarm line to VIN, gated by shift, switches at the
   same edge and supplies the gain device's charge (design review, W1 to W3). The block alone then
   holds the alarm lines above -6 mV and first_lo above -20 mV at disarm at fast and slow, and over the
   whole self-test at fast no device is more than 16 mV over its rating at disarm (selftest in the CI
   run of 9f750da).

Model
-----

Idle output of the rising half in mismatch samples
   Symptom: the first DC-error runs gave -11.3%, -15.6% and -6.4% at 3 sigma at tt, slow and fast (30
   samples each, model), with single samples down to -21%. Cause: at VIN 3.3 V the rising half's input
   mirror (XMND2 and XMNM2, l 0.5 um) has its copy's drain near VIN - 0.6 V and its diode's at 0.58 V, so
   drain-induced barrier lowering makes the x2 copy carry up to six times its diode's current; in some
   draws that passes the 1 uA dead zone, the output feeds about 1.5 uA into the gate at idle and error_amp
   balances it only with FB 64 mV low. Fix: both devices at l 1 um with w doubled. dc_error then reads
   -1.49%, -1.45% and -1.58% at 3 sigma (signoff sim model at each corner, extracted core), the net idle
   gate current falls from 4.47 nA to 1.77 nA at fast, and the slower rising half raises the overshoot at
   fast from 170 mV to 207 mV (tt 162 mV, slow 166 mV); that row was already unmet.

Model reference and bias legs
   The noise the model is held to comes from a .noise run of the closed loop of ref_buffer, ldo_core
   (extracted), pass_device, divider and out_cap at 10 mA, not from the whole reckon_rail: the whole
   circuit's operating point took 6 min 47 s by a 500 us ramped transient and settled at 1.383 V, not
   regulating, and a plain operating point failed after 4 min 40 s. The figure therefore leaves out the
   bias block's noise. Until this revision the model's decks fed ideal 100 nA bias legs, so its block
   figures described a bias point that the circuit does not have at slow and fast. The legs now come from
   a transient of the bias block from EN at the corner (benches/model/bias.sp), read from 100 to 120 us
   after EN_LV has risen, because they sit 0.3 to 0.7% high while the enable delay runs and move about 11%
   when EN_LV rises. They read 100.1 nA at tt, 71.0 nA at slow and 146.4 nA at fast (model, signoff sim
   model at each corner, without mismatch). The legs drive copies of their clients' bias diodes, because
   the clients themselves made the deck take 11 to 15 s.

Closed-loop gains taken from the loop the model was judged against
   Symptom: noise_agreement read -0.21% to +0.08% and could not fail, because the model's closed-loop
   gains from the reference and FB came from an .ac of the same transistor loop whose .noise is the
   reference. Fix: the model solves the nodal equations of the gate, VOUT and FB itself (model/loop.py),
   with parameters from block runs at the corner: error_amp's transconductance, output resistance and
   second pole (a two-pole fit of the core's FB-to-gate response with the pass device as its load, up to
   where the gain falls to a tenth), the Miller capacitor from the ratio of the gate's responses to FB and
   to VOUT, the pass device's gate-drain two-port, out_cap, and the divider as two RC lines with its
   feed-forward capacitor. The transistor loop gives only its .noise and its operating point. The
   agreement is +0.71% at tt, +1.28% at slow and -0.23% at fast (model, 141.7, 128.6 and 155.1 uV against
   140.7, 126.9 and 155.5 uV). A loop gain wrong by 0.1x or 0.2x moves the integrated noise past -25% and
   fails the row (tests/test_model.py); a factor of 2 moves it only by -10% or +4%, because in band the
   gain from FB is close to the inverse of the divider ratio.

Fits that missed on the first try
   A single lumped capacitor fitted to the divider's transfer gave 66 fF for the 0.5 pF feed-forward
   capacitor, because the rhigh string behaves as a distributed line with 0.43 pF of body capacitance;
   two RC lines fit within 1.4%. Two poles fitted to error_amp from 1 Hz to 100 MHz missed by a factor of
   2.6 in log magnitude, because of its inner poles and doublets; the fit now stops where the gain has
   fallen to a tenth and fails the run above a misfit of 0.25. error_amp's capacitance at FB read -0.75 pF
   at 1 Hz: about 0.12 fF of layout coupling from the gate into FB, multiplied by the gate's swing of
   about 6800 times FB in that run. It is fitted jointly with the coupling and is negligible in the loop.
   The pass device's capacitances are not reciprocal in saturation (Cgd 0.371 pF, Cdg 0.01 pF), so it is
   modelled as its gate-drain two-port.

Correlated mismatch draws between the model's decks
   Symptom: the kit's seeded mismatch stream restarts in every deck, so the n-th device of each deck of
   one sample drew the same numbers, and ref_buffer's and error_amp's offsets in one sample were
   correlated. Fix: every model deck holds every model block in one order (bias, ref_buffer, ldo_core,
   pass_device, divider, out_cap), a block that the deck does not use as a stand-in that draws the same
   count of numbers and loads nothing (model/draws.py). Stand-ins are used because grounded copies of
   the real blocks made each DC deck three to ten times slower. Counted on the kit, each MOSFET takes 24
   draws, each cap_cmim 2 and each rhigh or rppd 3. In a 4-sample run at tt the two offsets were -1.45 and
   +1.07, +0.98 and -1.77, -0.25 and -2.80, +0.46 and +1.10 mV (model), and the pass device's draw was
   the same in every deck of each sample.

Resistor mismatch in the kit
   The kit's mismatch sections do draw rhigh (its r3_cmc model with mismatch switched on): a 1 x 26 um
   pair gives 1.58% sigma over 80 seeds, against 0.94% from the SG13G2 Process Specification's matching
   coefficient for rhigh (section 2.9, Rhigh). The model therefore keeps the kit's drawn divider ratio and
   prints the process specification's figure for the divider beside it (divider_spec_sigma_pct, 0.072%),
   so the divider term is not counted twice. The plan had taken the kit to model no resistor mismatch;
   the run above shows that it does.

Benches and tools
-----------------

Ground pin bypassed
   Symptom: iq printed a ground current of 0 uA. Cause: ngspice treats a node called GND as the global
   ground, inside subcircuits too, so the ammeter in the ground pin carried nothing. Fix: the ground port
   and net of every cell is VSS.

Operating points of the power-down state
   Symptom: transient benches failed at their initial time point with "timestep too small". Cause: in
   power-down many nodes are held only by off devices. Fix: every transient bench starts from an unpowered
   circuit (uic), ramps VIN in 2 us and raises EN later, as on a board.

Operating points of the ac benches
   Symptom: loop and psr settled at VOUT = 1.9 V, and later Newton iteration with itl1=10000 took up to
   8 minutes a run. Cause: Newton iteration gave up and gmin stepping found a state with the bias
   starved. Fix: the static start-up above, and a transient operating point (optran) of 500 us with
   the sources ramped up in 2 us, as on a board. Each ac bench stops if its operating point does not
   regulate. That fix was replaced later (next entry).

AC analyses on ngspice's transient fallback
   Symptom: loop, loop_cf, psr and gate_transfer reached their operating point only through optran
   (run.log: 'Transient op started'), so the small-signal figures stood on a state that no direct
   operating point had confirmed. Cause: the self-biased bias core and the latches have a zero state,
   and Newton iteration from zero finds it or diverges. Fix: each deck runs its own settling transient
   (VIN ramped in 2 us, EN at 5 us, 100 us at the 20 ns step and 10 pA current tolerance of reg), writes
   every node's voltage at 99.9 us as a nodeset, reloads the same circuit with those nodesets and
   converges directly (dynamic gmin stepping at fast and 100 uA, plain Newton elsewhere). Each prints
   VOUT and GATE at the operating point beside the means of the last 10 us of the transient, once the
   transient has settled within 0.1 mV (rows loop_op_settled, loop_cf_op_settled, psr_op_settled,
   gate_transfer_op_settled). Two failures on the way: from the nodesets alone Newton iteration
   diverged at nodes that only leakage holds in dc and that the transient leaves far from their dc
   values (the enable delay's ramp at 3 V at fast, the disarmed comparators' supplies at 0.6 V), so
   the reloaded circuit carries 0.1 pS from every node to ground (rshunt, 0.12 pA at 1.2 V); the same
   shunt in the transient made the time step fall to nothing on VREF as the EN_LV latch tripped, at
   maximum steps from 200 ns down to 20 ns, so it stays out of the transient. The operating point
   agrees with the settled transient within 0.003 to 0.049 mV at every corner and load, and phase
   margin (72.75 deg worst, tt, 10 mA), psr_1khz (40.82 dB at slow), deriv_loop_idle (-43.94 dB at
   fast), fb_gate_gain (72.34 dB at fast) and gate_window (0.522 V at slow) are those of the optran
   runs (signoff sim of each bench at tt, slow and fast on the tree committed as bc551da, extracted
   ldo_core, other blocks schematic; the CI run of 72f3ba9 read the same).
   A mismatch sample would draw anew in the reloaded circuit; these benches run at the corners only,
   and the comparison rows would show such a change.

Drift figure of the loaded runs
   Symptom: in make crossings at bc551da the 80 us loaded reg runs printed a VOUT drift of 142 to 210 mV
   and a ringing of 25 mV, though VOUT had settled. Cause: the drift post-processor took its 50 us span
   and two averaging periods from whatever the run held, which in an 80 us run reached back over the
   load edge at 30 us and the start-up. Fix: nothing before 60 us is used, as for the unloaded peak, and a
   run too short for the span after 60 us prints no drift figure and says so, so that a row which needs
   one fails (tests/test_reg_drift.py).

Dollar signs in an included control section
   Symptom: moved into one include shared by the four ac benches, the settling steps lost '$temp' and
   '$?temp' (an empty echo, 'missing if condition'), found in a two-resistor test deck. Cause: ngspice
   reads '$' after a space in an included file as the start of an inline comment, control lines
   included. Fix: the include quotes the one line that needs the temperature and drops the test on it;
   signoff writes .temp into every run. A run without one was not tried.

Enable edge
   Symptom: at one corner or another, transients stopped at the enable edge with "timestep too small",
   at nodes that moved with each change (VREF, EN, EN_N, VOUT). Cause: not found; the failure came and
   went with the integration method and with node capacitance. Fix: every node carries at least 1 fF
   (cshunt=1e-15 in the configuration's options), standing for wiring that the estimates leave out.

EN_LV disturbs VOUT
   Symptom: load_step reported VOUT unsettled before the rising edge at tt. Cause: when EN_LV's latch
   trips (24 to 40 us after EN), the bias's delay branch switches off and VOUT moves by about 2 mV for a
   few microseconds. Fix: the load edges come at 60 and 90 us, after EN_LV at every corner.

Floating nodes in power-down
   Symptom: pd at tt and 125 C never settled: the input current rose from 0.1 to 0.9 uA over 8 ms.
   Cause: with EN low, VOUT floated up on pass leakage, and the VOUT-powered enable buffers of
   window_comp and load_sink were dead, so their level shifters, the comparator's alarm lines and the
   sink's follower gate floated and drifted through their thresholds; the sink's reference leg then drew
   current from VIN. Fix: an hv NMOS pull-down on VOUT driven by EN_N in the bias block (the first half
   of the output clamp of the design review's case S1) and EN_N clamps on the floating nodes of both
   blocks. pd then settles at 71 nA at tt and 125 C.

Load sink loop without a port
   load_sink's V-to-I loop (PMOS-input amplifier, hv NMOS follower, rppd string) has no port inside
   the loop, so the sink_loop testbench holds a copy of the loop with a Tian break between the
   amplifier output and the follower gate, at code 100 with VOUT held at 1.2 V. A test
   (tests/test_netlists.py) holds every copied line equal to load_sink except the follower's. Schematic,
   ``signoff sim signoff/reckon_rail.toml sink_loop``: 79.1 deg at 1.58 MHz (tt), 79.4 deg (slow),
   79.2 deg (fast); breaking the loop on its other side gave 79.1 deg at fast.

Start-up with a current-type load
   The startup testbench loaded VOUT with 120 ohm only, which draws little while VOUT is low. It now
   runs a second transient with a sink of 10 mA times tanh(VOUT / 0.1 V), and t90_us and vpeak_v take
   the worse case. Schematic: t90 10.69 and 11.01 us (resistor, current) at tt, 14.72 and 15.12 us at
   slow, 9.35 and 9.65 us at fast; no overshoot in either case.

Gate window at minimum input
   fb_gate_gain's description claimed a gate window of 0.45 to 0.65 V that nothing checked. At VIN
   1.6 V and 10 mA the gate settles at 0.603 V (tt), 0.522 V (slow) and 0.706 V (fast) on the
   schematic, so the upper bound does not hold and is dropped; the row gate_window holds the lower one.

Load-step time step
   ``tran 1n 120u`` capped the step at 1 ns over the whole run (428 s at tt). ngspice has no
   time-varying maximum step, so the bench now runs with 50 ns and places breakpoints every 2.5 ns from
   0.5 us before to 3 us after each load edge with unconnected trapezoid sources (the step then stays
   below 1.3 ns there). A trapezoid with zero width stacks two breakpoints at one time and stopped a
   run with a time step too small, so every corner is distinct. First circuit, schematic, tt:
   214.0/129.9 mV with 1 ns everywhere (428 s), 216.4/129.5 mV with 0.5 ns and reltol 1e-5 (996 s),
   215.7/129.5 mV with the windows (77 s), 216.8/129.4 mV with the windows halved and reltol 1e-5
   (237 s). ``make load-step-fine`` compares the bench with its halved run.

Line test enable
   Symptom: VOUT read 1.68 V at VIN 3.3 V. Cause: EN was held at 1.6 V, which is at the EN buffer's
   threshold at 3.3 V. Fix: EN follows VIN in the line test.

Rows whose bench sets its own supply
   Symptom: the first CI run with the line-step row ended in SIGNOFF FAIL, because signoff refused
   gate_window and line_step_deviation: their decks never use the corner's supply. Cause: gate_transfer
   holds VIN at 1.6 V and line_step steps VIN between 2.3 V and 3.3 V at every corner, by design, and
   the rows gave no reason. Fix: each row states its reason, as fb_gate_gain already did.

Rating check stopped at fast
   Symptom: the ratings bench at fast stopped in its load-step transient with "timestep too small" at
   29.4 us on vref, with the extracted core while its derivative loop still oscillated (see Layout).
   Fix: the current tolerance was raised to 10 pA as in reg, and the wiring fix removed the
   oscillation; the bench then ran at every corner (CI run of 68c314a). Which of the two cleared the
   stop was not isolated.

Rating check without its current tolerance
   Symptom: with XMRUP in the core, the ratings bench's no-load run at fast stopped with "timestep too
   small" on vref at 28.56 us as the EN_LV delay latch tripped. Cause: the bench set abstol to 10 pA
   before its first reset, and ngspice's reset restores the default 1 pA, so none of its four runs had
   the tolerance of reg; the fix recorded above under 'Rating check stopped at fast' never took effect.
   The no-load run alone stopped at the same time without the option and ran through with it. Fix
   (3bfccea): the option follows every reset. On the circuit of 0a5f2bc the count at fast stayed 102.

Settling transient stopped at fast
   Symptom: in the CI run of da4059f, psr at fast stopped with "timestep too small" on VREF at 28.59 us
   as the EN_LV latch tripped, and loop at fast and 1 mA settled but its operating point from the
   nodesets fell to ngspice's transient fallback at VOUT 72 mV. Cause: not isolated beyond its place.
   VREF hangs on 10 kOhm, so a current error of 0.1 nA there is already the default voltage tolerance of
   1 uV, and the stop went away with any of vntol 10 uV, abstol 100 pA, a 10 ns step, trapezoidal
   integration or 10 fF on VREF (the first 29 us of the deck, rerun outside signoff). The operating point
   converged directly from the same nodesets without the 0.1 pS shunt. Fix (4d0f5a6): the settling transient alone runs at 10 uV, and an
   operating point that does not regulate is sought once more without the shunt, still held to the
   settled transient by the op_settled rows. The figures of loop, loop_cf, psr and gate_transfer did not
   move, and no run of the CI run of 4d0f5a6 or of make crossings at that commit needed the second
   operating point.

Devices over their rating at fast (attempts)
   Symptom: device_ratings read 97 at fast (1 at tt, 0 at slow) on the extracted core, CI run of
   1b82b0c. Cause: three groups. The leaker's XMSL1 at 5.39 V (see Bias). deriv_amp's falling-edge
   input IN_DN, which sits one PMOS VSG below VIN, is carried up to 78 mV above VIN by Cf while VOUT
   rises at start-up and with no load, and the devices on it with it. Every other device is 1 to 60 mV
   over for nanoseconds to a few microseconds, on nodes that the enable, EN_LV and load edges couple
   above VIN or below ground (PB, IB_DA, DONE_N, the comparator tails, the sink's cascode gates), with VIN
   at exactly 3.3 V, the kit's maximum.

   1. The leaker switched at its bottom end (kept): XMSL1 within its rating; the count at fast is 99 on
      the extracted core (CI run of bf69d78), worst 78.7 mV over on IN_DN.
   2. The falling-edge input referenced to VSS (design/da7, see 'Line step'): IN_DN then idles near
      0.6 V and the 3.37 V group goes away, but the circuit was not kept because of its load step.
   3. Slower enable edges, the falling EN_N and the rising EN_VIN driven by 0.3u/10u devices
      (design/rating_attempts.py slow_enable at fast, schematic of every block): 71 devices against 65 for
      the circuit as built (design/rating_attempts.py built), worst 178 mV against 150 mV on IN_DN. The
      coupled excursions do not come from the edges' speed.

   The row stays open. The remaining devices need each coupled node held inside the rails, and IN_DN
   needs the VSS-referenced input. With the load flag and the rising half's input mirror at 1 um the
   count rose to 109 and the worst to 126.7 mV on IN_DN (CI run of 56dfaac); with the level shifters
   and window_comp mended (see Self-test) it reads 99, worst 127.1 mV (CI run of 9f750da).

Short hv gates with VIN on the drain
   Symptom: with the 3.0 V short-gate limit applied to the gate-drain and gate-bulk sides as well as the
   gate-source side, load_sink's XM5, XM6 and XM12 read 3.30 V from gate to drain at fast (signoff sim
   ratings and selftest at fast, schematic of load_sink), and deriv_amp's XMNO (L 0.5 um) 3.305 V in
   power-down. Cause: each is an NMOS shorter than 0.6 um whose gate is low while its drain sits at VIN,
   the level shifter's off input and the bias-leg switch under the clamped mirror line. The check had
   held only VGS to the short-gate limit. Fix: XM5, XM6 and XM12 at L 0.6 um with W scaled by 0.6/0.45;
   sink_accuracy, sink_loop_phase_margin and the load flag's rows are unchanged at every corner. XMNO
   stays until deriv_amp is redesigned, and is listed with device_ratings. The SG13G2 Process
   Specification (sections 2.4 and 2.5) gives no junction (VDB, VSB) rating for the hv devices, only a
   typical well breakdown of 12 V, so the check applies none and says so.

Load flag mismatch sample stopped at its trip
   Symptom: in the first 16-sample run of flag_rise_mismatch at tt, sample 14 stopped with 'timestep too
   small' on EN_N at 166.4 us, as LOAD_FLAG rose; the other 15 gave 73.06% to 82.41%. Cause: not isolated.
   load_flag was the only cell without wire estimates, so its latch and shifter nodes had no capacitance
   but the devices' own. Fix: wire estimates of 2 to 10 fF on every internal node and on FLAG; the same
   sample then runs through (78.79%), and the 16 samples give 72.49% to 85.72% at 3 sigma (signoff sim
   load_flag at tt with 16 samples, schematic). With the wire loads the shifter nodes of load_flag reach
   1.8 mV above VIN for 126 ns in the ratings bench's no-load case at fast, which adds four devices
   (XMKEEP1, XMKEEP2, XMSHIFTP1, XMSHIFTP2) to device_ratings' group of coupled excursions.
   In the CI run of 5188296 the same sample 14 reached the transient's initial operating point only
   through ngspice's transient fallback, which signoff reports. The bench now starts unpowered (uic) with
   VIN, VOUT and the code level ramped up in 2 us, as the other transient benches do. Sample 5 then
   stopped with 'timestep too small' on the EN_LV delay latch at 37 us, so the bench takes reg's current
   tolerance of 10 pA; all 16 samples then run, 72.51% to 85.69% at 3 sigma, and the corner figures
   move by at most 0.14 points (signoff sim load_flag at tt with 16 samples, slow and fast, on the deck
   committed as 6a79369, schematic).

Window threshold read on the fast part of the ramp
   Symptom: after the window_comp change for the disarm dip, one of 16 mismatch samples of the window
   bench at fast read the over-voltage threshold 1.59% low with 46 mV of hysteresis (19 mV in the
   others), so window_hi_mismatch read -1.45% at 3 sigma against 1.2% (signoff sim window at fast with
   16 samples; the row runs at tt, where it read -0.65%). Cause: the ramp's slow segments were centred
   on the two thresholds, not on the four switching points, so the over-voltage recovery at 1.248 V sat
   only 3 mV inside its slow segment, and that sample's recovery fell on the 9 mV/us part, where the
   comparator's 3 to 4 us decision adds over 20 mV. Fix: each slow segment is centred on the switching
   point that it crosses, with 15 mV either side, at the same 0.25 mV/us.

Mismatch sample stopped at a crossing
   Symptom: in make crossings at dc07ac0, sample 16 of reg's 16-sample vout_mismatch at the crossing
   slow_passives_bcs stopped with "timestep too small" on vref at 34.7 us, so the row reads not
   measured there (Corner crossings). The same deck reran with the same failure outside signoff. Cause:
   not isolated. The stop falls 4.7 us after reg's 10 mA load edge and 2.1 us after the time at which
   EN_LV rises in bias_start at this crossing (27.6 us after EN), so near the EN_LV delay latch, for
   which reg's current tolerance was raised to 10 pA before. The same sample ran to 1.19838 V with abstol at 100 pA, with vntol at 10 uV
   and with a maximum step of 100 ns, and the other 15 samples ran as the deck stands. Fix: none in the
   deck, because one sample cannot show which change holds. In make crossings at 1f4d965 all 16 samples
   ran as the deck stands and the row read 1.2177 V at 3 sigma, met. Between the two runs load_sink's
   short devices were lengthened to 0.6 um and load_flag gained wire estimates, both on nodes that the
   load edge moves; which of them removed the stop was not isolated.

   In make crossings at 027df31, after error_amp gained its supply feed-forward capacitor and the
   extracted netlist a new device order (which moves every mismatch draw), sample 6 at fast_hot_low
   and sample 15 at slow_passives_bcs stopped the same way on vref at 32.6 us and 31.6 us. Rerun
   outside signoff, both stopped again as the deck stood, and both ran with abstol at 100 pA or with
   1 pF from VREF to ground (1.2110 V and 1.1985 V each way). Neither change was kept: with abstol at
   100 pA, reg's nominal 10 mA run at slow_passives_bcs stopped at 33.3 us, and with the 1 pF on VREF
   in every bench, reg's sample 13 at tt stopped at 35.8 us in the CI run of 57e7974. Each change moves
   the stop to another run. Cause: not isolated beyond its place, vref while the EN_LV latch trips a
   few microseconds after the load edge. In make crossings at 2caa339, with error_amp's D1 reset and so
   another device order, all 16 samples ran at every crossing and the row is met (1.1858 V to 1.2109 V
   at 3 sigma), so it is no longer listed. The trap may come back with the next change of the netlist.
   In make crossings at 4d0f5a6, with deriv_amp's IN_UP reset and again another device order, all 16
   samples ran at every crossing (1.1838 V to 1.2134 V at 3 sigma).

Layout
------

Estimated wire loads refused by LVS
   LVS failed before any match on "ideal elements, which can't be drawn" (the wire-estimate capacitors
   of error_amp, ldo_core and deriv_amp). The estimates were deleted from the drawn cells, since the
   extraction now supplies those loads.

Phase-margin row held to the schematic
   With bias, ref_buffer and the other undrawn blocks listed as cells with an empty layout, the core's
   row was judged on the schematic. ldo_core is now the only cell of its configuration and the other
   blocks come in through [spice] include, so the row is judged on the extracted core.

Tap area lumped into one device
   Magic gives the whole diffusion of a tap ladder to one transistor terminal on the same net (an NMOS
   dummy on VSS carries 600 um2 of source area). Every terminal of such a dummy sits on one rail, so
   the junction carries no bias and no current.

Layout fault opens three capacitors
   The capacitor routine draws Cc and both Cf, and their units connect through TopMetal1 straps, so the
   planted slip (the top-plate lead's TopVia1 left out) opens all three top plates at once, not one
   unit. signoff reruns only the checks on a planted copy unless the fault names a build command, so
   the fault gives ``build = "make layout"``.

Wide-metal spacing and shielding
   The project's rule script found no pair between two 0.5 um Metal4 lines 0.7 um apart in a 1.2 um
   check until KLayout's shielding was turned off, because a wide neighbour's own edge hides it. The
   script runs with shielding off. Whether the kit's DRC deck, which uses the same kind of check, misses
   such a gap was not tested.

Wiring coupled the derivative amplifier's inputs to its mirrors
   Symptom: with the extracted ldo_core in the load_step bench at tt, VOUT fell 568 mV and then rose
   1160 mV on the rising load edge, with 27 crossings of the settling band and 1.28 V of swing on the
   inputs; the same bench on the schematic gave 207/126 mV. Cause: the extraction's wire capacitors
   among deriv_amp's nets. The input tracks (IN_DN, IN_UP) ran 0.4 um from the mirror diode nodes N3
   and P3 in the rows' track channels (IN_DN to N3 14.8 fF, IN_DN to P3 8.1 fF, IN_UP to N3 8.0 fF,
   IN_UP to P3 7.9 fF), and the DN and UP bus lines ran side by side (IN_DN to IN_UP 15.6 fF). Runs of
   the tt bench (load_step, layout script as at commit f0c786b, extracted with the core in every bench as
   in 1c59c9c) with capacitors removed from a copy of the extracted netlist: all 19 among deriv_amp's
   nets removed, 230/131 mV; only IN_DN to P3 and IN_UP to N3 removed, 267/213 mV; only IN_DN to IN_UP,
   IN_DN to N3 and IN_UP to P3 removed, 259/183 mV; those to NB, SN and SP removed, still oscillating.
   A few femtofarads matter beside 6 pF of Cf because the derivative loop already sits near a relay
   limit cycle during the edge (see 'Edge response sensitive to the solver path'); the mechanism was not
   analysed further. Fix: the layout script orders each row's tracks with an input outermost and its
   region's supply beside it, puts the inputs' spines at the two ends of the channel beside VSS and
   VIN, and runs the CF bus line between DN and UP. Extracted couplings after the fix: each input to N3
   or P3 under 0.35 fF, IN_DN to IN_UP 2.1 fF. load_step at tt on the extracted core then gave
   276.9/149.7 mV, 2 crossings and 262 mV of input swing (signoff sim at 1c59c9c, 2026-12-24, and the
   same in the CI run of 68c314a); the load-step rows
   stay unmet. The removals above were made on copies of the tt run folder with its netlist edited;
   design/strip_couplings.py repeats the method by net pair. On the fixed layout, removing every coupling
   left among deriv_amp's nets gives 256.1/171.3 mV, so what remains moves the figures by about 20 mV.
