* umb_io_fill_10 -- pad-height filler: the spacer slice umb_spacer_10 (no devices).
* Hand-written LVS reference.
.SUBCKT umb_io_fill_10 VDD VSS
XS VDD VSS umb_spacer_10
.ENDS
