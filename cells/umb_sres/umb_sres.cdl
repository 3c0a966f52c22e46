* umb_sres -- secondary series resistor with its secondary clamp.
* Hand-written reference schematic (LVS).  No ESD rating is claimed.
.SUBCKT umb_sres PAD PADI VDD VSS
XR PAD PADI sky130_fd_pr__res_generic_po w=1.0 l=12.0
XM PADI VSS VSS VSS sky130_fd_pr__nfet_01v8 W=6.4 L=0.15
.ENDS
