* umb_clamp_ggn -- grounded-gate nfet pad clamp (PAD to VSS).
* Hand-written reference schematic (LVS).  No ESD rating is claimed.
.SUBCKT umb_clamp_ggn PAD VDD VSS
XM PAD VSS VSS VSS sky130_fd_pr__nfet_01v8 W=38.4 L=0.15
.ENDS
