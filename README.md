# reckon-rail

reckon-rail is a capacitorless low-dropout regulator for the always-on domain of a power-management chip in
IHP SG13G2. It delivers 1.2 V at up to 10 mA from a 1.6 to 3.3 V input into 100 pF of on-chip capacitance,
with a ground current of about 5 uA. A PMOS-input class-AB error amplifier with a push-pull gate driver
sets the regulation loop. Beside it, a dynamically biased derivative current amplifier senses the output
slope through MIM capacitors and drives the pass gate only while VOUT moves fast. A production self-test
(a load sink, a window comparator and a small sequencer) is planned around the regulator; the sequencer is
not built yet.

```
 VREF --10k(bench)--> ref_buffer --VREF_BUF--+--> error_amp(-) --+   VIN
                                             |         FB(+)     |GATE---||-- pass_device
                                             |   deriv_amp <-Cf--+--------------|
 EN (VIN level) -> bias --> IB to all blocks |                   |            VOUT --- out_cap 100 pF
                 \-> EN_LV (VOUT level)      +--> window_comp    divider taps UV FB OV
 TEST CLK EN_LV -> selftest_seq (on VOUT)  <--OK_LO OK_HI--+     |
             PASS DONE     --ARM, SINK_EN, CODE[6:0]--> load_sink (V-to-I on VIN, sink on VOUT)
```

Every analog block is a hand-written SPICE subcircuit in `cells/` on the kit's sg13_hv devices, rppd and
rhigh resistors and cap_cmim capacitors, sized from gm/ID tables (`make gmid`). The analog top is
`reckon_rail` in `cells/reckon_rail.spice`; `ldo_core` holds the error amplifier, the derivative amplifier
and Cf. The divider netlist is typed out by `cells/gen_divider.py`.

## Results

Schematic simulation (no layout is drawn yet), from `signoff run signoff/reckon_rail.toml` on the tree
of the commit "Static start-up leaker in its own wells; power-down clamps", the run of 2026-12-24 at
10:32 UTC (verdict SIGNOFF OPEN, every failed row listed in `signoff/pending`). Corners: tt (VIN 2.5 V, 27 C), slow (ss, VIN 1.6 V, -40 C, resistors and
capacitors wcs), fast (ff, VIN 3.3 V, 125 C, bcs). Each figure is the worst over the corners listed.

| row | limit | result | corners | status |
|---|---|---|---|---|
| vout_typ | 1.164 to 1.236 V | 1.1979 to 1.1980 V | tt | met |
| vout (100 uA, 10 mA) | 1.164 to 1.236 V | 1.1965 to 1.1988 V | tt, slow, fast | met |
| ground_current at 10 mA | at most 6 uA | 4.82 uA | tt | met |
| undershoot | at most 120 mV | 278 mV | tt, slow, fast | unmet, pending |
| overshoot | at most 120 mV | 161 mV | tt, slow, fast | unmet, pending |
| line_min_input | within 1% | 0.17% | tt, slow, fast | met |
| phase_margin (100 uA, 1 mA, 10 mA) | at least 45 deg | 72.9 deg | tt, slow, fast | met |
| psr_1khz at 10 mA | at least 40 dB | 40.7 dB | tt, slow, fast | met |
| startup_time | at most 20 us | 14.7 us | tt, slow, fast | met |
| startup_peak | at most 1.32 V | 1.1993 V | tt, slow, fast | met |
| refbuf_phase_margin | at least 45 deg | 71.8 deg | tt, slow, fast | met |
| bias_startup | at most 10 us | 1.91 us | tt, slow, fast | met |
| pd_current at 125 C (stretch) | at most 100 nA | 206 nA (fast); 71 nA at tt | tt, slow, fast | stretch, unmet |
| dc_error, noise_agreement | model rows | not built | | pending |
| selftest_pass, logic, flow | self-test rows | not built | | pending |

The datasheet and its plots are not written yet. Rows not met and parts not built
are listed in `signoff/pending`, which CI prints.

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
`signoff/pending`. It also needs ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`,
GNU make, and Python 3 with numpy, pytest and matplotlib (`requirements.txt`). `.ci/run` installs the
Python packages, builds the generated files, runs the tests and the whole sign-off.
