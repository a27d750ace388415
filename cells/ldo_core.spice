.subckt ldo_core VIN VSS VREF_BUF FB GATE VOUT CF IB_EA IB_DA EN_VIN EN_N
XEA VIN VSS VREF_BUF FB GATE VOUT IB_EA EN_VIN EN_N error_amp
XDA VIN VSS DN UP GATE IB_DA EN_VIN EN_N deriv_amp
* cf, 6 pF into each input of the derivative amplifier
XCF1 CF DN cap_cmim w=63.2u l=63.2u
XCF2 CF UP cap_cmim w=63.2u l=63.2u
.ends
