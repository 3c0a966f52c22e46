* umb_hv_corner -- 3.3 V corner slice (no devices); hand-written LVS reference.
.SUBCKT umb_hv_corner VCCD VDDIO VSSD VSSIO
.ENDS
