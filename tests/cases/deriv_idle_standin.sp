* deriv_amp with a known net gate current and resistive inputs
.subckt deriv_amp VIN VSS IN_DN IN_UP GATE IB EN_VIN EN_N
rdn IN_DN VIN 10meg
rup IN_UP VSS 10meg
rib IB VIN 1meg
igate VSS GATE {standin_current}
.ends
