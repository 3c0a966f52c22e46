* umb_hv_spacer_1 -- 3.3 V spacer slice (no devices); hand-written LVS reference.
.SUBCKT umb_hv_spacer_1 VCCD VDDIO VSSD VSSIO
.ENDS
