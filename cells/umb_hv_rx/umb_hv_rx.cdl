* umb_hv_rx -- 3.3 V level-shifting input receiver, PAD (3.3 V) to Y (1.8 V core).
* Hand-written reference schematic (LVS), from the sizing: stage 1 INV1 on thick
* oxide (K = 0.42/0.50), stage 2 INV3 of core devices (K = 0.42/0.15), both on
* VCCD.  One p-substrate: every nfet body is VSSIO; VDDIO and VSSD pass through.
* Y = PAD.  Widths are totals.
.SUBCKT umb_hv_rx PAD Y VCCD VDDIO VSSD VSSIO
XMN1 pb  PAD VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMP1 pb  PAD VCCD  VCCD  sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMN2 Y   pb  VSSIO VSSIO sky130_fd_pr__nfet_01v8 W=1.26 L=0.15
XMP2 Y   pb  VCCD  VCCD  sky130_fd_pr__pfet_01v8 W=2.52 L=0.15
.ENDS
