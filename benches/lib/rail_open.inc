* reckon_rail with three nets brought out for injection: VPASS is the pass drain (VOUT in the product), CF is the
* derivative capacitors' top plate (VOUT in the product) and VIN_REF is ref_buffer's supply (VIN in the product)
.subckt rail_open VIN VIN_REF VSS VOUT VPASS CF VREF EN EN_LV ARM SINK_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 OK_LO OK_HI LOAD_FLAG
XBIAS VIN VSS VOUT EN EN_VIN EN_N EN_LV IB_REF IB_EA IB_DA IB_WIN IB_SINK bias
XREF VIN_REF VSS VREF VREF_BUF VREF_BUF IB_REF EN_VIN ref_buffer
XCORE VIN VSS VREF_BUF FB GATE VOUT CF IB_EA IB_DA EN_VIN EN_N ldo_core
XPASS VIN GATE VPASS pass_device
XDIV VOUT VSS UV FB OV divider
XCAP VOUT VSS out_cap
XWIN VIN VSS VOUT VREF_BUF UV OV ARM IB_WIN EN_N OK_LO OK_HI window_comp
XFLAG VIN VSS VOUT GATE ARM SINK_GATE EN_N LOAD_FLAG load_flag
XSINK VIN VSS VOUT VREF_BUF IB_SINK EN_N SINK_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 SINK_GATE load_sink
C1 GATE VSS 50f
C2 VREF_BUF VSS 30f
C3 FB VSS 10f
.ends
