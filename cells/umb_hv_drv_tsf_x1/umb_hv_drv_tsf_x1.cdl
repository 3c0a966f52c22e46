* umb_hv_drv_tsf_x1 -- 3.3 V tri-state slow-fall asymmetric tapered output driver,
* drive x=1.  Hand-written reference schematic (LVS), from the sizing: K = 0.42/0.50
* on thick oxide; stages INVD1, INVU3, INVD9 and the stacked INVU27 output stage.
* A and OE each pass a 1.8 -> 3.3 V level shifter (core inverter on VCCD,
* thick-oxide latch on VDDIO).  OE=1: PAD = A.  OE=0: the output stage's enable
* devices are off (nfet gated by the OE latch's output OEls = OE at the I/O
* level, pfet gated by OEn = not OE from the enable inverter INVU2 on VDDIO),
* PAD is high impedance.
* Output and enable devices: about twice the INVU27 widths, so each series pair
* drives about like INVU27, widened so the enabled levels hold 0.1 V against
* the tri-state bench's pull at the slow corner (see the sizing): nfet 7.20 ->
* 14.4, pfet 24.80 -> 49.6.  Both enable devices on the PAD side (the 1.8 V
* umb_drv_tsf_x1 has its enable pfet on the VDD side): the output devices'
* sources stay on the rails while the enables switch.
* One p-substrate: every nfet body is VSSIO; VSSD only passes through.
* Widths are totals.
.SUBCKT umb_hv_drv_tsf_x1 A OE PAD VCCD VDDIO VSSD VSSIO
* OE level shifter: core inverter INV1 (core devices, VCCD)
XEN0 OEb  OE   VSSIO VSSIO sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XEP0 OEb  OE   VCCD  VCCD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* OE level shifter: thick-oxide latch on VDDIO, pull-ups at 2K (sizing en_p)
XENA OElsb OE   VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=2.52 L=0.5
XEPA OElsb OEls VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XENB OEls  OEb  VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=2.52 L=0.5
XEPB OEls  OElsb VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
* enable inverter INVU2 (thick oxide, VDDIO; 2K*2 / K*2/2): drives the enable pfets
XEN1 OEn  OEls VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XEP1 OEn  OEls VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=1.68 L=0.5
* A level shifter: core inverter INV1 (core devices, VCCD)
XMN0 ab  A   VSSIO VSSIO sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP0 ab  A   VCCD  VCCD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* A level shifter: thick-oxide latch on VDDIO, pull-ups at K (sizing p)
XMNA lsb A   VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=2.52 L=0.5
XMPA lsb ls  VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMNB ls  ab  VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=2.52 L=0.5
XMPB ls  lsb VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
* INVD1: K / K
XMN1 n1  ls  VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMP1 n1  ls  VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
* INVU3: 6K / 1.5K
XMN2 n2  n1  VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=0.63 L=0.5
XMP2 n2  n1  VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=2.52 L=0.5
* INVD9: 9K / 9K
XMN3 n3  n2  VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=3.78 L=0.5
XMP3 n3  n2  VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=3.78 L=0.5
* INVU27 stacked with the enable devices (both on the PAD side)
XMN4 vssv n3    VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=14.4 L=0.5
XFT  PAD  OEls  vssv  VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=14.4 L=0.5
XMP4 vddv n3    VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=49.6 L=0.5
XHD  PAD  OEn   vddv  VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=49.6 L=0.5
.ENDS
