* umb_bondpad -- bond pad (metal and vias only, no devices); hand-written LVS reference.
.SUBCKT umb_bondpad PAD
.ENDS
