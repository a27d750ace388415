* deriv_amp whose gate current is still rising at 1 nA each 10 us
.subckt deriv_amp VIN VSS IN_DN IN_UP GATE IB EN_VIN EN_N
rdn IN_DN VIN 10meg
rup IN_UP VSS 10meg
rib IB VIN 1meg
bgate VSS GATE i = 1n * time / 10u
.ends
