.subckt pass_device VIN GATE VOUT
* vsg 1.10 V at 10 mA, slow, vin 1.6 V (gate 0.50 V); l 0.5 um for vgs up to 3.3 V
XM1 VOUT GATE VIN VIN sg13_hv_pmos w=2200u l=0.5u ng=220 as=748p ad=748p ps=4840u pd=4840u
.ends
