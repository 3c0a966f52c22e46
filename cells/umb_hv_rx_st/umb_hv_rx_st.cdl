* umb_hv_rx_st -- 3.3 V level-shifting Schmitt receiver, PAD (3.3 V) to Y (1.8 V core).
* Hand-written reference schematic (LVS), from the sizing: x = 2, taper 1.5.
* On VDDIO (thick oxide, K = 0.42/0.50): INV2 (PAD -> n1), INV3 (n1 -> n2) and a
* weak feedback inverter (n2 -> n1).  Level-down INV4.5 on thick oxide on VCCD
* (n2 -> n3), core INV6.75 (K = 0.42/0.15) on VCCD (n3 -> Y).
* One p-substrate: every nfet body is VSSIO; VSSD passes through.
* Y = PAD.  Widths are totals.  No ESD rating is claimed.
.SUBCKT umb_hv_rx_st PAD Y VCCD VDDIO VSSD VSSIO
XMN1 n1  PAD VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
XMP1 n1  PAD VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=1.68 L=0.5
XMN2 n2  n1  VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=1.26 L=0.5
XMP2 n2  n1  VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=2.52 L=0.5
XMNF n1  n2  VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1.0
XMPF n1  n2  VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1.0
XMN3 n3  n2  VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=1.89 L=0.5
XMP3 n3  n2  VCCD  VCCD  sky130_fd_pr__pfet_g5v0d10v5 W=3.78 L=0.5
XMN4 Y   n3  VSSIO VSSIO sky130_fd_pr__nfet_01v8 W=2.835 L=0.15
XMP4 Y   n3  VCCD  VCCD  sky130_fd_pr__pfet_01v8 W=5.67 L=0.15
.ENDS
