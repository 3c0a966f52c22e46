* umb_hv_spacer_20 -- 3.3 V spacer slice (no devices); hand-written LVS reference.
.SUBCKT umb_hv_spacer_20 VCCD VDDIO VSSD VSSIO
.ENDS
