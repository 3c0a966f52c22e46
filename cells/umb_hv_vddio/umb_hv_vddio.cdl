* umb_hv_vddio -- 3.3 V VDDIO supply slice (no devices); hand-written LVS reference.
.SUBCKT umb_hv_vddio VCCD VDDIO VSSD VSSIO
.ENDS
