* umb_io_fill_1 -- pad-height filler: the spacer slice umb_spacer_1 (no devices).
* Hand-written LVS reference.
.SUBCKT umb_io_fill_1 VDD VSS
XS VDD VSS umb_spacer_1
.ENDS
