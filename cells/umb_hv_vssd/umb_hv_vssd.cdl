* umb_hv_vssd -- 3.3 V VSSD supply slice (no devices); hand-written LVS reference.
.SUBCKT umb_hv_vssd VCCD VDDIO VSSD VSSIO
.ENDS
