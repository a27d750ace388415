* ref_buffer and error_amp with known input offsets
.subckt ref_buffer VIN VSS VREF VREF_BUF FBK IB EN_VIN
rib IB VIN 1meg
ebuffer VREF_BUF VSS vol='v(VREF) + standin_buffer_offset'
.ends
.subckt error_amp VIN VSS INN INP GATE VOUT IB EN_VIN EN_N
rib IB VIN 1meg
bgate VSS GATE i = 10u * standin_polarity * (v(INP) - v(INN) - standin_amplifier_offset)
.ends
