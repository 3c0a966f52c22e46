* umb_hv_clamp_ggn -- 3.3 V grounded-gate thick-oxide nfet pad clamp (PAD to VSSIO).
* Hand-written reference schematic (LVS).  One p-substrate: the body is VSSIO;
* VDDIO, VCCD and VSSD pass through.  No ESD rating is claimed.
.SUBCKT umb_hv_clamp_ggn PAD VCCD VDDIO VSSD VSSIO
XM PAD VSSIO VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=38.4 L=0.5
.ENDS
