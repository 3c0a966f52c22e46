* umb_hv_rx_pu -- 3.3 V level-shifting receiver with a weak pull-up: Y = PAD; PAD floats high.
* Hand-written reference schematic (LVS), from the sizing: umb_hv_rx (x = 1, taper 2)
* plus a thick-oxide pfet W = 0.42, L = 2.0 from VDDIO to PAD, gate on VSSIO.
* One p-substrate: every nfet body is VSSIO; VSSD passes through.  Widths are totals.
* No ESD rating is claimed.
.SUBCKT umb_hv_rx_pu PAD Y VCCD VDDIO VSSD VSSIO
XMPU PAD VSSIO VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2.0
XMN1 n1  PAD VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMP1 n1  PAD VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMN2 n2  n1  VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
XMP2 n2  n1  VCCD  VCCD  sky130_fd_pr__pfet_g5v0d10v5 W=1.68 L=0.5
XMN3 n3  n2  VSSIO VSSIO sky130_fd_pr__nfet_01v8 W=1.68 L=0.15
XMP3 n3  n2  VCCD  VCCD  sky130_fd_pr__pfet_01v8 W=3.36 L=0.15
XMN4 Y   n3  VSSIO VSSIO sky130_fd_pr__nfet_01v8 W=3.36 L=0.15
XMP4 Y   n3  VCCD  VCCD  sky130_fd_pr__pfet_01v8 W=6.72 L=0.15
.ENDS
