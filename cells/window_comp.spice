.subckt window_comp VIN VSS VOUT VREF_BUF UV OV ARM IB EN_N OK_LO OK_HI

* bias diode
* four 2u/4u fingers of 25 nA, gm/id 19 at tt and 23 at slow cold, vdsat 89 to 145 mV
XMBIAS IB IB VIN VIN sg13_hv_pmos w=8u l=4u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u

* arm buffer on vout
* minimum inverters, each drives under 30 fF, gates see vout only
XMARM1N arm_b ARM VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMARM1P arm_b ARM VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMARM2N arm_on arm_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMARM2P arm_on arm_b VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* level shifter to vin, no static current
* nmos at 1.2 V gate drive must win against the pmos at vin 3.3 V and slow cold, so the pmos
* are long and narrow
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

* low comparator, alarm_lo high while UV is below VREF_BUF
* supply switch, vsg is the whole of vin when armed, under 1 mV drop at 50 nA
XMSWITCHL supply_lo shift_n VIN VIN sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tail 50 nA, two fingers of the bias diode, vsd 0.27 V at slow cold against vdsat 89 mV
XMTAILL tail_lo IB supply_lo VIN sg13_hv_pmos w=4u l=4u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
* input pair in its own well, 40 um2 each for 1.0 mV sigma across the pair
* gm/id 32 at tt and 48 at slow cold for 25 nA each, vsg 0.68 V at slow cold leaves the tail
* headroom at vin 1.6 V
* the well loads tail_lo and sets the arming time (2.8 us at slow cold), so the pair is kept at this size
XMINLU left_lo UV tail_lo tail_lo sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
XMINLR first_lo VREF_BUF tail_lo tail_lo sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
* mirror load long and narrow, gm/id 10 at tt and 11 at slow cold for 25 nA against 32 and 48 in the pair
* its 1.6 mV sigma adds about 0.5 mV at the input, vgs 0.72 V at tt and 0.83 V at slow cold
XMDIOL left_lo left_lo VSS VSS sg13_hv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMMIRL first_lo left_lo VSS VSS sg13_hv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gain stage against a 25 nA pull-up from one bias finger
* gain device at the mirror's w/l and a quarter of its gate area, to keep first_lo light
XMGAINL alarm_lo first_lo VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLOADL alarm_lo IB VIN VIN sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* hysteresis, 1.4 nA always into first_lo and twice that into the diode while alarm_lo is high
* about 1/19 of a bias finger gives about 2 mV either side at the input at tt
XMHYSCL first_lo IB supply_lo VIN sg13_hv_pmos w=0.4u l=20u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMHYSSL hysteresis_lo IB supply_lo VIN sg13_hv_pmos w=0.8u l=20u ng=1 as=0.272p ad=0.272p ps=3.28u pd=3.28u
* switch wide because its source sits at the mirror's 0.83 V at slow cold, where body effect
* would otherwise starve the 2.8 nA, l 0.6u is the shortest rated for a gate at vin 3.3 V
XMHYSWL hysteresis_lo alarm_lo left_lo VSS sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* first_lo is held low and alarm_lo high while disarmed, so that arming starts from alarm_lo high.
* with uv just below the window, ok_lo can still pulse high for about 7 us after arming before the
* mirror settles, so ok_lo is valid from 12 us after arm
* clamp at minimum size, it only holds the node; l 0.6u because its gate swings to vin
XMCLAMPL first_lo shift_n VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* the reset pull-up switches at the clamp's edge, so the gain device's channel charge is taken from vin;
* with the clamp on arm_b alone it drove alarm_lo to -0.31 V at disarm. minimum width at l 0.5u for
* vgs up to vin
XMRESETL alarm_lo shift VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* high comparator, alarm_hi high while OV is above VREF_BUF
* sizes as in the low comparator
XMSWITCHH supply_hi shift_n VIN VIN sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTAILH tail_hi IB supply_hi VIN sg13_hv_pmos w=4u l=4u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMINHR left_hi VREF_BUF tail_hi tail_hi sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
XMINHO first_hi OV tail_hi tail_hi sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
XMDIOH left_hi left_hi VSS VSS sg13_hv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMMIRH first_hi left_hi VSS VSS sg13_hv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGAINH alarm_hi first_hi VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLOADH alarm_hi IB VIN VIN sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHYSCH first_hi IB supply_hi VIN sg13_hv_pmos w=0.4u l=20u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMHYSSH hysteresis_hi IB supply_hi VIN sg13_hv_pmos w=0.8u l=20u ng=1 as=0.272p ad=0.272p ps=3.28u pd=3.28u
XMHYSWH hysteresis_hi alarm_hi left_hi VSS sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCLAMPH first_hi shift_n VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRESETH alarm_hi shift VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-down clamp: with EN low VOUT is held at 0 V, so arm_b is dead and the level shifter would
* float; EN_N holds it disarmed, and the disarmed shifter holds first_lo and first_hi low and the alarm
* lines at VIN. minimum size at the 3.3 V gate rating, it only holds the node
XMPDSHIFT shift EN_N VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output gates on vout, ok = nor(alarm, arm_b)
* alarm inputs at l 0.5u pmos and 0.6u nmos because they swing to vin
* series pmos at twice the nmos width
XMOKLAN OK_LO alarm_lo VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOKLBN OK_LO arm_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOKLAP stack_lo alarm_lo VOUT VOUT sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOKLBP OK_LO arm_b stack_lo VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOKHAN OK_HI alarm_hi VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOKHBN OK_HI arm_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOKHAP stack_hi alarm_hi VOUT VOUT sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOKHBP OK_HI arm_b stack_hi VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire estimate
CWIB IB VSS 20f
* wire estimate
CWARMB arm_b VSS 10f
* wire estimate
CWARMON arm_on VSS 5f
* wire estimate
CWSHIFT shift VSS 3f
* wire estimate
CWSHIFTN shift_n VSS 10f
* wire estimate
CWTAILL tail_lo VSS 3f
* wire estimate
CWLEFTL left_lo VSS 3f
* wire estimate
CWFIRSTL first_lo VSS 3f
* wire estimate
CWHYSL hysteresis_lo VSS 2f
* wire estimate
CWALARML alarm_lo VSS 5f
* wire estimate
CWSUPPLYL supply_lo VSS 3f
* wire estimate
CWTAILH tail_hi VSS 3f
* wire estimate
CWLEFTH left_hi VSS 3f
* wire estimate
CWFIRSTH first_hi VSS 3f
* wire estimate
CWHYSH hysteresis_hi VSS 2f
* wire estimate
CWALARMH alarm_hi VSS 5f
* wire estimate
CWSUPPLYH supply_hi VSS 3f
* wire estimate
CWSTACKL stack_lo VSS 2f
* wire estimate
CWSTACKH stack_hi VSS 2f
* wire estimate
CWOKLO OK_LO VSS 10f
* wire estimate
CWOKHI OK_HI VSS 10f
.ends window_comp
