* umb_rx_pd -- input receiver with a weak pull-down: Y = PAD; PAD floats low.
* Hand-written reference schematic (LVS).  No ESD rating is claimed.
.SUBCKT umb_rx_pd PAD Y VDD VSS
XMPD PAD VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4.0
XMN1 n1 PAD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1 n1 PAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XMN2 Y  n1  VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15
XMP2 Y  n1  VDD VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.15
.ENDS
