.subckt bias VIN VSS VOUT EN EN_VIN EN_N EN_LV IB_REF IB_EA IB_DA IB_WIN IB_SINK

* enable buffer
* logic at the 3.3 V gate rating, w for edges of a few ns into the clients' switches
XMEN1P EN_N EN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEN1N EN_N EN VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEN2P EN_VIN EN_N VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMEN2N EN_VIN EN_N VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pmos mirror
* 97 nA, gm/id 16 and vdsat 120 mV at tt, vsg 0.8 V at slow cold leaves 0.75 V for the nmos
XMPA NA PB VIN VIN sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPB PB PB VIN VIN sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* nmos pair, k = 8
* gm/id 21 at tt and 15.6 at fast hot, so the diode stays in weak inversion; l = 8u for supply rejection
XMNA NA NA VSS VSS sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* eight repeated units at 12 nA each, gm/id 27 and vdsat 100 mV at tt
XMNB1 PB NA NR VSS sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNB2 PB NA NR VSS sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNB3 PB NA NR VSS sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNB4 PB NA NR VSS sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNB5 PB NA NR VSS sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNB6 PB NA NR VSS sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNB7 PB NA NR VSS sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNB8 PB NA NR VSS sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* core resistor
* 64 mV across 657 kOhm of rppd gives 97 nA in the core and 100 nA in the legs at tt
XR1 NR NR1 VSS rppd w=0.5u l=98.4u b=0 m=1
XR2 NR1 NR2 VSS rppd w=0.5u l=98.4u b=0 m=1
XR3 NR2 NR3 VSS rppd w=0.5u l=98.4u b=0 m=1
XR4 NR3 NR4 VSS rppd w=0.5u l=98.4u b=0 m=1
XR5 NR4 NR5 VSS rppd w=0.5u l=98.4u b=0 m=1
XR6 NR5 NR6 VSS rppd w=0.5u l=98.4u b=0 m=1
XR7 NR6 NR7 VSS rppd w=0.5u l=98.4u b=0 m=1
XR8 NR7 NR8 VSS rppd w=0.5u l=98.4u b=0 m=1
XR9 NR8 NR9 VSS rppd w=0.5u l=98.4u b=0 m=1
XR10 NR9 NR10 VSS rppd w=0.5u l=98.4u b=0 m=1
XR11 NR10 NR11 VSS rppd w=0.5u l=98.4u b=0 m=1
XR12 NR11 NR12 VSS rppd w=0.5u l=98.4u b=0 m=1
XR13 NR12 VSS VSS rppd w=0.5u l=98.4u b=0 m=1

* power-down clamps
* switches, minimum size at the 3.3 V gate rating
XMPDA NA EN_N VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPDB PB EN_VIN VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output pull-down in power-down: sinks up to 3 uA of pass leakage (ff, 125 C) at under 0.1 V with
* EN_N at 1.6 V, so VOUT cannot float up to VIN; off with EN high, its leakage is under 1 nA
XMPDO VOUT EN_N VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* start-up
* KICK is precharged in power-down and floats high after EN rises, so PB is pulled down
* until the copy of the core current on NA discharges KICK. No path is left afterwards.
* precharge and enable switches, minimum size at the 3.3 V gate rating
XMSUP KICK EN_VIN VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* kick of 1.5 uA at slow cold, long l holds it to 14 uA at fast
XMSUK PB KICK KICK_SOURCE VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* enable switch, minimum size at the 3.3 V gate rating
XMSUS KICK_SOURCE EN_VIN VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 1:1 copy of XMNA
XMSUD KICK NA VSS VSS sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* static start-up, for a VIN that ramps with EN already high and for the leakage-held low state at
* fast and hot: a 2:1 nmos copy of the core (at least 140 nA) holds DET low against the leaker, which
* keeps XMSI off; with the core's nmos side starved the leaker pulls DET high and XMSI pulls PB down
XMSC DET NA VSS VSS sg13_hv_nmos w=16u l=8u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
* injector, sized as the kick
XMSI PB DET VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* power-down pull-down of DET, minimum size at the 3.3 V gate rating
XMSR DET EN_N VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* leaker: twenty-four 0.3u/50u pmos in series, each in its own well tied to its source, so the chain acts
* as one 0.3u/1200u pmos at vsg = VIN: 4 nA at 1.6 V (ss, 125 C) to 50 nA at 3.3 V (ff, -40 C), well under
* the 140 nA of the running copy and well over its leakage when the core is off. Minimum w and the
* shortest chain for that current, because the chain's channel must charge before DET rises (about
* 60 us at tt). The switch sits at the bottom and the chain is held at VIN in power-down: a switch at the
* top let the first 50 um channel draw its charge from LEAK1 and carried that node to -2 V when EN rose.
XMSL1 LEAK1 VSS VIN VIN sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSL2 LEAK2 VSS LEAK1 LEAK1 sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSL3 LEAK3 VSS LEAK2 LEAK2 sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSL4 LEAK4 VSS LEAK3 LEAK3 sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSL5 LEAK5 VSS LEAK4 LEAK4 sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSL6 LEAK6 VSS LEAK5 LEAK5 sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSL7 LEAK7 VSS LEAK6 LEAK6 sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSL8 LEAK8 VSS LEAK7 LEAK7 sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSL9 LEAK9 VSS LEAK8 LEAK8 sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSL10 LEAK10 VSS LEAK9 LEAK9 sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSL11 LEAK11 VSS LEAK10 LEAK10 sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSL12 LEAK12 VSS LEAK11 LEAK11 sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSL13 LEAK13 VSS LEAK12 LEAK12 sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSL14 LEAK14 VSS LEAK13 LEAK13 sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSL15 LEAK15 VSS LEAK14 LEAK14 sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSL16 LEAK16 VSS LEAK15 LEAK15 sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSL17 LEAK17 VSS LEAK16 LEAK16 sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSL18 LEAK18 VSS LEAK17 LEAK17 sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSL19 LEAK19 VSS LEAK18 LEAK18 sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSL20 LEAK20 VSS LEAK19 LEAK19 sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSL21 LEAK21 VSS LEAK20 LEAK20 sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSL22 LEAK22 VSS LEAK21 LEAK21 sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSL23 LEAK23 VSS LEAK22 LEAK22 sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSL24 LEAK24 VSS LEAK23 LEAK23 sg13_hv_pmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* switch and power-down precharge of the chain's end, minimum size at the 3.3 V gate rating
XMSLS DET EN_N LEAK24 VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSLP LEAK24 EN_VIN VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bias legs
* 1:1 copies of XMNA, gm/id 21 at tt; l = 8u keeps the drain-voltage error within 4% at fast
XMLREF IB_REF NA VSS VSS sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMLEA IB_EA NA VSS VSS sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMLDA IB_DA NA VSS VSS sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMLWIN IB_WIN NA VSS VSS sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMLSINK IB_SINK NA VSS VSS sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* enable delay ramp
* 3 nA and 2 nA copies at the inversion level of XMPB (gm/id 16 at tt); w = 1u because
* narrower copies drift 13% over temperature
XMDCH RAMP PB RAMP_SUPPLY VIN sg13_hv_pmos w=1u l=33u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDP SENSE PB VIN VIN sg13_hv_pmos w=1u l=50u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* two core units against 2 nA, so SENSE trips when RAMP is ut ln 100 above ground
XMDS1 SENSE NA RAMP VSS sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMDS2 SENSE NA RAMP VSS sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 0.77 pF, so the delay is 32 us at tt and scales with the product of rppd and mim
XCD RAMP VSS cap_cmim w=22.7u l=22.7u
* resets, minimum size at the 3.3 V gate rating, XMDRS wide enough to override XMDF
XMDRR RAMP EN_N VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDRS SENSE EN_N VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* SENSE and RAMP are held low while the kick runs, because PB leads NA then and SENSE
* would latch at once.
* minimum size at the 3.3 V gate rating
XMDKS SENSE KICK VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDKR RAMP KICK VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* delay comparator
* 20 nA/um at l = 2u, gm/id 25 at tt, so DONE_N falls once SENSE passes 0.54 V
XMDE DONE_N SENSE VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 12 nA load, a tenth of the core current
XMDL DONE_N PB LOAD_SUPPLY VIN sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* reset, minimum size at the 3.3 V gate rating
XMDER DONE_N EN_VIN VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* switches that stop the ramp and load currents once SENSE has latched high, minimum size
XMDCS RAMP_SUPPLY SENSE VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDLS LOAD_SUPPLY SENSE VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* regenerative pull-up, l = 2u so that XMDRS overrides it at fast
XMDF SENSE DONE_N VIN VIN sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* level shift to VOUT
* gates swing to VIN while VOUT may be 0, so l is at the 3.3 V rating
XMLVP EN_LV DONE_N VOUT VOUT sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLVN EN_LV DONE_N VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire estimate
CNA NA VSS 20f
* wire estimate
CPB PB VSS 10f
* wire estimate
CNR NR VSS 5f
* wire estimate
CKICK KICK VSS 2f
* wire estimate
CDET DET VSS 3f
* wire estimate
CRAMP RAMP VSS 5f
* wire estimate
CSENSE SENSE VSS 3f
* wire estimate
CDONE DONE_N VSS 3f
* wire estimate
CENVIN EN_VIN VSS 50f
* wire estimate
CENN EN_N VSS 50f
* wire estimate
CENLV EN_LV VSS 10f
* wire estimate
CIBREF IB_REF VSS 20f
* wire estimate
CIBEA IB_EA VSS 20f
* wire estimate
CIBDA IB_DA VSS 20f
* wire estimate
CIBWIN IB_WIN VSS 20f
* wire estimate
CIBSINK IB_SINK VSS 20f
.ends

