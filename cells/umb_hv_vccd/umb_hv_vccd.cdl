* umb_hv_vccd -- 3.3 V VCCD supply slice (no devices); hand-written LVS reference.
.SUBCKT umb_hv_vccd VCCD VDDIO VSSD VSSIO
.ENDS
