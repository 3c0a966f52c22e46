* umb_io_fill_5 -- pad-height filler: the spacer slice umb_spacer_5 (no devices).
* Hand-written LVS reference.
.SUBCKT umb_io_fill_5 VDD VSS
XS VDD VSS umb_spacer_5
.ENDS
