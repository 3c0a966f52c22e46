* umb_hv_clamp_rc -- 3.3 V RC-triggered VDDIO-VSSIO rail clamp, thick oxide.
* Hand-written reference schematic (LVS), from the sizing.  No ESD rating is claimed.
* C-R timer: XC (pfet capacitor, gate on trig, body/source/drain on VDDIO) and
* XR (nfet resistor, gate on VDDIO) from trig to VSSIO; inverters INV1, INV4 of
* the thick-oxide vocabulary (K = 0.42/0.50): trig -> i1 -> g; XM clamps VDDIO
* to VSSIO.  One p-substrate: every nfet body is VSSIO; VCCD, VSSD pass through.
.SUBCKT umb_hv_clamp_rc VCCD VDDIO VSSD VSSIO
XR   trig  VDDIO VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2.0
XC   VDDIO trig  VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=13.0 L=5.0
XN1  i1    trig  VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XP1  i1    trig  VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XN2  g     i1    VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=1.68 L=0.5
XP2  g     i1    VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=3.36 L=0.5
XM   VDDIO g     VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=38.4 L=0.5
.ENDS
