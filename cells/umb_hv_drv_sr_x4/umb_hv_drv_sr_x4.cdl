* umb_hv_drv_sr_x4 -- 3.3 V slow-rise asymmetric 4-stage tapered output driver (PAD rises slowly), drive x=4,
* behind a 1.8 -> 3.3 V level shifter.  Hand-written reference schematic (LVS),
* from the sizing: K = 0.42/0.50 on thick oxide; stages INVU4 (2K/K/2), INVD12 (K/K), INVU36, INVD108.
* One p-substrate: every nfet body is VSSIO; VSSD only passes through.
* PAD = A (latch output ls = A, then four inversions).  Widths are totals.
.SUBCKT umb_hv_drv_sr_x4 A PAD VCCD VDDIO VSSD VSSIO
* level shifter: core inverter INV1 (core devices, VCCD)
XMN0 ab  A   VSSIO VSSIO sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP0 ab  A   VCCD  VCCD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* level shifter: thick-oxide latch on VDDIO
XMNA lsb A   VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=2.52 L=0.5
XMPA lsb ls  VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1.0
XMNB ls  ab  VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=2.52 L=0.5
XMPB ls  lsb VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1.0
* tapered chain on VDDIO
XMN1 n1  ls  VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
XMP1 n1  ls  VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=3.36 L=0.5
XMN2 n2  n1  VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=5.04 L=0.5
XMP2 n2  n1  VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=5.04 L=0.5
XMN3 n3  n2  VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=7.56 L=0.5
XMP3 n3  n2  VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=30.24 L=0.5
XMN4 PAD n3  VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=45.36 L=0.5
XMP4 PAD n3  VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=45.36 L=0.5
.ENDS
