* umb_io_fill_20 -- pad-height filler: the spacer slice umb_spacer_20 (no devices).
* Hand-written LVS reference.
.SUBCKT umb_io_fill_20 VDD VSS
XS VDD VSS umb_spacer_20
.ENDS
