reckon-rail datasheet
=====================

reckon-rail is a capacitorless low-dropout regulator for an always-on domain in IHP SG13G2. It delivers
1.2 V at 100 uA to 10 mA from a 1.6 V to 3.3 V input into 100 pF of on-chip MIM capacitance, which it
contains. A PMOS-input class-AB error amplifier with a push-pull gate driver sets the regulation loop.
A derivative current amplifier senses the output slope through two 6 pF MIM capacitors and drives the
pass gate beside the error amplifier only while VOUT moves fast, and it idles near class B. A production
self-test of a load sink, a window comparator, a load flag and a small sequencer steps the load from
100 uA to 10 mA and back and latches a single pass bit.

Every figure on this page names its corner, whether it comes from the model, the schematic or the
extracted layout, and the CI run that made it. The whole-circuit benches simulate ldo_core (the error
amplifier, the derivative amplifier and their capacitors) extracted from its drawn layout with wire
capacitance, and every other block from its schematic.

Block diagram
-------------

::

    VREF --10k(bench)--> ref_buffer --VREF_BUF--+--> error_amp(-) --+   VIN
                                                |         FB(+)     |GATE---||-- pass_device
                                                |   deriv_amp <-Cf--+--------------|
    EN (VIN level) -> bias --> IB to all blocks |                   |            VOUT --- out_cap 100 pF
                    \-> EN_LV (VOUT level)      +--> window_comp    divider taps UV FB OV
    TEST CLK EN_LV -> selftest_seq (on VOUT)  <--OK_LO OK_HI--+     |
                PASS DONE     --ARM, SINK_EN, CODE[6:0]--> load_sink (V-to-I on VIN, sink on VOUT)
                              <--LOAD_FLAG-- load_flag (replica of the pass device on GATE)

Ports
-----

========= ========= ============ ================================================================
port      direction level        function
========= ========= ============ ================================================================
VIN       supply    1.6 to 3.3 V input supply
GND       supply    0 V          every return except the load's
VOUT      output    1.2 V        regulated output, 100 uA to 10 mA
VREF      input     0.6 V        reference, from a source of 10 kOhm
EN        input     VIN logic    high runs the regulator, low powers it down and resets the
                                 self-test
TEST      input     VOUT logic   a rising edge starts the self-test, low resets it
CLK       input     VOUT logic   self-test clock, 1 MHz
PASS      output    VOUT logic   self-test result, valid while DONE is high
DONE      output    VOUT logic   high from the end of the self-test until reset
========= ========= ============ ================================================================

The analog top reckon_rail also brings out EN_LV, ARM, SINK_EN, CODE[6:0], OK_LO, OK_HI and LOAD_FLAG,
which the sequencer drives or reads.

Electrical characteristics
--------------------------

From the CI run of commit 4d0f5a6 on a clean clone (2026-12-26, started 10:09 UTC). Corners: tt
(VIN 2.5 V, 27 C), slow (ss, VIN 1.6 V, -40 C, resistors and capacitors wcs) and fast (ff, VIN 3.3 V,
125 C, bcs). A figure is the worst over the corners listed unless the row says otherwise. The model
rows come from the project's Python model fed by operating-point, .ac and .noise runs of the blocks at
the corner (the extracted core, the other blocks' schematics), with the bias currents that the bias
block's own run gives there.

=========================================== ================ ======================= ========== ===============
parameter                                   limit            value                   corners    source
=========================================== ================ ======================= ========== ===============
output voltage, 100 uA and 10 mA            1.164 to 1.236 V 1.1969 to 1.1989 V      all        extracted core
DC error, 3 sigma of 30 mismatch samples    within 3%        -1.58% to +1.19%        all        model
output at 10 mA, 3 sigma of 16 samples      1.164 to 1.236 V 1.1850 to 1.2124 V      tt         extracted core
ground current at 10 mA                     at most 6 uA     4.66 uA                 tt         extracted core
undershoot, 100 uA to 10 mA in 100 ns       at most 120 mV   328 mV (277 at tt)      all        extracted core
overshoot, 10 mA to 100 uA in 100 ns        at most 120 mV   207 mV (162 at tt)      all        extracted core
line, VIN 1.6 V against 3.3 V at 10 mA      within 1%        0.143%                  all        extracted core
loop phase margin, 100 uA to 10 mA          at least 45 deg  72.7 deg                all        extracted core
supply rejection at 1 kHz, 10 mA            at least 40 dB   43.1 dB (46.1 at tt)    all        extracted core
supply rejection at 1 kHz, 10 mA, hot       at least 40 dB   41.6 dB                 slow hot   extracted core
output noise, 100 Hz to 100 kHz, 10 mA      none             156 uV rms (142 at tt)  all        extracted core
noise model against the transistors         within 25%       +0.08% to +1.24%        all        model
start-up from EN to 90%, 10 mA              at most 20 us    19.49 us (9.3 at tt)    all        extracted core
start-up peak                               at most 1.32 V   1.2163 V                all        extracted core
start-up, EN late or VIN present, 10 mA     at most 20 us    19.81 us (9.9 at tt)    all        extracted core
start-up peak, EN late or VIN present       at most 1.32 V   1.2164 V                all        extracted core
restart, EN low for 0.5 to 2 us, 10 mA      at most 20 us    16.44 us (8.2 at tt)    all        extracted core
restart peak                                at most 1.32 V   1.2275 V                all        extracted core
unloaded output, 60 us to 300 us            at most 1.27 V   1.2326 V                all        extracted core
power-down input current, 125 C (stretch)   at most 100 nA   205 nA (70 at tt)       all        extracted core
=========================================== ================ ======================= ========== ===============

The slow hot row is the supply rejection at ss transistors with wcs passives, VIN 1.6 V and 125 C, a
corner of its own configuration (signoff/reckon_rail_slow_hot.toml), where the pass device has the least
voltage across it and the loop gain at 1 kHz is lowest. A 0.5 pF capacitor from VIN into the error
amplifier's reference-side diode supplies part of the Miller current that lets the gate follow VIN.
That diode is held at ground while EN is low, so the charge that the capacitor couples in from a VIN
ramp cannot turn the source side on at the enable edge and slow the start-up. The derivative
amplifier's rising-edge input is held at ground while EN is low as well, because the output's fall at
the disable edge drags it below ground through Cf, and a restart would otherwise find that half off
while VOUT rises.

The late-enable rows start into a current-type 10 mA load with EN raised 8 us after a 2 us VIN ramp, and
with VIN present from the operating point, which ngspice reaches only through its own transient ramp of
the sources (signoff/reckon_rail_late_enable.toml). The slowest case is at slow, 190 ns inside the limit.
The restart rows run the part at 10 mA, lower EN through 1 kOhm with 50 ns edges for 0.5, 1 or 2 us and
raise it again, into 120 Ohm and into the current-type load, in the same configuration.

The output noise is that of a .noise run of the closed loop (ref_buffer, the extracted core, the pass
device, the divider and the output capacitor at 10 mA, with the bias currents of the bias block's run at
the corner), which leaves out the bias block's own noise. The model carries each block's noise from its
own .noise run to VOUT through its own loop equations, whose gains, poles and capacitances come from the
blocks' runs, and agrees with the closed loop within 1.3%.

The undershoot and overshoot rows are not met. The derivative amplifier's inputs are diodes at
200 nA, so VOUT must move about 100 mV before Cf's current flows, and its two halves then act as a
relay. The record of what was tried is in the design notes ('Undershoot above the limit', 'Line
step'). Two more behaviours are outside the intended operation and are listed as open: with EN tied
to VIN while VIN ramps in 2 us, VOUT rises to 1.65 V at tt and 1.89 V at fast for up to 58 us, and a
VIN step of 1 V in 1 us moves VOUT by up to 1 V. EN must therefore be held low until VIN is present,
and VIN must not step faster than the regulator's line rejection allows.

With VIN at 3.3 V, at any process and temperature, about a hundred devices exceed (102 at fast) the
kit's ratings over start-up, the load edges and both unloaded states, and 126 do through the self-test
at fast. The worst is the derivative amplifier's sinking output XMNO, an NMOS of 0.5 um whose gate
sits 3.305 V below its drain, 305 mV past the kit's 3.0 V limit for short gates. Next is the derivative
amplifier's falling-edge input, carried 149 mV above VIN by Cf at start-up and with no load; the rest
are excursions of 1 to 65 mV for nanoseconds to microseconds at the enable and load edges, the largest
on the derivative amplifier's current source XMS1, whose gate the enable edge carries 60 mV above
VIN, and on the bias block's leg XMLDA. No device exceeds its rating
at tt (VIN 2.5 V) or slow (VIN 1.6 V). The count is listed as open until the derivative amplifier is
redesigned (design notes, 'Devices over their rating at fast' and 'Short hv gates with VIN on the
drain'). The rating check does not yet contain a disable edge while the part runs. At fast that edge
drags the rising-edge input to -0.20 V through Cf, so three devices on it hold up to 3.505 V from gate
to drain for at most 0.24 us (node probe of the restart bench at fast, extracted core); this is listed
as open too.

The plots below are generated by doc/plots.py (make plots) from the run folders of the same CI run.

.. figure:: load_step_tt.png

   Load step at tt, 100 uA to 10 mA and back in 100 ns, extracted core.

.. figure:: loop_tt.png

   Loop gain and phase at tt at 100 uA, 1 mA and 10 mA, broken at the output (Tian), extracted core.

.. figure:: psr_tt.png

   Supply rejection at tt and 10 mA, extracted core.

.. figure:: startup_tt.png

   Start-up from EN at tt into 120 Ohm, extracted core.

.. figure:: noise_tt.png

   Output noise density at tt and 10 mA, the model against the .noise run of the closed loop.

Self-test
---------

selftest_seq runs from VOUT and is held in reset while TEST or EN_LV is low. EN_LV rises about 30 us
after EN (23 us at fast, 39 us at slow), once VOUT has started. A sequence starts on a synchronised
rising edge of TEST. Both OK outputs and the load flag pass through two flip-flops, and each window is
sampled in its last 4 cycles.

============== =============== ===== =========== ===================================================
step           SINK_EN, CODE   ARM   cycles      expected in the last 4 cycles
============== =============== ===== =========== ===================================================
idle (reset)   0, 0            0     until TEST
disarmed       0, 0            0     8           OK_LO and OK_HI low
low            1, 1 (100 uA)   1     40          OK_LO and OK_HI high, LOAD_FLAG low
high           1, 100 (10 mA)  1     40          OK_LO and OK_HI high, LOAD_FLAG high
low again      1, 1            1     40          OK_LO and OK_HI high, LOAD_FLAG low
done           0, 0            0     until reset PASS written once, DONE high
============== =============== ===== =========== ===================================================

The figures of this section come from the CI run of 9f750da, as those above. The self-test reads PASS
high at tt, slow and fast on the whole circuit with the extracted core and the sequencer running in
Icarus, and DONE rises 131.5 us after TEST at tt (selftest bench). A part whose
sink never steps reads PASS low at every corner. With a model of the analog side, the self-checking
Icarus testbench also reads PASS low for a sink stuck at the high code, a load flag stuck high, OK_LO
stuck at 0, OK_HI stuck at 1 and OK outputs high while disarmed. A comparator
whose tail is open is not caught at tt and slow, because its hysteresis current, which comes from the
comparator's supply switch, charges the first stage and OK_LO rises late in the first window.

The window thresholds sit at -5% and +5% of 1.2 V within 0.2% (schematic, all corners), with 0.65% at
3 sigma of 16 mismatch samples at tt, and OK_LO and OK_HI are valid from 12 us after ARM. LOAD_FLAG
rises at 72% to 84% and falls at 64% to 74% of the sink's own code-100 current (schematic of
load_flag with the sink's gate line, all corners), so a sink that steps to less than 72% of its
code-100 current reads PASS low.

The sequencer passes its self-checking Icarus testbench with no failure and no unknown output after
reset. Through the kit's stock OpenROAD flow it routes with no violation, with setup slack of 798.5 ns
(slow) and 799.3 ns (fast) against the 1 us clock and hold slack of 0.70 ns and 0.18 ns, each with a
5% derate (flow bench).

Integration
-----------

- Connect VREF to a 0.6 V reference with an output impedance near 10 kOhm; the reference buffer's input
  is a PMOS gate.
- Hold EN low while VIN ramps, and raise it once VIN is within its range. The start-up rows cover EN
  raised 3 us and 8 us after a 2 us VIN ramp and with VIN present from the operating point. EN low pulls
  VOUT to ground, resets the self-test and leaves the load unsupplied.
- Keep EN low for at least 0.5 us before raising it again. The restart rows cover 0.5, 1 and 2 us, and
  0.1 us restarted within the limits at tt, slow and fast (signoff sim of restart on the circuit of
  4d0f5a6, extracted core). A pulse that only dips EN (50 ns edges, no time spent low) leaves VOUT part
  way down, and the output then rose to 1.70 V at fast, 1.63 V at tt and 1.48 V at slow (same runs);
  this is listed as open.
- No external capacitor is needed on VOUT. Additional capacitance on VOUT lowers the output pole and has
  not been simulated.
- Regulation is specified from 100 uA; keep at least that load while EN is high. With no load the output
  oscillates near 34 kHz, about 20 mV either side of a steady mean at tt after 300 us and decaying only
  slowly (signoff sim reg at tt at bc551da, schematic of the blocks around the extracted ldo_core), and
  it stays below 1.27 V at every corner (CI run of 72f3ba9).
- Drive TEST and CLK at VOUT levels, and keep TEST low in normal operation.

The layout of ldo_core is described in the layout page.

.. image:: ldo_core_layout.png
