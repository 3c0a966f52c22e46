* umb_io_vss -- VSS supply pad: RC rail clamp + VSS supply slice + spacer + bond pad.
* Hand-written LVS reference, composed of the parts' hand CDLs.
.SUBCKT umb_io_vss VDD VSS
XRC VDD VSS umb_clamp_rc
XS VDD VSS umb_vss
XF VDD VSS umb_spacer_20
.ENDS
