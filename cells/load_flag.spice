.subckt load_flag VIN VSS VOUT GATE ARM SINK_GATE EN_N FLAG
* arm buffer on vout
* minimum inverters, gates see vout only
XMARM1N arm_b ARM VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMARM1P arm_b ARM VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMARM2N arm_on arm_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMARM2P arm_on arm_b VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* level shifter to vin, no static current, as in window_comp
XMSHIFTN1 shift_n arm_on VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSHIFTN2 shift arm_b VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSHIFTP1 shift_n shift VIN VIN sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSHIFTP2 shift shift_n VIN VIN sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* keepers make the pair a latch of two inverters, so neither node floats while its input nmos is
* off; without them the opposite node's edge coupled through the pmos gate and drove the node to -0.5 V
XMKEEP1 shift_n shift VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMKEEP2 shift shift_n VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 50 fF on each node keeps the remaining dip near 15 mV at fast; the off-state node's capacitor goes to vin,
* so that the latch comes up off when vin ramps with en already high
XCSHIFT shift VSS cap_cmim w=5.8u l=5.8u
XCSHIFTN shift_n VIN cap_cmim w=5.8u l=5.8u

* replica of the pass device: one of its 220 fingers of 10u/0.5u, 45 uA at 10 mA
XMREP replica GATE VIN VIN sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* armed switch, vsg is the whole of vin when armed, under 50 mV at 45 uA
XMRSW sense shift_n replica VIN sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* reference from the sink's own gate line, so that the trip point follows the sink's current:
* half fingers of the sink (0.5u/0.6u, about 4.9 uA, 10% of code 100 each) under a cascode whose gate
* is at VOUT, so that their drains sit near the sink's taps; seven fixed and an eighth while sense is
* low put the rising trip near 80% and the falling trip near 70% of code 100
XMCAS sense VOUT reference_tap VSS sg13_hv_nmos w=8u l=0.6u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMREF1 reference_tap SINK_GATE VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMREF2 reference_tap SINK_GATE VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMREF3 reference_tap SINK_GATE VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMREF4 reference_tap SINK_GATE VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMREF5 reference_tap SINK_GATE VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMREF6 reference_tap SINK_GATE VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMREF7 reference_tap SINK_GATE VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMREF8 hysteresis SINK_GATE VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* hysteresis switch, l 0.6u because its gate swings to vin
XMHYS reference_tap sense_b hysteresis VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* sense held low while disarmed
XMCLAMP sense shift_n VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* inverter on vin, then the flag on vout: FLAG = nor(sense_b, arm_b)
XMINVN sense_b sense VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMINVP sense_b sense VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFLAN FLAG sense_b VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFLBN FLAG arm_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFLAP stack sense_b VOUT VOUT sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFLBP FLAG arm_b stack VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-down clamps, as in window_comp
XMPDSHIFT shift EN_N VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPDSENSE sense EN_N VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire estimate
CWARMB arm_b VSS 10f
CWARMON arm_on VSS 5f
CWSHIFT shift VSS 3f
CWSHIFTN shift_n VSS 10f
CWREPLICA replica VSS 5f
CWSENSE sense VSS 5f
CWREFTAP reference_tap VSS 5f
CWHYS hysteresis VSS 2f
CWSENSEB sense_b VSS 5f
CWSTACK stack VSS 2f
CWFLAG FLAG VSS 10f
.ends
