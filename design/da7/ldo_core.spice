.subckt ldo_core VIN VSS VREF_BUF FB GATE VOUT CF IB_EA IB_DA EN_VIN EN_N
XEA VIN VSS VREF_BUF FB GATE VOUT IB_EA EN_VIN error_amp
XDA VIN VSS DN UP GATE IB_DA EN_VIN EN_N deriv_amp
* cf, 6 pF into each input of the derivative amplifier
XCF1 CF DN cap_cmim w=63.2u l=63.2u
XCF2 CF UP cap_cmim w=63.2u l=63.2u
* 1 pF from VIN into each input, so a VIN ramp itself drives the half that moves the gate with VIN;
* bottom plates on VIN
XCV1 DN VIN cap_cmim w=25.8u l=25.8u
XCV2 UP VIN cap_cmim w=25.8u l=25.8u
.ends
