* umb_rx_st -- Schmitt receiver: Y = PAD with hysteresis.
* Hand-written reference schematic (LVS).  No ESD rating is claimed.
* INV x2 (PAD -> n1), INV (n1 -> Y), weak feedback inverter (Y -> n1).
.SUBCKT umb_rx_st PAD Y VDD VSS
XMN1 n1 PAD VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XMP1 n1 PAD VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XMN2 Y  n1  VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15
XMP2 Y  n1  VDD VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.15
XMNF n1 Y   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.30
XMPF n1 Y   VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ENDS
