* umb_drv_sym_x1 with the stage-2 nfet typed 1.62 um wide: no sized device matches it
.SUBCKT umb_drv_sym_x1 A PAD VDD VSS
XMN1 n1  A   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1 n1  A   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XMN2 n2  n1  VSS VSS sky130_fd_pr__nfet_01v8 W=1.62 L=0.15
XMP2 n2  n1  VDD VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.15
XMN3 n3  n2  VSS VSS sky130_fd_pr__nfet_01v8 W=3.78 L=0.15
XMP3 n3  n2  VDD VDD sky130_fd_pr__pfet_01v8 W=7.56 L=0.15
XMN4 PAD n3  VSS VSS sky130_fd_pr__nfet_01v8 W=11.34 L=0.15
XMP4 PAD n3  VDD VDD sky130_fd_pr__pfet_01v8 W=22.68 L=0.15
.ENDS
