.subckt load_sink VIN VSS VOUT VREF_BUF IB EN_N SINK_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 GATE

* enable buffer on vout
* minimum inverters, each drives under 100 fF
XM1 enable_b SINK_EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 enable_b SINK_EN VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3 enable enable_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 enable enable_b VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* level shifter to vin, low while disabled
* inputs overpower the weak l 2u latch with 1.08 V of drive at slow cold
* l 0.6u because the off input's drain sits at vin, w scaled with l to keep the drive
XM5 level_off_b enable_b VSS VSS sg13_hv_nmos w=2.7u l=0.6u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
XM6 level_on_b enable VSS VSS sg13_hv_nmos w=2.7u l=0.6u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
XM7 level_off_b level_on_b VIN VIN sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8 level_on_b level_off_b VIN VIN sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* keepers make the pair a latch of two inverters, so neither node floats while its input nmos is
* off; without them the opposite node's edge coupled through the pmos gate and drove the node to -0.5 V
XMKEEPON level_on_b level_off_b VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMKEEPOFF level_off_b level_on_b VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 50 fF on each node keeps the remaining dip near 15 mV at fast; the off-state node's capacitor goes to vin,
* so that the latch comes up off when vin ramps with en already high
XCLEVELOFF level_off_b VSS cap_cmim w=5.8u l=5.8u
XCLEVELON level_on_b VIN cap_cmim w=5.8u l=5.8u
* mirror line clamps, no current when on, l 0.5u for vgs up to 3.3 V
XM9 bias_p level_off_b VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10 reference_p level_off_b VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias leg
* gm/id 16 at tt for 100 nA, l 1u keeps the line light for the 100 nA leg
XM11 bias_p bias_p VIN VIN sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* switch, leaves the bias mirror 0.43 V of drain at slow cold
* l 0.6u because its drain is clamped to vin while disabled, w scaled with l
XM12 bias_p enable IB VSS sg13_hv_nmos w=1.35u l=0.6u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

* v-to-i amplifier
* tail 400 nA, four units of the bias diode, vdsat 100 mV and 240 mV of drain at slow cold
XM13 tail bias_p VIN VIN sg13_hv_pmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
* input pair, gm/id 20 at tt for 200 nA each, l 2u since vgs reaches vin at start
XM14 pair_left VREF_BUF tail tail sg13_hv_pmos w=12u l=2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XM15 pair_right sense tail tail sg13_hv_pmos w=12u l=2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
* nmos mirrors, gm/id 18 at tt for 200 nA
XM16 pair_left pair_left VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM17 left_tap pair_left VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM18 pair_right pair_right VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM19 right_tap pair_right VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascodes biased from the tail, gm/id 23 at tt for 200 nA
* they hold both mirror outputs near one vgs, which removes an offset of 6 mV that followed vin
XM20 drive tail left_tap VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM21 mirror_p tail right_tap VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pmos mirror, gm/id 16 at tt and vdsat 100 mV at slow cold for 200 nA
XM22 mirror_p mirror_p VIN VIN sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM23 drive mirror_p VIN VIN sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* clamps while disabled
* the tail clamp also gives the operating point a defined amplifier at slow cold
XM24 drive enable_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM25 tail enable_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* power-down clamps: with EN low VOUT is held at 0 V, so enable_b is dead; EN_N holds the level
* shifter off, the follower's gate and the sink gate low, so no current flows from VIN through the reference leg
* minimum size at the 3.3 V gate rating, they only hold nodes
XMPD1 level_off_b EN_N VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD2 drive EN_N VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD3 gate EN_N VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* dominant pole, 4 uS over 0.2 pF puts unity gain near 3 MHz, slew 2 V/us
XC1 drive VSS cap_cmim w=11.5u l=11.5u

* reference current
* follower 4.9 uA, gm/id 25 at slow cold, wide so that with its body effect it leaves 155 mV on the pmos mirror at vin 1.6 V
* l 1u since its gate reaches vin
XM26 reference_p drive sense VSS sg13_hv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
* 0.6 V over 122 kOhm gives 4.9 uA, set 2.6% low to center the spread of slow and fast
XR1 sense resistor_1 VSS rppd w=1u l=118u b=0 m=1
XR2 resistor_1 resistor_2 VSS rppd w=1u l=118u b=0 m=1
XR3 resistor_2 resistor_3 VSS rppd w=1u l=118u b=0 m=1
XR4 resistor_3 VSS VSS rppd w=1u l=118u b=0 m=1
* pmos mirror 1:2, gm/id 12 at tt, gds/id 0.006 at l 4u moves the ratio 1.1% over the 1.8 V of drain change
XM27 reference_p reference_p VIN VIN sg13_hv_pmos w=80u l=4u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XM28 gate reference_p VIN VIN sg13_hv_pmos w=160u l=4u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u

* sink reference leg
* 9.8 uA in one finger of the sink, gm/id 6 at tt, vdsat 270 mV
XM29 reference_tap gate VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cascode replica at the density of the sink cascodes, its gate at vout so that its source tracks the taps
XM30 gate enable reference_tap VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* clamp while disabled
XM31 gate enable_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gate line reservoir, holds the line within 26 mV when 10 mA switches at fast
XC2 gate VSS cap_cmim w=58u l=58u

* edge ramp bias from vout
* l 20u sets the leg near 230 nA at tt from the sink gate voltage
XM32 ramp_p gate VSS VSS sg13_hv_nmos w=0.9u l=20u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
* two ramp units each, gm/id 12 at tt
* a line of its own keeps the edge charge of the ramp sinks off the sink gate
XM33 ramp_p ramp_p VOUT VOUT sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM34 ramp_n ramp_p VOUT VOUT sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM35 ramp_n ramp_n VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* clamps while disabled
XM36 ramp_p enable VOUT VOUT sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM37 ramp_n enable_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sink bits, lsb 100 uA
* sink gm/id 6 at tt, vdsat 270 mV, 1u fingers at 10 uA each
* cascode 2.5 uA/um, vgs 850 mV at slow cold leaves 230 mV on the sink at vout 1.08 V
* ramp source and sink 2^i units of 115 nA at tt, slewing each cascode gate at 2.4 to 3.4 V/us
* ramp switches sized for under 0.1 V at slow cold, input inverter and clamp minimum
* the cascode gate slews instead of the sink gate, so the shared gate line only sees the change of channel charge
XM40 tap0 gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
XM41 VOUT cascode_gate0 tap0 VSS sg13_hv_nmos w=40u l=0.45u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
XM42 code_b0 CODE0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM43 code_b0 CODE0 VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM44 ramp_up0 ramp_p VOUT VOUT sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM45 cascode_gate0 code_b0 ramp_up0 VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM46 cascode_gate0 code_b0 ramp_down0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM47 ramp_down0 ramp_n VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM48 cascode_gate0 enable_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XM50 tap1 gate VSS VSS sg13_hv_nmos w=20u l=0.6u ng=20 as=4.1p ad=3.8p ps=30.2u pd=27.6u
XM51 VOUT cascode_gate1 tap1 VSS sg13_hv_nmos w=80u l=0.45u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
XM52 code_b1 CODE1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM53 code_b1 CODE1 VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM54 ramp_up1 ramp_p VOUT VOUT sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM55 cascode_gate1 code_b1 ramp_up1 VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM56 cascode_gate1 code_b1 ramp_down1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM57 ramp_down1 ramp_n VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM58 cascode_gate1 enable_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XM60 tap2 gate VSS VSS sg13_hv_nmos w=40u l=0.6u ng=40 as=7.9p ad=7.6p ps=57.8u pd=55.2u
XM61 VOUT cascode_gate2 tap2 VSS sg13_hv_nmos w=160u l=0.45u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u
XM62 code_b2 CODE2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM63 code_b2 CODE2 VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM64 ramp_up2 ramp_p VOUT VOUT sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM65 cascode_gate2 code_b2 ramp_up2 VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM66 cascode_gate2 code_b2 ramp_down2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM67 ramp_down2 ramp_n VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM68 cascode_gate2 enable_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XM70 tap3 gate VSS VSS sg13_hv_nmos w=80u l=0.6u ng=80 as=15.5p ad=15.2p ps=113u pd=110.4u
XM71 VOUT cascode_gate3 tap3 VSS sg13_hv_nmos w=320u l=0.45u ng=80 as=62p ad=60.8p ps=359u pd=350.4u
XM72 code_b3 CODE3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM73 code_b3 CODE3 VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM74 ramp_up3 ramp_p VOUT VOUT sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM75 cascode_gate3 code_b3 ramp_up3 VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM76 cascode_gate3 code_b3 ramp_down3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM77 ramp_down3 ramp_n VSS VSS sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM78 cascode_gate3 enable_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XM80 tap4 gate VSS VSS sg13_hv_nmos w=160u l=0.6u ng=160 as=30.7p ad=30.4p ps=223.4u pd=220.8u
XM81 VOUT cascode_gate4 tap4 VSS sg13_hv_nmos w=640u l=0.45u ng=160 as=122.8p ad=121.6p ps=709.4u pd=700.8u
XM82 code_b4 CODE4 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM83 code_b4 CODE4 VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM84 ramp_up4 ramp_p VOUT VOUT sg13_hv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XM85 cascode_gate4 code_b4 ramp_up4 VOUT sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM86 cascode_gate4 code_b4 ramp_down4 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM87 ramp_down4 ramp_n VSS VSS sg13_hv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XM88 cascode_gate4 enable_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XM90 tap5 gate VSS VSS sg13_hv_nmos w=320u l=0.6u ng=320 as=61.1p ad=60.8p ps=444.2u pd=441.6u
XM91 VOUT cascode_gate5 tap5 VSS sg13_hv_nmos w=1280u l=0.45u ng=320 as=244.4p ad=243.2p ps=1410.2u pd=1401.6u
XM92 code_b5 CODE5 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM93 code_b5 CODE5 VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM94 ramp_up5 ramp_p VOUT VOUT sg13_hv_pmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XM95 cascode_gate5 code_b5 ramp_up5 VOUT sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM96 cascode_gate5 code_b5 ramp_down5 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM97 ramp_down5 ramp_n VSS VSS sg13_hv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XM98 cascode_gate5 enable_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XM100 tap6 gate VSS VSS sg13_hv_nmos w=640u l=0.6u ng=640 as=121.9p ad=121.6p ps=885.8u pd=883.2u
XM101 VOUT cascode_gate6 tap6 VSS sg13_hv_nmos w=2560u l=0.45u ng=640 as=487.6p ad=486.4p ps=2811.8u pd=2803.2u
XM102 code_b6 CODE6 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM103 code_b6 CODE6 VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM104 ramp_up6 ramp_p VOUT VOUT sg13_hv_pmos w=64u l=2u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XM105 cascode_gate6 code_b6 ramp_up6 VOUT sg13_hv_pmos w=16u l=0.4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XM106 cascode_gate6 code_b6 ramp_down6 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM107 ramp_down6 ramp_n VSS VSS sg13_hv_nmos w=64u l=2u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XM108 cascode_gate6 enable_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimate
C1 enable_b VSS 30f
C2 enable VSS 20f
C3 level_off_b VSS 5f
C4 level_on_b VSS 5f
C5 bias_p VSS 5f
C6 tail VSS 3f
C7 pair_left VSS 3f
C8 pair_right VSS 3f
C9 left_tap VSS 2f
C10 right_tap VSS 2f
C11 mirror_p VSS 3f
C12 drive VSS 5f
C13 sense VSS 10f
C14 reference_p VSS 20f
C15 gate VSS 50f
C16 reference_tap VSS 3f
C17 ramp_p VSS 20f
C18 ramp_n VSS 20f
C19 code_b0 VSS 3f
C20 code_b1 VSS 3f
C21 code_b2 VSS 3f
C22 code_b3 VSS 3f
C23 code_b4 VSS 3f
C24 code_b5 VSS 3f
C25 code_b6 VSS 3f
C26 cascode_gate0 VSS 5f
C27 cascode_gate1 VSS 5f
C28 cascode_gate2 VSS 5f
C29 cascode_gate3 VSS 10f
C30 cascode_gate4 VSS 20f
C31 cascode_gate5 VSS 30f
C32 cascode_gate6 VSS 50f
C33 tap0 VSS 3f
C34 tap1 VSS 3f
C35 tap2 VSS 5f
C36 tap3 VSS 5f
C37 tap4 VSS 10f
C38 tap5 VSS 20f
C39 tap6 VSS 30f
C40 ramp_up0 VSS 2f
C41 ramp_up1 VSS 2f
C42 ramp_up2 VSS 2f
C43 ramp_up3 VSS 2f
C44 ramp_up4 VSS 2f
C45 ramp_up5 VSS 2f
C46 ramp_up6 VSS 2f
C47 ramp_down0 VSS 2f
C48 ramp_down1 VSS 2f
C49 ramp_down2 VSS 2f
C50 ramp_down3 VSS 2f
C51 ramp_down4 VSS 2f
C52 ramp_down5 VSS 2f
C53 ramp_down6 VSS 2f
.ends load_sink
