two-level netlist for the probe generator
.include models.spice
.subckt inner VIN VSS IN OUT
* inverter with one inner node
XMP OUT IN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN OUT IN MID VSS sg13_hv_nmos w=0.5u
+ l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS MID IN VSS VSS sg13_hv_nmos w=0.5u l = 600n ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR1 OUT VSS VSS rppd w=0.5u l=10u b=0 m=1
.ends
.subckt outer VIN VSS A Y
XI1 VIN VSS A NET1 inner
XI2 VIN VSS NET1 Y inner
XML Y NET1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ thin oxide on a ground return
C1 NET1 VSS 5f
.ends
xdut supply gnd_pin in out outer
vsupply supply 0 3.3
.control
save v(out)
xnot a b c notacell
.endc
.end
