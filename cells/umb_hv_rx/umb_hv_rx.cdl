* umb_hv_rx -- 3.3 V level-shifting input receiver, PAD (3.3 V) to Y (1.8 V core).
* Hand-written reference schematic (LVS), from the sizing: x = 1, taper 2.
* Stage 1 INV1 on thick oxide (K = 0.42/0.50) on VDDIO: the input threshold.
* Stage 2 INV2 on thick oxide on VCCD: the level-down (gate takes 3.3 V).
* Stages 3, 4 INV4, INV8 of core devices (K = 0.42/0.15) on VCCD.
* One p-substrate: every nfet body is VSSIO; VSSD passes through.
* Y = PAD.  Widths are totals.
.SUBCKT umb_hv_rx PAD Y VCCD VDDIO VSSD VSSIO
XMN1 n1  PAD VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMP1 n1  PAD VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMN2 n2  n1  VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
XMP2 n2  n1  VCCD  VCCD  sky130_fd_pr__pfet_g5v0d10v5 W=1.68 L=0.5
XMN3 n3  n2  VSSIO VSSIO sky130_fd_pr__nfet_01v8 W=1.68 L=0.15
XMP3 n3  n2  VCCD  VCCD  sky130_fd_pr__pfet_01v8 W=3.36 L=0.15
XMN4 Y   n3  VSSIO VSSIO sky130_fd_pr__nfet_01v8 W=3.36 L=0.15
XMP4 Y   n3  VCCD  VCCD  sky130_fd_pr__pfet_01v8 W=6.72 L=0.15
.ENDS
