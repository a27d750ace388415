load_sink v-to-i loop gain, broken at the follower gate by Tian's injection, code 100

* load_sink has no port inside its v-to-i loop, so the loop is copied here with the break inserted.
* copied devices: XM1 to XM31, XMPD1 to XMPD3, XC1, XC2, XR1 to XR4, the sink fingers XM40, XM41,
* XM50, XM51, XM60, XM61, XM70, XM71, XM80, XM81, XM90, XM91, XM100, XM101 and the wire estimates
* C1 to C16 and C33 to C39. every line must match cells/load_sink.spice, except XM26, whose gate is
* the break. the code inverters, ramp legs and ramp switches are left out, so each cascode gate is
* tied to VOUT (bit set) or VSS (bit clear) as at the end of an edge. none of them is in the loop.

.param vout_level=1.2

* supplies
vvin vin 0 {vdd}
vvout vout 0 {vout_level}

* buffered reference through its source impedance
vref reference_source 0 0.6
rref reference_source vref_buf 10k

* bias leg standing for the bias block
ibias 0 bias_diode 100n
xmb1 bias_diode bias_diode 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb2 ib bias_diode 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SINK_EN high and EN_N low through 1 kOhm
ven enable_source 0 1.2
ren enable_source sink_en 1k
ven_n en_n_source 0 0
ren_n en_n_source en_n 1k

* code 100 (bits 2, 5 and 6) on the cascode gates
vbit_on bit_on 0 {vout_level}
vbit_off bit_off 0 0
rbit_on bit_on cascode_on 1k
rbit_off bit_off cascode_off 1k

* break between the amplifier output (x, drive) and the follower gate (y)
xdut vin 0 vout vref_buf ib en_n sink_en cascode_off cascode_off cascode_on cascode_off cascode_off cascode_on cascode_on drive follower_gate sink_open
vinj follower_gate drive dc 0 ac 0
iinj 0 drive dc 0 ac 0

.subckt sink_open VIN VSS VOUT VREF_BUF IB EN_N SINK_EN cascode_gate0 cascode_gate1 cascode_gate2 cascode_gate3 cascode_gate4 cascode_gate5 cascode_gate6 drive follower_gate

* enable buffer and level shifter
XM1 enable_b SINK_EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 enable_b SINK_EN VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3 enable enable_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 enable enable_b VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5 level_off_b enable_b VSS VSS sg13_hv_nmos w=2.7u l=0.6u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
XM6 level_on_b enable VSS VSS sg13_hv_nmos w=2.7u l=0.6u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
XM7 level_off_b level_on_b VIN VIN sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8 level_on_b level_off_b VIN VIN sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9 bias_p level_off_b VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10 reference_p level_off_b VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias leg
XM11 bias_p bias_p VIN VIN sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM12 bias_p enable IB VSS sg13_hv_nmos w=1.35u l=0.6u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

* v-to-i amplifier
XM13 tail bias_p VIN VIN sg13_hv_pmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XM14 pair_left VREF_BUF tail tail sg13_hv_pmos w=12u l=2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XM15 pair_right sense tail tail sg13_hv_pmos w=12u l=2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XM16 pair_left pair_left VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM17 left_tap pair_left VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM18 pair_right pair_right VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM19 right_tap pair_right VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM20 drive tail left_tap VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM21 mirror_p tail right_tap VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM22 mirror_p mirror_p VIN VIN sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM23 drive mirror_p VIN VIN sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM24 drive enable_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM25 tail enable_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD1 level_off_b EN_N VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD2 drive EN_N VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD3 gate EN_N VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC1 drive VSS cap_cmim w=11.5u l=11.5u

* reference current, follower gate at the break
XM26 reference_p follower_gate sense VSS sg13_hv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XR1 sense resistor_1 VSS rppd w=1u l=118u b=0 m=1
XR2 resistor_1 resistor_2 VSS rppd w=1u l=118u b=0 m=1
XR3 resistor_2 resistor_3 VSS rppd w=1u l=118u b=0 m=1
XR4 resistor_3 VSS VSS rppd w=1u l=118u b=0 m=1
XM27 reference_p reference_p VIN VIN sg13_hv_pmos w=80u l=4u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XM28 gate reference_p VIN VIN sg13_hv_pmos w=160u l=4u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u

* sink reference leg and gate line
XM29 reference_tap gate VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM30 gate enable reference_tap VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM31 gate enable_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC2 gate VSS cap_cmim w=58u l=58u

* sink fingers
XM40 tap0 gate VSS VSS sg13_hv_nmos w=10u l=0.6u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
XM41 VOUT cascode_gate0 tap0 VSS sg13_hv_nmos w=40u l=0.45u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
XM50 tap1 gate VSS VSS sg13_hv_nmos w=20u l=0.6u ng=20 as=4.1p ad=3.8p ps=30.2u pd=27.6u
XM51 VOUT cascode_gate1 tap1 VSS sg13_hv_nmos w=80u l=0.45u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
XM60 tap2 gate VSS VSS sg13_hv_nmos w=40u l=0.6u ng=40 as=7.9p ad=7.6p ps=57.8u pd=55.2u
XM61 VOUT cascode_gate2 tap2 VSS sg13_hv_nmos w=160u l=0.45u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u
XM70 tap3 gate VSS VSS sg13_hv_nmos w=80u l=0.6u ng=80 as=15.5p ad=15.2p ps=113u pd=110.4u
XM71 VOUT cascode_gate3 tap3 VSS sg13_hv_nmos w=320u l=0.45u ng=80 as=62p ad=60.8p ps=359u pd=350.4u
XM80 tap4 gate VSS VSS sg13_hv_nmos w=160u l=0.6u ng=160 as=30.7p ad=30.4p ps=223.4u pd=220.8u
XM81 VOUT cascode_gate4 tap4 VSS sg13_hv_nmos w=640u l=0.45u ng=160 as=122.8p ad=121.6p ps=709.4u pd=700.8u
XM90 tap5 gate VSS VSS sg13_hv_nmos w=320u l=0.6u ng=320 as=61.1p ad=60.8p ps=444.2u pd=441.6u
XM91 VOUT cascode_gate5 tap5 VSS sg13_hv_nmos w=1280u l=0.45u ng=320 as=244.4p ad=243.2p ps=1410.2u pd=1401.6u
XM100 tap6 gate VSS VSS sg13_hv_nmos w=640u l=0.6u ng=640 as=121.9p ad=121.6p ps=885.8u pd=883.2u
XM101 VOUT cascode_gate6 tap6 VSS sg13_hv_nmos w=2560u l=0.45u ng=640 as=487.6p ad=486.4p ps=2811.8u pd=2803.2u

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
C33 tap0 VSS 3f
C34 tap1 VSS 3f
C35 tap2 VSS 5f
C36 tap3 VSS 5f
C37 tap4 VSS 10f
C38 tap5 VSS 20f
C39 tap6 VSS 30f
.ends sink_open

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let sink_ma = -i(vvout) * 1e3
let sense_v = v(xdut.sense)
print sink_ma sense_v
if abs(sink_ma - 10) > 2
  echo sink_loop: the copied sink does not carry code 100
  quit 1
end
alter vinj acmag = 1
ac dec 40 1 10g
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1 10g
let vx = ac1.v(drive)
let vy = ac1.v(follower_gate)
let iv = ac2.i(vinj)
wrdata tian.txt vx vy iv
.endc
.end
