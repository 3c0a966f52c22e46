* umb_hv_vssio -- 3.3 V VSSIO supply slice (no devices); hand-written LVS reference.
.SUBCKT umb_hv_vssio VCCD VDDIO VSSD VSSIO
.ENDS
