* umb_hv_clamp_dio -- 3.3 V dual-diode pad clamp (PAD to VSSIO and VDDIO).
* Hand-written reference schematic (LVS).  No ESD rating is claimed.
* The islands lie under hvi (the thick-oxide marker over the VDDIO n-well):
* the kit's 11 V diodes.  Diode size as Magic's extraction writes it: area in
* um^2 x 1e12, perim in um x 1e6.
*   n+ island 3.2 x 14 um: area 44.8 um^2, perimeter 34.4 um
*   p+ island 6.5 x 14 um: area 91 um^2, perimeter 41 um
.SUBCKT umb_hv_clamp_dio PAD VCCD VDDIO VSSD VSSIO
XDN VSSIO PAD sky130_fd_pr__diode_pw2nd_11v0 area=4.48e13 perim=3.44e7
XDP PAD VDDIO sky130_fd_pr__diode_pd2nw_11v0 area=9.1e13 perim=4.1e7
.ENDS
