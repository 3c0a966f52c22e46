* umb_io_vdd -- VDD supply pad: RC rail clamp + VDD supply slice + spacer + bond pad.
* Hand-written LVS reference, composed of the parts' hand CDLs.
.SUBCKT umb_io_vdd VDD VSS
XRC VDD VSS umb_clamp_rc
XS VDD VSS umb_vdd
XF VDD VSS umb_spacer_20
.ENDS
