* umb_clamp_dio -- dual-diode pad clamp.
* Hand-written reference schematic (LVS).  No ESD rating is claimed.
* Diode size as Magic's extraction writes it: area in um^2 x 1e12, perim in um x 1e6.
*   n+ island 3.2 x 14 um: area 44.8 um^2, perimeter 34.4 um
*   p+ island 6.5 x 14 um: area 91 um^2, perimeter 41 um
.SUBCKT umb_clamp_dio PAD VDD VSS
XDN VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=4.48e13 perim=3.44e7
XDP PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=9.1e13 perim=4.1e7
.ENDS
