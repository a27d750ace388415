.subckt reckon_rail VIN VSS VOUT VREF EN EN_LV ARM SINK_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 OK_LO OK_HI LOAD_FLAG
XBIAS VIN VSS VOUT EN EN_VIN EN_N EN_LV IB_REF IB_EA IB_DA IB_WIN IB_SINK bias
XREF VIN VSS VREF VREF_BUF VREF_BUF IB_REF EN_VIN ref_buffer
XCORE VIN VSS VREF_BUF FB GATE VOUT VOUT IB_EA IB_DA EN_VIN EN_N ldo_core
XPASS VIN GATE VOUT pass_device
XDIV VOUT VSS UV FB OV divider
XCAP VOUT VSS out_cap
XWIN VIN VSS VOUT VREF_BUF UV OV ARM IB_WIN EN_N OK_LO OK_HI window_comp
XFLAG VIN VSS VOUT GATE ARM SINK_GATE EN_N LOAD_FLAG load_flag
XSINK VIN VSS VOUT VREF_BUF IB_SINK EN_N SINK_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 SINK_GATE load_sink
* wire estimate
C1 GATE VSS 50f
* wire estimate
C2 VREF_BUF VSS 30f
* wire estimate
C3 FB VSS 10f
.ends
