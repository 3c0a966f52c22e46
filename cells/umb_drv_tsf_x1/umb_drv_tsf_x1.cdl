* umb_drv_tsf_x1 -- tri-state slow-fall asymmetric tapered output driver, drive x=1.
* Hand-written reference schematic (LVS), from the sizing and the technique.
* OE=1: PAD = A through INVD, INVU, INVD and the INVU output stage.
* OE=0: the output stage's enable devices (nfet, gate OE; pfet, gate OEB) are
* off, PAD is high impedance.  Output and enable devices are twice the INVU27
* widths (nfet 5.67 -> 11.34, pfet 22.68 -> 45.36) so each series pair drives
* like INVU27.  Stack order: the enable nfet on the PAD side of the output nfet
* (vssv between them stays at VSS while OE switches with n3 held high, so n3
* is not dragged through the output nfet's gate capacitance); the enable pfet
* on the VDD side of the output pfet (vddv between them), so in Z the pfet pair
* leaks as a stack.
.SUBCKT umb_drv_tsf_x1 A OE PAD VDD VSS
XEN  OEB OE  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XEP  OEB OE  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XMN1 n1  A   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1 n1  A   VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMN2 n2  n1  VSS VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15
XMP2 n2  n1  VDD VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.15
XMN3 n3  n2  VSS VSS sky130_fd_pr__nfet_01v8 W=3.78 L=0.15
XMP3 n3  n2  VDD VDD sky130_fd_pr__pfet_01v8 W=3.78 L=0.15
XMN4 vssv n3  VSS VSS sky130_fd_pr__nfet_01v8 W=11.34 L=0.15
XFT  PAD  OE  vssv VSS sky130_fd_pr__nfet_01v8 W=11.34 L=0.15
XHD  vddv OEB VDD VDD sky130_fd_pr__pfet_01v8 W=45.36 L=0.15
XMP4 PAD  n3  vddv VDD sky130_fd_pr__pfet_01v8 W=45.36 L=0.15
.ENDS
