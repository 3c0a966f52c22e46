* umb_io_fill_2 -- pad-height filler: the spacer slice umb_spacer_2 (no devices).
* Hand-written LVS reference.
.SUBCKT umb_io_fill_2 VDD VSS
XS VDD VSS umb_spacer_2
.ENDS
