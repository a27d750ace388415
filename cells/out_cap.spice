.subckt out_cap VOUT VSS
* 16 cap_cmim of 6.25 pF (64.55 um square at 1.5 fF/um2) for 100 pF
XC1 VOUT VSS cap_cmim w=64.55u l=64.55u
XC2 VOUT VSS cap_cmim w=64.55u l=64.55u
XC3 VOUT VSS cap_cmim w=64.55u l=64.55u
XC4 VOUT VSS cap_cmim w=64.55u l=64.55u
XC5 VOUT VSS cap_cmim w=64.55u l=64.55u
XC6 VOUT VSS cap_cmim w=64.55u l=64.55u
XC7 VOUT VSS cap_cmim w=64.55u l=64.55u
XC8 VOUT VSS cap_cmim w=64.55u l=64.55u
XC9 VOUT VSS cap_cmim w=64.55u l=64.55u
XC10 VOUT VSS cap_cmim w=64.55u l=64.55u
XC11 VOUT VSS cap_cmim w=64.55u l=64.55u
XC12 VOUT VSS cap_cmim w=64.55u l=64.55u
XC13 VOUT VSS cap_cmim w=64.55u l=64.55u
XC14 VOUT VSS cap_cmim w=64.55u l=64.55u
XC15 VOUT VSS cap_cmim w=64.55u l=64.55u
XC16 VOUT VSS cap_cmim w=64.55u l=64.55u
.ends
