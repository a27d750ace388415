pmos in a well of its own for the probe generator
.subckt cell VIN IN OUT
* the well node is no drain, gate or source
XMP OUT IN VIN WELL sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN OUT IN 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
RWELL WELL VIN 1k
.ends
xdut supply in out cell
vsupply supply 0 3.3
.end
