* umb_hv_spacer_2 -- 3.3 V spacer slice (no devices); hand-written LVS reference.
.SUBCKT umb_hv_spacer_2 VCCD VDDIO VSSD VSSIO
.ENDS
