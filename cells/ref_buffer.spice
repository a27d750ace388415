.subckt ref_buffer VIN VSS VREF VREF_BUF FBK IB EN_VIN

* bias diode and current sources in fingers of 2u/4u, 50 nA each
* gm/id 16 at tt, 19 at slow cold, where vdsat 98 mV fits the tail's 0.28 V at VIN 1.6 V
XMBIAS IB IB VIN VIN sg13_hv_pmos w=4u l=4u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
* 150 nA tail, long l for output resistance
XMTAIL common IB VIN VIN sg13_hv_pmos w=6u l=4u ng=3 as=2.04p ad=2.04p ps=14.04u pd=14.04u
* 150 nA into the second stage
XMLOAD VREF_BUF IB VIN VIN sg13_hv_pmos w=6u l=4u ng=3 as=2.04p ad=2.04p ps=14.04u pd=14.04u

* input pair in its own well
* 75 nA each, gm/id 24 at tt and 30 at slow cold, where vsg 0.72 V leaves the tail its headroom
* 32 um2 each for 0.8 mV of threshold mismatch, the larger part of the offset
XMINN mirror FBK common common sg13_hv_pmos w=16u l=2u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
XMINP stage1 VREF common common sg13_hv_pmos w=16u l=2u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u

* first-stage mirror
* 75 nA, gm/id 12 at tt against the pair's 24, which halves the weight of its threshold mismatch
* 32 um2 each, same density as the second stage so that its gate sits at the diode voltage
XMMIRD mirror mirror VSS VSS sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMMIRO stage1 mirror VSS VSS sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* second stage
* 150 nA, gm/id 13 at tt, vds 0.6 V against vdsat 184 mV at fast hot
* w/l 1/4 by narrowing rather than lengthening, because a 64 um2 gate on stage1 halves the phase margin
XMOUT VREF_BUF stage1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* miller compensation with nulling resistor
* cc 0.8 pF sets the crossover near 350 kHz at tt
* rz 710 kohm is 1.4/gm of the second stage at tt and 1.1/gm at fast hot, which keeps the zero out of the right half-plane
XCC zero VREF_BUF cap_cmim w=23u l=23u
XRZ stage1 zero VSS rppd w=0.5u l=140u b=9 m=1

* enable
* l 0.5 um pmos and 0.6 um nmos because vgs reaches 3.3 V at fast
XMENP enable_n EN_VIN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMENN enable_n EN_VIN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* off-state pulls, minimum size because they only hold nodes
XMOFFB IB EN_VIN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOFFS stage1 enable_n VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOFFO VREF_BUF enable_n VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimate
CWIB IB VSS 5f
* wire estimate
CWCOMMON common VSS 5f
* wire estimate
CWMIRROR mirror VSS 5f
* wire estimate
CWSTAGE1 stage1 VSS 5f
* wire estimate
CWZERO zero VSS 3f
* wire estimate
CWFEEDBACK FBK VSS 2f
* wire estimate
CWOUT VREF_BUF VSS 10f
* wire estimate
CWENABLE enable_n VSS 3f
.ends ref_buffer
